driver power from VIN over two periods, split into the plates' C V^2 f and the driver's own overhead with the gate clocks
.param cload=6.72n cgate=300p cbehind=84p gap=0.3u fclk=25k tr=20n

Xdut ckp ckn ckbp ckbn plate plateb ckg ckbg vin 0 driver
Vin vin 0 {vdd}

* phases with break-before-make, as in driver_edge
Vckp ckp 0 pulse(0 {vdd} 5u {tr} {tr} {0.5 / fclk - tr} {1 / fclk})
Vckn ckn 0 pulse(0 {vdd} {5u + gap} {tr} {tr} {0.5 / fclk - 2 * gap - tr} {1 / fclk})
Vckbp ckbp 0 pulse({vdd} 0 {5u + gap} {tr} {tr} {0.5 / fclk - 2 * gap - tr} {1 / fclk})
Vckbn ckbn 0 pulse({vdd} 0 5u {tr} {tr} {0.5 / fclk - tr} {1 / fclk})

Cplate plate 0 {cload}
Cplateb plateb 0 {cload}

* gate clocks loaded as in driver_gate
Cgate ckg ga {cgate}
Cbehind ga 0 {cbehind}
Rclamp ga 0 1g
Cgateb ckbg gb {cgate}
Cbehindb gb 0 {cbehind}
Rclampb gb 0 1g

* the load and the clock as node voltages, so that the control block can read them
Vcload load 0 {cload}
Vfclk clock 0 {fclk}

.control
set noaskquit
tran 5n 125u 0 20n

* second and third periods; the first starts from the operating point
meas tran i_in avg i(vin) from=45u to=125u
let vdd = vecmax(v(vin))
let p_total_uw = -1e6 * i_in * vdd
let p_load_uw = 1e6 * 2 * vecmax(v(load)) * vdd * vdd * vecmax(v(clock))
let p_overhead_uw = p_total_uw - p_load_uw
print p_total_uw p_load_uw p_overhead_uw
.endc
.end
