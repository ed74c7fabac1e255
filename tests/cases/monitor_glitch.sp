* monitor stand-in that never trips: PUMP_OFF follows VSENSE between 10 and 50 mV at power-up, low elsewhere
.subckt monitor VSENSE VREF PUMP_OFF VSS
BPUMP_OFF PUMP_OFF VSS v = v(VSENSE, VSS) * (0.5 + 0.5 * tanh((v(VSENSE, VSS) - 0.01) / 1m))
+ * (0.5 - 0.5 * tanh((v(VSENSE, VSS) - 0.05) / 1m))
Rload VSENSE VSS 1g
.ends monitor
