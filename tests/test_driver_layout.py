from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from nukta_pump import build
from nukta_pump import sizes as sizes_file
from nukta_pump.blocks import assembly, driver
from nukta_pump.primitives.base import LayoutError, new_layout
from nukta_pump.primitives.df_pair import JOG, df_pair
from nukta_pump.primitives.mosfet import COLUMN
from nukta_pump.tech import RULES

CASES = Path(__file__).parent / "cases"
SMALL = (CASES / "assembly_cell.spice").read_text()
DIFF, POLY, CAPM, NSDM, PSDM = (65, 20), (66, 20), (89, 44), (93, 44), (94, 20)
MET2, MET2_LABEL = (69, 20), (69, 5)


@pytest.fixture(scope="module")
def drawn():
    text = driver.netlist(sizes_file.load())
    layout, block = assembly.build(text, "driver")
    return text, layout, block.cell


@pytest.fixture(scope="module")
def smaller():
    """The driver at a plate load of its own, so that finger counts and MIM arrays differ from the committed sizes."""
    text = driver.netlist(sizes_file.load(), 2.7e-9)
    layout, block = assembly.build(text, "driver")
    return text, layout, block.cell


def region(layout, cell, spec):
    index = layout.find_layer(*spec)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()


def schematic_totals(text, top):
    """Fingers and summed width of gates by kind and length, and MIM units and area, flattened, all in nm."""
    circuits = assembly.parse(text)
    gates, mims = Counter(), Counter()

    def walk(name, count):
        circuit = circuits[name]
        if circuit.mim:
            unit, rows, columns = circuit.mim
            mims["units"] += count * rows * columns
            mims["nm2"] += count * rows * columns * round(unit * 1000) ** 2
        for part in circuit.elements:
            if isinstance(part, assembly.Device):
                key = (part.kind, round(part.l * 1000))
                gates[key + ("fingers",)] += count * part.fingers
                gates[key + ("width",)] += count * part.fingers * round(part.w * 1000)
            else:
                walk(part.reference, count)

    walk(top, 1)
    return gates, mims


def layout_totals(layout, cell):
    gates, mims = Counter(), Counter()
    channels = region(layout, cell, POLY) & region(layout, cell, DIFF)
    for kind, implant in (("nfet", NSDM), ("pfet", PSDM)):
        for gate in channels.overlapping(region(layout, cell, implant)).each():
            key = (kind, gate.bbox().width())
            gates[key + ("fingers",)] += 1
            gates[key + ("width",)] += gate.bbox().height()
    plates = db.Region(cell.begin_shapes_rec(layout.find_layer(*CAPM)))
    mims["units"] = plates.count()
    mims["nm2"] = sum(plate.area() for plate in plates.each())
    return gates, mims


# agreement with the netlist

@pytest.mark.parametrize("case", ["drawn", "smaller"])
def test_devices_and_mim_units_agree_with_the_netlist(case, request):
    text, layout, cell = request.getfixturevalue(case)
    assert layout_totals(layout, cell) == schematic_totals(text, "driver")


def test_the_small_case_agrees_too():
    layout, block = assembly.build(SMALL, "block")
    assert layout_totals(layout, block.cell) == schematic_totals(SMALL, "block")


def test_a_missing_device_is_seen(drawn):
    text, layout, cell = drawn
    fewer = text.replace("XQN xN A VIN xN sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 m=1\n", "")
    assert fewer != text
    assert layout_totals(layout, cell) != schematic_totals(fewer, "driver")


def test_every_top_port_is_labelled_on_its_track(drawn):
    _, layout, cell = drawn
    metal = region(layout, cell, MET2)
    labels = {}
    for shape in cell.shapes(layout.find_layer(*MET2_LABEL)).each():
        labels[shape.text.string] = shape.text.trans.disp.to_p()
    assert sorted(labels) == sorted(driver.PORTS)
    for point in labels.values():
        assert metal.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count() == 1


def test_ports_end_at_the_right_edge_in_pin_order():
    layout, block = assembly.build(SMALL, "block")
    assert list(block.ports) == ["IN", "INB", "OUT", "OUTB", "VIN", "VSS"]
    assert {port.right for port in block.ports.values()} == {block.cell.bbox().right}


# device mapping

@pytest.mark.parametrize("bulk, wells", [("VSS", (0, 0)), ("OA", (1, 0))])
def test_an_nfet_goes_into_a_deep_well_only_when_its_bulk_moves(bulk, wells):
    text = ".subckt one OA A VIN VSS\nXN OA A VSS {} sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 m=1\n.ends one\n"
    layout, block = assembly.build(text.format(bulk), "one")
    deep, nwell = region(layout, block.cell, (64, 18)), region(layout, block.cell, (64, 20))
    assert (deep.count(), (nwell - deep.sized(500)).count()) == wells


def test_a_pfet_gets_its_own_well():
    layout, block = assembly.build(SMALL, "block")
    wells = region(layout, block.cell, (64, 20)) - region(layout, block.cell, (64, 18)).sized(1500)
    assert wells.count() == 2


def test_a_moving_bulk_without_vin_is_refused():
    text = ".subckt one OA A VSS\nXN OA A VSS OA sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 m=1\n.ends one\n"
    with pytest.raises(LayoutError, match="deep n-well on VIN"):
        assembly.build(text, "one")


@pytest.mark.parametrize("model", ["sky130_fd_pr__res_xhigh_po", "nokit_fet"])
def test_a_device_it_cannot_map_is_refused(model):
    text = SMALL.replace("sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 m=3", f"{model} W=1 L=0.35 m=3")
    with pytest.raises(LayoutError, match="no layout for the device"):
        assembly.build(text, "block")


# pieces against the latch-up span

@pytest.mark.parametrize("l", [0.35, 0.5, 1])
def test_a_device_just_past_the_span_is_split(l):
    pitch = round(l * 1000) + COLUMN
    most = assembly.PIECE // pitch
    assert len(assembly.pieces(assembly.Device("XM", "nfet", {}, 50, l, most))) == 1
    pieces = assembly.pieces(assembly.Device("XM", "nfet", {}, 50, l, most + 1))
    assert len(pieces) == 2
    assert sum(piece.fingers for piece in pieces) == most + 1
    assert max(piece.fingers for piece in pieces) * pitch <= assembly.PIECE


# garbled, truncated and empty netlists

@pytest.mark.parametrize("old, new, words", [
    ("XQ OUT mid VSS VSS sky130", "XQ OUT mid VSS sky130", "drain, gate, source and bulk"),
    ("W=1 L=0.5 m=2", "W=1 L=0.5 m=2.5", "whole m"),
    ("W=1 L=0.5 m=2", "W=one L=0.5 m=2", "not a number"),
    ("W=1 L=0.5 m=2", "L=0.5 m=2", "W, L"),
    ("XI IN INB mid midb VIN VSS pair", "XI IN INB mid midb VIN pair", "6 pins of pair"),
    ("XI IN INB mid midb VIN VSS pair", "XI IN INB mid midb VIN VSS pear", "not defined"),
    ("XC A OB mim_u10_r1_c2", "RC A OB 1k", "only kit devices"),
    ("W=10 L=10 m=2", "W=10 L=10 m=3", "1 x 2 units"),
    (".ends block", "", "has no .ends"),
    (".subckt pair", "XZ a b c d sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5\n.subckt pair", "outside any subcircuit"),
])
def test_a_garbled_netlist_fails(old, new, words):
    assert old in SMALL
    with pytest.raises(LayoutError, match=words):
        assembly.build(SMALL.replace(old, new, 1), "block")


@pytest.mark.parametrize("text", ["", "* nothing\n", SMALL[:SMALL.index(".subckt block")]])
def test_a_netlist_without_the_top_fails(text):
    with pytest.raises(LayoutError, match="no subcircuit block"):
        assembly.build(text, "block")


# channel

def test_tracks_sit_over_their_own_columns_and_never_overlap():
    skyline = [(0, 10000, 50000), (20000, 30000, 4000)]
    stripes = [("long", db.Box(9000, 100, 9400, 600)), ("long", db.Box(21000, 100, 21400, 600)),
               ("short", db.Box(22000, 100, 22400, 600)), ("short", db.Box(24000, 100, 24400, 600)),
               ("beside", db.Box(23000, 100, 23400, 600)), ("beside", db.Box(29000, 100, 29400, 600))]
    widths = {"long": 300, "short": 300, "beside": 300}
    tracks = assembly.channel(list(widths), stripes, skyline, 32000, [], widths)
    assert tracks["long"].bottom == 50000 + assembly.CHANNEL_GAP
    assert tracks["short"].bottom == 4000 + assembly.CHANNEL_GAP
    assert tracks["beside"].bottom == tracks["short"].top + assembly.TRACK_SPACE
    for first in tracks.values():
        for second in tracks.values():
            assert first is second or not first.enlarged(assembly.TRACK_SPACE - 1, assembly.TRACK_SPACE - 1).overlaps(second)


def test_a_port_track_runs_to_the_edge_over_every_column():
    skyline = [(0, 10000, 4000), (20000, 30000, 50000)]
    stripes = [("IN", db.Box(9000, 100, 9400, 600))]
    tracks = assembly.channel(["IN"], stripes, skyline, 32000, ["IN"], {"IN": 300})
    assert (tracks["IN"].right, tracks["IN"].bottom) == (32000, 50000 + assembly.CHANNEL_GAP)


# supplies and deep n-well of the block

ON_VSENSE = {"supplies": ("VSENSE", "VSS"), "deep_well": "VSENSE"}
SMALL_ON_VSENSE = SMALL.replace("VIN", "VSENSE")


def test_the_driver_is_drawn_as_before_with_its_rails_named(drawn):
    text, layout, _ = drawn
    named, _ = assembly.build(text, "driver", **build.DRAWN["driver"])
    assert db.LayoutDiff().compare(layout, named, db.LayoutDiff.SmartCellMapping)


def test_a_block_on_vsense_is_drawn():
    layout, block = assembly.build(SMALL_ON_VSENSE, "block", **ON_VSENSE)
    assert list(block.ports) == ["IN", "INB", "OUT", "OUTB", "VSENSE", "VSS"]
    assert block.wide == {"VSENSE", "VSS"}
    assert layout_totals(layout, block.cell) == schematic_totals(SMALL_ON_VSENSE, "block")


def test_a_deep_well_is_tied_to_the_block_deep_well_net():
    circuit = assembly.parse(SMALL_ON_VSENSE)["pair"]
    nfet = next(part for part in circuit.elements if isinstance(part, assembly.Device) and part.kind == "nfet")
    drawn = assembly.device_element(new_layout(), nfet, circuit, assembly.Rails(**ON_VSENSE))
    assert [terminal.net for terminal in drawn.terminals] == ["OA", "A", "VSS", "OB", "VSENSE"]


def test_a_moving_bulk_without_the_deep_well_pin_is_refused():
    text = ".subckt one OA A VIN VSS\nXN OA A VSS OA sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 m=1\n.ends one\n"
    with pytest.raises(LayoutError, match="XN needs a deep n-well on VSENSE"):
        assembly.build(text, "one", **ON_VSENSE)
    assembly.build(text.replace("VIN", "VSENSE"), "one", **ON_VSENSE)


def test_the_driver_rails_refuse_a_block_on_vsense():
    with pytest.raises(LayoutError, match="deep n-well on VIN"):
        assembly.build(SMALL_ON_VSENSE, "block")


@pytest.mark.parametrize("supplies, deep_well, words", [
    ("VSENSE", "VSENSE", "supply nets as a list"),
    ((), "VSENSE", "supply nets as a list"),
    (("VSENSE", "VSS"), "VSS", "deep n-well on VSS"),
    (("VSENSE", "VSS"), "V SENSE", "not a net name"),
    (("VSENSE", "VSS"), None, "not a net name"),
    (("VSENSE", ""), "VSENSE", "not a net name"),
])
def test_bad_rails_are_refused(supplies, deep_well, words):
    with pytest.raises(LayoutError, match=words):
        assembly.build(SMALL_ON_VSENSE, "block", supplies=supplies, deep_well=deep_well)


# split df_pair instances

MONITOR = (CASES / "monitor_cell.spice").read_text()
PAIR = "dfnfet_w4_l1_f4_split_d2"


def test_a_split_pair_instance_is_drawn_as_one_pair():
    layout, block = assembly.build(MONITOR, "sense", **ON_VSENSE)
    names = [layout.cell(instance.cell_index).name for instance in block.cell.each_inst()]
    assert names.count(PAIR) == 1
    assert not layout.has_cell("nfet_w4_l1_f4")
    assert region(layout, block.cell, (64, 18)).count() == 2
    gates, _ = schematic_totals(MONITOR, "sense")
    drawn, _ = layout_totals(layout, block.cell)
    assert drawn[("nfet", 1000, "fingers")] == gates[("nfet", 1000, "fingers")] + 2 * 2 * 2


def test_the_pair_has_a_terminal_on_each_net_and_its_deep_well_on_the_block_net():
    circuits = assembly.parse(MONITOR)
    circuit = circuits["sense"]
    pair = circuit.elements[0]
    drawn = assembly.pair_element(new_layout(), pair, circuits[PAIR], circuit, assembly.Rails(**ON_VSENSE))
    assert [terminal.net for terminal in drawn.terminals] == pair.nets
    assert pair.nets[-1] == "VSENSE"


def test_a_pair_without_the_deep_well_pin_is_refused():
    text = MONITOR.replace("XK BIAS BIAS VSS BIAS", "XK BIAS BIAS VSS VSS").replace("OUT VSENSE VSS\n", "OUT VSS\n")
    with pytest.raises(LayoutError, match="XIN needs a deep n-well on VSENSE"):
        assembly.build(text, "sense", **ON_VSENSE)


def test_a_pair_with_its_deep_well_elsewhere_is_refused():
    text = MONITOR.replace("VDIV VREF VSENSE dfnfet", "VDIV VREF VDIV dfnfet")
    with pytest.raises(LayoutError, match="XIN ties its deep n-well to VDIV, not to VSENSE"):
        assembly.build(text, "sense", **ON_VSENSE)


@pytest.mark.parametrize("old, new, words", [
    ("S B1 sky130_fd_pr__nfet_01v8_lvt W=4", "S B1 sky130_fd_pr__nfet_01v8_lvt W=3", "not the subcircuit that df_pair"),
    ("d2 D1 D2 G1 G2 S B1 B2 DNW", "d2 D2 D1 G1 G2 S B1 B2 DNW", "not the subcircuit that df_pair"),
    ("XM2 D2 G2 S B2", "XM2 D2 G2 S B1", "not the subcircuit that df_pair"),
    ("_f4_split", "_f3_split", "even number of fingers"),
    ("split_d2", "split_d0", "at least one dummy"),
])
def test_a_garbled_split_pair_fails(old, new, words):
    assert old in MONITOR
    with pytest.raises(LayoutError, match=words):
        assembly.build(MONITOR.replace(old, new), "sense", **ON_VSENSE)


@pytest.mark.parametrize("text, words", [
    (MONITOR[:MONITOR.index(".ends")], f"{PAIR} has no .ends"),
    (MONITOR[:MONITOR.index(".subckt sense")], "no subcircuit sense"),
    ("", "no subcircuit sense"),
])
def test_a_truncated_or_empty_monitor_netlist_fails(text, words):
    with pytest.raises(LayoutError, match=words):
        assembly.build(text, "sense", **ON_VSENSE)


@pytest.mark.parametrize("kind, w, l", [("nfet", 0.42, 0.15), ("nfet", 1, 1), ("pfet", 1, 0.5), ("pfet", 4, 0.35)])
def test_the_jogs_of_a_narrow_split_pair_keep_met2_spacing(kind, w, l):
    text = df_pair(kind, w, l, 2, dummies=1, wells="split").spice
    nets = "A B C D S VSENSE VDIV" + (" VSENSE" if kind == "nfet" else "")
    tail = "XT S C VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 m=1"
    text += f".subckt top A B C D S VDIV VSENSE VSS\nXP {nets} {text.split()[1]}\n{tail}\n.ends top\n"
    layout, block = assembly.build(text, "top", **ON_VSENSE)
    assert region(layout, block.cell, MET2).space_check(RULES["met2.2"]).is_empty()
    assert JOG == assembly.BAND
