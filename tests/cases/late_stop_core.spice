* stand-in core whose output is forced up a slow ramp, so that the bench comparator's 0.52 V trip is first crossed
* at t_cross, near the end of the 6 ms run; the resistor draws input power so that the efficiency is defined, and
* the boost nodes that the bench watches follow the gate clocks
.param t_cross=5.97m
.subckt boost_nodes CKG CKBG
RGA CKG GA 1
RGB CKBG GB 1
.ends boost_nodes
.subckt dtcccp_core VIN VOUT CK CKB CKG CKBG
Vout VOUT 0 pwl(0 0 1m 0.45 {t_cross} 0.52 6m 0.53)
Rin VIN 0 1meg
X0_1 CKG CKBG boost_nodes
X0_3 CKG CKBG boost_nodes
.ends dtcccp_core
.subckt output_cap VOUT VSS
C1 VOUT VSS 10p
.ends output_cap
