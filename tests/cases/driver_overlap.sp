* driver stand-in: kit output inverters with ideal gate drives; swap=1 takes each gate from the other phase of its
* plate, so that the nfet turns on a gap before the pfet turns off and the other way round
.param swap=0
.subckt driver CKP CKN CKBP CKBN PLATE PLATEB CKG CKBG VIN VSS
XMP PLATE GP VIN VIN sky130_fd_pr__pfet_01v8_lvt W=50 L=0.35 m=10
XMN PLATE GN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=50 L=0.5 m=4
XMPB PLATEB GPB VIN VIN sky130_fd_pr__pfet_01v8_lvt W=50 L=0.35 m=10
XMNB PLATEB GNB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=50 L=0.5 m=4
BGP GP VSS v = ({swap} ? v(CKN) : v(CKP)) > {vdd / 2} ? {2 * vdd} : {-vdd}
BGN GN VSS v = ({swap} ? v(CKP) : v(CKN)) > {vdd / 2} ? {2 * vdd} : 0
BGPB GPB VSS v = ({swap} ? v(CKBN) : v(CKBP)) > {vdd / 2} ? {2 * vdd} : {-vdd}
BGNB GNB VSS v = ({swap} ? v(CKBP) : v(CKBN)) > {vdd / 2} ? {2 * vdd} : 0
.ends driver
