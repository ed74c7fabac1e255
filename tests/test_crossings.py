import csv

import pytest

from nukta_pump import crossings, limits, sim
from nukta_pump.blocks import monitor

CASES = sim.ROOT / "tests" / "cases"
ROWS = limits.bench_rows("trip", "monitor")
GOOD = {"rise_v": 0.52, "fall_v": 0.49, "hyst_mv": 30, "power_nw": 100, "early_mv": 5, "high_gap_mv": 10}


@pytest.mark.parametrize("figure, value, missed", [
    ("rise_v", 0.549, []), ("rise_v", 0.551, ["trip_rise"]),
    ("fall_v", 0.451, []), ("fall_v", 0.449, ["trip_fall"]),
    ("power_nw", 299, []), ("power_nw", 301, ["monitor_power"]),
])
def test_a_figure_either_side_of_its_row(figure, value, missed):
    found = crossings.verdicts(ROWS, {**GOOD, figure: value}, "")
    assert [text.split(":")[0] for text in found] == missed


def test_a_run_without_figures_is_a_miss():
    assert crossings.verdicts(ROWS, {}, "ngspice: Error: measure t_fall") == \
        ["no figures: ngspice: Error: measure t_fall"]


def test_every_crossing_is_outside_the_corner_set():
    corners = {(corner["process"], corner["temp"], corner.get("res"), corner.get("cap"))
               for corner in sim.corners(sim.ROOT / "signoff" / "monitor.limits.toml").values()}
    for crossing in crossings.CROSSINGS:
        assert (crossing["process"], crossing["temp"], crossing.get("res"), crossing.get("cap")) not in corners


def test_a_garbled_sizes_file_stops_the_run(tmp_path):
    garbled = tmp_path / "sizes.toml"
    garbled.write_text("[monitor\n")
    with pytest.raises(SystemExit, match="sizes.toml"):
        crossings.main(["monitor", "--sizes", str(garbled), "--out", str(tmp_path), "--csv", str(tmp_path / "x.csv")])


@pytest.mark.slow
def test_the_table_holds_every_crossing_of_a_stand_in(tmp_path, monkeypatch):
    stand_in = (CASES / "monitor_ideal.sp").read_text()
    monkeypatch.setitem(crossings.BLOCKS, "monitor",
                        (lambda sizes: stand_in, "trip", monitor.BENCHES["trip"], "monitor"))
    table = tmp_path / "crossings.csv"
    crossings.main(["monitor", "--out", str(tmp_path / "runs"), "--csv", str(table)])
    with open(table) as stream:
        assert stream.readline().startswith("# written by python -m nukta_pump.crossings monitor")
        rows = list(csv.DictReader(stream))
    assert [row["crossing"] for row in rows] == [crossing["name"] for crossing in crossings.CROSSINGS]
    assert all(float(row["rise_v"]) == pytest.approx(0.52, abs=1e-3) and row["missed"] == "" for row in rows)


def test_a_missing_netlist_stops_the_run(tmp_path):
    with pytest.raises(SystemExit, match="absent.spice"):
        crossings.main(["monitor", "--netlist", str(tmp_path / "absent.spice"), "--out", str(tmp_path),
                        "--csv", str(tmp_path / "x.csv")])
