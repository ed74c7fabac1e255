driver output devices at one operating point of an edge: boosted gate, drain at half the supply
.param wn=50 mn=20 wp=50 mp=70 vgn=0.55 vgp=-0.25

* the nfet pulls a plate down through VIN / 2 while the other plate, its bulk, has risen half way; likewise the pfet
XMN dn gn 0 half sky130_fd_pr__nfet_01v8_lvt W={wn} L=0.5 m={mn}
XMP dp gp vin half sky130_fd_pr__pfet_01v8_lvt W={wp} L=0.35 m={mp}
Vin vin 0 {vdd}
Vhalf half 0 {vdd / 2}
Vdn dn 0 {vdd / 2}
Vdp dp 0 {vdd / 2}
Vgn gn 0 {vgn}
Vgp gp 0 {vgp}

.control
op
let i_n_ua = 1e6 * abs(i(vdn))
let i_p_ua = 1e6 * abs(i(vdp))
print i_n_ua i_p_ua
.endc
.end
