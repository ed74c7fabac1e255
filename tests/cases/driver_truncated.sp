* driver stand-in: each plate through ideal switches and a resistor set by its 10-90 time, gates as fixed levels
.param rise_a=0.5u fall_a=0.5u rise_b=0.5u fall_b=0.5u low_a=0 low_b=0 gn_a=0.55 gn_b=0.55 gp_a=-0.25 gp_b=-0.25
.param extra=0
.subckt driver CKP CKN CKBP CKBN PLATE PLATEB CKG CKBG VIN VSS
SUA VIN upa VSS CKP low
RUA upa PLATE {rise_a / (log(9) * cload)}
RDA PLATE dna {fall_a / (log(9) * cload)}
SDA dna lowa CKN VSS high
