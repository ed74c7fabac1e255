divider diodes: one device of each form at the divider's W and L and at 0.25 V, the voltage each diode holds
.param w=4 l=4
Vd d 0 0.25
Vs s 0 0.5

* nfet and pfet, bulk on the source or on the gate
Xns dns d 0 0 sky130_fd_pr__nfet_01v8_lvt W={w} L={l}
Xnt dnt d 0 dnt sky130_fd_pr__nfet_01v8_lvt W={w} L={l}
Xps dps dps s s sky130_fd_pr__pfet_01v8_lvt W={w} L={l}
Xpt dpt dpt s dpt sky130_fd_pr__pfet_01v8_lvt W={w} L={l}
Vns d dns 0
Vnt d dnt 0
Vps dps d 0
Vpt dpt d 0

.control
op
let nfet_plain_pa = 1e12 * i(vns)
let nfet_tied_pa = 1e12 * i(vnt)
let pfet_plain_pa = 1e12 * i(vps)
let pfet_tied_pa = 1e12 * i(vpt)
print nfet_plain_pa nfet_tied_pa pfet_plain_pa pfet_tied_pa
.endc
.end
