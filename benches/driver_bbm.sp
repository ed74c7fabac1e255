driver output inverters: current through both devices of a plate at once, against the load's charging current
.param cload=6.72n cgate=300p cbehind=84p wp=49.78 mp=175 wn=49.78 mn=50 gap=0.3u fclk=25k tr=20n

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

* copies of the output devices' nets, read by name since an extracted driver keeps net names but not devices
Ecopy_gp copy_gp 0 xdut.gp 0 1
Ecopy_gn copy_gn 0 xdut.gn 0 1
Ecopy_gpb copy_gpb 0 xdut.gpb 0 1
Ecopy_gnb copy_gnb 0 xdut.gnb 0 1
Ecopy_plate copy_plate 0 plate 0 1
Ecopy_plateb copy_plateb 0 plateb 0 1

* replica output devices on the copies, so that they carry the driver's currents and draw nothing from it
Xplate_pfet copy_plate copy_gp vin copy_plateb sky130_fd_pr__pfet_01v8_lvt W={wp} L=0.35 m={mp}
Xplate_nfet copy_plate copy_gn 0 copy_plateb sky130_fd_pr__nfet_01v8_lvt W={wn} L=0.5 m={mn}
Xplateb_pfet copy_plateb copy_gpb vin copy_plate sky130_fd_pr__pfet_01v8_lvt W={wp} L=0.35 m={mp}
Xplateb_nfet copy_plateb copy_gnb 0 copy_plate sky130_fd_pr__nfet_01v8_lvt W={wn} L=0.5 m={mn}

.save v(plate) v(plateb) v(load) v(vin) v(copy_gp) v(copy_gn) v(copy_gpb) v(copy_gnb)
.save @m.xplate_pfet.msky130_fd_pr__pfet_01v8_lvt[id] @m.xplate_nfet.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xplateb_pfet.msky130_fd_pr__pfet_01v8_lvt[id] @m.xplateb_nfet.msky130_fd_pr__nfet_01v8_lvt[id]

.control
set noaskquit
tran 5n 200u 0 20n

* one period from the first output gate edge after 85 us, so that a driver latency of up to most of a half period
* still gives a whole period; a gate net missing from the netlist, or one that never crosses mid-supply both ways
* by the end, leaves its measure undefined and the run fails
let mid = 0.5 * vecmax(v(vin))
meas tran gp_fall when v(copy_gp)=$&mid fall=1 td=85u
meas tran gp_rise when v(copy_gp)=$&mid rise=1 td=85u
meas tran gn_fall when v(copy_gn)=$&mid fall=1 td=85u
meas tran gn_rise when v(copy_gn)=$&mid rise=1 td=85u
meas tran gpb_fall when v(copy_gpb)=$&mid fall=1 td=85u
meas tran gpb_rise when v(copy_gpb)=$&mid rise=1 td=85u
meas tran gnb_fall when v(copy_gnb)=$&mid fall=1 td=85u
meas tran gnb_rise when v(copy_gnb)=$&mid rise=1 td=85u
let edges = gp_fall * gp_rise * gn_fall * gn_rise * gpb_fall * gpb_rise * gnb_fall * gnb_rise
meas tran first_edge when v(copy_gp)=$&mid cross=1 td=85u
let window_from = first_edge - 1u
let window_to = window_from + 40u
let window = (time gt window_from) * (time lt window_to) * (edges gt 0)

* channel currents of the replicas; a 0 V source in a drain would add the displacement current of its junction
* and overlap on every plate edge, far above the channel's crossover
let ip_a = abs(@m.xplate_pfet.msky130_fd_pr__pfet_01v8_lvt[id])
let in_a = abs(@m.xplate_nfet.msky130_fd_pr__nfet_01v8_lvt[id])
let ip_b = abs(@m.xplateb_pfet.msky130_fd_pr__pfet_01v8_lvt[id])
let in_b = abs(@m.xplateb_nfet.msky130_fd_pr__nfet_01v8_lvt[id])

* a device conducts VIN to VSS no more than the smaller of the two currents of its inverter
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
