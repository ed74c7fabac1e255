driver output inverters: current through both devices of a plate at once, against the load's charging current
.param cload=6.72n cgate=300p cbehind=84p gap=0.3u fclk=25k tr=20n

Xdut ckp ckn ckbp ckbn plate plateb ckg ckbg vin 0 driver
Vin vin 0 {vdd}

* phases with break-before-make, as in driver_edge
Vckp ckp 0 pulse(0 {vdd} 5u {tr} {tr} {0.5 / fclk - tr} {1 / fclk})
Vckn ckn 0 pulse(0 {vdd} {5u + gap} {tr} {tr} {0.5 / fclk - 2 * gap - tr} {1 / fclk})
Vckbp ckbp 0 pulse({vdd} 0 {5u + gap} {tr} {tr} {0.5 / fclk - 2 * gap - tr} {1 / fclk})
Vckbn ckbn 0 pulse({vdd} 0 5u {tr} {tr} {0.5 / fclk - tr} {1 / fclk})

Cplate plate 0 {cload}
Cplateb plateb 0 {cload}

* gate clocks loaded as in driver_gate
Cgate ckg ga {cgate}
Cbehind ga 0 {cbehind}
Rclamp ga 0 1g
Cgateb ckbg gb {cgate}
Cbehindb gb 0 {cbehind}
Rclampb gb 0 1g

* the load as a node voltage, so that the control block can read it
Vcload load 0 {cload}

.save v(plate) v(plateb) v(load)
.save @m.xdut.xmp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xmn.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xdut.xmpb.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xmnb.msky130_fd_pr__nfet_01v8_lvt[id]

.control
set noaskquit
tran 5n 125u 0 20n

* third period only; a device conducts VIN to VSS no more than the smaller of the two currents of its inverter
let window = (time gt 85u) * (time lt 125u)
let ip_a = abs(@m.xdut.xmp.msky130_fd_pr__pfet_01v8_lvt[id])
let in_a = abs(@m.xdut.xmn.msky130_fd_pr__nfet_01v8_lvt[id])
let ip_b = abs(@m.xdut.xmpb.msky130_fd_pr__pfet_01v8_lvt[id])
let in_b = abs(@m.xdut.xmnb.msky130_fd_pr__nfet_01v8_lvt[id])
let both_a = (ip_a lt in_a) * ip_a + (ip_a ge in_a) * in_a
let both_b = (ip_b lt in_b) * ip_b + (ip_b ge in_b) * in_b
let cross_a = vecmax(both_a * window)
let cross_b = vecmax(both_b * window)
let i_cross_ua = 1e6 * ((cross_a gt cross_b) * cross_a + (cross_a le cross_b) * cross_b)

* charging current of the slower plate
let cl = vecmax(v(load))
let load_a = vecmax(abs(cl * deriv(v(plate))) * window)
let load_b = vecmax(abs(cl * deriv(v(plateb))) * window)
let i_load_ua = 1e6 * ((load_a lt load_b) * load_a + (load_a ge load_b) * load_b)
let cross_pct = 100 * i_cross_ua / i_load_ua
print i_cross_ua i_load_ua cross_pct
.endc
.end
