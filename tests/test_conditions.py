import pytest

from nukta_pump import sim
from nukta_pump.sizing import conditions

VALUES = {"plate_rise_us": 0.8, "plate_fall_us": 0.4, "driver_delay_us": 2.0, "restart_us": 3.0}


def test_the_committed_conditions_cover_every_corner():
    assert set(conditions.load()) == set(sim.corners())


def test_bench_parameters_from_one_corner():
    # a linear edge spends 0.8 of its length between 10 and 90 %, and the release waits for restart and latency
    assert conditions.bench_params(VALUES) == {"t_rise": "1u", "t_fall": "0.5u", "t_gate": "1u", "t_restart": "5u"}


@pytest.mark.parametrize("first, second", [("plate_rise_us", "plate_fall_us"), ("plate_fall_us", "plate_rise_us")])
def test_the_gate_clocks_take_the_slower_edge(first, second):
    values = {**VALUES, first: 0.4, second: 0.2}
    assert conditions.bench_params(values)["t_gate"] == "0.5u"


def test_written_conditions_load_back(tmp_path):
    table = {corner: VALUES for corner in sim.corners()}
    path = tmp_path / "conditions.toml"
    conditions.write(table, path, "written by a test")
    assert conditions.load(path) == table


@pytest.mark.parametrize("text, words", [
    ("[tt\n", "conditions.toml"),
    ("[tt]\nplate_rise_us = 0.1\n", "lacks"),
    ("", "lacks"),
])
def test_garbled_conditions_fail(tmp_path, text, words):
    path = tmp_path / "conditions.toml"
    path.write_text(text)
    with pytest.raises(conditions.ConditionsError, match=words):
        conditions.load(path)


def test_missing_conditions_fail(tmp_path):
    with pytest.raises(conditions.ConditionsError, match="cannot read"):
        conditions.load(tmp_path / "absent.toml")


def test_a_value_that_is_not_a_number_fails(tmp_path):
    path = tmp_path / "conditions.toml"
    table = "\n".join(f"[{corner}]\nplate_rise_us = 0.1\nplate_fall_us = 0.1\ndriver_delay_us = 1\nrestart_us = 1"
                      for corner in sim.corners())
    path.write_text(table.replace("restart_us = 1", 'restart_us = "one"', 1))
    with pytest.raises(conditions.ConditionsError, match="lacks restart_us"):
        conditions.load(path)


def test_driven_bench_waits_for_the_restart_only():
    # the driver schematic makes its own edges and latency in the driven deck
    assert conditions.driven_params(VALUES) == {"t_restart": "3u"}
