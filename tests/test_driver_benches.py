import pytest

from nukta_pump import sim
from nukta_pump.blocks import driver

CASES = sim.ROOT / "tests" / "cases"
IDEAL = CASES / "driver_ideal.sp"
TT = sim.corners()["tt"]


def bench(tmp_path, name, netlist=IDEAL, **params):
    deck, figures = driver.BENCHES[name]
    return sim.run(netlist, deck, TT, tmp_path, figures, params)


def edge(tmp_path, netlist=IDEAL, **params):
    """The edge bench's figures, with `netlist` standing in for the driver."""
    return bench(tmp_path, "driver_edge", netlist, **params)


def rows_missed(bench_name, figures, corner="tt"):
    return [text.split(":")[0] for text in driver.misses(bench_name, figures, corner)]


# edge times either side of the 1 us limit; a 10-90 time of an RC edge is exact

@pytest.mark.parametrize("rise, missed", [("0.98u", []), ("1.02u", ["driver_rise"])])
def test_a_rise_just_inside_and_just_past_the_limit(tmp_path, rise, missed):
    figures = edge(tmp_path, rise_a=rise)
    assert figures["t_rise_us"] == pytest.approx(float(rise[:-1]), abs=0.01)
    assert rows_missed("driver_edge", figures) == missed


@pytest.mark.parametrize("fall, missed", [("0.98u", []), ("1.02u", ["driver_fall"])])
def test_a_fall_just_inside_and_just_past_the_limit(tmp_path, fall, missed):
    assert rows_missed("driver_edge", edge(tmp_path, fall_b=fall)) == missed


@pytest.mark.parametrize("first, second", [("0.4u", "0.7u"), ("0.7u", "0.4u")])
def test_the_slower_plate_sets_each_edge(tmp_path, first, second):
    figures = edge(tmp_path, rise_a=first, rise_b=second, fall_a=second, fall_b=first)
    assert figures["t_rise_us"] == pytest.approx(0.7, abs=0.01)
    assert figures["t_fall_us"] == pytest.approx(0.7, abs=0.01)


@pytest.mark.parametrize("first, second", [(0.55, 0.5), (0.5, 0.55)])
def test_the_weaker_gate_level_is_reported(tmp_path, first, second):
    figures = edge(tmp_path, gn_a=first, gn_b=second, gp_a=-first / 2, gp_b=-second / 2)
    assert figures["vgn_max_v"] == pytest.approx(0.5, abs=1e-6)
    assert figures["vgp_min_v"] == pytest.approx(-0.25, abs=1e-6)


@pytest.mark.parametrize("low, missed", [(0.014, []), (0.016, ["driver_low_level"])])
def test_a_settled_low_level_either_side_of_five_percent(tmp_path, low, missed):
    for order in ({"low_a": low, "low_b": 0.004}, {"low_a": 0.004, "low_b": low}):
        figures = edge(tmp_path, **order)
        assert figures["plate_low_v"] == pytest.approx(low, abs=1e-4)
        assert figures["plate_low_pct"] == pytest.approx(100 * low / 0.3, abs=0.03)
        assert rows_missed("driver_edge", figures) == missed


def test_a_high_level_under_95_percent_misses():
    figures = {"t_rise_us": 0.5, "t_fall_us": 0.5, "plate_low_pct": 1, "plate_high_pct": 94.9}
    assert rows_missed("driver_edge", figures) == ["driver_high_level"]
    assert rows_missed("driver_edge", {**figures, "plate_high_pct": 95.1}) == []


# runs that must not give figures

@pytest.mark.parametrize("netlist", ["absent.sp", "driver_truncated.sp"])
def test_a_missing_or_broken_netlist_fails(tmp_path, netlist):
    with pytest.raises(sim.RunError):
        edge(tmp_path, CASES / netlist)


def test_a_plate_that_never_rises_fails(tmp_path):
    with pytest.raises(sim.RunError):
        edge(tmp_path, rise_a=1)


# power: the plates' C V^2 f comes out of the total, and what the stand-in draws besides is the overhead

def test_power_splits_load_and_overhead(tmp_path):
    figures = bench(tmp_path, "driver_power", extra="10u", cload="2.7n")
    assert figures["p_load_uw"] == pytest.approx(2 * 2.7e-9 * 0.09 * 25e3 * 1e6)
    assert figures["p_overhead_uw"] == pytest.approx(3.0, rel=0.02)


def test_power_of_a_broken_netlist_fails(tmp_path):
    with pytest.raises(sim.RunError):
        bench(tmp_path, "driver_power", CASES / "driver_truncated.sp")


# crossover: kit output inverters with ideal gates, in order or with each gate on the other phase of its plate

def crossover(tmp_path, swap):
    return bench(tmp_path, "driver_bbm", CASES / "driver_overlap.sp", swap=swap)


def test_break_before_make_shows_no_crossover(tmp_path):
    figures = crossover(tmp_path, 0)
    assert figures["cross_pct"] < 0.01
    assert rows_missed("driver_bbm", figures) == []


def test_overlapping_gates_show_crossover(tmp_path):
    figures = crossover(tmp_path, 1)
    assert figures["cross_pct"] > 10
    assert rows_missed("driver_bbm", figures) == ["driver_crossover"]


@pytest.mark.parametrize("cross, missed", [(9.9, []), (10.1, ["driver_crossover"])])
def test_crossover_either_side_of_the_limit(cross, missed):
    assert rows_missed("driver_bbm", {"cross_pct": cross, "i_cross_ua": 1, "i_load_ua": 10}) == missed


def test_crossover_without_output_devices_fails(tmp_path):
    with pytest.raises(sim.RunError):
        bench(tmp_path, "driver_bbm")
