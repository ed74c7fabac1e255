* a small two-level block for the layout generator: every device mapping, a MIM and an instance
.subckt mim_u10_r1_c2 TOP BOT
XC TOP BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=2
.ends mim_u10_r1_c2

.subckt pair A B OA OB VIN VSS
XP OA A VIN OB sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 m=1
XN OA A VSS OB sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 m=1
XC A OB mim_u10_r1_c2
.ends pair

.subckt block IN INB OUT OUTB VIN VSS
XI IN INB mid midb VIN VSS pair
XQ OUT mid VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 m=2
XR OUTB midb VIN VIN sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 m=3
.ends block
