* clockgen stand-in: plate controls from a behavioural phase, with set delays, levels and supply current
* the phase ramp counts periods from the last release, so a release starts with plate CK falling
.param period=40u shift=-0.125 held=1 stop_delay=1u restart=0.5u ckn_off_delay=10n
.param ck_rise_gap=0.3u ck_fall_gap=0.4u ckb_rise_gap=0.5u ckb_fall_gap=0.6u
.param ckp_low=0 ckp_high=1 ckn_low=0 ckn_high=1 ckbp_low=0 ckbp_high=1 ckbn_low=0 ckbn_high=1 supply_nw=100
.subckt clockgen CLK_EXT PUMP_OFF CKP CKN CKBP CKBN VINC VSS

* stop and release, each delayed on its own line
Boff off VSS v = v(PUMP_OFF, VSS) > 0.25 ? 1 : 0
Tstop off VSS stop_late VSS z0=1k td={stop_delay}
Rstop stop_late VSS 1k
Trun off VSS run_late VSS z0=1k td={restart}
Rrun run_late VSS 1k
Bstopped stopped VSS v = v(stop_late, VSS) * v(run_late, VSS)

Cramp ramp VSS 1n
Bramp VSS ramp i = 1n / {period} * (1 - v(stopped, VSS)) - 0.3m * v(stopped, VSS) * v(ramp, VSS)

* plate CK state, high in the second half of each period and at the held level while stopped
Bck ck VSS v = v(stopped, VSS) * {held} + (1 - v(stopped, VSS)) * (0.5 - 0.5 * tanh(100 * sin(2 * pi * (v(ramp, VSS) + {shift}))))

* each device turns on a set time after its plate state asks for it
Tck1 ck VSS ck1 VSS z0=1k td={ck_rise_gap}
Rck1 ck1 VSS 1k
Tck2 ck VSS ck2 VSS z0=1k td={ck_fall_gap}
Rck2 ck2 VSS 1k
Tck3 ck VSS ck3 VSS z0=1k td={ckb_rise_gap}
Rck3 ck3 VSS 1k
Tck4 ck VSS ck4 VSS z0=1k td={ckb_fall_gap}
Rck4 ck4 VSS 1k

* a late turn-off of the CK nfet, for a negative gap
Tcke ck VSS cke VSS z0=1k td={ckn_off_delay}
Rcke cke VSS 1k

BCKP CKP VSS v = {vdd} * ({ckp_low} + ({ckp_high} - {ckp_low}) * (1 - v(ck, VSS) * v(ck1, VSS)))
BCKN CKN VSS v = {vdd} * ({ckn_low} + ({ckn_high} - {ckn_low}) * (1 - v(cke, VSS)) * (1 - v(ck2, VSS)))
BCKBP CKBP VSS v = {vdd} * ({ckbp_low} + ({ckbp_high} - {ckbp_low}) * (1 - (1 - v(ck, VSS)) * (1 - v(ck3, VSS))))
BCKBN CKBN VSS v = {vdd} * ({ckbn_low} + ({ckbn_high} - {ckbn_low}) * v(ck, VSS) * v(ck4, VSS))

Rsupply VINC VSS {vdd * vdd / (supply_nw * 1n)}
.ends clockgen

* the driver's first gate, open
.subckt gtb_inv A Y VINC VSS
Ropen A Y 1t
.ends gtb_inv
