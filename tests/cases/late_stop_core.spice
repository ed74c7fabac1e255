* stand-in core whose output is forced up a slow ramp, so that the bench comparator's 0.51 V trip is first crossed
* at t_cross, near the end of the 6 ms run; the resistor draws input power so that the efficiency is defined
.param t_cross=5.97m
.subckt dtcccp_core VIN VOUT CK CKB
Vout VOUT 0 pwl(0 0 1m 0.45 {t_cross} 0.51 6m 0.52)
Rin VIN 0 1meg
.ends dtcccp_core
.subckt output_cap VOUT VSS
C1 VOUT VSS 10p
.ends output_cap
