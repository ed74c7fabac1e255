driver hold and release: the phases stop with CK high for t_hold, then release; first plate edges and held power
.param cload=6.72n cgate=300p cbehind=84p gap=0.3u fclk=25k tr=20n t_hold=10m tmax=1u
.param t_stop={5u + 2 / fclk + gap} t_release={t_stop + t_hold} t_end={t_release + 100u}

Xdut ckp ckn ckbp ckbn plate plateb ckg ckbg vin 0 driver
Vin vin 0 {vdd}

* two periods with break-before-make as in driver_edge, a stop in the held state and a release into the other
Vckp ckp 0 pwl(0 0 5u 0 {5u + tr} {vdd} {5u + 0.5 / fclk} {vdd} {5u + 0.5 / fclk + tr} 0 {5u + 1 / fclk} 0
+ {5u + 1 / fclk + tr} {vdd} {5u + 1.5 / fclk} {vdd} {5u + 1.5 / fclk + tr} 0 {5u + 2 / fclk} 0
+ {5u + 2 / fclk + tr} {vdd} {t_release + gap} {vdd} {t_release + gap + tr} 0)
Vckn ckn 0 pwl(0 0 {5u + gap} 0 {5u + gap + tr} {vdd} {5u + 0.5 / fclk - gap} {vdd} {5u + 0.5 / fclk - gap + tr} 0
+ {5u + 1 / fclk + gap} 0 {5u + 1 / fclk + gap + tr} {vdd} {5u + 1.5 / fclk - gap} {vdd}
+ {5u + 1.5 / fclk - gap + tr} 0 {t_stop} 0 {t_stop + tr} {vdd} {t_release} {vdd} {t_release + tr} 0)
Bckbp ckbp 0 v = v(vin) - v(ckn)
Bckbn ckbn 0 v = v(vin) - v(ckp)

Cplate plate 0 {cload}
Cplateb plateb 0 {cload}

* gate clocks loaded as in driver_gate
Cgate ckg ga {cgate}
Cbehind ga 0 {cbehind}
Rclamp ga 0 1g
Cgateb ckbg gb {cgate}
Cbehindb gb 0 {cbehind}
Rclampb gb 0 1g

* times as node voltages, so that the control block can read them
Vstop stop 0 {t_stop}
Vrelease release 0 {t_release}
Vhold hold 0 {t_hold}

* the step may grow to tmax while held; the release is a breakpoint of every phase, so the steps shrink again there
.tran 5n {t_end} 0 {tmax}

.control
set noaskquit
run

let vdd = vecmax(v(vin))
let hi = 0.9 * vdd
let lo = 0.1 * vdd
let mid = 0.5 * vdd
let t_stop = vecmax(v(stop))
let t_release = vecmax(v(release))
let t_hold = vecmax(v(hold))

* first edges after the release, plate rising and plateb falling; each edge starts at its last crossing since the
* stop, so a plate that drifts while held shows the drift as a long edge
meas tran rise_a trig v(plate) val=$&lo rise=last td=$&t_stop targ v(plate) val=$&hi rise=1 td=$&t_release
meas tran fall_b trig v(plateb) val=$&hi fall=last td=$&t_stop targ v(plateb) val=$&lo fall=1 td=$&t_release
let t_first_edge_us = 1e6 * ((rise_a gt fall_b) * rise_a + (rise_a le fall_b) * fall_b)
meas tran latency trig v(ckn) val=$&mid fall=1 td=$&t_release targ v(plate) val=$&hi rise=1 td=$&t_release
let t_release_us = 1e6 * latency

* power from VIN over the second half of the hold
let held_from = t_release - 0.5 * t_hold
meas tran i_held avg i(vin) from=$&held_from to=$&t_release
let p_held_nw = -1e9 * vdd * i_held
* held plates at the release, the worse one's distance from its rail as a share of VIN
meas tran held_a find v(plate) at=$&t_release
meas tran held_b find v(plateb) at=$&t_release
let drift_a = held_a
let drift_b = vdd - held_b
let plate_held_pct = 100 * ((drift_a gt drift_b) * drift_a + (drift_a le drift_b) * drift_b) / vdd

* the held plate's boosted gates just before the release: the pfet gate that keeps it low must stay above VIN
let just_before = t_release - 1u
meas tran gp_held_v find v(xdut.gp) at=$&just_before
meas tran gn_held_v find v(xdut.gn) at=$&just_before
print t_first_edge_us t_release_us p_held_nw plate_held_pct gp_held_v gn_held_v
.endc
.end
