* driver stand-in that follows its phases: PLATE low while CKN is high and PLATEB the complement, CKG at its own
* level while CKP is high and CKBG while CKBP is, so that both gate clocks are high for the phase gap at every
* edge; the plates are ideal drives, and extra draws a fixed current from VIN
.param gate_high_a=0.6 gate_high_b=0.6 extra=0
.subckt driver CKP CKN CKBP CKBN PLATE PLATEB CKG CKBG VIN VSS
BA PLATE VSS v = v(VIN) * (1 - v(CKN) / {vdd})
BB PLATEB VSS v = v(VIN) * v(CKN) / {vdd}
BG CKG VSS v = {gate_high_a} * v(CKP) / {vdd}
BGB CKBG VSS v = {gate_high_b} * v(CKBP) / {vdd}
IX VIN VSS {extra}
.ends driver
