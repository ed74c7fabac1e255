monitor trips: VSENSE from 0 up to 0.6 V and back to 0.4 V at 0.1 V/ms, with VREF at 0.25 V
.param rate=100 top=0.6 bottom=0.4 vref=0.25
.param t_top={top / rate} t_end={t_top + (top - bottom) / rate}

Xdut vsense vref pump_off 0 monitor

Vref vref 0 {vref}
Vsense vsense 0 pwl(0 0 {t_top} {top} {t_end} {bottom})

* the clock path's plain PUMP_OFF gate as the load, sized as [clockgen.plain] in sizes/pump.toml
Vinc vinc 0 {vdd}
Xload_nfet load pump_off 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 m=1
Xload_pfet load pump_off vinc vinc sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 m=40

* the top of the ramp as a node voltage, so that the control block can read it
Vtop t_top 0 {t_top}

* a 1 us step moves VSENSE by 0.1 mV
.tran 1u {t_end} 0 1u

.control
set noaskquit
run

let t_top = vecmax(v(t_top))
let window = 50u
let settle = 50u
let n = length(time)
let margin = v(pump_off) - v(vsense) / 2

* rising trip at the last upward crossing before the top, so that an early glitch cannot stand in for it; the
* search starts two samples ahead of it, because ngspice misreads a crossing in the first interval after td, and
* past the end where there is none, so that the measure fails
let above = margin gt 0
let rising = (above[2,n-1] gt above[1,n-2]) and (time[2,n-1] le t_top)
let t_before = vecmax(rising * time[0,n-3])
if vecmax(rising) = 0
  let t_before = 2 * t_top
end
meas tran t_rise when margin=0 rise=1 td=$&t_before
meas tran rise_v find v(vsense) at=$&t_rise

* falling trip at the last downward crossing after the top
meas tran t_fall when margin=0 fall=last td=$&t_top
meas tran fall_v find v(vsense) at=$&t_fall
let hyst_mv = 1000 * (rise_v - fall_v)

* power at 0.5 V on either pass, the larger of the two
let p_in = -v(vsense) * i(vsense)
meas tran t_up when v(vsense)=0.5 rise=1
meas tran t_down when v(vsense)=0.5 fall=1
let up_from = t_up - window / 2
let up_to = t_up + window / 2
let down_from = t_down - window / 2
let down_to = t_down + window / 2
meas tran p_up avg p_in from=$&up_from to=$&up_to
meas tran p_down avg p_in from=$&down_from to=$&down_to
let power_nw = 1e9 * ((p_up gt p_down) * p_up + (p_up le p_down) * p_down)

* PUMP_OFF while VSENSE rises from 0 to the falling trip
meas tran t_quiet when v(vsense)=$&fall_v rise=1
meas tran early max v(pump_off) from=0 to=$&t_quiet
let early_mv = 1000 * early

* PUMP_OFF under VSENSE while it is meant to be high; the window stops short of the falling trip by the same
* settling time, because PUMP_OFF is already half way down at the trip itself
let high_from = t_rise + settle
let high_to = t_fall - settle
let gap = v(vsense) - v(pump_off)
meas tran gap_max max gap from=$&high_from to=$&high_to
let high_gap_mv = 1000 * gap_max

print rise_v fall_v hyst_mv power_nw early_mv high_gap_mv
.endc
.end
