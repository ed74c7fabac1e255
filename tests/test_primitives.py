import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from nukta_pump.build import write
from nukta_pump.library import CELLS, build
from nukta_pump.primitives import bd_pair, mosfet
from nukta_pump.primitives.base import LayoutError, new_layout
from nukta_pump.primitives.bd_pair import bus_vias
from nukta_pump.tech import RULES

DNWELL, NWELL, DIFF, POLY = (64, 18), (64, 20), (65, 20), (66, 20)
MET1, VIA, MET2, MET2_LABEL = (68, 20), (68, 44), (69, 20), (69, 5)
TAP, NSDM, PSDM = (65, 44), (93, 44), (94, 20)
DECK = Path(__file__).resolve().parents[1] / "rules" / "guard_ring.py"


# parameter limits, each just inside and just past

@pytest.mark.parametrize("kind, w, l, fingers", [
    ("nfet", 0.42, 0.15, 1),
    ("pfet", 0.42, 0.35, 1),
    ("nfet", 100, 0.5, 1),
])
def test_sizes_at_the_limits_are_drawn(kind, w, l, fingers):
    component = mosfet(kind, w, l, fingers)
    assert component.bbox.width() > 0


@pytest.mark.parametrize("kind, w, l, fingers, words", [
    ("nfet", 0.415, 0.5, 1, "W = 0.42 um"),
    ("pfet", 1, 0.345, 1, "L = 0.35 um"),
    ("nfet", 1, 0.145, 1, "L = 0.15 um"),
    ("nfet", 100.005, 0.5, 1, "largest model bin"),
    ("nfet", 1, 0.5, 0, "at least one finger"),
    ("nfet", 1, 0.5, 1.5, "at least one finger"),
    ("nfet", 1.001, 0.5, 1, "grid"),
    ("nfet", 1, 0.5004, 1, "grid"),
    ("nokit", 1, 0.5, 1, "device kind"),
])
def test_bad_parameters_are_refused(kind, w, l, fingers, words):
    with pytest.raises(LayoutError, match=words):
        mosfet(kind, w, l, fingers)


def test_pair_refuses_a_bad_size_too():
    with pytest.raises(LayoutError, match="W = 0.42 um"):
        bd_pair("nfet", 0.4, 0.5, 2)


# schematic

def test_mosfet_subcircuit():
    text = mosfet("nfet", 1, 0.5, 2).spice.splitlines()
    assert text[0] == ".subckt nfet_w1_l0p5_f2 D G S B"
    assert text[1] == "XM1 D G S B sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 m=2"


@pytest.mark.parametrize("kind, pins", [("nfet", "D1 D2 S DNW"), ("pfet", "D1 D2 S")])
def test_pair_gate_and_bulk_follow_the_other_drain(kind, pins):
    lines = bd_pair(kind, 1, 0.5, 2).spice.splitlines()
    assert lines[0].endswith(pins)
    first, second = lines[1].split(), lines[2].split()
    assert first[1:5] == ["D1", "D2", "S", "D2"]
    assert second[1:5] == ["D2", "D1", "S", "D1"]


@pytest.mark.parametrize("name", list(CELLS))
def test_every_cell_builds_with_its_name(name, tmp_path):
    gds, spice = write(name, tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    assert [cell.name for cell in layout.top_cells()] == [name]
    assert f".subckt {name} " in spice.read_text()


def test_ports_are_labelled_on_metal():
    layout, component = build("bdnfet_w1_l0p5_f2")
    texts = set()
    for layer in (68, 69):
        index = layout.find_layer(layer, 5)
        texts |= {shape.text.string for shape in component.cell.shapes(index).each() if shape.is_text()}
    assert texts == {"D1", "D2", "S", "DNW"}


# wells of the pair, read back from the drawn GDS

def region(layout, cell, spec):
    index = layout.find_layer(*spec)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()


def wells_of(path):
    """The bulk wells of the pair, each with the gates inside it, read from a GDS file."""
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cells()[0]
    deep = region(layout, cell, DNWELL)
    nwell = region(layout, cell, NWELL)
    wells = deep - nwell if not deep.is_empty() else nwell
    gates = region(layout, cell, POLY) & region(layout, cell, DIFF)
    return [(well, gates & db.Region(well)) for well in wells.each()], gates


def device_of(gate_region, gates):
    """Which device (0 left, 1 right) each gate belongs to, from the gap between the two groups."""
    xs = sorted(gate.bbox().center().x for gate in gates.each())
    split = max(range(1, len(xs)), key=lambda i: xs[i] - xs[i - 1])
    limit = (xs[split - 1] + xs[split]) / 2
    return {0 if gate.bbox().center().x < limit else 1 for gate in gate_region.each()}


def separate_wells(path, fingers):
    wells, gates = wells_of(path)
    if len(wells) != 2:
        return f"{len(wells)} bulk wells instead of 2"
    owners = [device_of(inside, gates) for _, inside in wells]
    if any(inside.count() != fingers for _, inside in wells):
        return "a well does not hold exactly one device's gates"
    if sorted(tuple(owner) for owner in owners) != [(0,), (1,)]:
        return f"wells hold gates of devices {owners}"
    return None


@pytest.mark.parametrize("name, fingers", [
    ("bdnfet_w1_l0p5_f1", 1), ("bdnfet_w1_l0p5_f2", 2), ("bdnfet_w50_l0p5_f20", 20),
    ("bdpfet_w1_l0p35_f1", 1), ("bdpfet_w1_l0p35_f2", 2), ("bdpfet_w50_l0p35_f20", 20),
])
def test_each_device_of_the_pair_has_its_own_well(name, fingers, tmp_path):
    gds, _ = write(name, tmp_path)
    assert separate_wells(gds, fingers) is None


@pytest.mark.parametrize("name", ["bdnfet_w1_l0p5_f2", "bdpfet_w1_l0p35_f2"])
def test_a_shared_well_is_caught(name, tmp_path):
    gds, _ = write(name, tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.top_cells()[0]
    if name.startswith("bdnfet"):
        # the n-well strip between the two p-wells removed, which joins them into one
        deep = region(layout, cell, DNWELL).bbox()
        cell.flatten(True)
        index = layout.find_layer(*NWELL)
        strip = db.Region(cell.shapes(index)) - db.Region(deep.enlarged(-1030, -1030))
        cell.shapes(index).clear()
        cell.shapes(index).insert(strip)
    else:
        bridge = region(layout, cell, NWELL).bbox()
        cell.shapes(layout.find_layer(*NWELL)).insert(bridge)
    layout.write(str(gds))
    assert separate_wells(gds, 2) is not None


# source vias of the pair, read back from the drawn GDS

def encloses(metal, cuts, across, along):
    """Whether the metal holds every cut by `across` all round and by `along` on two opposite sides."""
    if not (cuts.sized(across) - metal).is_empty():
        return False
    return all((db.Region(cut).sized(along, 0) - metal).is_empty() or (db.Region(cut).sized(0, along) - metal).is_empty()
               for cut in cuts.each())


def source_vias(path):
    """The via1 cuts under the met2 source bar, split between the two devices' wells."""
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cells()[0]
    labels = cell.begin_shapes_rec(layout.find_layer(*MET2_LABEL))
    spot = next(item.trans() * item.shape().text.position() for item in labels
                if item.shape().is_text() and item.shape().text.string == "S")
    bar = db.Region([polygon for polygon in region(layout, cell, MET2).each() if polygon.inside(spot)])
    cuts = region(layout, cell, VIA) & bar
    wells, _ = wells_of(path)
    return [cuts & db.Region(well) for well, _ in wells], region(layout, cell, MET1), bar


def test_a_bus_with_no_room_for_a_via_is_refused():
    layout = new_layout()
    cell = layout.create_cell("narrow")
    with pytest.raises(LayoutError, match=r"bus of 255 x 340 nm holds no via, which needs 260 x 320 nm"):
        bus_vias(cell, db.Box(0, 0, 255, 340), "narrow")
    assert bus_vias(cell, db.Box(0, 0, 260, 320), "narrow") == 1


@pytest.mark.parametrize("kind, l", [("nfet", 0.5), ("pfet", 0.35)])
@pytest.mark.parametrize("fingers", [1, 2, 3])
def test_each_source_bus_has_a_via(kind, l, fingers, tmp_path):
    layout = new_layout()
    component = bd_pair(kind, 1, l, fingers, layout=layout)
    gds = tmp_path / f"{component.name}.gds"
    layout.write(str(gds))
    per_device, met1, met2 = source_vias(gds)
    assert [cuts.count() > 0 for cuts in per_device] == [True, True]
    for cuts in per_device:
        assert encloses(met1, cuts, RULES["via.4a"], RULES["via.5a"])
        assert encloses(met2, cuts, RULES["met2.4"], RULES["met2.5"])


def test_random_pairs_have_their_source_vias(tmp_path):
    rng = random.Random(2)
    for _ in range(8):
        kind = rng.choice(["nfet", "pfet"])
        w = rng.choice([0.42, 0.5, 1, 2.5, 7])
        l = rng.choice([0.35, 0.5, 1]) if kind == "pfet" else rng.choice([0.15, 0.5, 1])
        fingers = rng.randint(1, 4)
        layout = new_layout()
        component = bd_pair(kind, w, l, fingers, layout=layout)
        gds = tmp_path / f"{component.name}.gds"
        layout.write(str(gds))
        assert separate_wells(gds, fingers) is None, component.name
        per_device, met1, met2 = source_vias(gds)
        assert [cuts.count() > 0 for cuts in per_device] == [True, True], component.name
        for cuts in per_device:
            assert encloses(met1, cuts, RULES["via.4a"], RULES["via.5a"]), component.name
            assert encloses(met2, cuts, RULES["met2.4"], RULES["met2.5"]), component.name


# mim_array

from nukta_pump.primitives.mim_array import mim_array  # noqa: E402


@pytest.mark.parametrize("args, kwargs, words", [
    ((0.995, 1, 1), {}, "capm.1"),
    ((10, 1, 3), {"split": True}, "even number of columns"),
    ((10, 0, 2), {}, "at least one row"),
    ((10.001, 1, 1), {}, "grid"),
])
def test_mim_array_refuses_bad_parameters(args, kwargs, words):
    with pytest.raises(LayoutError, match=words):
        mim_array(*args, **kwargs)


def test_mim_array_at_the_smallest_unit():
    assert mim_array(1, 1, 1).bbox.width() > 0


def via3_count(component):
    return sum(1 for _ in component.cell.begin_shapes_rec(component.layout.find_layer(70, 44)))


def test_band_lines_the_edge_of_the_full_grid():
    # 10 um capm: 24 x 24 cuts filled; a band of two rows keeps 24 * 24 - 20 * 20
    assert via3_count(mim_array(10, 1, 1)) == 576
    assert via3_count(mim_array(10, 1, 1, band=2)) == 576 - 400
    assert via3_count(mim_array(2, 1, 1, band=3)) == via3_count(mim_array(2, 1, 1))


def plates(component):
    cell, layout = component.cell, component.layout
    return [db.Region(cell.begin_shapes_rec(layout.find_layer(*spec))).merged() for spec in ((89, 44), (70, 44), (71, 20))]


def test_band_keeps_met4_off_the_capm_interior():
    # 10 um units: the band's two rows of cuts end 0.9 um in from the capm edge, the frame 65 nm further
    capm, cuts, met4 = plates(mim_array(10, 2, 3, band=2))
    assert (cuts.sized(RULES["met4.3"]) - met4).is_empty()
    assert (capm.sized(-1000) & met4).is_empty()
    assert met4.count() == 1
    assert met4.width_check(RULES["met4.1"]).is_empty()
    assert met4.space_check(RULES["met4.2"]).is_empty()


def test_full_fill_covers_the_capm_with_met4():
    capm, cuts, met4 = plates(mim_array(10, 2, 3))
    assert (capm - met4).is_empty()
    assert (cuts.sized(RULES["met4.3"]) - met4).is_empty()


@pytest.mark.parametrize("kwargs, first, devices", [
    ({}, ".subckt mim_u20_r2_c2 TOP BOT", ["XC TOP BOT sky130_fd_pr__cap_mim_m3_1 W=20 L=20 m=4"]),
    ({"split": True, "dummies": True}, ".subckt mim_u20_r2_c2_split_dummy TA BA TB BB DUM",
     ["XCA TA BA sky130_fd_pr__cap_mim_m3_1 W=20 L=20 m=2", "XCB TB BB sky130_fd_pr__cap_mim_m3_1 W=20 L=20 m=2",
      "XCD DUM DUM sky130_fd_pr__cap_mim_m3_1 W=20 L=20 m=12"]),
])
def test_mim_array_subcircuit(kwargs, first, devices):
    lines = mim_array(20, 2, 2, **kwargs).spice.splitlines()
    assert lines[0] == first
    assert lines[1:-1] == devices


def test_split_halves_are_one_drawing_turned_over(tmp_path):
    # the A half's met3 and met4, turned by 180 degrees about the array's centre, cover the B half's
    layout, component = build("mim_array")
    cell = component.cell
    capm = region(layout, cell, (89, 44))
    centre = capm.bbox().center()
    turn = db.Trans(db.Trans.R180, db.Vector(2 * centre.x, 2 * centre.y))
    for layer in ((70, 20), (71, 20)):
        shapes = region(layout, cell, layer)
        assert (shapes.transformed(turn) ^ shapes).is_empty()


# split df_pair

from nukta_pump.primitives.df_pair import df_pair  # noqa: E402

SPLIT = "dfnfet_w4_l1_f4_split_d2"


def written(layout, cell, path):
    options = db.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    layout.write(str(path), options)
    return path


def split_gds(tmp_path, kind, w, l, fingers, dummies):
    layout = new_layout()
    component = df_pair(kind, w, l, fingers, dummies=dummies, wells="split", layout=layout)
    return written(layout, component.cell, tmp_path / f"{component.name}.gds")


def ring_deck(path):
    return subprocess.run([sys.executable, str(DECK), str(path)], capture_output=True, text=True)


def tap_rings(path, kind):
    """Each bulk well with the tap ring of its own kind inside it, read from a GDS file."""
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cells()[0]
    implant = PSDM if kind == "nfet" else NSDM
    taps = region(layout, cell, TAP) & region(layout, cell, implant)
    wells, _ = wells_of(path)
    return [(taps & db.Region(well), inside) for well, inside in wells]


@pytest.mark.parametrize("kind, w, l, fingers, dummies", [
    ("nfet", 4, 1, 4, 2), ("nfet", 0.42, 0.15, 2, 1), ("pfet", 1, 0.5, 2, 1), ("pfet", 4, 0.35, 6, 2),
])
def test_each_split_device_has_its_own_well(kind, w, l, fingers, dummies, tmp_path):
    gds = split_gds(tmp_path, kind, w, l, fingers, dummies)
    assert separate_wells(gds, fingers + 2 * dummies) is None


@pytest.mark.parametrize("kind, w, l", [("nfet", 4, 1), ("pfet", 1, 0.5)])
def test_each_split_device_has_its_own_ring(kind, w, l, tmp_path):
    gds = split_gds(tmp_path, kind, w, l, 4, 2)
    rings = tap_rings(gds, kind)
    assert len(rings) == 2
    for taps, gates in rings:
        assert taps.count() == 1
        assert taps.holes().count() == 1
        assert gates.not_inside(taps.holes()).is_empty()


def test_the_split_nfet_pair_passes_the_guard_ring_deck(tmp_path):
    layout, component = build(SPLIT)
    result = ring_deck(written(layout, component.cell, tmp_path / f"{SPLIT}.gds"))
    assert (result.returncode, result.stdout) == (0, "guard_ring: 0 violations\n")


def test_a_missing_ring_of_the_split_pair_is_caught(tmp_path):
    layout, component = build(SPLIT)
    cell = component.cell
    cell.flatten(True)
    wells = region(layout, cell, DNWELL) - region(layout, cell, NWELL)
    left = min(wells.each(), key=lambda polygon: polygon.bbox().left)
    index = layout.find_layer(*TAP)
    taps = db.Region(cell.shapes(index)) - db.Region(left)
    cell.shapes(index).clear()
    cell.shapes(index).insert(taps)
    result = ring_deck(written(layout, cell, tmp_path / f"{SPLIT}.gds"))
    assert result.returncode == 1
    assert [line.split()[0] for line in result.stdout.splitlines()[:-1]] == ["pwell.ring"]


@pytest.mark.parametrize("kind, pins", [
    ("nfet", "D1 D2 G1 G2 S B1 B2 DNW"), ("pfet", "D1 D2 G1 G2 S B1 B2"),
])
def test_split_pair_subcircuit(kind, pins):
    lines = df_pair(kind, 1, 0.5, 2, wells="split").spice.splitlines()
    model = f"sky130_fd_pr__{kind}_01v8_lvt"
    assert lines[0] == f".subckt df{kind}_w1_l0p5_f2_split_d2 {pins}"
    assert lines[1:3] == [f"XM1 D1 G1 S B1 {model} W=1 L=0.5 m=2", f"XM2 D2 G2 S B2 {model} W=1 L=0.5 m=2"]


def test_shared_pair_names_are_kept():
    assert df_pair("nfet", 2, 2, 4).name == "dfnfet_w2_l2_f4_cen_d2"
    assert df_pair("pfet", 1, 0.5, 4, "interdigitated", 1).name == "dfpfet_w1_l0p5_f4_int_d1"
    assert df_pair("nfet", 2, 2, 4).pins == ["D1", "D2", "G1", "G2", "S", "B"]


def test_split_ports_are_labelled_on_metal():
    layout, component = build(SPLIT)
    texts = set()
    for layer in (68, 69):
        index = layout.find_layer(layer, 5)
        texts |= {shape.text.string for shape in component.cell.shapes(index).each() if shape.is_text()}
    assert texts == {"D1", "D2", "G1", "G2", "S", "B1", "B2", "DNW"}


def test_split_sources_are_one_bar_across_both_wells(tmp_path):
    gds = split_gds(tmp_path, "nfet", 4, 1, 4, 2)
    _, _, bar = source_vias(gds)
    wells, _ = wells_of(gds)
    assert bar.count() == 1
    assert all(not (bar & db.Region(well)).is_empty() for well, _ in wells)


@pytest.mark.parametrize("kwargs", [{"fingers": 2}, {"dummies": 1}])
def test_split_pair_at_its_smallest(kwargs):
    arguments = {"fingers": 4, "dummies": 2} | kwargs
    assert df_pair("nfet", 1, 0.5, wells="split", **arguments).bbox.width() > 0


@pytest.mark.parametrize("args, kwargs, words", [
    (("nfet", 1, 0.5, 3), {"wells": "split"}, "even number of fingers"),
    (("nfet", 1, 0.5, 4), {"wells": "split", "dummies": 0}, "at least one dummy"),
    (("nfet", 1, 0.5, 4, "centroid"), {"wells": "split"}, "takes no pattern"),
    (("nfet", 1, 0.5, 4), {"wells": "triple"}, "wells 'triple'"),
    (("nfet", 0.4, 0.5, 4), {"wells": "split"}, "W = 0.42 um"),
    (("nokit", 1, 0.5, 4), {"wells": "split"}, "device kind"),
    (("nfet", 1, 0.5, 6, "centroid"), {}, "multiple of 4"),
])
def test_pair_refuses_bad_parameters(args, kwargs, words):
    with pytest.raises(LayoutError, match=words):
        df_pair(*args, **kwargs)
