* driver stand-in: kit output inverters with ideal gate drives and their bulks on the other plate, as in the
* driver; swap_a=1 takes each gate of PLATE from the other phase of its plate, so that the nfet turns on a gap
* before the pfet turns off and the other way round, swap_b does the same for PLATEB, and held=1 keeps the pfet of
* PLATE on throughout
.param swap_a=0 swap_b=0 held=0
.subckt driver CKP CKN CKBP CKBN PLATE PLATEB CKG CKBG VIN VSS
XMP PLATE GP VIN PLATEB sky130_fd_pr__pfet_01v8_lvt W=50 L=0.35 m=10
XMN PLATE GN VSS PLATEB sky130_fd_pr__nfet_01v8_lvt W=50 L=0.5 m=4
XMPB PLATEB GPB VIN PLATE sky130_fd_pr__pfet_01v8_lvt W=50 L=0.35 m=10
XMNB PLATEB GNB VSS PLATE sky130_fd_pr__nfet_01v8_lvt W=50 L=0.5 m=4
BGP GP VSS v = ({held} == 0 && ({swap_a} ? v(CKN) : v(CKP)) > {vdd / 2}) ? {2 * vdd} : {-vdd}
BGN GN VSS v = ({swap_a} ? v(CKP) : v(CKN)) > {vdd / 2} ? {2 * vdd} : 0
BGPB GPB VSS v = ({swap_b} ? v(CKBN) : v(CKBP)) > {vdd / 2} ? {2 * vdd} : {-vdd}
BGNB GNB VSS v = ({swap_b} ? v(CKBP) : v(CKBN)) > {vdd / 2} ? {2 * vdd} : 0
.ends driver
