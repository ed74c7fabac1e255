import copy

import pytest

from nukta_pump import limits, sim
from nukta_pump import sizes as sizes_file
from nukta_pump.blocks import monitor
from nukta_pump.files import read_toml
from nukta_pump.tech import DEVICES

CASES = sim.ROOT / "tests" / "cases"
IDEAL = CASES / "monitor_ideal.sp"
CONFIG = sim.ROOT / "signoff" / "monitor.toml"
CORNERS = sim.corners(sim.ROOT / "signoff" / "monitor.limits.toml")
TT = CORNERS["tt"]

# the ramp moves 0.1 mV per us, so the stand-in's 1 us delay puts each measured trip 0.1 mV past its own
RAMP_LAG = 0.1e-3


def bench(tmp_path, name, netlist=IDEAL, corner=TT, **params):
    deck, figures = monitor.BENCHES[name]
    return sim.run(netlist, deck, corner, tmp_path, figures, params)


def trip(tmp_path, netlist=IDEAL, **params):
    return bench(tmp_path, "trip", netlist, **params)


def delay(tmp_path, netlist=IDEAL, **params):
    return bench(tmp_path, "delay", netlist, **params)


def rows_missed(bench_name, figures, corner="tt"):
    return [text.split(":")[0] for text in monitor.misses(bench_name, figures, corner)]


# the block, its configuration and its benches agree

def test_ports_and_benches_follow_the_configuration():
    config = read_toml(CONFIG, ValueError)
    cell = {entry["name"]: entry for entry in config["cell"]}["monitor"]
    assert cell["ports"].split() == monitor.PORTS
    decks = {entry["name"]: sim.ROOT / entry["deck"] for entry in config["bench"]}
    assert decks == {name: deck for name, (deck, _) in monitor.BENCHES.items()}


def test_every_row_reads_a_figure_that_its_bench_prints():
    for row in limits.rows("monitor"):
        assert row.figure in monitor.BENCHES[row.bench][1], row.name


def test_a_figure_that_a_row_needs_is_missing():
    with pytest.raises(limits.LimitsError, match="needs trip.fall_v"):
        monitor.misses("trip", {"rise_v": 0.5}, "tt")


# PUMP_OFF's load is the clock path's plain gate at the sizes of record

def load_differences(deck, plain):
    """How the deck's load devices differ from the [clockgen.plain] sizes; empty when they agree."""
    expected = {
        "nfet": (["load", "pump_off", "0", "0"], DEVICES["nfet"]["model"], plain["nfet"]),
        "pfet": (["load", "pump_off", "vinc", "vinc"], DEVICES["pfet"]["model"], plain["pfet"]),
    }
    found = {}
    for line in deck.read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("xload_"):
            found[words[0][len("xload_"):].lower()] = words
    differences = []
    for kind, (nets, model, size) in expected.items():
        if kind not in found:
            differences.append(f"no load {kind}")
            continue
        words = found[kind]
        params = {key.lower(): value for key, value in (word.split("=", 1) for word in words[6:])}
        drawn = {"nets": words[1:5], "model": words[5], "w": float(params.get("w", "nan")),
                 "l": float(params.get("l", "nan")), "fingers": int(params.get("m", "1"))}
        wanted = {"nets": nets, "model": model, "w": size["w"], "l": size["l"], "fingers": size["fingers"]}
        differences += [f"{kind} {key}: {drawn[key]} against {wanted[key]}" for key in wanted
                        if drawn[key] != wanted[key]]
    return differences


@pytest.mark.parametrize("name", list(monitor.BENCHES))
def test_the_load_is_the_plain_gate_of_the_sizes_file(name):
    plain = sizes_file.load()["clockgen"]["plain"]
    assert load_differences(monitor.BENCHES[name][0], plain) == []


def test_a_drifted_size_is_caught():
    plain = copy.deepcopy(sizes_file.load()["clockgen"]["plain"])
    plain["pfet"]["fingers"] += 1
    plain["nfet"]["l"] = 0.35
    assert len(load_differences(monitor.BENCHES["trip"][0], plain)) == 2


def test_the_load_sits_on_a_vinc_supply_at_the_corner_level():
    for deck, _ in monitor.BENCHES.values():
        supplies = [line.split() for line in deck.read_text().splitlines() if line.lower().startswith("vinc ")]
        assert supplies == [["Vinc", "vinc", "0", "{vdd}"]]
    assert {corner["vdd"] for corner in CORNERS.values()} == {0.3}


# the stand-in read back

def test_trip_reads_back_the_stand_in(tmp_path):
    figures = trip(tmp_path, rise=0.53, fall=0.47, low_nw=120, high_nw=120, low="12m", gap="20m")
    assert figures["rise_v"] == pytest.approx(0.53 + RAMP_LAG, abs=0.05e-3)
    assert figures["fall_v"] == pytest.approx(0.47 - RAMP_LAG, abs=0.05e-3)
    assert figures["hyst_mv"] == pytest.approx(60 + 2e3 * RAMP_LAG, abs=0.1)
    assert figures["power_nw"] == pytest.approx(120, abs=0.1)
    assert figures["early_mv"] == pytest.approx(12, abs=0.01)
    assert figures["high_gap_mv"] == pytest.approx(20, abs=0.01)


def test_the_trips_follow_vref(tmp_path):
    figures = trip(tmp_path, rise=0.53, fall=0.47)
    assert figures["rise_v"] / 0.53 == pytest.approx(figures["fall_v"] / 0.47, rel=1e-3)


def test_delay_reads_back_the_stand_in(tmp_path):
    figures = delay(tmp_path, rise=0.53, delay="3u")
    assert figures["t_us"] == pytest.approx(3, abs=0.02)
    assert figures["rise_v"] == pytest.approx(0.53 + 3 * RAMP_LAG, abs=0.05e-3)


# every row just inside and just past its limit

@pytest.mark.parametrize("rise, missed", [(0.549, []), (0.551, ["trip_rise"])])
def test_a_rising_trip_either_side_of_the_limit(tmp_path, rise, missed):
    figures = trip(tmp_path, rise=rise, fall=rise - 0.03)
    assert figures["rise_v"] == pytest.approx(rise + RAMP_LAG, abs=0.05e-3)
    assert rows_missed("trip", figures) == missed


@pytest.mark.parametrize("fall, missed", [(0.451, []), (0.449, ["trip_fall"])])
def test_a_falling_trip_either_side_of_the_limit(tmp_path, fall, missed):
    figures = trip(tmp_path, rise=fall + 0.03, fall=fall)
    assert figures["fall_v"] == pytest.approx(fall - RAMP_LAG, abs=0.05e-3)
    assert rows_missed("trip", figures) == missed


@pytest.mark.parametrize("hysteresis, missed", [(9.9, ["hysteresis"]), (10.1, []), (39.9, []),
                                                (40.1, ["hysteresis"])])
def test_a_hysteresis_either_side_of_each_limit(tmp_path, hysteresis, missed):
    figures = trip(tmp_path, rise=0.5 + hysteresis / 2e3, fall=0.5 - hysteresis / 2e3, delay="0.1u")
    assert figures["hyst_mv"] == pytest.approx(hysteresis, abs=0.05)
    assert rows_missed("trip", figures) == missed


@pytest.mark.parametrize("power, missed", [(299, []), (301, ["monitor_power"])])
def test_power_either_side_of_the_limit(tmp_path, power, missed):
    figures = trip(tmp_path, low_nw=power, high_nw=power)
    assert figures["power_nw"] == pytest.approx(power, abs=0.1)
    assert rows_missed("trip", figures) == missed


@pytest.mark.parametrize("rising, falling", [(250, 290), (290, 250)])
def test_the_larger_pass_sets_the_power(tmp_path, rising, falling):
    figures = trip(tmp_path, low_nw=rising, high_nw=falling)
    assert figures["power_nw"] == pytest.approx(290, abs=0.1)


@pytest.mark.parametrize("low, missed", [("29m", []), ("31m", ["quiet_startup"])])
def test_an_early_pump_off_either_side_of_the_limit(tmp_path, low, missed):
    figures = trip(tmp_path, low=low)
    assert figures["early_mv"] == pytest.approx(float(low[:-1]), abs=0.01)
    assert figures["rise_v"] == pytest.approx(0.52 + RAMP_LAG, abs=0.05e-3)
    assert rows_missed("trip", figures) == missed


@pytest.mark.parametrize("gap, missed", [("49m", []), ("51m", ["high_level"])])
def test_a_high_level_either_side_of_the_limit(tmp_path, gap, missed):
    figures = trip(tmp_path, gap=gap)
    assert figures["high_gap_mv"] == pytest.approx(float(gap[:-1]), abs=0.01)
    assert rows_missed("trip", figures) == missed


@pytest.mark.parametrize("time, missed", [("4.9u", []), ("5.1u", ["decision_delay"])])
def test_a_delay_either_side_of_the_limit(tmp_path, time, missed):
    figures = delay(tmp_path, delay=time)
    assert figures["t_us"] == pytest.approx(float(time[:-1]), abs=0.02)
    assert rows_missed("delay", figures) == missed


# runs that must not give figures

@pytest.mark.parametrize("name", list(monitor.BENCHES))
@pytest.mark.parametrize("netlist", ["absent.sp", "monitor_truncated.sp"])
def test_a_missing_or_truncated_netlist_fails(tmp_path, name, netlist):
    with pytest.raises(sim.RunError):
        bench(tmp_path, name, CASES / netlist)


@pytest.mark.parametrize("name", list(monitor.BENCHES))
def test_a_pump_off_that_never_rises_fails(tmp_path, name):
    with pytest.raises(sim.RunError, match="t_rise"):
        bench(tmp_path, name, rise=0.7, fall=0.65)


def test_a_pump_off_that_never_falls_fails(tmp_path):
    with pytest.raises(sim.RunError, match="t_fall"):
        trip(tmp_path, fall=0.3)


# the kit load at every corner leaves the stand-in's figures as they are

@pytest.mark.slow
@pytest.mark.parametrize("corner", list(CORNERS))
def test_both_benches_run_at_every_corner(tmp_path, corner):
    figures = bench(tmp_path / "trip", "trip", corner=CORNERS[corner])
    assert figures["rise_v"] == pytest.approx(0.52 + RAMP_LAG, abs=0.05e-3)
    assert figures["high_gap_mv"] == pytest.approx(10, abs=0.01)
    assert bench(tmp_path / "delay", "delay", corner=CORNERS[corner])["t_us"] == pytest.approx(1, abs=0.02)


@pytest.mark.parametrize("name", ["trip", "delay"])
def test_a_power_up_glitch_is_no_trip(tmp_path, name):
    with pytest.raises(sim.RunError):
        bench(tmp_path, name, CASES / "monitor_glitch.sp")


def test_a_trip_on_the_approach_gives_no_delay(tmp_path):
    with pytest.raises(sim.RunError, match="t_cross"):
        delay(tmp_path, CASES / "monitor_approach.sp")
