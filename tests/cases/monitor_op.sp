monitor operating points at VSENSE = 0.5 V, one copy started in each state of its hysteresis
Xlow vlow vref pump_low 0 monitor
Xhigh vhigh vref pump_high 0 monitor
Vref vref 0 0.25
Vlow vlow 0 0.5
Vhigh vhigh 0 0.5
.nodeset v(xlow.out)=0 v(pump_low)=0 v(xhigh.out)=0.5 v(pump_high)=0.5

.control
op
let p_low_nw = -1e9 * v(vlow) * i(vlow)
let p_high_nw = -1e9 * v(vhigh) * i(vhigh)
let divider_pa = 1e12 * @m.xlow.xdb.msky130_fd_pr__nfet_01v8_lvt[id]
let divider_top_pa = 1e12 * @m.xlow.xdt.msky130_fd_pr__nfet_01v8_lvt[id]
print v(pump_low) v(pump_high) p_low_nw p_high_nw divider_pa divider_top_pa v(xlow.vdiv)
.endc
.end
