import pytest

from nukta_pump import sim

CASES = sim.ROOT / "tests" / "cases"


def run(tmp_path, netlist, vos1=0, vos2=0):
    """The offset figure, with `netlist` standing in for df_pair."""
    return sim.run(netlist, sim.ROOT / "benches" / "pair_offset.sp", sim.corners()["tt"], tmp_path, ["offset_mv"],
                   {"vos1": f"{vos1}m", "vos2": f"{vos2}m"})["offset_mv"]


# offsets built into the stand-in, either side of the 10 mV bar

@pytest.mark.parametrize("vos", [9.5, 10.5])
@pytest.mark.parametrize("gate, sign", [(1, 1), (2, -1)])
def test_a_known_offset_is_read_back_with_its_sign(tmp_path, vos, gate, sign):
    found = run(tmp_path, CASES / "pair_ideal.sp", **{f"vos{gate}": vos})
    assert found == pytest.approx(sign * vos, abs=0.02)
    assert (abs(found) < 10) == (vos < 10)


def test_a_matched_pair_reads_zero(tmp_path):
    found = run(tmp_path, CASES / "pair_ideal.sp")
    assert found == pytest.approx(0, abs=0.02)


# runs that must not give a figure

@pytest.mark.parametrize("netlist", ["absent.sp", "pair_empty.sp", "pair_truncated.sp"])
def test_a_missing_or_broken_netlist_fails(tmp_path, netlist):
    with pytest.raises(sim.RunError):
        run(tmp_path, CASES / netlist)


def test_an_offset_past_the_sweep_gives_no_figure(tmp_path):
    with pytest.raises(sim.RunError):
        run(tmp_path, CASES / "pair_ideal.sp", vos1=60)
