dtcccp_core start-up into 5 uA, with a bench comparator of 20 mV hysteresis
* the core and its output capacitor come from the schematic; the bench parts below are ideal
.param fclk=25k vhi=0.51 vlo=0.49 regulate=1 gap=0

* gear integration: trapezoidal ringing on the ideal plate drives would count as drawn charge
.option method=gear

Xcore vin vout ck ckb dtcccp_core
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
Bstop stop 0 v = {regulate} * v(off)

* clock phase counts periods from the last release, so a release starts a new period at once
Cramp ramp 0 1n
Bramp 0 ramp i = 1n * {fclk} * (1 - v(stop)) - 1m * v(stop) * v(ramp)

* complementary plate drives, held at ck low and ckb high while stopped; gap > 0 puts both low around each edge
Bck cks 0 v = (1 - v(stop)) * v(vin) * 0.5 * (1 + tanh(30 * (sin(2 * pi * v(ramp)) - sin(pi * {fclk} * {gap}))))
Bckb ckbs 0 v = v(vin) - (1 - v(stop)) * v(vin) * 0.5 * (1 + tanh(30 * (sin(2 * pi * v(ramp)) + sin(pi * {fclk} * {gap}))))
Vck cks ck 0
Vckb ckbs ckb 0

* charge that a driver would draw from the input: only what flows out into the plates
Bdrawn drawn 0 v = max(i(vck), 0) + max(i(vckb), 0)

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
meas tran q_in integ i(vin) from=$&t_from to=6m
meas tran q_drive integ v(drawn) from=$&t_from to=6m
meas tran vout_avg avg v(vout) from=$&t_from to=6m
let p_in_nw = (-q_in + q_drive) * v(vin)[last] / (t_end - t_from) * 1e9
let eff_pct = vout_avg * 5u / (p_in_nw * 1e-9) * 100
print stalled startup_ms vout_min_v vout_max_v ripple_mv p_in_nw eff_pct

* open loop: the clocks never stop
alterparam regulate=0
reset
tran 0.2u 6m 0 0.5u uic
meas tran vopen_v avg v(vout) from=5.5m to=6m
print vopen_v
.endc
.end
