df_pair input offset as a differential stage at 10 nA per side

* the common mode sits at 0.4 V, not 0.3 V, so that the tail node stays above ground at the cold corners
.param vcm=0.4

* gates split about the common mode by vdm
Xdut d1 d2 g1 g2 s b df_pair
Vcm cm 0 {vcm}
Vdm dm 0 0
Eg1 g1 cm dm 0 0.5
Eg2 g2 cm dm 0 -0.5

* drains held, tail and bulk
Vd1 d1 0 {vdd}
Vd2 d2 0 {vdd}
Itail s 0 20n
Vb b 0 0

* an offset past the sweep prints no figure, rather than a clipped one
.control
dc vdm -50m 50m 0.05m
let vid = v(g1) - v(g2)
let idiff = i(vd1) - i(vd2)
meas dc offset find vid when idiff=0
meas dc tail_volts find v(s) when idiff=0
let offset_mv = offset * 1000
print offset_mv
.endc

.end
