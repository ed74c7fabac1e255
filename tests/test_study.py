import csv
import json

import pytest

from nukta_pump import sim
from nukta_pump import sizes as sizes_file
from nukta_pump.sizing import conditions, study

CORNERS = list(sim.corners())
RUNS = [name for name, _, _ in study.runs()]
PASSING = {"stalled": 0.0, "startup_ms": 1.0, "vout_min_v": 0.45, "vout_max_v": 0.55, "ripple_mv": 50.0,
           "p_in_nw": 3000.0, "p_gate_nw": 400.0, "eff_pct": 40.0, "eff_plates_pct": 45.0, "vopen_v": 0.8,
           "droop_mv": 20.0}
SMALL_AREA = 1e6
PARAMS = {"branches": 3, "nfet_fingers": 100, "nfet_l": 0.5, "pfet_fingers": 120, "pfet_l": 0.35, "flying_units": 30,
          "boost_units": 4, "clamp_w": 2.0, "clamp_gating": "cross", "startup_fingers": 4, "cout_nf": 10.0,
          "output_pfet_share": 0.5}


def at_every_run(**changes):
    return {name: {**PASSING, **changes} for name in RUNS}


def fake_run(failing=(), startup=None, seen=None):
    def run(netlist, bench, corner, folder, expected, params=None):
        if seen is not None:
            seen.append((corner["name"], params, netlist))
        if corner["name"] in failing:
            raise sim.RunError("ngspice: error: timestep too small")
        figures = {**PASSING}
        if startup:
            figures["startup_ms"] = startup[corner["name"]]
        return {name: figures[name] for name in expected}
    return run


def test_every_corner_runs_at_both_gate_clock_timings():
    assert RUNS == [f"{corner}/{timing}" for corner in CORNERS for timing in ("early", "late")]
    early = {name: params["early"] for name, _, params in study.runs()}
    assert {value for name, value in early.items() if name.endswith("/early")} == {1}
    assert {value for name, value in early.items() if name.endswith("/late")} == {0}


def test_passing_figures_are_feasible():
    assert study.score(at_every_run(), SMALL_AREA, {}) == (1.0, True)


@pytest.mark.parametrize("run", [RUNS[0], RUNS[-1]])
@pytest.mark.parametrize("name, value", [
    ("vopen_v", 0.499), ("ripple_mv", 80.1), ("vout_min_v", 0.399), ("vout_max_v", 0.601), ("stalled", 1.0),
    ("startup_ms", 5.01),
])
def test_just_past_a_limit_at_one_run(name, value, run):
    figures = at_every_run()
    figures[run][name] = value
    objective, feasible = study.score(figures, SMALL_AREA, {})
    assert not feasible
    assert study.PENALTY < objective < study.PENALTY + 1.5
    assert study.missed_rows(figures[run]) != []


@pytest.mark.parametrize("name, value", [
    ("vopen_v", 0.5), ("ripple_mv", 80.0), ("vout_min_v", 0.4), ("vout_max_v", 0.6), ("startup_ms", 5.0),
])
def test_at_a_limit_is_feasible(name, value):
    assert study.score(at_every_run(**{name: value}), SMALL_AREA, {})[1]


def test_the_rows_come_from_the_configurations():
    rows = {row.name: (row.figure, row.low, row.high) for row in study.judged_rows()}
    assert rows == {"startup": ("startup_ms", None, 5), "vout_min": ("vout_min_v", 0.4, None),
                    "vout_max": ("vout_max_v", None, 0.6), "ripple": ("ripple_mv", None, 80),
                    "open_loop": ("vopen_v", 0.5, None)}


def test_worse_misses_rank_lower():
    near, _ = study.score(at_every_run(ripple_mv=81.0), SMALL_AREA, {})
    far, _ = study.score(at_every_run(ripple_mv=120.0), SMALL_AREA, {})
    assert near < far < study.FAILED


@pytest.mark.parametrize("order", [1, -1])
def test_objective_is_the_slowest_run(order):
    figures = at_every_run()
    for index, name in enumerate(RUNS[::order]):
        figures[name]["startup_ms"] = 0.5 + index * 0.1
    assert study.score(figures, SMALL_AREA, {}) == (pytest.approx(0.5 + (len(RUNS) - 1) * 0.1), True)


def test_output_capacitor_counts_its_pfet_at_the_cold_corners():
    # 10 nF with half the MIM area in pfet gate: 20 pF + 10 pF a unit, so 334 units over 16,700 fingers of 50 x 2 um
    units, fingers = study.output_sizes(10e-9, 0.5)
    assert (units, fingers) == (334, 16700)
    sizes = study.sizes_from(PARAMS)
    assert study.output_cold_farads(sizes) == pytest.approx(10.02e-9)
    assert study.output_sizes(10e-9, 0.0) == (500, 1)


@pytest.mark.parametrize("share", [0.0, 0.3, 0.8])
def test_output_pfet_stays_under_its_share_of_the_mim(share):
    units, fingers = study.output_sizes(8e-9, share)
    assert fingers * study.FINGER_W * study.OUTPUT_PFET_L <= 0.8 * units * study.MIM_UNIT ** 2
    assert units * study.MIM_UNIT ** 2 * 2e-15 + fingers * 100 * 2e-15 >= 8e-9 or fingers == 1


def test_area_just_past_ten_square_millimetres():
    # 3 branches x 3 stages x 2 nodes x (30 units of 100 um + 4 of 50 um) = 5.58 mm2, and the output takes the rest
    sizes = study.sizes_from(PARAMS)
    assert study.mim_area_um2(sizes) == pytest.approx(5.58e6 + 334 * 1e4)
    sizes["output"]["mim"]["units"] = 442
    assert study.mim_area_um2(sizes) == pytest.approx(10e6)
    assert study.score(at_every_run(), study.mim_area_um2(sizes), {})[1]
    sizes["output"]["mim"]["units"] = 443
    objective, feasible = study.score(at_every_run(), study.mim_area_um2(sizes), {})
    assert not feasible and objective > study.PENALTY


def test_each_corner_takes_its_own_conditions(tmp_path, monkeypatch):
    seen = []
    monkeypatch.setattr(sim, "run", fake_run(seen=seen))
    study.evaluate(study.sizes_from(PARAMS), tmp_path, jobs=1)
    table = conditions.load()
    assert len(seen) == len(RUNS)
    for corner, params, _ in seen:
        assert params["t_restart"] == conditions.bench_params(table[corner])["t_restart"]
    assert sorted(params["early"] for _, params, _ in seen) == [0] * len(CORNERS) + [1] * len(CORNERS)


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
        assert set(trial.user_attrs["runs"]) == {name for name in RUNS if not name.startswith(CORNERS[1])}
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


def test_variants_move_one_thing_each():
    base = sizes_file.load()
    found = {label: (point, params, third) for label, point, params, third in study.variants(base)}
    assert found["nominal"] == (base, {}, None)
    pfet = base["core"]["pfet"]["fingers"]
    assert found["pfet_up30"][0]["core"]["pfet"]["fingers"] == round(pfet * 1.3)
    assert found["pfet_down30"][0]["core"]["pfet"]["fingers"] == round(pfet * 0.7)
    for label, factor in (("cout_up20", 1.2), ("cout_down30", 0.7)):
        output = found[label][0]["output"]
        assert output["mim"]["units"] == round(base["output"]["mim"]["units"] * factor)
        assert output["pfet"]["fingers"] <= study.output_pfet_most(output["mim"]["units"])
        assert found[label][0]["core"] == base["core"]
    assert found["boost_half"][0]["core"]["boost"]["units"] == base["core"]["boost"]["units"] // 2
    assert found["gate_swing_1v5"][1] == {"gate_swing": 1.5}
    assert found["gate_lag_0u5"][1] == {"gate_delay": "0.5u"}
    assert found["gate_start_1ms"][1] == {"gate_start": "1m"}
    assert found["plate_gap_1us"][1] == {"gap": "1u"}
    half = base["core"]["flying"]["units"] // 2
    assert found[f"third_stage_units_{half}"][2] == half
    for label, (point, params, third) in found.items():
        if label not in ("pfet_up30", "pfet_down30", "cout_up20", "cout_down30", "boost_half"):
            assert point == base, label


def test_the_fault_halves_the_third_stage_only(tmp_path, monkeypatch):
    seen = []
    monkeypatch.setattr(sim, "run", fake_run(seen=seen))
    base = sizes_file.load()
    half = base["core"]["flying"]["units"] // 2
    rows = study.reruns(base, tmp_path, jobs=1, labels=[f"third_stage_units_{half}"])
    assert len(rows) == len(RUNS) and all(row["missed"] == "" for row in rows)
    assert seen[0][2] != study.core_netlist(base)
    assert seen[0][2] == study.core_netlist(base, half)
    assert (tmp_path / "reruns.csv").exists()


def test_reruns_from_the_command_line(tmp_path, monkeypatch):
    seen = []
    monkeypatch.setattr(sim, "run", fake_run(seen=seen))
    assert study.main(["--out", str(tmp_path), "--jobs", "1", "--reruns", str(sizes_file.DEFAULT),
                       "--only", "nominal", "plate_gap_1us"]) == 0
    with open(tmp_path / "reruns.csv") as stream:
        rows = list(csv.DictReader(stream))
    assert [row["point"] for row in rows] == ["nominal"] * len(RUNS) + ["plate_gap_1us"] * len(RUNS)
    assert [params["gap"] for _, params, _ in seen[len(RUNS):]] == ["1u"] * len(RUNS)


def test_an_unknown_variant_or_nothing_to_do_is_an_error(tmp_path):
    with pytest.raises(SystemExit):
        study.main(["--out", str(tmp_path)])
    with pytest.raises(SystemExit):
        study.main(["--out", str(tmp_path), "--reruns", str(sizes_file.DEFAULT), "--only", "nokit"])


def test_parallel_trials_all_run_and_none_is_lost(monkeypatch, tmp_path):
    monkeypatch.setattr(sim, "run", fake_run())
    search, best = study.study(6, 3, tmp_path, jobs=1, parallel=3)
    assert sorted(trial.number for trial in search.get_trials()) == list(range(6))


def test_no_feasible_trial_still_writes_the_nearest(monkeypatch, tmp_path):
    monkeypatch.setattr(sim, "run", lambda netlist, bench, corner, folder, expected, params=None:
                        {name: 1.0 if name == "stalled" else 0.0 for name in expected})
    path = tmp_path / "pump.toml"
    search, best = study.study(2, 3, tmp_path, jobs=1, write=path)
    assert best is None
    assert "no trial is feasible" in path.read_text().splitlines()[0]
    sizes_file.load(path)


@pytest.mark.slow
def test_one_real_trial(tmp_path):
    search, _ = study.study(1, 1, tmp_path / "real", jobs=5)
    trial = search.trials[0]
    assert "error" not in trial.user_attrs, trial.user_attrs.get("error")
    assert set(trial.user_attrs["runs"]) == set(RUNS)


def test_reruns_can_take_other_conditions(tmp_path, monkeypatch):
    seen = []
    monkeypatch.setattr(sim, "run", fake_run(seen=seen))
    table = {corner: {"plate_rise_us": 0.8, "plate_fall_us": 0.8, "driver_delay_us": 1.0, "restart_us": 2.0}
             for corner in CORNERS}
    path = tmp_path / "conditions.toml"
    conditions.write(table, path, "written by a test")
    assert study.main(["--out", str(tmp_path), "--jobs", "1", "--reruns", str(sizes_file.DEFAULT), "--only", "nominal",
                       "--conditions", str(path)]) == 0
    assert {params["t_restart"] for _, params, _ in seen} == {"3u"}
    with pytest.raises(SystemExit):
        study.main(["--out", str(tmp_path), "--reruns", str(sizes_file.DEFAULT), "--conditions",
                    str(tmp_path / "absent.toml")])
