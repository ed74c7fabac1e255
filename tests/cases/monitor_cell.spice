* a small block supplied from VSENSE: a split bulk-driven pair, its tail and loads, and one nfet on its gate's bulk
.subckt dfnfet_w4_l1_f4_split_d2 D1 D2 G1 G2 S B1 B2 DNW
XM1 D1 G1 S B1 sky130_fd_pr__nfet_01v8_lvt W=4 L=1 m=4
XM2 D2 G2 S B2 sky130_fd_pr__nfet_01v8_lvt W=4 L=1 m=4
.ends dfnfet_w4_l1_f4_split_d2

.subckt sense VDIV VREF BIAS OUT VSENSE VSS
XIN outb OUT VSENSE VSENSE tail VDIV VREF VSENSE dfnfet_w4_l1_f4_split_d2
XT tail BIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 m=2
XLA outb outb VSENSE VSENSE sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 m=1
XLB OUT outb VSENSE VSENSE sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 m=1
XK BIAS BIAS VSS BIAS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 m=1
.ends sense
