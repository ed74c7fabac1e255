import pytest

from deck import ROOT, run_deck

CASES = ROOT / "tests" / "cases"


def run(tmp_path, netlist, vos1=0, vos2=0):
    """Whether the bench failed, and its offset figure or None, with `netlist` standing in for df_pair."""
    failed, figures = run_deck("benches/pair_offset.sp", netlist, tmp_path,
                               [f".param vdd=0.3 vos1={vos1}m vos2={vos2}m"])
    return failed, figures.get("offset_mv")


# offsets built into the stand-in, either side of the 10 mV bar

@pytest.mark.parametrize("vos", [9.5, 10.5])
@pytest.mark.parametrize("gate, sign", [(1, 1), (2, -1)])
def test_a_known_offset_is_read_back_with_its_sign(tmp_path, vos, gate, sign):
    failed, found = run(tmp_path, CASES / "pair_ideal.sp", **{f"vos{gate}": vos})
    assert not failed
    assert found == pytest.approx(sign * vos, abs=0.02)
    assert (abs(found) < 10) == (vos < 10)


def test_a_matched_pair_reads_zero(tmp_path):
    failed, found = run(tmp_path, CASES / "pair_ideal.sp")
    assert not failed
    assert found == pytest.approx(0, abs=0.02)


# runs that must not give a figure

@pytest.mark.parametrize("netlist", ["absent.sp", "pair_empty.sp", "pair_truncated.sp"])
def test_a_missing_or_broken_netlist_fails(tmp_path, netlist):
    failed, found = run(tmp_path, CASES / netlist)
    assert failed
    assert found is None


def test_an_offset_past_the_sweep_gives_no_figure(tmp_path):
    failed, found = run(tmp_path, CASES / "pair_ideal.sp", vos1=60)
    assert found is None
