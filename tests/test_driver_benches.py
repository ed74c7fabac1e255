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


# crossover: kit output inverters with ideal gates, in order or with each gate on the other phase of its plate;
# the bench's replicas take the stand-in's sizes

OVERLAP = CASES / "driver_overlap.sp"
STAND_IN = {"wp": 50, "mp": 10, "wn": 50, "mn": 4}


def crossover(tmp_path, netlist=OVERLAP, **params):
    return bench(tmp_path, "driver_bbm", netlist, **STAND_IN, **params)


def test_break_before_make_shows_no_crossover(tmp_path):
    figures = crossover(tmp_path)
    assert figures["cross_pct"] < 0.01
    assert rows_missed("driver_bbm", figures) == []


def test_overlapping_gates_show_crossover(tmp_path):
    figures = crossover(tmp_path, swap_a=1, swap_b=1)
    assert figures["cross_pct"] > 10
    assert rows_missed("driver_bbm", figures) == ["driver_crossover"]


def test_the_worse_inverter_sets_the_crossover_whichever_plate_it_drives(tmp_path):
    first = crossover(tmp_path / "a", swap_a=1)
    second = crossover(tmp_path / "b", swap_b=1)
    both = crossover(tmp_path / "both", swap_a=1, swap_b=1)
    assert second["i_cross_ua"] == pytest.approx(first["i_cross_ua"], rel=1e-3)
    assert first["i_cross_ua"] == pytest.approx(both["i_cross_ua"], rel=0.05)
    for figures in (first, second):
        assert rows_missed("driver_bbm", figures) == ["driver_crossover"]


@pytest.mark.parametrize("cross, missed", [(9.9, []), (10.1, ["driver_crossover"])])
def test_crossover_either_side_of_the_limit(cross, missed):
    assert rows_missed("driver_bbm", {"cross_pct": cross, "i_cross_ua": 1, "i_load_ua": 10}) == missed


@pytest.mark.parametrize("netlist", ["absent.sp", "driver_truncated.sp", "driver_renamed.sp"])
def test_crossover_of_a_missing_broken_or_renamed_netlist_fails(tmp_path, netlist):
    with pytest.raises(sim.RunError):
        crossover(tmp_path, CASES / netlist)


def test_crossover_with_an_output_gate_that_never_switches_fails(tmp_path):
    with pytest.raises(sim.RunError, match="gp_fall"):
        crossover(tmp_path, held=1)


# gate clocks: a linear pulse per clock whose 90 % points are set against the stand-in's RC plates

def gate(tmp_path, netlist=IDEAL, **params):
    return bench(tmp_path, "driver_gate", netlist, **params)


def test_gate_clocks_in_order_meet_every_row(tmp_path):
    figures = gate(tmp_path)
    assert figures["gate_swing_ratio"] == pytest.approx(2.0, abs=1e-3)
    assert figures["gate_lead_us"] == pytest.approx(0.3, abs=0.01)
    assert figures["gate_lag_us"] == pytest.approx(0.3, abs=0.01)
    assert rows_missed("driver_gate", figures) == []


@pytest.mark.parametrize("clock", ["a", "b"])
@pytest.mark.parametrize("high, missed", [(0.451, []), (0.449, ["driver_gate_swing"])])
def test_a_swing_either_side_of_one_and_a_half_vin_on_either_clock(tmp_path, clock, high, missed):
    figures = gate(tmp_path, **{f"gate_high_{clock}": high})
    assert figures["gate_swing_ratio"] == pytest.approx(high / 0.3, abs=1e-3)
    assert rows_missed("driver_gate", figures) == missed


def test_a_raised_low_level_narrows_the_swing(tmp_path):
    figures = gate(tmp_path, gate_low_b=0.16)
    assert figures["gate_swing_ratio"] == pytest.approx(0.44 / 0.3, abs=1e-3)
    assert rows_missed("driver_gate", figures) == ["driver_gate_swing"]


@pytest.mark.parametrize("margin", ["lead", "lag"])
@pytest.mark.parametrize("clock", ["a", "b"])
@pytest.mark.parametrize("value, missed", [("0.02u", False), ("-0.02u", True)])
def test_a_lead_or_lag_either_side_of_zero_on_either_clock(tmp_path, margin, clock, value, missed):
    figures = gate(tmp_path, **{f"{margin}_{clock}": value})
    assert figures[f"gate_{margin}_us"] == pytest.approx(float(value[:-1]), abs=0.008)
    assert rows_missed("driver_gate", figures) == ([f"driver_gate_{margin}"] if missed else [])


@pytest.mark.parametrize("first, second", [("0.1u", "0.2u"), ("0.2u", "0.1u")])
def test_the_worse_gate_clock_sets_lead_and_lag(tmp_path, first, second):
    figures = gate(tmp_path, lead_a=first, lead_b=second, lag_a=second, lag_b=first)
    assert figures["gate_lead_us"] == pytest.approx(0.1, abs=0.008)
    assert figures["gate_lag_us"] == pytest.approx(0.1, abs=0.008)


# hold and release: the stand-in's plates follow the held phases, and its extra current is the held draw

def hold(tmp_path, netlist=IDEAL, **params):
    return bench(tmp_path, "driver_hold", netlist, **params)


@pytest.mark.parametrize("edge", ["rise_a", "fall_b"])
@pytest.mark.parametrize("time, missed", [("0.98u", []), ("1.02u", ["driver_release_edge"])])
def test_a_first_edge_after_ten_ms_either_side_of_the_limit(tmp_path, edge, time, missed):
    figures = hold(tmp_path, **{edge: time})
    assert figures["t_first_edge_us"] == pytest.approx(float(time[:-1]), abs=0.01)
    assert figures["plate_held_pct"] < 0.01
    assert rows_missed("driver_hold", figures, "ff_hot") == missed


@pytest.mark.parametrize("current, missed", [("3.3u", []), ("3.4u", ["driver_held_power"])])
def test_held_power_either_side_of_one_microwatt_at_ff_hot_only(tmp_path, current, missed):
    figures = hold(tmp_path, extra=current, t_hold="100u")
    assert figures["p_held_nw"] == pytest.approx(0.3 * float(current[:-1]) * 1e3, rel=1e-3)
    assert rows_missed("driver_hold", figures, "ff_hot") == missed
    assert rows_missed("driver_hold", figures, "tt") == []


@pytest.mark.parametrize("name", ["driver_gate", "driver_hold"])
@pytest.mark.parametrize("netlist", ["absent.sp", "driver_truncated.sp"])
def test_the_new_benches_fail_on_a_missing_or_broken_netlist(tmp_path, name, netlist):
    with pytest.raises(sim.RunError):
        bench(tmp_path, name, CASES / netlist)
