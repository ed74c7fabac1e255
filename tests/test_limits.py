import pytest

from nukta_pump import limits

LOCKED = """
[[spec]]
name = "ripple"
figure = "tran.ripple_mv"
max = 80
unit = "mV"
"""
OWN = """include = "signoff/demo.limits.toml"

[[spec]]
name = "open_loop"
figure = "core.vopen_v"
min = 0.5

[[spec]]
name = "float"
figure = "core.float_us"
max = 1
corners = ["fs_cold"]

[[spec]]
name = "stretch"
figure = "core.eff_pct"
min = 43
stretch = true

[[spec]]
name = "over_mismatch"
figure = "core.vopen_v"
min = 0.5
samples = 20
"""


@pytest.fixture
def root(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "demo.limits.toml").write_text(LOCKED)
    (tmp_path / "signoff" / "demo.toml").write_text(OWN)
    return tmp_path


def test_locked_rows_come_first(root):
    assert [row.name for row in limits.rows("demo", root)] == ["ripple", "open_loop", "float", "stretch", "over_mismatch"]


def test_a_bench_takes_its_binding_rows_of_one_run(root):
    assert [row.name for row in limits.bench_rows("core", "demo", root)] == ["open_loop", "float"]
    with pytest.raises(limits.LimitsError, match="no binding row on bench nokit"):
        limits.bench_rows("nokit", "demo", root)


@pytest.mark.parametrize("figures, missed", [
    ({"vopen_v": 0.5, "float_us": 1.0}, []),
    ({"vopen_v": 0.499, "float_us": 1.0}, ["open_loop"]),
    ({"vopen_v": 0.5, "float_us": 1.001}, ["float"]),
    ({"vopen_v": 0.4, "float_us": 2.0}, ["open_loop", "float"]),
])
def test_just_past_each_limit(root, figures, missed):
    rows = limits.bench_rows("core", "demo", root)
    assert [text.split(":")[0] for text in limits.misses(rows, figures, "fs_cold")] == missed


def test_a_row_holds_only_at_its_corners(root):
    rows = limits.bench_rows("core", "demo", root)
    assert limits.misses(rows, {"vopen_v": 0.6, "float_us": 5.0}, "tt") == []


def test_the_text_names_figure_value_and_bound(root):
    rows = limits.bench_rows("tran", "demo", root)
    assert limits.misses(rows, {"ripple_mv": 80.5}, "tt") == ["ripple: ripple_mv = 80.5, not at most 80 mV"]


def test_a_missing_figure_fails(root):
    rows = limits.bench_rows("core", "demo", root)
    with pytest.raises(limits.LimitsError, match="needs core.float_us"):
        limits.misses(rows, {"vopen_v": 0.6}, "fs_cold")


@pytest.mark.parametrize("text, words", [
    ("[[spec]\n", "demo.toml"),
    ('[[spec]]\nname = "x"\nfigure = "nodot"\nmax = 1\n', "BENCH.NAME"),
    ('[[spec]]\nname = "x"\nmax = 1\n', "BENCH.NAME"),
    ('include = "signoff/absent.limits.toml"\n', "cannot read"),
])
def test_a_garbled_configuration_fails(root, text, words):
    (root / "signoff" / "demo.toml").write_text(text)
    with pytest.raises(limits.LimitsError, match=words):
        limits.rows("demo", root)


def test_a_missing_configuration_fails(root):
    with pytest.raises(limits.LimitsError, match="cannot read"):
        limits.rows("nokit", root)


def test_the_project_reads_its_own_configuration():
    rows = {row.name: row for row in limits.rows("pump")}
    assert rows["open_loop"].low == 0.5 and rows["ripple"].high == 80
    assert rows["clockgen_float"].corners == ("fs_cold", "ff_hot")


def test_the_monitor_reads_its_own_configuration():
    rows = {row.name: row for row in limits.rows("monitor")}
    assert (rows["hysteresis_mismatch"].low, rows["hysteresis_mismatch"].high) == (10, 40)
    assert rows["hysteresis_mismatch"].samples == 20
    assert rows["quiet_startup"].high == 30 and rows["high_level"].high == 50
    assert [row.name for row in limits.bench_rows("trip", "monitor")] == [
        "trip_rise", "trip_fall", "hysteresis", "monitor_power", "quiet_startup", "high_level"]
    assert [row.name for row in limits.bench_rows("delay", "monitor")] == ["decision_delay"]
