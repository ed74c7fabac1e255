dtcccp_core start-up into 5 uA, with gate clocks and a bench comparator of 40 mV hysteresis
* the core and its output capacitor come from the schematic; the clocks, comparator and load below are ideal
.param fclk=25k vhi=0.52 vlo=0.48 regulate=1 gap=0
.param t_rise=0.2u t_fall=0.2u t_gate=0.2u gate_window=0.5u early=1 gate_swing=2 gate_delay=0 gate_start=0
.param t_decide=5u t_restart=1u

* gear integration: trapezoidal ringing on the ideal drives would count as drawn charge
.option method=gear

Xcore vin vout ck ckb ckg ckbg dtcccp_core
Xcout vout 0 output_cap

* input ramps to the supply between 10 and 20 us
Vin vin 0 pwl(0 0 10u 0 20u {vdd})

* load: 5 uA that softens below 50 mV, and wiring
Bload vout 0 i = 5u * tanh(max(v(vout), 0) / 20m)
Cload vout 0 10p

* comparator: the switch closes above vhi and opens below vlo
Vone one 0 1
Soff one off vout 0 hysteresis
Roff off 0 10k
Coff off 0 10p
.model hysteresis sw vt={(vhi + vlo) / 2} vh={(vhi - vlo) / 2} ron=1 roff=1e12

* the decision to stop comes t_decide late, and the release t_decide plus the clock path's restart late
Tstop off 0 stop_late 0 z0=1k td={t_decide}
Rstop stop_late 0 1k
Trun off 0 run_late 0 z0=1k td={t_decide + t_restart}
Rrun run_late 0 1k
Breq req 0 v = {regulate} * max(v(stop_late), v(run_late))

* a stop takes effect once the phase reaches the held state, CK low and CKB high with CKG high and CKBG low,
* which is the last part of each period and the first part of the next
.param period={1 / fclk} lead={early * gate_window} lag={(1 - early) * gate_window}
.param t0={gate_window + t_gate + 0.1u}
.param held_from={t0 + period / 2 + max(t_fall, t_rise + lag + t_gate) + 0.1u} held_to={t0 - lead - t_gate}
Bphase phase 0 v = (v(ramp) - floor(v(ramp))) * {period}
Binside inside 0 v = max(v(phase) > {held_from}, v(phase) < {held_to})
Cstop stop 0 1p
Bstop 0 stop i = 1p / 10n * (v(req) * max(v(inside), v(stop) > 0.5) - v(stop))

* the phase counts periods from the last release and, while stopped, settles on the nearest whole period, so a
* release starts a new period at once
Cramp ramp 0 1n
Bramp 0 ramp i = 1n * {fclk} * (1 - v(stop)) + 1n / 0.2u * v(stop) * (floor(v(ramp) + 0.5) - v(ramp))

* plates and gate clocks as linear edges within each period, 0 to 1; gap > 0 puts both plates low around each
* edge, and gate_delay moves every gate clock edge later
.func slope(x, a, w) = max(0, min(1, (x - a) / w))
Bcku cku 0 v = slope(v(phase), {t0 + gap}, {t_rise}) - slope(v(phase), {t0 + period / 2}, {t_fall})
Bckbu ckbu 0 v = 1 - slope(v(phase), {t0}, {t_fall}) + slope(v(phase), {t0 + period / 2 + gap}, {t_rise})
Bckgu ckgu 0 v = 1 - slope(v(phase), {t0 + t_rise + lag + gate_delay}, {t_gate})
+ + slope(v(phase), {t0 + period / 2 - lead - t_gate + gate_delay}, {t_gate})
Bckbgu ckbgu 0 v = slope(v(phase), {t0 - lead - t_gate + gate_delay}, {t_gate})
+ - slope(v(phase), {t0 + period / 2 + t_rise + lag + gate_delay}, {t_gate})

* drives: held at CK low and CKB high while stopped; the gate clocks stay low until gate_start
Bck cks 0 v = v(vin) * (1 - v(stop)) * v(cku)
Bckb ckbs 0 v = v(vin) * (v(stop) + (1 - v(stop)) * v(ckbu))
Bckg ckgs 0 v = {gate_swing} * v(vin) * (time > {gate_start}) * (v(stop) + (1 - v(stop)) * v(ckgu))
Bckbg ckbgs 0 v = {gate_swing} * v(vin) * (time > {gate_start}) * (1 - v(stop)) * v(ckbgu)
Vck cks ck 0
Vckb ckbs ckb 0
Vckg ckgs ckg 0
Vckbg ckbgs ckbg 0

* charge that a driver would draw from the input: what flows out into the plates at VIN, and the net charge that
* each gate clock takes from its 2 VIN rail while its pull-up is on, from the start of its rise to the start of its
* fall, which a rail made from VIN pays twice over
Bckgr ckgr 0 v = (time > {gate_start}) * max(v(stop), max(v(phase) > {t0 + period / 2 - lead - t_gate + gate_delay},
+ v(phase) < {t0 + t_rise + lag + gate_delay}))
Bckbgr ckbgr 0 v = (time > {gate_start}) * (1 - v(stop)) * (v(phase) > {t0 - lead - t_gate + gate_delay})
+ * (v(phase) < {t0 + period / 2 + t_rise + lag + gate_delay})

* the charges integrate on 1 nF nodes, 1 V a nC, so that they follow the solver's own integration through each
* short edge
Cqin qin 0 1n
Bqin 0 qin i = -i(vin)
Cqdrive qdrive 0 1n
Bqdrive 0 qdrive i = max(i(vck), 0) + max(i(vckb), 0)
Cqgate qgate 0 1n
Bqgate 0 qgate i = 2 * (i(vckg) * v(ckgr) + i(vckbg) * v(ckbgr))

* both gate clocks high, where the boost nodes must hold
Bboth both 0 v = (v(ckg) > 0.95 * {gate_swing} * v(vin)) * (v(ckbg) > 0.95 * {gate_swing} * v(vin))

.control
set noaskquit
let t_supply = 20u
let t_end = 6m
tran 0.2u 6m 0 0.5u uic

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
meas tran qdrive_from find v(qdrive) at=$&t_from
meas tran qgate_from find v(qgate) at=$&t_from
meas tran vout_avg avg v(vout) from=$&t_from to=6m
let vin_v = v(vin)[last]
let p_gate_nw = (v(qgate)[last] - qgate_from) * vin_v / (t_end - t_from)
let p_in_nw = (v(qin)[last] - qin_from + v(qdrive)[last] - qdrive_from) * vin_v / (t_end - t_from) + p_gate_nw
let eff_pct = vout_avg * 5u / (p_in_nw * 1e-9) * 100
let eff_plates_pct = vout_avg * 5u / ((p_in_nw - p_gate_nw) * 1e-9) * 100
print stalled startup_ms vout_min_v vout_max_v ripple_mv p_in_nw p_gate_nw eff_pct eff_plates_pct

* open loop: the clocks never stop; the boost nodes of the first and last stage of one branch are watched while
* both gate clocks are high, against their clean high level
alterparam regulate=0
reset
tran 0.2u 6m 0 0.5u uic
meas tran vopen_v avg v(vout) from=5.5m to=6m
let late = time gt 5.5m
let both = v(both) * late
let only_a = (v(ckg) gt 0.95 * vecmax(v(ckg))) * (v(ckbg) lt 0.05 * vecmax(v(ckg))) * late
let only_b = (v(ckbg) gt 0.95 * vecmax(v(ckg))) * (v(ckg) lt 0.05 * vecmax(v(ckg))) * late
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
print vopen_v droop_mv
.endc
.end
