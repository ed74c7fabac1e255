* stand-in mim_array of ideal capacitors: halves of 1 pF and 1.0045 pF, 40 fF from each bottom plate to ground
.subckt mim_array TA BA TB BB DUM
CA TA BA 1p
CB TB BB {cb}
CBA BA 0 40f
CBB BB 0 40f
CD DUM 0 1f
.ends
.param cb = 1.0045p
