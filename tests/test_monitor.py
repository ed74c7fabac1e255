import re

import pytest

from nukta_pump import sim, sizes
from nukta_pump.blocks import assembly, monitor
from nukta_pump.primitives.base import LayoutError
from nukta_pump.sizes import SizesError

CASES = sim.ROOT / "tests" / "cases"
TT = sim.corners()["tt"]


@pytest.fixture(scope="module")
def chosen():
    return sizes.load()


def lines_of(text, subcircuit="monitor"):
    body = text[text.index(f".subckt {subcircuit} "):]
    return {line.split()[0]: line.split() for line in body[:body.index(".ends")].splitlines()[1:]}


def devices(text):
    return {name: words for name, words in lines_of(text).items() if "=" in " ".join(words)}


# schematic

def test_the_ports_come_in_the_configured_order(chosen):
    first = monitor.netlist(chosen).split(".subckt monitor ")[1].splitlines()[0]
    assert first.split() == monitor.PORTS


def test_the_pair_is_a_split_pair_with_vref_and_vdiv_on_its_bulks(chosen):
    pair = lines_of(monitor.netlist(chosen))["XPAIR"]
    assert pair[-1].endswith("_split_d2")
    assert pair[1:9] == ["D1", "D2", "B", "B", "TAIL", "VREF", "VDIV", "VSENSE"]
    assert not any(word.lower().startswith("m=") for word in pair)


def test_the_divider_is_two_equal_gate_tied_bulk_diodes(chosen):
    found = devices(monitor.netlist(chosen))
    top, bottom = found["XDT"], found["XDB"]
    assert top[1:5] == ["VSENSE", "VSENSE", "VDIV", "VSENSE"]
    assert bottom[1:5] == ["VDIV", "VDIV", "VSS", "VDIV"]
    assert top[5:] == bottom[5:]


def width(size):
    return size["w"] * size["fingers"]


def test_the_hysteresis_lies_evenly_about_the_mirror(chosen):
    tables = chosen["monitor"]
    assert width(tables["mirror"]) + width(tables["hysteresis"]) / 2 == pytest.approx(width(tables["load"]))


@pytest.mark.parametrize("table", list(monitor.COPIES))
def test_a_copy_at_another_length_is_refused(chosen, table):
    moved = sizes.merged(chosen, {"monitor": {table: {"l": chosen["monitor"][table]["l"] + 0.5}}})
    with pytest.raises(SizesError, match=f"monitor.{table}"):
        monitor.netlist(moved)


@pytest.mark.parametrize("copy, of", [("XPO", "XPL"), ("XPA", "XPL"), ("XPM", "XPL"), ("XPH", "XPL"), ("XNO", "XNA")])
def test_every_copy_has_the_finger_it_copies(chosen, copy, of):
    found = devices(monitor.netlist(chosen))
    assert found[copy][6:8] == found[of][6:8]


def test_the_second_stage_compares_both_drains_alike(chosen):
    found = devices(monitor.netlist(chosen))
    assert found["XPA"][1:5] == ["SENSE", "D1", "VSENSE", "VSENSE"]
    assert found["XPO"][1:5] == ["OUT", "D2", "VSENSE", "VSENSE"]
    assert found["XPA"][-1] == found["XPO"][-1] and found["XNA"][-1] == found["XNO"][-1]


def test_a_missing_size_table_is_refused(chosen):
    broken = sizes.merged(chosen, {})
    del broken["monitor"]["clear"]
    with pytest.raises(SizesError, match="monitor.clear"):
        sizes.check(broken)


def test_a_size_without_a_model_is_refused(chosen):
    small = sizes.merged(chosen, {"monitor": {"clear": {"w": 0.4}}})
    with pytest.raises(LayoutError, match="0.42"):
        monitor.netlist(small)


# layout

def test_the_outline_ratio_is_held(chosen):
    layout, block = assembly.build(monitor.netlist(chosen), "monitor", ("VSENSE", "VSS"), "VSENSE", ratio=3)
    outline = block.cell.bbox()
    assert max(outline.width(), outline.height()) <= 3 * min(outline.width(), outline.height())


@pytest.mark.parametrize("ratio, drawn", [(0.99, False), (3, True)])
def test_a_small_block_is_drawn_only_within_its_ratio(ratio, drawn):
    text = (CASES / "monitor_cell.spice").read_text()
    if not drawn:
        with pytest.raises(LayoutError, match=f"outline within {ratio} to 1"):
            assembly.build(text, "sense", ("VSENSE", "VSS"), "VSENSE", ratio=ratio)
        return
    layout, block = assembly.build(text, "sense", ("VSENSE", "VSS"), "VSENSE", ratio=ratio)
    outline = block.cell.bbox()
    assert max(outline.width(), outline.height()) <= ratio * min(outline.width(), outline.height())


# hand checks of the schematic at tt

def test_the_trips_move_twice_as_far_as_vref(chosen, tmp_path):
    deck, figures = monitor.BENCHES["trip"]
    text = monitor.netlist(chosen)
    low = sim.run(text, deck, TT, tmp_path / "low", figures, {"vref": 0.25})
    high = sim.run(text, deck, TT, tmp_path / "high", figures, {"vref": 0.26})
    assert high["rise_v"] - low["rise_v"] == pytest.approx(0.02, abs=0.003)
    assert high["fall_v"] - low["fall_v"] == pytest.approx(0.02, abs=0.003)


def test_the_power_matches_the_supply_current_at_the_operating_point(chosen, tmp_path):
    deck, figures = monitor.BENCHES["trip"]
    text = monitor.netlist(chosen)
    ramp = sim.run(text, deck, TT, tmp_path / "ramp", figures)
    held = sim.run(text, CASES / "monitor_op.sp", TT, tmp_path / "op", ["p_low_nw", "p_high_nw"])
    assert ramp["power_nw"] == pytest.approx(max(held.values()), rel=0.1)


def test_the_lower_diode_carries_its_current_at_half_the_supply(chosen, tmp_path):
    held = sim.run(monitor.netlist(chosen), CASES / "monitor_op.sp", TT, tmp_path / "op", ["divider_pa"])
    divider = chosen["monitor"]["divider"]
    alone = sim.run("", monitor.DIVIDER_BENCH, TT, tmp_path / "alone", ["nfet_tied_pa"],
                    {"w": divider["w"], "l": divider["l"]})
    assert held["divider_pa"] == pytest.approx(alone["nfet_tied_pa"] * divider["fingers"], rel=0.05)
