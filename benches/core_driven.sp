dtcccp_core start-up into 5 uA, driven by the driver schematic from clock path phases, with a bench comparator of 40 mV hysteresis
* the core, its output capacitor and the driver come from the schematics; the phases, comparator and load below are ideal
.param fclk=25k vhi=0.52 vlo=0.48 regulate=1 gap=0.3u tr=20n
.param t_decide=5u t_restart=1u t_end=6m

* gear integration, as in core_startup
.option method=gear

Xdriver ckp ckn ckbp ckbn plate plateb ckg_out ckbg_out vin_driver 0 driver
Xcore vin_core vout ck ckb ckg ckbg dtcccp_core
Xcout vout 0 output_cap

* one input ramps to the supply between 10 and 20 us, and feeds the core and the driver through their own sensors
Vin vin 0 pwl(0 0 10u 0 20u {vdd})
Vcore vin vin_core 0
Vdriver vin vin_driver 0

* plate and gate clock sensors between the driver and the core
Vck plate ck 0
Vckb plateb ckb 0
Vckg ckg_out ckg 0
Vckbg ckbg_out ckbg 0

* load: 5 uA that softens below 50 mV, and wiring
Bload vout 0 i = 5u * tanh(max(v(vout), 0) / 20m)
Cload vout 0 10p

* comparator: the switch closes above vhi and opens below vlo
Vone one 0 1
Soff one off vout 0 hysteresis
Roff off 0 10k
Coff off 0 10p
.model hysteresis sw vt={(vhi + vlo) / 2} vh={(vhi - vlo) / 2} ron=1 roff=1e12

* the decision to stop comes t_decide late, and the release t_decide plus the clock path's restart late; the
* driver's own latency is simulated, so t_restart leaves it out
Tstop off 0 stop_late 0 z0=1k td={t_decide}
Rstop stop_late 0 1k
Trun off 0 run_late 0 z0=1k td={t_decide + t_restart}
Rrun run_late 0 1k
Breq req 0 v = {regulate} * max(v(stop_late), v(run_late))

* a stop takes effect once the phases reach the held state, CKP and CKN high so that PLATE is low and CKG high,
* which is the last part of each period and the first part of the next
.param period={1 / fclk} t0={tr + 0.2u}
.param held_from={t0 + period / 2 + gap + tr + 0.1u} held_to={t0 - 0.1u}
Bphase phase 0 v = (v(ramp) - floor(v(ramp))) * {period}
Binside inside 0 v = max(v(phase) > {held_from}, v(phase) < {held_to})
Cstop stop 0 1p
Bstop 0 stop i = 1p / 10n * (v(req) * max(v(inside), v(stop) > 0.5) - v(stop))

* the phase counts periods from the last release and, while stopped, settles on the nearest whole period, so a
* release starts a new period at once
Cramp ramp 0 1n
Bramp 0 ramp i = 1n * {fclk} * (1 - v(stop)) + 1n / 0.2u * v(stop) * (floor(v(ramp) + 0.5) - v(ramp))

* phases with break-before-make, 0 to 1 within each period: CKN falls at t0 and CKP a gap later, CKP rises half a
* period on and CKN a gap after it; CKBP and CKBN are the complements of CKN and CKP
.func slope(x, a, w) = max(0, min(1, (x - a) / w))
Bckpu ckpu 0 v = 1 - slope(v(phase), {t0 + gap}, {tr}) + slope(v(phase), {t0 + period / 2}, {tr})
Bcknu cknu 0 v = 1 - slope(v(phase), {t0}, {tr}) + slope(v(phase), {t0 + period / 2 + gap}, {tr})

* phases at VIN, held with CKP and CKN high while stopped
Bckp ckp 0 v = v(vin) * (v(stop) + (1 - v(stop)) * v(ckpu))
Bckn ckn 0 v = v(vin) * (v(stop) + (1 - v(stop)) * v(cknu))
Bckbp ckbp 0 v = v(vin) - v(ckn)
Bckbn ckbn 0 v = v(vin) - v(ckp)

* charges on 1 nF nodes, 1 V a nC: everything VIN delivers, the core's and the driver's shares, the charge that
* the plates push into the core, and the charge that the gate clocks push into it
Cqin qin 0 1n
Bqin 0 qin i = -i(vin)
Cqcore qcore 0 1n
Bqcore 0 qcore i = i(vcore)
Cqdriver qdriver 0 1n
Bqdriver 0 qdriver i = i(vdriver)
Cqplates qplates 0 1n
Bqplates 0 qplates i = max(i(vck), 0) + max(i(vckb), 0)
Cqgate qgate 0 1n
Bqgate 0 qgate i = max(i(vckg), 0) + max(i(vckbg), 0)

* seconds with the phases running, 1 V a second
Crunning running 0 1n
Brunning 0 running i = 1n * (1 - v(stop))

* the run length and the clock as node voltages, so that the control block can read them
Vend run_length 0 {t_end}
Vfclk clock 0 {fclk}

.tran 0.2u {t_end} 0 0.5u uic

.control
set noaskquit
run
let t_supply = 20u
let t_end = vecmax(v(run_length))

* start-up: the last time VOUT was outside 0.4 to 0.6 V
let outside = (v(vout) lt 0.4) or (v(vout) gt 0.6)
let last = length(time) - 1
let stalled = outside[last]
let settled = vecmax(time * outside)
if stalled > 0
  let startup_ms = (t_end - t_supply) * 1e3
  let settled = t_end - 100u
else
  let startup_ms = (settled - t_supply) * 1e3
end

* regulated window: from the comparator's first stop, or from start-up where it never stops, to the end
let stopped = v(stop) gt 0.5
let first_stop = vecmin(time + (1 - stopped) * 1)
let t_from = settled
if first_stop < t_end
  if first_stop > settled
    let t_from = first_stop
  end
end

* a first stop in the last 100 us leaves no window to average over, so the window is then the last 100 us
if t_from > t_end - 100u
  let t_from = t_end - 100u
end
let window = time gt t_from
let vout_min_v = vecmin(v(vout) + (1 - window) * 10)
let vout_max_v = vecmax(v(vout) * window)
let ripple_mv = (vout_max_v - vout_min_v) * 1e3
meas tran qin_from find v(qin) at=$&t_from
meas tran qcore_from find v(qcore) at=$&t_from
meas tran qdriver_from find v(qdriver) at=$&t_from
meas tran qplates_from find v(qplates) at=$&t_from
meas tran qgate_from find v(qgate) at=$&t_from
meas tran running_from find v(running) at=$&t_from
meas tran vout_avg avg v(vout) from=$&t_from to=$&t_end
let vin_v = v(vin)[last]
let length_s = t_end - t_from

* power is what VIN delivers to the core and the driver, with the driver's own losses and the true cost of its
* gate clock rails; core_startup instead counts the plate charge at VIN and twice each gate clock's rail charge.
* p_gate_nw keeps core_startup's count on the gate clocks' charge into the core, for comparison
let p_in_nw = (v(qin)[last] - qin_from) * vin_v / length_s
let p_core_nw = (v(qcore)[last] - qcore_from) * vin_v / length_s
let p_driver_nw = (v(qdriver)[last] - qdriver_from) * vin_v / length_s
let p_plates_nw = (v(qplates)[last] - qplates_from) * vin_v / length_s
let p_gate_nw = 2 * (v(qgate)[last] - qgate_from) * vin_v / length_s
let run_pct = 100 * (v(running)[last] - running_from) / length_s
let eff_pct = vout_avg * 5u / (p_in_nw * 1e-9) * 100
let eff_plates_pct = vout_avg * 5u / ((p_in_nw - p_gate_nw) * 1e-9) * 100
print stalled startup_ms vout_min_v vout_max_v ripple_mv p_in_nw p_gate_nw eff_pct eff_plates_pct
print p_core_nw p_driver_nw p_plates_nw run_pct

* open loop: the phases never stop; the boost nodes of the first and last stage of one branch are watched while
* both gate clocks are high, against their clean high level. CKG's level is read where the last whole period ends
* and CKBG's half a period before, where each is high for any driver latency under half a period; their peaks are
* no use, because every plate edge kicks both clocks well above their level
alterparam regulate=0
reset
run
let t_end = vecmax(v(run_length))
let fclk = vecmax(v(clock))
let open_from = t_end - 0.5m
if open_from < 0
  let open_from = 0
end
meas tran vopen_v avg v(vout) from=$&open_from to=$&t_end
let t_whole = floor(t_end * fclk + 1e-6) / fclk
let t_high_a = t_whole
let t_high_b = t_whole - 0.5 / fclk
meas tran high_a find v(ckg) at=$&t_high_a
meas tran high_b find v(ckbg) at=$&t_high_b
let gate_high_v = high_a
if high_b < gate_high_v
  let gate_high_v = high_b
end
let late = time gt open_from
let both = (v(ckg) gt 0.95 * gate_high_v) * (v(ckbg) gt 0.95 * gate_high_v) * late
let only_a = (v(ckg) gt 0.95 * gate_high_v) * (v(ckbg) lt 0.05 * gate_high_v) * late
let only_b = (v(ckbg) gt 0.95 * gate_high_v) * (v(ckg) lt 0.05 * gate_high_v) * late
let drop_1a = vecmax(v(xcore.x0_1.ga) * only_a) - vecmin(v(xcore.x0_1.ga) + (1 - both) * 10)
let drop_1b = vecmax(v(xcore.x0_1.gb) * only_b) - vecmin(v(xcore.x0_1.gb) + (1 - both) * 10)
let drop_3a = vecmax(v(xcore.x0_3.ga) * only_a) - vecmin(v(xcore.x0_3.ga) + (1 - both) * 10)
let drop_3b = vecmax(v(xcore.x0_3.gb) * only_b) - vecmin(v(xcore.x0_3.gb) + (1 - both) * 10)
let droop_mv = 1e3 * drop_1a
if 1e3 * drop_1b > droop_mv
  let droop_mv = 1e3 * drop_1b
end
if 1e3 * drop_3a > droop_mv
  let droop_mv = 1e3 * drop_3a
end
if 1e3 * drop_3b > droop_mv
  let droop_mv = 1e3 * drop_3b
end

* time with both gate clocks high, per plate edge; where it is zero there is no interval to droop over, and the
* droop reads 0
let points = length(time)
let steps = time[1,points - 1] - time[0,points - 2]
let overlap = mean(steps * both[1,points - 1]) * (points - 1)
let gate_overlap_us = 1e6 * overlap / (2 * (t_end - open_from) * fclk)
if overlap = 0
  let droop_mv = 0
end
print vopen_v droop_mv gate_high_v gate_overlap_us
.endc
.end
