* stand-in core of ideal switches and capacitors: 3 stages, k branches, each stage two flying capacitors
* of {cfly}; the slow-switching output resistance is 3 / (2 k f cfly). Each switch closes only near the top of
* its drive, so a flying node floats while its plate moves, as behind a break-before-make switch
.subckt ideal_stage IN OUT CK CKB
S1 IN A CKB 0 closed
S2 IN B CK 0 closed
S3 A OUT CK 0 closed
S4 B OUT CKB 0 closed
C1 CK A {cfly}
C2 CKB B {cfly}
.model closed sw vt=0.28 vh=0 ron=10 roff=1e12
.ends ideal_stage
.subckt dtcccp_core VIN VOUT CK CKB
X1 VIN n1 CK CKB ideal_stage
X2 n1 n2 CK CKB ideal_stage
X3 n2 VOUT CK CKB ideal_stage
X4 VIN m1 CK CKB ideal_stage
X5 m1 m2 CK CKB ideal_stage
X6 m2 VOUT CK CKB ideal_stage
X7 VIN p1 CK CKB ideal_stage
X8 p1 p2 CK CKB ideal_stage
X9 p2 VOUT CK CKB ideal_stage
.ends dtcccp_core
.subckt output_cap VOUT VSS
C1 VOUT VSS 2n
.ends output_cap
