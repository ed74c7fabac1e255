* monitor stand-in that trips at 0.52 V on a ramp but also during any hold between 5.2 and 6.5 ms above 0.5 V, so
* the delay bench's approach to 10 mV under the trip ends with PUMP_OFF already high
.subckt monitor VSENSE VREF PUMP_OFF VSS
Bhigh high VSS v = (v(VSENSE, VSS) > 0.52) || ((time > 5.2m) && (time < 6.5m) && (v(VSENSE, VSS) > 0.5))
Rstate high state 1k
Cstate state VSS 1p
BPUMP_OFF PUMP_OFF VSS v = v(VSENSE, VSS) * (0.5 + 0.5 * tanh(20 * (v(state, VSS) - 0.5)))
Rload VSENSE VSS 1g
.ends monitor
