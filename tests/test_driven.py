import csv

import pytest

from nukta_pump import sim
from nukta_pump import sizes as sizes_file
from nukta_pump.blocks import driver
from nukta_pump.netlist import NetlistError, Subcircuits
from nukta_pump.sizing import conditions, driven, study

CASES = sim.ROOT / "tests" / "cases"
CORNERS = list(sim.corners())
TT = sim.corners()["tt"]
STAND_IN = (CASES / "ideal_core.spice").read_text() + (CASES / "driver_phases.spice").read_text()
PASSING = {"stalled": 0.0, "startup_ms": 1.0, "vout_min_v": 0.45, "vout_max_v": 0.55, "ripple_mv": 50.0,
           "p_in_nw": 7000.0, "p_gate_nw": 250.0, "eff_pct": 36.0, "eff_plates_pct": 37.0, "p_core_nw": 1500.0,
           "p_driver_nw": 5500.0, "p_plates_nw": 4700.0, "run_pct": 15.0, "vopen_v": 0.9, "droop_mv": 40.0,
           "gate_high_v": 0.54, "gate_overlap_us": 0.3}


def stand_in(tmp_path, **params):
    """The deck on the stand-in core and driver at tt, over 1 ms."""
    return sim.run(STAND_IN, driven.BENCH, TT, tmp_path, driven.FIGURES, {"t_end": "1m", **params})


def fake_run(changes=None, output=None, seen=None):
    """sim.run's stand-in: passing figures with `changes`, or `output` read as ngspice's printout."""
    def run(netlist, bench, corner, folder, expected, params=None):
        if seen is not None:
            seen.append((corner["name"], params, netlist))
        if output is not None:
            return sim.parse(output, expected)
        return {name: {**PASSING, **(changes or {})}[name] for name in expected}
    return run


def rows_of(path):
    with open(path) as stream:
        return list(csv.DictReader(stream))


# the deck and its parameters

def test_the_deck_declares_every_parameter_the_route_sets():
    deck = driven.BENCH.read_text()
    planned = driven.runs(params={"t_end": "3m"})
    assert [name for name, _, _ in planned] == [f"{corner}/driver" for corner in CORNERS]
    for _, _, params in planned:
        sim.override([deck], params)


def test_each_corner_waits_for_its_clock_path_restart_only():
    # the driver's latency and plate edges are simulated, so none of the start-up bench's clock settings go along
    table = conditions.load()
    for name, corner, params in driven.runs():
        assert params == {"t_restart": f"{table[corner['name']]['restart_us']:.4g}u"}


def test_the_deck_prints_every_figure_on_the_stand_ins(tmp_path):
    figures = stand_in(tmp_path)
    assert figures["stalled"] == 0 and figures["startup_ms"] < 1
    assert figures["p_in_nw"] == pytest.approx(figures["p_core_nw"] + figures["p_driver_nw"], rel=1e-6)
    assert 0 < figures["run_pct"] < 100


def test_input_power_counts_what_the_driver_draws(tmp_path):
    # the stand-in driver draws 10 uA from VIN besides its ideal drives: 3 uW at 0.3 V
    figures = stand_in(tmp_path, extra="10u")
    assert figures["p_driver_nw"] == pytest.approx(3000, rel=1e-3)
    assert figures["p_in_nw"] == pytest.approx(figures["p_core_nw"] + 3000, rel=1e-3)


@pytest.mark.parametrize("first, second", [(0.55, 0.6), (0.6, 0.55)])
def test_the_lower_gate_clock_sets_its_high_level(tmp_path, first, second):
    assert stand_in(tmp_path, gate_high_a=first, gate_high_b=second)["gate_high_v"] == pytest.approx(0.55)


@pytest.mark.parametrize("first, second", [("sag_1a", "sag_3b"), ("sag_3b", "sag_1a"), ("sag_1b", "sag_3a")])
def test_droop_is_the_worst_boost_node(tmp_path, first, second):
    # a sag of 0.1 and of 0.05 of the 0.6 V gate clock while both are high, 60 and 30 mV settled; a point on the
    # gate clock's 20 ns edge inside the interval can add up to 0.05 of its own, so the two stay apart
    worst = stand_in(tmp_path / "both", **{first: 0.1, second: 0.05})["droop_mv"]
    weaker = stand_in(tmp_path / "weaker", **{second: 0.05})["droop_mv"]
    assert 59 < worst < 90
    assert 29 < weaker < 59


def test_gate_clocks_that_never_overlap_show_no_interval(tmp_path):
    figures = stand_in(tmp_path, gap=0, sag_1a=0.1)
    assert figures["gate_overlap_us"] == 0 and figures["droop_mv"] == 0
    assert stand_in(tmp_path / "gap", sag_1a=0.1)["gate_overlap_us"] == pytest.approx(0.3, abs=0.1)


# the driver netlist, taken afresh at every rerun

def test_the_driver_netlist_is_read_at_run_time(tmp_path, monkeypatch):
    seen = []
    monkeypatch.setattr(sim, "run", fake_run(seen=seen))
    changed = driver.netlist(sizes_file.load()).replace(".ends driver\n", "XEXTRA VIN VSS driver_dtmos\n.ends driver\n")
    monkeypatch.setattr(driver, "netlist", lambda sizes: changed)
    driven.rerun(sizes_file.load(), tmp_path, jobs=1, names=["tt"])
    assert "XEXTRA VIN VSS driver_dtmos" in seen[0][2]
    assert ".subckt dtcccp_core" in seen[0][2] and seen[0][2].count(".subckt driver ") == 1


@pytest.mark.parametrize("text, words", [
    ("", "no subcircuit driver"),
    (".subckt driver_other A B\nR1 A B 1\n.ends driver_other\n", "no subcircuit driver"),
    (".subckt driver CKP CKN\nR1 CKP CKN 1\n", "has no .ends"),
    ("R1 a b 1\n", "outside any subcircuit"),
    (".subckt driver CKN CKP CKBP CKBN PLATE PLATEB CKG CKBG VIN VSS\nR1 CKP CKN 1\n.ends driver\n", "ports"),
])
def test_a_missing_or_broken_driver_netlist_is_refused(tmp_path, monkeypatch, text, words):
    monkeypatch.setattr(driver, "netlist", lambda sizes: text)
    with pytest.raises(driven.DrivenError, match=words):
        driven.netlist(sizes_file.load())
    with pytest.raises(SystemExit) as exit_info:
        driven.main(["--out", str(tmp_path)])
    assert exit_info.value.code == 2
    assert not (tmp_path / "driven.csv").exists()


def test_a_driver_subcircuit_that_differs_from_the_cores_under_one_name_is_refused(monkeypatch):
    real = driver.netlist(sizes_file.load())
    clash = ".subckt output_cap VOUT VSS\nC1 VOUT VSS 1p\n.ends output_cap\n"
    monkeypatch.setattr(driver, "netlist", lambda sizes: clash + real)
    with pytest.raises(driven.DrivenError, match="two different subcircuits"):
        driven.netlist(sizes_file.load())


# figures and rows

@pytest.mark.parametrize("output, words", [
    ("stalled = 0\n", "no value printed"),
    ("\n".join(f"{name} = 1" for name in driven.FIGURES).replace("ripple_mv = 1", "ripple_mv = abc"), "not a number"),
    ("\n".join(f"{name} = 1" for name in driven.FIGURES).replace("vopen_v = 1", "vopen_v = nan"), "not finite"),
    ("Error: measure  qin_from  find(AT) : out of interval\n", "ngspice"),
])
def test_garbled_figures_fail_the_run(tmp_path, monkeypatch, output, words):
    monkeypatch.setattr(sim, "run", fake_run(output=output))
    assert driven.main(["--out", str(tmp_path), "--jobs", "1", "--corner", "tt", "ff_hot"]) == 1
    rows = rows_of(tmp_path / "driven.csv")
    assert [row["run"] for row in rows] == ["tt/driver", "ff_hot/driver"]
    assert all(words in row["error"] and row["vopen_v"] == "" for row in rows)


@pytest.mark.parametrize("changes, missed", [
    ({}, ""),
    ({"ripple_mv": 80.0, "vopen_v": 0.5, "startup_ms": 5.0, "vout_min_v": 0.4, "vout_max_v": 0.6}, ""),
    ({"ripple_mv": 80.1}, "ripple"),
    ({"vopen_v": 0.499}, "open_loop"),
    ({"startup_ms": 5.01}, "startup"),
    ({"vout_min_v": 0.399}, "vout_min"),
    ({"vout_max_v": 0.601}, "vout_max"),
    ({"stalled": 1.0}, "stalled"),
])
def test_the_rows_judge_each_corner(tmp_path, monkeypatch, changes, missed):
    monkeypatch.setattr(sim, "run", fake_run(changes))
    assert driven.main(["--out", str(tmp_path), "--jobs", "1"]) == 0
    rows = rows_of(tmp_path / "driven.csv")
    assert [row["run"] for row in rows] == [f"{corner}/driver" for corner in CORNERS]
    assert {row["missed"] for row in rows} == {missed}
    assert all(row["params"].startswith("t_restart=") for row in rows)


def test_an_unknown_parameter_or_corner_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        driven.main(["--out", str(tmp_path), "--set", "nokit=1"])
    with pytest.raises(SystemExit):
        driven.main(["--out", str(tmp_path), "--corner", "nokit"])


# netlist texts of several subcircuits

def test_a_netlist_text_joins_once_and_refuses_a_clash():
    circuits = Subcircuits()
    text = "* cells\n.subckt one A\nR1 A 0 1\n.ends one\n\n.subckt two A\nR1 A 0 2\n.ends two\n"
    assert circuits.extend(text) == ["one", "two"]
    assert circuits.extend(text) == ["one", "two"]
    assert len(circuits.texts) == 2
    with pytest.raises(NetlistError, match="two different"):
        circuits.extend(".subckt one A\nR1 A 0 3\n.ends one\n")
    with pytest.raises(NetlistError, match="inside another"):
        Subcircuits().extend(".subckt one A\n.subckt two A\n.ends two\n.ends one\n")
