monitor decision delay: VSENSE held 10 mV under the rising trip, then stepped in 10 ns to 10 mV over it
.param under=0.6 over=0.6 t_approach=6m t_hold=1u edge=10n

Xdut vsense vref pump_off 0 monitor

Vref vref 0 0.25
Vsense vsense 0 pwl(0 0 {t_approach} {under} {t_approach + t_hold} {under} {t_approach + t_hold + edge} {over})

* the time of the step as a node voltage, so that the control block can read it after the second run
Vstep step_at 0 {t_approach + t_hold}

* the clock path's plain PUMP_OFF gate as the load, sized as [clockgen.plain] in sizes/pump.toml
Vinc vinc 0 {vdd}
Xload_nfet load pump_off 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 m=1
Xload_pfet load pump_off vinc vinc sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 m=40

.control
set noaskquit

* step timing, kept in the const plot so that both runs can read it
let t_hold = 300u
let edge = 10n

* search on the parameters' own ramp, 0 to 0.6 V at 0.1 V/ms; the last upward crossing is searched from two
* samples ahead, because ngspice misreads a crossing in the first interval after td
tran 1u 6m 0 1u
let n = length(time)
let margin = v(pump_off) - v(vsense) / 2
let above = margin gt 0
let rising = above[2,n-1] gt above[1,n-2]
let t_before = vecmax(rising * time[0,n-3])
if vecmax(rising) = 0
  let t_before = 2 * vecmax(time)
end

* a PUMP_OFF that is not high at the top of the ramp has no rising trip, whatever glitched on the way up
if margin[n-1] le 0
  let t_before = 2 * vecmax(time)
end
meas tran t_rise when margin=0 rise=1 td=$&t_before
meas tran rise_v find v(vsense) at=$&t_rise
print rise_v

* step from the low state: the comparator is bistable inside its hysteresis, so VSENSE comes up from 0 and holds
* 10 mV under the trip before it steps
let level_under = rise_v - 10m

* the approach rises at the trip bench's 0.1 V/ms, since a faster rise can trip the monitor before the step
let t_approach = level_under / 100
let t_end = t_approach + t_hold + 100u
let level_over = rise_v + 10m
alterparam under = $&level_under
alterparam over = $&level_over
alterparam t_approach = $&t_approach
alterparam t_hold = $&t_hold
alterparam edge = $&edge
reset
tran 1u $&t_end 0 0.1u
let t_step = vecmax(v(step_at))

* from the middle of the step to PUMP_OFF at half of VSENSE; a PUMP_OFF already high before the step has
* tripped on the approach, and the search is then moved past the end so that the measure fails
let margin = v(pump_off) - v(vsense) / 2
let t_search = t_step - 10u
let t_before = t_step - 1u
meas tran margin_before find margin at=$&t_before
if margin_before gt 0
  let t_search = 2 * vecmax(time)
end
meas tran t_cross when margin=0 rise=1 td=$&t_search
let t_us = 1e6 * (t_cross - t_step - edge / 2)
print t_us
.endc
.end
