mim_u100_r5_c5: flying-capacitor array against its drawn area
* the hand figure is the drawn capm area, 25 units of 100 x 100 um, times the typical 2 fF/um2
Xdut top bot mim_u100_r5_c5
Vtop top 0 dc 0 ac 1
Vbot bot 0 dc 0 ac 0

.control
let hand_pf = 25 * 100 * 100 * 2e-3
let omega = 2 * pi * 1e4
ac lin 1 1e4 1e4
let c_pf = mag(i(vbot)) / omega * 1e12
alter @vtop[acmag] = 0
alter @vbot[acmag] = 1
ac lin 1 1e4 1e4
let c_bottom_pf = mag(i(vbot)) / ac1.omega * 1e12 - ac1.c_pf
let hand_error_pct = 100 * (ac1.c_pf - ac1.hand_pf) / ac1.hand_pf
let bottom_pct = 100 * c_bottom_pf / ac1.c_pf
let c_pf = ac1.c_pf
print c_pf hand_error_pct bottom_pct
.endc
.end
