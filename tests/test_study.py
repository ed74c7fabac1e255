import csv
import json

import pytest

from nukta_pump import sizes as sizes_file
from nukta_pump import sim
from nukta_pump.sizing import study

CORNERS = list(sim.corners())
PASSING = {"stalled": 0.0, "startup_ms": 1.0, "vout_min_v": 0.45, "vout_max_v": 0.55, "ripple_mv": 50.0,
           "p_in_nw": 3000.0, "eff_pct": 60.0, "vopen_v": 0.8}
SMALL_AREA = 1e6


def at_every_corner(**changes):
    return {corner: {**PASSING, **changes} for corner in CORNERS}


def fake_run(failing=(), startup=None):
    def run(netlist, bench, corner, folder, expected, params=None):
        if corner["name"] in failing:
            raise sim.RunError("ngspice: error: timestep too small")
        figures = {**PASSING}
        if startup:
            figures["startup_ms"] = startup[corner["name"]]
        return {name: figures[name] for name in expected}
    return run


def test_passing_figures_are_feasible():
    assert study.score(at_every_corner(), SMALL_AREA, {}) == (1.0, True)


@pytest.mark.parametrize("corner", [CORNERS[0], CORNERS[-1]])
@pytest.mark.parametrize("name, value", [
    ("vopen_v", 0.499), ("ripple_mv", 80.1), ("vout_min_v", 0.399), ("vout_max_v", 0.601), ("stalled", 1.0),
    ("startup_ms", 5.01),
])
def test_just_past_a_limit_at_one_corner(name, value, corner):
    figures = at_every_corner()
    figures[corner][name] = value
    objective, feasible = study.score(figures, SMALL_AREA, {})
    assert not feasible
    assert study.PENALTY < objective < study.PENALTY + 1.5


@pytest.mark.parametrize("name, value", [
    ("vopen_v", 0.5), ("ripple_mv", 80.0), ("vout_min_v", 0.4), ("vout_max_v", 0.6), ("startup_ms", 5.0),
])
def test_at_a_limit_is_feasible(name, value):
    assert study.score(at_every_corner(**{name: value}), SMALL_AREA, {})[1]


def test_the_rows_come_from_the_configurations():
    rows = {row.name: (row.figure, row.low, row.high) for row in study.judged_rows()}
    assert rows == {"startup": ("startup_ms", None, 5), "vout_min": ("vout_min_v", 0.4, None),
                    "vout_max": ("vout_max_v", None, 0.6), "ripple": ("ripple_mv", None, 80),
                    "open_loop": ("vopen_v", 0.5, None)}


def test_worse_misses_rank_lower():
    near, _ = study.score(at_every_corner(ripple_mv=81.0), SMALL_AREA, {})
    far, _ = study.score(at_every_corner(ripple_mv=120.0), SMALL_AREA, {})
    assert near < far < study.FAILED


@pytest.mark.parametrize("order", [1, -1])
def test_objective_is_the_slowest_corner(order):
    figures = at_every_corner()
    for index, corner in enumerate(CORNERS[::order]):
        figures[corner]["startup_ms"] = 0.5 + index
    assert study.score(figures, SMALL_AREA, {}) == (0.5 + len(CORNERS) - 1, True)


def test_area_just_past_ten_square_millimetres():
    params = {"branches": 4, "nfet_fingers": 100, "nfet_l": 0.5, "pfet_fingers": 20, "pfet_l": 0.35,
              "flying_units": 38, "startup_fingers": 4, "output_units": 88, "output_pfet_share": 0.5}
    sizes = study.sizes_from(params)
    assert study.mim_area_um2(sizes) == 10e6
    assert study.score(at_every_corner(), study.mim_area_um2(sizes), {})[1]

    sizes = study.sizes_from({**params, "output_units": 89})
    objective, feasible = study.score(at_every_corner(), study.mim_area_um2(sizes), {})
    assert not feasible and objective > study.PENALTY


@pytest.mark.parametrize("units, share", [(25, 0.0), (25, 0.8), (200, 0.8), (137, 0.3333)])
def test_output_pfet_stays_under_its_share_of_the_mim(units, share):
    fingers = study.output_pfet_fingers(units, share)
    assert fingers >= 1
    assert fingers * study.FINGER_W * study.OUTPUT_PFET_L <= 0.8 * units * study.MIM_UNIT ** 2


def test_failed_corner_penalises_the_trial(tmp_path, monkeypatch):
    monkeypatch.setattr(sim, "run", fake_run(failing={CORNERS[1]}))
    search, best = study.study(2, 1, tmp_path / "failing", jobs=1)
    assert best is None
    trials = search.get_trials()
    assert len(trials) == 2
    for trial in trials:
        assert trial.value == study.FAILED
        assert not trial.user_attrs["feasible"]
        assert "timestep too small" in trial.user_attrs["error"]
        assert set(trial.user_attrs["corners"]) == set(CORNERS) - {CORNERS[1]}
    with open(tmp_path / "failing" / "trials.csv") as stream:
        rows = list(csv.DictReader(stream))
    assert [row["feasible"] for row in rows] == ["False", "False"]
    assert json.loads((tmp_path / "failing" / "best.json").read_text())["best"] is None


def test_every_trial_failing_exits_non_zero(tmp_path, monkeypatch):
    monkeypatch.setattr(sim, "run", fake_run(failing=set(CORNERS)))
    assert study.main(["--trials", "2", "--jobs", "1", "--out", str(tmp_path / "dead")]) == 1
    assert (tmp_path / "dead" / "trials.csv").exists()


def test_written_sizes_load_back(tmp_path, monkeypatch):
    startup = {corner: 1.0 + index for index, corner in enumerate(CORNERS)}
    monkeypatch.setattr(sim, "run", fake_run(startup=startup))
    written = tmp_path / "pump.toml"
    assert study.main(["--trials", "3", "--seed", "7", "--jobs", "1", "--out", str(tmp_path / "good"),
                       "--write", str(written)]) == 0

    best = json.loads((tmp_path / "good" / "best.json").read_text())["best"]
    assert best["startup_ms"] == max(startup.values())
    assert written.read_text().startswith("# sizing study good, seed 7, 3 trials")
    loaded = sizes_file.load(written)
    assert {key: loaded[key] for key in best["sizes"]} == best["sizes"]
    assert loaded["clockgen"] == sizes_file.load()["clockgen"]


def test_same_seed_same_points(tmp_path, monkeypatch):
    monkeypatch.setattr(sim, "run", fake_run())
    first, _ = study.study(3, 5, tmp_path / "first", jobs=1)
    second, _ = study.study(3, 5, tmp_path / "second", jobs=1)
    assert [trial.params for trial in first.trials] == [trial.params for trial in second.trials]


def test_neighbours_move_one_thing_each():
    base = sizes_file.load()
    points = dict(study.neighbours(base))
    assert points["nominal"] == base
    pfet = base["core"]["pfet"]["fingers"]
    assert points["pfet_up30"]["core"]["pfet"]["fingers"] == round(pfet * 1.3)
    assert points["pfet_down30"]["core"]["pfet"]["fingers"] == round(pfet * 0.7)
    for label, factor in (("cout_up20", 1.2), ("cout_down20", 0.8)):
        output = points[label]["output"]
        assert output["mim"]["units"] == round(base["output"]["mim"]["units"] * factor)
        assert output["pfet"]["fingers"] <= study.output_pfet_most(output["mim"]["units"])
        assert points[label]["core"] == base["core"]


def test_fault_halves_the_third_stage_only(tmp_path, monkeypatch):
    seen = []

    def run(netlist, bench, corner, folder, expected, params=None):
        seen.append(netlist)
        return {name: PASSING[name] for name in expected}

    monkeypatch.setattr(sim, "run", run)
    base = sizes_file.load()
    rows = study.fault_half_third(base, tmp_path, jobs=1)
    assert len(rows) == len(CORNERS) and all(row["feasible"] for row in rows)
    assert seen[0] != study.core_netlist(base)
    assert seen[0] == study.core_netlist(base, base["core"]["flying"]["units"] // 2)
    assert (tmp_path / "fault.csv").exists()


@pytest.mark.slow
def test_one_real_trial(tmp_path):
    search, _ = study.study(1, 1, tmp_path / "real", jobs=5)
    trial = search.trials[0]
    assert "error" not in trial.user_attrs, trial.user_attrs.get("error")
    assert set(trial.user_attrs["corners"]) == set(CORNERS)
    assert (tmp_path / "real" / "trials.csv").exists()


def test_neighbourhood_from_the_command_line(tmp_path, monkeypatch):
    monkeypatch.setattr(sim, "run", fake_run())
    assert study.main(["--out", str(tmp_path), "--jobs", "1", "--neighbourhood", str(sizes_file.DEFAULT)]) == 0
    with open(tmp_path / "neighbourhood.csv") as stream:
        rows = list(csv.DictReader(stream))
    assert len(rows) == 5 * len(CORNERS)
    assert [row["point"] for row in rows[::len(CORNERS)]] == [label for label, _ in study.neighbours(sizes_file.load())]


def test_nothing_to_do_is_an_error(tmp_path):
    with pytest.raises(SystemExit):
        study.main(["--out", str(tmp_path)])


def test_plate_gap_reaches_the_bench_at_the_named_corners(monkeypatch, tmp_path):
    seen = []

    def fake(netlist, bench, corner, folder, expected, params=None):
        seen.append((corner["name"], params))
        return {name: 0.0 for name in expected}

    monkeypatch.setattr(sim, "run", fake)
    study.plate_gap(sizes_file.load(), tmp_path, 1, jobs=1)
    assert sorted(seen) == [("ff_hot", {"gap": "1u"}), ("fs_cold", {"gap": "1u"})]
    assert (tmp_path / "gap.csv").exists()


def test_parallel_trials_all_run_and_none_is_lost(monkeypatch, tmp_path):
    monkeypatch.setattr(sim, "run", lambda netlist, bench, corner, folder, expected, params=None:
                        {name: 0.6 if name == "vopen_v" else 0.0 for name in expected})
    search, best = study.study(6, 3, tmp_path, jobs=1, parallel=3)
    assert len(search.get_trials()) == 6
    assert sorted(trial.number for trial in search.get_trials()) == list(range(6))


def test_no_feasible_trial_still_writes_the_nearest(monkeypatch, tmp_path):
    monkeypatch.setattr(sim, "run", lambda netlist, bench, corner, folder, expected, params=None:
                        {name: 1.0 if name == "stalled" else 0.0 for name in expected})
    path = tmp_path / "pump.toml"
    search, best = study.study(2, 3, tmp_path, jobs=1, write=path)
    assert best is None
    assert "no trial is feasible" in path.read_text().splitlines()[0]
    sizes_file.load(path)
