mim_array: capacitance of each half and of the bottom plates to substrate
* each half is driven on its top plate and its capacitance read from the current into its own bottom plate;
* with all four plates driven together, the bottom-plate current is what they see of substrate and dummies
Xdut ta ba tb bb dum mim_array
Vta ta 0 dc 0 ac 1
Vba ba 0 dc 0 ac 0
Vtb tb 0 dc 0 ac 0
Vbb bb 0 dc 0 ac 0
Vdum dum 0 dc 0

.control
let omega = 2 * pi * 1e4
ac lin 1 1e4 1e4
let c_a = mag(i(vba)) / omega
alter @vta[acmag] = 0
alter @vtb[acmag] = 1
ac lin 1 1e4 1e4
let c_b = mag(i(vbb)) / ac1.omega
alter @vta[acmag] = 1
alter @vba[acmag] = 1
alter @vbb[acmag] = 1
ac lin 1 1e4 1e4
let c_bottom = mag(i(vba) + i(vbb)) / ac1.omega
let c_a_pf = ac1.c_a * 1e12
let c_b_pf = ac2.c_b * 1e12
let half_error_pct = 100 * abs(c_a_pf - c_b_pf) / ((c_a_pf + c_b_pf) / 2)
let bottom_pct = 100 * c_bottom * 1e12 / (c_a_pf + c_b_pf)
print c_a_pf c_b_pf half_error_pct bottom_pct
.endc
.end
