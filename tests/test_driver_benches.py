from pathlib import Path

import pytest

from deck import ROOT, run_deck
from nukta_pump.blocks import driver
from nukta_pump.sizing.runner import RunError, corners, run

CASES = ROOT / "tests" / "cases"
IDEAL = CASES / "driver_ideal.sp"


def edge(tmp_path, netlist=IDEAL, **params):
    """Whether the edge bench failed, and its figures, with `netlist` standing in for the driver."""
    line = " ".join(["vdd=0.3"] + [f"{key}={value}" for key, value in params.items()])
    return run_deck("benches/driver_edge.sp", netlist, tmp_path, [f".param {line}"])


# edge times either side of the 1 us limit; a 10-90 time of an RC edge is exact

@pytest.mark.parametrize("rise, ok", [("0.98u", 1), ("1.02u", 0)])
def test_a_rise_just_inside_and_just_past_the_limit(tmp_path, rise, ok):
    failed, figures = edge(tmp_path, rise_a=rise)
    assert not failed
    assert figures["t_rise_us"] == pytest.approx(float(rise[:-1]), abs=0.01)
    assert figures["edge_ok"] == ok


@pytest.mark.parametrize("fall, ok", [("0.98u", 1), ("1.02u", 0)])
def test_a_fall_just_inside_and_just_past_the_limit(tmp_path, fall, ok):
    failed, figures = edge(tmp_path, fall_b=fall)
    assert not failed and figures["edge_ok"] == ok


@pytest.mark.parametrize("first, second", [("0.4u", "0.7u"), ("0.7u", "0.4u")])
def test_the_slower_plate_sets_each_edge(tmp_path, first, second):
    failed, figures = edge(tmp_path, rise_a=first, rise_b=second, fall_a=second, fall_b=first)
    assert not failed
    assert figures["t_rise_us"] == pytest.approx(0.7, abs=0.01)
    assert figures["t_fall_us"] == pytest.approx(0.7, abs=0.01)


@pytest.mark.parametrize("first, second", [(0.55, 0.5), (0.5, 0.55)])
def test_the_weaker_gate_level_is_reported(tmp_path, first, second):
    failed, figures = edge(tmp_path, gn_a=first, gn_b=second, gp_a=-first / 2, gp_b=-second / 2)
    assert not failed
    assert figures["vgn_max_v"] == pytest.approx(0.5, abs=1e-6)
    assert figures["vgp_min_v"] == pytest.approx(-0.25, abs=1e-6)


@pytest.mark.parametrize("low, ok", [(0.014, 1), (0.016, 0)])
def test_a_settled_low_level_either_side_of_five_percent(tmp_path, low, ok):
    for order in ({"low_a": low, "low_b": 0.004}, {"low_a": 0.004, "low_b": low}):
        failed, figures = edge(tmp_path, **order)
        assert not failed
        assert figures["plate_low_v"] == pytest.approx(low, abs=1e-4)
        assert figures["level_ok"] == ok


# runs that must not give figures

@pytest.mark.parametrize("netlist", ["absent.sp", "driver_truncated.sp"])
def test_a_missing_or_broken_netlist_fails(tmp_path, netlist):
    failed, figures = edge(tmp_path, CASES / netlist)
    assert failed and "t_rise_us" not in figures


def test_a_plate_that_never_rises_fails(tmp_path):
    failed, figures = edge(tmp_path, rise_a=1)
    assert failed and "t_rise_us" not in figures


# power: the plates' C V^2 f comes out of the total, and what the stand-in draws besides is the overhead

def test_power_splits_load_and_overhead(tmp_path):
    failed, figures = run_deck("benches/driver_power.sp", IDEAL, tmp_path, [".param vdd=0.3 extra=10u"])
    assert not failed
    assert figures["p_load_uw"] == pytest.approx(2 * 2.7e-9 * 0.09 * 25e3 * 1e6)
    assert figures["p_overhead_uw"] == pytest.approx(3.0, rel=0.02)


def test_power_of_a_broken_netlist_fails(tmp_path):
    failed, figures = run_deck("benches/driver_power.sp", CASES / "driver_truncated.sp", tmp_path, [".param vdd=0.3"])
    assert failed and not figures


# crossover: kit output inverters with ideal gates, in order or with each gate on the other phase of its plate

def crossover(tmp_path, swap, **limits):
    tmp_path.mkdir(parents=True, exist_ok=True)
    deck = tmp_path / "driver_bbm.sp"
    deck.write_text(driver.with_params((ROOT / "benches" / "driver_bbm.sp").read_text(), **limits))
    netlist = (CASES / "driver_overlap.sp").read_text() + f".param swap={swap}\n"
    return run(netlist, deck, corners()["tt"], tmp_path / "run", driver.BENCHES["bbm"][1])


def test_break_before_make_shows_no_crossover(tmp_path):
    figures = crossover(tmp_path, 0)
    assert figures["cross_pct"] < 0.01 and figures["cross_ok"] == 1


def test_overlapping_gates_show_crossover_either_side_of_the_limit(tmp_path):
    found = crossover(tmp_path / "first", 1)
    assert found["cross_pct"] > 10 and found["cross_ok"] == 0
    assert crossover(tmp_path / "above", 1, cross_max=found["cross_pct"] * 1.02)["cross_ok"] == 1
    assert crossover(tmp_path / "below", 1, cross_max=found["cross_pct"] * 0.98)["cross_ok"] == 0


def test_crossover_without_output_devices_fails(tmp_path):
    deck = tmp_path / "driver_bbm.sp"
    deck.write_text((ROOT / "benches" / "driver_bbm.sp").read_text())
    with pytest.raises(RunError):
        run(IDEAL.read_text(), deck, corners()["tt"], tmp_path / "run", driver.BENCHES["bbm"][1])
