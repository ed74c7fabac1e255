* df_pair, extracted by Magic, cut off part way
.subckt df_pair D1 D2 G1 G2 S B
X0 S G2 D2 B sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=2
X1 D1 G1 S B sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.29 ps=2.
