* df_pair stand-in: two identical level-1 nfets, with offset sources vos1 and vos2 in series with the gates
.param vos1=0 vos2=0
.subckt df_pair D1 D2 G1 G2 S B
Vos1 G1 gate1 {vos1}
Vos2 G2 gate2 {vos2}
M1 D1 gate1 S B ideal W=8u L=2u
M2 D2 gate2 S B ideal W=8u L=2u
.model ideal nmos level=1 vto=0.3 kp=20u
.ends df_pair
