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
tran 5n 125u 0 20n

let vdd = vecmax(v(vin))
let hi = 0.9 * vdd
let lo = 0.1 * vdd

* plate edges of the third period, as in driver_edge
meas tran fall_a trig v(plate) val=$&hi fall=1 td=85u targ v(plate) val=$&lo fall=1 td=85u
meas tran rise_a trig v(plate) val=$&lo rise=1 td=85u targ v(plate) val=$&hi rise=1 td=85u
meas tran fall_b trig v(plateb) val=$&hi fall=1 td=85u targ v(plateb) val=$&lo fall=1 td=85u
meas tran rise_b trig v(plateb) val=$&lo rise=1 td=85u targ v(plateb) val=$&hi rise=1 td=85u
let t_rise_us = 1e6 * ((rise_a gt rise_b) * rise_a + (rise_a le rise_b) * rise_b)
let t_fall_us = 1e6 * ((fall_a gt fall_b) * fall_a + (fall_a le fall_b) * fall_b)

* gate clock levels: high in the middle of its plate's low half, low just before it rises again
meas tran high_a find v(ckg) at=100u
meas tran low_a find v(ckg) at=124.5u
meas tran high_b find v(ckbg) at=120u
meas tran low_b find v(ckbg) at=104.5u
let swing_a = (high_a - low_a) / vdd
let swing_b = (high_b - low_b) / vdd
let gate_swing_ratio = (swing_a lt swing_b) * swing_a + (swing_a ge swing_b) * swing_b

* each gate clock at 90 % of its swing against its plate at 90 % of VIN
let top_a = low_a + 0.9 * (high_a - low_a)
let top_b = low_b + 0.9 * (high_b - low_b)
meas tran lead_a trig v(ckg) val=$&top_a rise=1 td=75u targ v(plate) val=$&hi fall=1 td=85u
meas tran lag_a trig v(plate) val=$&hi rise=1 td=85u targ v(ckg) val=$&top_a fall=1 td=85u
meas tran lead_b trig v(ckbg) val=$&top_b rise=1 td=95u targ v(plateb) val=$&hi fall=1 td=95u
meas tran lag_b trig v(plateb) val=$&hi rise=1 td=85u targ v(ckbg) val=$&top_b fall=1 td=85u
let gate_lead_us = 1e6 * ((lead_a lt lead_b) * lead_a + (lead_a ge lead_b) * lead_b)
let gate_lag_us = 1e6 * ((lag_a lt lag_b) * lag_a + (lag_a ge lag_b) * lag_b)

print gate_swing_ratio gate_lead_us gate_lag_us t_rise_us t_fall_us
print high_a low_a high_b low_b
.endc
.end
