driver plate edges, boosted gate levels and settled plate levels
.param cload=6.72n cgate=300p cbehind=84p gap=0.3u fclk=25k tr=20n

Xdut ckp ckn ckbp ckbn plate plateb ckg ckbg vin 0 driver
Vin vin 0 {vdd}

* phases with break-before-make: ckp rises at 5 us and ckn a gap later; ckn falls half a period on and ckp a gap after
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

* both plates under half the supply at once, the gap that lets the core pump backwards
Bboth both 0 v = (v(plate) < {vdd / 2}) * (v(plateb) < {vdd / 2})

.control
set noaskquit
tran 5n 200u 0 20n

* the third period's edges, found from 85 us, so that a driver latency of up to most of a half period still
* gives the same edges; a plate that never crosses leaves its measure undefined and the run fails
let vdd = vecmax(v(vin))
let hi = 0.9 * vdd
let lo = 0.1 * vdd
let mid = 0.5 * vdd
meas tran t_fall_a when v(plate)=$&mid fall=1 td=85u
meas tran t_rise_a when v(plate)=$&mid rise=1 td=$&t_fall_a
meas tran t_next_a when v(plate)=$&mid fall=1 td=$&t_rise_a
meas tran t_fall_b when v(plateb)=$&mid fall=1 td=$&t_fall_a
let before_fa = t_fall_a - 10u
let before_ra = t_rise_a - 10u
let before_fb = t_fall_b - 10u
let before_rb = t_fall_a - 10u
meas tran fall_a trig v(plate) val=$&hi fall=1 td=$&before_fa targ v(plate) val=$&lo fall=1 td=$&before_fa
meas tran rise_a trig v(plate) val=$&lo rise=1 td=$&before_ra targ v(plate) val=$&hi rise=1 td=$&before_ra
meas tran fall_b trig v(plateb) val=$&hi fall=1 td=$&before_fb targ v(plateb) val=$&lo fall=1 td=$&before_fb
meas tran rise_b trig v(plateb) val=$&lo rise=1 td=$&before_rb targ v(plateb) val=$&hi rise=1 td=$&before_rb
let t_rise_us = 1e6 * ((rise_a gt rise_b) * rise_a + (rise_a le rise_b) * rise_b)
let t_fall_us = 1e6 * ((fall_a gt fall_b) * fall_a + (fall_a le fall_b) * fall_b)

* latency from the late phase to the plate, and the time both plates spend low over one period
meas tran delay trig v(ckn) val=$&mid rise=1 td=85u targ v(plate) val=$&mid fall=1 td=85u
let period_to = before_fa + 40u
meas tran both_low integ v(both) from=$&before_fa to=$&period_to
let t_delay_us = 1e6 * delay
let t_both_low_us = 1e6 * both_low

* gate levels over the same period: the weaker of the two plates for each device
meas tran gn_a max v(xdut.gn) from=$&before_fa to=$&period_to
meas tran gn_b max v(xdut.gnb) from=$&before_fa to=$&period_to
meas tran gp_a min v(xdut.gp) from=$&before_fa to=$&period_to
meas tran gp_b min v(xdut.gpb) from=$&before_fa to=$&period_to
let vgn_max_v = (gn_a lt gn_b) * gn_a + (gn_a ge gn_b) * gn_b
let vgp_min_v = (gp_a gt gp_b) * gp_a + (gp_a le gp_b) * gp_b

* settled levels half a microsecond before the plate's next edge: low late in its low half, high late in its high
* half, with the other plate opposite
let late_low = t_rise_a - 0.5u
let late_high = t_next_a - 0.5u
meas tran low_a find v(plate) at=$&late_low
meas tran high_b find v(plateb) at=$&late_low
meas tran high_a find v(plate) at=$&late_high
meas tran low_b find v(plateb) at=$&late_high
let plate_low_v = (low_a gt low_b) * low_a + (low_a le low_b) * low_b
let plate_high_v = (high_a lt high_b) * high_a + (high_a ge high_b) * high_b

let plate_low_pct = 100 * plate_low_v / vdd
let plate_high_pct = 100 * plate_high_v / vdd
print t_rise_us t_fall_us vgp_min_v vgn_max_v plate_low_v plate_high_v plate_low_pct plate_high_pct
print t_delay_us t_both_low_us
.endc
.end
