driver gate clocks: swing, lead on the plate's fall and lag after the plate's rise, with the plate edges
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

* each gate clock drives the boost capacitors of one phase with the core pfet gates behind them; the resistor
* stands in for the clamps that set the boost nodes' level
Cgate ckg ga {cgate}
Cbehind ga 0 {cbehind}
Rclamp ga 0 1g
Cgateb ckbg gb {cgate}
Cbehindb gb 0 {cbehind}
Rclampb gb 0 1g

.control
set noaskquit
tran 5n 200u 0 20n

* the third period's plate edges, found from 85 us as in driver_edge
let vdd = vecmax(v(vin))
let hi = 0.9 * vdd
let lo = 0.1 * vdd
let mid = 0.5 * vdd
meas tran t_fall_a when v(plate)=$&mid fall=1 td=85u
meas tran t_rise_a when v(plate)=$&mid rise=1 td=$&t_fall_a
meas tran t_next_a when v(plate)=$&mid fall=1 td=$&t_rise_a
meas tran t_fall_b when v(plateb)=$&mid fall=1 td=$&t_fall_a
meas tran t_rise_b when v(plateb)=$&mid rise=1 td=$&t_fall_b
meas tran t_next_b when v(plateb)=$&mid fall=1 td=$&t_rise_b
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

* gate clock levels: high in the middle of its plate's low half, low in the middle of the high half that follows
let high_at_a = (t_fall_a + t_rise_a) / 2
let low_at_a = (t_rise_a + t_next_a) / 2
let high_at_b = (t_fall_b + t_rise_b) / 2
let low_at_b = (t_rise_b + t_next_b) / 2
meas tran high_a find v(ckg) at=$&high_at_a
meas tran low_a find v(ckg) at=$&low_at_a
meas tran high_b find v(ckbg) at=$&high_at_b
meas tran low_b find v(ckbg) at=$&low_at_b
let swing_a = (high_a - low_a) / vdd
let swing_b = (high_b - low_b) / vdd
let gate_swing_ratio = (swing_a lt swing_b) * swing_a + (swing_a ge swing_b) * swing_b

* each gate clock at 90 % of its swing against its plate at 90 % of VIN; the search for the rise starts just
* after the plate's last rise, where the gate clock is high or falling
let top_a = low_a + 0.9 * (high_a - low_a)
let top_b = low_b + 0.9 * (high_b - low_b)
let search_a = t_fall_a - 19u
let search_b = t_fall_b - 19u
meas tran lead_a trig v(ckg) val=$&top_a rise=1 td=$&search_a targ v(plate) val=$&hi fall=1 td=$&search_a
meas tran lag_a trig v(plate) val=$&hi rise=1 td=$&t_fall_a targ v(ckg) val=$&top_a fall=1 td=$&t_fall_a
meas tran lead_b trig v(ckbg) val=$&top_b rise=1 td=$&search_b targ v(plateb) val=$&hi fall=1 td=$&search_b
meas tran lag_b trig v(plateb) val=$&hi rise=1 td=$&t_fall_b targ v(ckbg) val=$&top_b fall=1 td=$&t_fall_b
let gate_lead_us = 1e6 * ((lead_a lt lead_b) * lead_a + (lead_a ge lead_b) * lead_b)
let gate_lag_us = 1e6 * ((lag_a lt lag_b) * lag_a + (lag_a ge lag_b) * lag_b)

print gate_swing_ratio gate_lead_us gate_lag_us t_rise_us t_fall_us
print high_a low_a high_b low_b
.endc
.end
