* monitor stand-in: trips against VSENSE with hysteresis, scaled by VREF / 0.25 V, a state node that crosses half
* way `delay` after the decision, a resistive draw of low_nw or high_nw at 0.5 V, and PUMP_OFF from `low` up to
* `gap` under VSENSE
.param rise=0.52 fall=0.49 delay=1u low_nw=100 high_nw=100 low=5m gap=10m
.subckt monitor VSENSE VREF PUMP_OFF VSS

* decision, its threshold moving from rise to fall as the state goes high
Bhigh high VSS v = 0.5 + 0.5 * tanh(20 * (v(state, VSS) - 0.5))
Bwant want VSS v = 0.5 + 0.5 * tanh((v(VSENSE, VSS) - v(VREF, VSS) / 0.25 * ({rise} + ({fall} - {rise}) * v(high, VSS))) / 50u)

* state, half way after `delay` from either rail
Rstate want state 1k
Cstate state VSS {delay / log(2) / 1k}

* output levels and supply
BPUMP_OFF PUMP_OFF VSS v = min({low}, v(VSENSE, VSS)) + (v(VSENSE, VSS) - {gap} - min({low}, v(VSENSE, VSS))) * v(high, VSS)
Bsupply VSENSE VSS i = v(VSENSE, VSS) * ({low_nw} + ({high_nw} - {low_nw}) * v(high, VSS)) * 4n
.ends monitor
