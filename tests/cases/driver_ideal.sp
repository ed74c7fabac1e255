* driver stand-in: each plate through ideal switches and a resistor set by its 10-90 time, gates as fixed levels
.param rise_a=0.5u fall_a=0.5u rise_b=0.5u fall_b=0.5u low_a=0 low_b=0 gn_a=0.55 gn_b=0.55 gp_a=-0.25 gp_b=-0.25
.param extra=0
.subckt driver CKP CKN CKBP CKBN PLATE PLATEB VIN VSS
SUA VIN upa VSS CKP low
RUA upa PLATE {rise_a / (log(9) * cload)}
RDA PLATE dna {fall_a / (log(9) * cload)}
SDA dna lowa CKN VSS high
VLA lowa VSS {low_a}
SUB VIN upb VSS CKBP low
RUB upb PLATEB {rise_b / (log(9) * cload)}
RDB PLATEB dnb {fall_b / (log(9) * cload)}
SDB dnb lowb CKBN VSS high
VLB lowb VSS {low_b}
.model low sw vt={-vdd / 2} vh=0 ron=1m roff=1e12
.model high sw vt={vdd / 2} vh=0 ron=1m roff=1e12
BGN GN VSS v = v(CKN) > {vdd / 2} ? {gn_a} : 0
BGNB GNB VSS v = v(CKBN) > {vdd / 2} ? {gn_b} : 0
BGP GP VSS v = v(CKP) > {vdd / 2} ? {vdd} : {gp_a}
BGPB GPB VSS v = v(CKBP) > {vdd / 2} ? {vdd} : {gp_b}
IX VIN VSS {extra}
.ends driver
