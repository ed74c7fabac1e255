* stand-in core of ideal switches and capacitors: 3 stages, 3 branches, each stage two flying capacitors of {cfly};
* the slow-switching output resistance is 3 / (2 k f cfly). Each switch closes only near the top of its drive, so a
* flying node floats while its plate moves, as behind a break-before-make switch. The boost nodes GA and GB follow
* the gate clocks, and each sags by its share of 2 VIN while both gate clocks are high; cgate loads each gate clock
.param cfly=1n sag_1a=0 sag_1b=0 sag_3a=0 sag_3b=0 cgate=1f
.subckt ideal_stage IN OUT CK CKB CKG CKBG sag_a=0 sag_b=0
S1 IN A CKB 0 closed
S2 IN B CK 0 closed
S3 A OUT CK 0 closed
S4 B OUT CKB 0 closed
C1 CK A {cfly}
C2 CKB B {cfly}
BGA GA 0 v = v(CKG) * (1 - sag_a * (v(CKBG) > 0.3))
BGB GB 0 v = v(CKBG) * (1 - sag_b * (v(CKG) > 0.3))
.model closed sw vt=0.28 vh=0 ron=10 roff=1e12
.ends ideal_stage
.subckt dtcccp_core VIN VOUT CK CKB CKG CKBG
X0_1 VIN n1 CK CKB CKG CKBG ideal_stage sag_a={sag_1a} sag_b={sag_1b}
X0_2 n1 n2 CK CKB CKG CKBG ideal_stage
X0_3 n2 VOUT CK CKB CKG CKBG ideal_stage sag_a={sag_3a} sag_b={sag_3b}
X1_1 VIN m1 CK CKB CKG CKBG ideal_stage
X1_2 m1 m2 CK CKB CKG CKBG ideal_stage
X1_3 m2 VOUT CK CKB CKG CKBG ideal_stage
X2_1 VIN p1 CK CKB CKG CKBG ideal_stage
X2_2 p1 p2 CK CKB CKG CKBG ideal_stage
X2_3 p2 VOUT CK CKB CKG CKBG ideal_stage
CG CKG 0 {cgate}
CGB CKBG 0 {cgate}
.ends dtcccp_core
.subckt output_cap VOUT VSS
C1 VOUT VSS 20n
.ends output_cap
