import pytest

from nukta_pump.checks.mim_devices import CheckError, capacitance_pf, devices, judge, main

NETLIST = """* stand-in
.subckt fly TOP BOT
X0 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 TOP BOT 1e-12
.ends fly
"""


def hand_for(error_pct):
    """The hand figure that puts the stand-in's two devices `error_pct` above it."""
    return capacitance_pf([(10, 10), (10, 10)]) / (1 + error_pct / 100)


def test_devices_by_hand():
    # two 10 um squares with the 0.15 um offset: 2 * 2 fF * 10.15 * 10.15
    assert capacitance_pf(devices(NETLIST, "fly")) == pytest.approx(0.412090)


@pytest.mark.parametrize("error, within", [(1.95, True), (2.05, False), (-1.95, True), (-2.05, False)])
def test_limit_on_both_sides(tmp_path, error, within):
    path = tmp_path / "fly.spice"
    path.write_text(NETLIST)
    total, measured, result = judge(path, "fly", hand_for(error), 2.0)
    assert measured == pytest.approx(error, abs=1e-6)
    assert result is within


def test_wiring_capacitance_is_left_out(tmp_path):
    path = tmp_path / "fly.spice"
    path.write_text(NETLIST.replace("Cw0 TOP BOT 1e-12", "Cw0 TOP BOT 1e-9"))
    assert judge(path, "fly", 0.412090, 2.0)[2]


@pytest.mark.parametrize("text, words", [
    (NETLIST.replace("l=10 w=10\nX1", "l=ten w=10\nX1"), "cannot read the size"),
    (NETLIST.replace("w=10\nCw0", "\nCw0"), "cannot read the size"),
    (NETLIST.replace(".ends fly\n", ""), "no complete subcircuit"),
    (NETLIST.replace("sky130_fd_pr__cap_mim_m3_1", "nokit_cap"), "holds no"),
    ("garbage \x00\x01 lines\n", "no complete subcircuit"),
])
def test_garbled_netlists_fail(text, words):
    with pytest.raises(CheckError, match=words):
        devices(text, "fly")


def test_missing_netlist_or_cell_fails_the_command(tmp_path, capsys):
    assert main([str(tmp_path / "none.spice"), "fly", "--hand-pf", "1"]) == 2
    path = tmp_path / "fly.spice"
    path.write_text(NETLIST)
    assert main([str(path), "other", "--hand-pf", "1"]) == 2
    assert main([str(path), "fly", "--hand-pf", str(hand_for(3))]) == 1
    assert main([str(path), "fly", "--hand-pf", str(hand_for(1))]) == 0
