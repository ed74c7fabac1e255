dtcccp_stage gate-boost nodes GA and GB with ideal clocks, IN and OUT held at open-loop first-stage levels
.param fclk=25k periods=10 t_edge=0.2u t_gate=0.2u window=0.5u
.param v_in={vdd} v_out={2 * vdd} gate_swing={2 * vdd}
.param period={1 / fclk} t0={window + t_gate + 0.1u} t_last={t0 + periods * period}

* gear: trapezoidal integration rings on the ideal drives, and the ringing would count as gate clock charge
.option method=gear

Xstage in out ck ckb ckg ckbg dtcccp_stage
Vin in 0 {v_in}
Vout out 0 {v_out}

* plates, and gate clocks with break-before-make against them
Vck ck 0 pulse(0 {vdd} {t0} {t_edge} {t_edge} {period / 2 - t_edge} {period})
Vckb ckb 0 pulse({vdd} 0 {t0} {t_edge} {t_edge} {period / 2 - t_edge} {period})
Vckg ckg 0 pulse({gate_swing} 0 {t0 + t_edge + window} {t_gate} {t_gate}
+ {period / 2 - t_edge - 2 * window - 2 * t_gate} {period})
Vckbg ckbg 0 pulse(0 {gate_swing} {t0 - window - t_gate} {t_gate} {t_gate} {period / 2 + t_edge + 2 * window} {period})

* gate clock charge, paid twice at VIN
Bgate gate 0 v = 2 * (max(-i(vckg), 0) + max(-i(vckbg), 0))

* timing for the control block
Vperiod mark_period 0 {period}
Vlast mark_last 0 {t_last}
Vlead mark_lead 0 {window + t_gate}
Vlag mark_lag 0 {t_edge + window}
Vgate mark_gate 0 {t_gate}

.tran 0.02u {t_last + period / 2 + t_edge + window + t_gate + 1u} 0 0.05u

.control
set noaskquit
run
let period = v(mark_period)[0]
let t_last = v(mark_last)[0]
let lead = v(mark_lead)[0]
let lag = v(mark_lag)[0]
let t_gate = v(mark_gate)[0]
let vin_v = v(in)[0]

* quiet levels either side of the last CK rise
let quiet_a_from = t_last - period / 4
let quiet_a_to = t_last - lead
let quiet_b_from = t_last + period / 4
let quiet_b_to = t_last + period / 2 - lead
meas tran ga_high_v avg v(xstage.ga) from=$&quiet_a_from to=$&quiet_a_to
meas tran gb_low_v avg v(xstage.gb) from=$&quiet_a_from to=$&quiet_a_to
meas tran ga_low_v avg v(xstage.ga) from=$&quiet_b_from to=$&quiet_b_to
meas tran gb_high_v avg v(xstage.gb) from=$&quiet_b_from to=$&quiet_b_to
let ga_swing_v = ga_high_v - ga_low_v
let gb_swing_v = gb_high_v - gb_low_v

* step of GA across its gate clock's rising edge
let rise_from = t_last + period / 2 - lead
let rise_to = rise_from + t_gate
meas tran ga_before find v(xstage.ga) at=$&rise_from
meas tran ga_after find v(xstage.ga) at=$&rise_to
let ga_step_v = ga_after - ga_before

* droop below the high level while both gate clocks are high
let ga_on = t_last - period / 2 - lead + t_gate
let ga_off = t_last + lag
let gb_on = t_last - lead + t_gate
let gb_off = t_last + period / 2 + lag
meas tran ga_min min v(xstage.ga) from=$&ga_on to=$&ga_off
meas tran gb_min min v(xstage.gb) from=$&gb_on to=$&gb_off
let ga_droop_mv = (ga_high_v - ga_min) * 1e3
let gb_droop_mv = (gb_high_v - gb_min) * 1e3

* gate clock power over one period, and on the two rising edges alone
let p_from = t_last - period / 2 - lead
let p_to = p_from + period
let gb_rise_from = t_last - lead
let gb_rise_to = gb_rise_from + t_gate
meas tran q_gate integ v(gate) from=$&p_from to=$&p_to
meas tran q_rise_a integ v(gate) from=$&rise_from to=$&rise_to
meas tran q_rise_b integ v(gate) from=$&gb_rise_from to=$&gb_rise_to
let p_gate_nw = q_gate * vin_v / period * 1e9
let p_edge_nw = (q_rise_a + q_rise_b) * vin_v / period * 1e9

print ga_high_v ga_low_v gb_high_v gb_low_v ga_swing_v gb_swing_v ga_step_v ga_droop_mv gb_droop_mv p_gate_nw p_edge_nw
.endc
.end
