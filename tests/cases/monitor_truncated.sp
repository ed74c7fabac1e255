* monitor stand-in, cut off part way
.param rise=0.52 fall=0.49 delay=1u low_nw=100 high_nw=100 low=5m gap=10m
.subckt monitor VSENSE VREF PUMP_OFF VSS

* decision, its threshold moving from rise to fall as the state goes high
Bhigh high VSS v = 0.5 + 0.5 * tanh(20 * (v(state, VSS) - 0.5))
Bwant want VSS v = 0.5 + 0.5 * tanh((v(VSENSE, VSS) - v(VREF, VSS) / 0.25 * ({rise} + ({fall} - {rise}) * v(hi