from nukta_pump import sizes as sizes_file
from nukta_pump import sim
from nukta_pump.sizing import sweep

BASE = sizes_file.point(sweep.Path(__file__).resolve().parent.parent / "nukta_pump" / "sizing" / "points" / "pfet_sweep.toml")


def test_point_moves_one_size_only():
    moved = sweep.point(BASE, "pfet_fingers", 120)
    assert moved["core"]["pfet"]["fingers"] == 120
    assert BASE["core"]["pfet"]["fingers"] == 80
    moved["core"]["pfet"]["fingers"] = BASE["core"]["pfet"]["fingers"]
    assert moved == BASE


def test_sweep_runs_each_value_at_the_named_corners(monkeypatch, tmp_path):
    seen = []

    def fake(netlist, bench, corner, folder, expected, params=None):
        seen.append((corner["name"], "m=120" in netlist))
        return {name: 0.0 for name in expected}

    monkeypatch.setattr(sim, "run", fake)
    rows = sweep.sweep(BASE, "pfet_fingers", [80, 120], ["sf_cold", "ff_hot"], tmp_path, jobs=1)
    # each value at each corner, with the gate clocks at their earliest and at their latest
    assert len(rows) == 8 and {row["run"].split("/")[0] for row in rows} == {"sf_cold", "ff_hot"}
    assert sorted(seen) == sorted([("ff_hot", False), ("ff_hot", True), ("sf_cold", False), ("sf_cold", True)] * 2)
    assert (tmp_path / "sweep.csv").exists()
