import pytest

from nukta_pump import sim

MIM = sim.ROOT / "benches" / "mim.sp"
FLY = sim.ROOT / "benches" / "mim_fly.sp"
FIGURES = ["c_a_pf", "c_b_pf", "half_error_pct", "bottom_pct"]
TT = sim.corners()["tt"]

STAND_IN = """* stand-in mim_array of ideal capacitors
.subckt mim_array TA BA TB BB DUM
CA TA BA {ca}
CB TB BB {cb}
CBA BA 0 {bottom}
CBB BB 0 {bottom}
CD DUM 0 1f
.ends
"""


def measure(tmp_path, ca, cb, bottom="40f"):
    return sim.run(STAND_IN.format(ca=ca, cb=cb, bottom=bottom), MIM, TT, tmp_path, FIGURES)


@pytest.mark.parametrize("ca, cb, expected", [
    ("1p", "1.0045p", 0.4490), ("1.0045p", "1p", 0.4490),
    ("1p", "1.0055p", 0.5485), ("1.0055p", "1p", 0.5485),
])
def test_half_error_in_both_orders(tmp_path, ca, cb, expected):
    figures = measure(tmp_path, ca, cb)
    assert figures["half_error_pct"] == pytest.approx(expected, abs=1e-3)
    assert (figures["half_error_pct"] <= 0.5) is (expected < 0.5)


@pytest.mark.parametrize("bottom, expected", [("49.5f", 4.95), ("50.5f", 5.05)])
def test_bottom_plate_share_at_the_limit(tmp_path, bottom, expected):
    # 2 x bottom over 2 pF of array
    figures = measure(tmp_path, "1p", "1p", bottom)
    assert figures["bottom_pct"] == pytest.approx(expected, abs=1e-3)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(sim.RunError):
        sim.run("* no cell here\n", MIM, TT, tmp_path, FIGURES)


def test_garbled_cell_fails(tmp_path):
    garbled = STAND_IN.format(ca="1p", cb="1p", bottom="40f").replace("CB TB BB 1p", "CB TB BB one")
    with pytest.raises(sim.RunError):
        sim.run(garbled, MIM, TT, tmp_path, FIGURES)


def test_fly_bench_against_its_hand_figure(tmp_path):
    # 500 pF drawn; a stand-in of 510 pF with 2.5 pF to ground on the bottom plate reads +2 % and 0.49 %
    stand_in = ".subckt mim_u100_r5_c5 TOP BOT\nC1 TOP BOT 510p\nC2 BOT 0 2.5p\n.ends\n"
    figures = sim.run(stand_in, FLY, TT, tmp_path, ["c_pf", "hand_error_pct", "bottom_pct"])
    assert figures["hand_error_pct"] == pytest.approx(2.0, abs=1e-6)
    assert figures["bottom_pct"] == pytest.approx(100 * 2.5 / 510, abs=1e-6)
    assert figures["c_pf"] == pytest.approx(510, rel=1e-9)
