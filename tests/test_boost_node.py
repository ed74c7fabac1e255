import pytest

from nukta_pump import sizes as sizes_file
from nukta_pump.blocks import stage
from nukta_pump.netlist import Subcircuits
from nukta_pump.sim import ROOT, RunError, corners, run

BENCH = ROOT / "benches" / "boost_node.sp"
FIGURES = ["ga_high_v", "ga_low_v", "gb_high_v", "gb_low_v", "ga_swing_v", "gb_swing_v", "ga_step_v", "ga_droop_mv",
           "gb_droop_mv", "p_gate_nw", "p_edge_nw"]
TT = corners()["tt"]
FCLK = 25e3

# cap_mim_m3_1 at nominal passives: 2 fF/um2 on each side grown by 0.15 um
MIM_DENSITY = 2e-15
MIM_GROWTH = 0.15

# Cg is measured rather than taken as Cox W L: between IN and IN + 2 VIN, with its bulk on B at IN, the pfet is in
# depletion and shows about a third of its oxide capacitance.
GATE_DECK = """stage pfet of A, gate stepped from IN by 2 VIN with A and OUT high and B at IN
Vout out 0 {2 * vdd}
Vin in 0 {vdd}
Vgb gb 0 {3 * vdd}
Vga ga 0 pwl(0 {vdd} 1u {vdd} 2u {3 * vdd})
XP out in out ga gb PAIR
.control
tran 2n 2u
meas tran q_ga integ i(vga) from=1u to=2u
let cg_pf = -q_ga / (2 * v(in)[0]) * 1e12
print cg_pf
.endc
.end
"""


POINTS = {"chosen": sizes_file.DEFAULT, "feasibility": ROOT / "tests" / "cases" / "feasibility_point.toml"}


@pytest.fixture(scope="module", params=list(POINTS))
def sizes(request):
    return sizes_file.point(POINTS[request.param])


@pytest.fixture(scope="module")
def figures(sizes, tmp_path_factory):
    return run(stage.netlist(sizes), BENCH, TT, tmp_path_factory.mktemp("boost_node"), FIGURES, {"fclk": FCLK})


@pytest.fixture(scope="module")
def hand(sizes, tmp_path_factory):
    folder = tmp_path_factory.mktemp("pfet_gate")
    circuits = Subcircuits()
    pair = stage.pfet_pair(circuits, sizes["core"]["pfet"])
    (folder / "gate.sp").write_text(GATE_DECK.replace("PAIR", pair))
    gate = run(circuits.text(), folder / "gate.sp", TT, folder / "run", ["cg_pf"])["cg_pf"] * 1e-12

    boost = sizes["core"]["boost"]
    cb = boost["units"] * (boost["unit"] + MIM_GROWTH) ** 2 * MIM_DENSITY
    vin = TT["vdd"]
    series = cb * gate / (cb + gate)

    # on its rising edge a gate clock moves 2 VIN while GA moves by the divided swing, so it charges the boost
    # capacitor by Cb (2 VIN - swing) = 2 VIN Cs, with Cs the series capacitance of Cb and Cg; two nodes, each paid
    # twice at VIN, give 2 x 2 x 2 VIN Cs x VIN x f = 8 Cs VIN^2 f
    return {"vin": vin, "swing": 2 * vin * cb / (cb + gate), "p_gate_nw": 8 * series * vin ** 2 * FCLK * 1e9}


def test_the_gate_clock_edge_steps_ga_by_the_boost_divider(figures, hand):
    assert figures["ga_step_v"] == pytest.approx(hand["swing"], rel=0.03)


def test_the_clamps_hold_the_low_level_at_in(figures, hand, sizes, request):
    if sizes["core"]["clamp"]["gating"] == "node" and sizes["core"]["clamp"]["w"] < 1:
        request.applymarker(pytest.mark.xfail(strict=True, reason="listed miss: the chosen 0.42 um clamp gated by its "
                                              "own flying node leaves GA 47 mV and GB 23 mV under IN at tt"))
    assert figures["ga_low_v"] == pytest.approx(hand["vin"], abs=5e-3)
    assert figures["gb_low_v"] == pytest.approx(hand["vin"], abs=5e-3)


def test_swing_is_the_boost_divider(figures, hand):
    # the settled high sits about 40 mV above the step: plate B's rise lifts GA through the pfet's bulk while GA floats
    assert figures["ga_swing_v"] == pytest.approx(hand["swing"], rel=0.15)
    assert figures["gb_swing_v"] == pytest.approx(figures["ga_swing_v"], rel=0.02)


def test_gate_clock_rising_edges_cost_the_series_capacitance(figures, hand):
    assert figures["p_edge_nw"] == pytest.approx(hand["p_gate_nw"], rel=0.1)


def test_a_missing_stage_netlist_fails(tmp_path):
    with pytest.raises(RunError, match="cannot read"):
        run(tmp_path / "absent.spice", BENCH, TT, tmp_path / "run", FIGURES)


@pytest.mark.parametrize("garble", ["empty", "truncated", "nokit"])
def test_a_garbled_stage_netlist_fails(tmp_path, sizes, garble):
    text = stage.netlist(sizes)
    lines = text.splitlines()
    netlist = {"empty": "",
               "truncated": "\n".join(lines[:len(lines) // 2]) + "\n",
               "nokit": text.replace("sky130_fd_pr__", "nokit__")}[garble]
    with pytest.raises(RunError, match="ngspice exited"):
        run(netlist, BENCH, TT, tmp_path, FIGURES)
