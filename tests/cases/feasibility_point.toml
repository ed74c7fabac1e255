# gate-boosted feasibility point of the architecture, laid over sizes/pump.toml: 3 branches, 20,000 um nfets,
# 6,000 um pfets, 600 pF per flying node, 20 pF per boost node and 2 um clamps gated by the other boost node

[core]
branches = 3

[core.nfet]
w = 50.0
l = 0.5
fingers = 400

[core.pfet]
w = 50.0
l = 0.35
fingers = 120

[core.flying]
unit = 100.0
units = 30

[core.boost]
unit = 50.0
units = 4

[core.clamp]
w = 2.0
l = 0.5
fingers = 1
gating = "cross"
