* driver stand-in: each plate through ideal switches and a resistor set by its 10-90 time, gates as fixed levels;
* each gate clock a linear pulse whose 90 % points sit lead_ ahead of its plate's 90 % fall and lag_ after its
* plate's 90 % rise
.param rise_a=0.5u fall_a=0.5u rise_b=0.5u fall_b=0.5u low_a=0 low_b=0 gn_a=0.55 gn_b=0.55 gp_a=-0.25 gp_b=-0.25
.param extra=0
.param gate_high_a=0.6 gate_high_b=0.6 gate_low_a=0 gate_low_b=0 lead_a=0.3u lag_a=0.3u lead_b=0.3u lag_b=0.3u
.param gate_edge=50n
.subckt driver CKP CKN CKBP CKBN PLATE PLATEB CKG CKBG VIN VSS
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
* the late phases cross half way 10 ns into their 20 ns edges, at 5 us plus the gap and half a period on
VCKG CKG VSS pulse({gate_low_a} {gate_high_a}
+ {5.01u + gap + fall_a * log(10 / 9) / log(9) - lead_a - 0.9 * gate_edge} {gate_edge} {gate_edge}
+ {0.5 / fclk + rise_a * log(10) / log(9) + lag_a - gap - fall_a * log(10 / 9) / log(9) + lead_a - 0.2 * gate_edge}
+ {1 / fclk})
VCKBG CKBG VSS pulse({gate_low_b} {gate_high_b}
+ {5.01u + 0.5 / fclk + fall_b * log(10 / 9) / log(9) - lead_b - 0.9 * gate_edge} {gate_edge} {gate_edge}
+ {0.5 / fclk + gap + rise_b * log(10) / log(9) + lag_b - fall_b * log(10 / 9) / log(9) + lead_b - 0.2 * gate_edge}
+ {1 / fclk})
.ends driver
