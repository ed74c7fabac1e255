* driver stand-in with kit output inverters in order, whose gate nets carry numbered names, as an extraction that
* kept no net names would leave them
.subckt driver CKP CKN CKBP CKBN PLATE PLATEB CKG CKBG VIN VSS
XMP PLATE n1 VIN PLATEB sky130_fd_pr__pfet_01v8_lvt W=50 L=0.35 m=10
XMN PLATE n2 VSS PLATEB sky130_fd_pr__nfet_01v8_lvt W=50 L=0.5 m=4
XMPB PLATEB n3 VIN PLATE sky130_fd_pr__pfet_01v8_lvt W=50 L=0.35 m=10
XMNB PLATEB n4 VSS PLATE sky130_fd_pr__nfet_01v8_lvt W=50 L=0.5 m=4
B1 n1 VSS v = v(CKP) > {vdd / 2} ? {2 * vdd} : {-vdd}
B2 n2 VSS v = v(CKN) > {vdd / 2} ? {2 * vdd} : 0
B3 n3 VSS v = v(CKBP) > {vdd / 2} ? {2 * vdd} : {-vdd}
B4 n4 VSS v = v(CKBN) > {vdd / 2} ? {2 * vdd} : 0
.ends driver
