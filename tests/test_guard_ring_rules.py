import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from nukta_pump.library import build
from nukta_pump.primitives.guard_ring import TAP

DECK = Path(__file__).resolve().parents[1] / "rules" / "guard_ring.py"
DNWELL, NWELL, TAP_LAYER, LI, NSDM, PSDM = (64, 18), (64, 20), (65, 44), (67, 20), (93, 44), (94, 20)
SLOT = 5                      # one grid step
PLACE = re.compile(r"\(([-\d.]+),([-\d.]+);([-\d.]+),([-\d.]+)\)")


def run(path, *options):
    return subprocess.run([sys.executable, str(DECK), str(path), *options], capture_output=True, text=True)


def lines(result, rule):
    return [line for line in result.stdout.splitlines() if line.split()[0] == rule]


def write(layout, cell, path):
    options = db.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    layout.write(str(path), options)
    return path


def flat(name):
    layout, component = build(name)
    cell = component.cell
    cell.flatten(True)
    return layout, cell


def region(layout, cell, spec):
    return db.Region(cell.shapes(layout.layer(*spec))).merged()


def replace(layout, cell, spec, shapes):
    target = cell.shapes(layout.layer(*spec))
    target.clear()
    target.insert(shapes)


def by_left(shapes):
    return sorted(shapes.each(), key=lambda polygon: polygon.bbox().left)


def ptap_rings(layout, cell):
    return by_left(region(layout, cell, TAP_LAYER) & region(layout, cell, PSDM))


def ntap_rings(layout, cell):
    return by_left(region(layout, cell, TAP_LAYER) & region(layout, cell, NSDM) & region(layout, cell, NWELL))


def pwells(layout, cell):
    return by_left(region(layout, cell, DNWELL) - region(layout, cell, NWELL))


def slot(ring):
    """A slot one grid step high through the left side of the ring."""
    outline = ring.bbox()
    y = outline.center().y
    return db.Region(db.Box(outline.left - 10, y, outline.left + TAP + 10, y + SLOT))


def cut(layout, cell, spec, shapes):
    replace(layout, cell, spec, region(layout, cell, spec) - shapes)


def place(line):
    return db.DBox(*(float(value) for value in PLACE.search(line).groups()))


def assert_names_well(result, rule, layout, well):
    found = lines(result, rule)
    assert len(found) == 1, result.stdout
    assert place(found[0]) == well.bbox().to_dtype(layout.dbu)


# rings as drawn

@pytest.mark.parametrize("name", ["nfet_w1_l0p5_f2_ptap_dnw", "bdnfet_w1_l0p5_f2"])
def test_rings_pass(tmp_path, name):
    layout, component = build(name)
    result = run(write(layout, component.cell, tmp_path / f"{name}.gds"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1] == "guard_ring: 0 violations"


@pytest.mark.parametrize("name", ["nfet_w1_l0p5_f2_ptap_dnw", "bdnfet_w1_l0p5_f2"])
def test_flat_rings_pass(tmp_path, name):
    layout, cell = flat(name)
    result = run(write(layout, cell, tmp_path / f"{name}.gds"))
    assert result.returncode == 0, result.stdout + result.stderr


# one grid step of gap

@pytest.mark.parametrize("name, index", [("nfet_w1_l0p5_f2_ptap_dnw", 0), ("bdnfet_w1_l0p5_f2", 0),
                                         ("bdnfet_w1_l0p5_f2", 1)])
def test_ptap_ring_gap(tmp_path, name, index):
    layout, cell = flat(name)
    cut(layout, cell, TAP_LAYER, slot(ptap_rings(layout, cell)[index]))
    result = run(write(layout, cell, tmp_path / "gap.gds"))
    assert result.returncode == 1
    assert_names_well(result, "pwell.ring", layout, pwells(layout, cell)[index])
    assert not lines(result, "dnw.ring")
    assert result.stdout.splitlines()[-1] == "guard_ring: 1 violations"


@pytest.mark.parametrize("name", ["nfet_w1_l0p5_f2_ptap_dnw", "bdnfet_w1_l0p5_f2"])
def test_ntap_ring_gap(tmp_path, name):
    layout, cell = flat(name)
    (ring,) = ntap_rings(layout, cell)
    cut(layout, cell, TAP_LAYER, slot(ring))
    result = run(write(layout, cell, tmp_path / "gap.gds"))
    assert result.returncode == 1
    (deep,) = region(layout, cell, DNWELL).each()
    assert_names_well(result, "dnw.ring", layout, deep)
    assert not lines(result, "pwell.ring")


@pytest.mark.parametrize("index", [0, 1])
def test_li_strap_gap(tmp_path, index):
    layout, cell = flat("bdnfet_w1_l0p5_f2")
    cut(layout, cell, LI, slot(ptap_rings(layout, cell)[index]))
    result = run(write(layout, cell, tmp_path / "gap.gds"))
    assert result.returncode == 1
    assert_names_well(result, "pwell.ring.li", layout, pwells(layout, cell)[index])
    assert not lines(result, "pwell.ring")


# rings removed

@pytest.mark.parametrize("name, index", [("nfet_w1_l0p5_f2_ptap_dnw", 0), ("bdnfet_w1_l0p5_f2", 0),
                                         ("bdnfet_w1_l0p5_f2", 1)])
def test_ptap_ring_removed(tmp_path, name, index):
    layout, cell = flat(name)
    cut(layout, cell, TAP_LAYER, db.Region(ptap_rings(layout, cell)[index]))
    result = run(write(layout, cell, tmp_path / "removed.gds"))
    assert result.returncode == 1
    assert_names_well(result, "pwell.ring", layout, pwells(layout, cell)[index])


def test_both_ptap_rings_removed(tmp_path):
    layout, cell = flat("bdnfet_w1_l0p5_f2")
    cut(layout, cell, TAP_LAYER, db.Region(ptap_rings(layout, cell)))
    result = run(write(layout, cell, tmp_path / "removed.gds"))
    assert result.returncode == 1
    expected = [well.bbox().to_dtype(layout.dbu) for well in pwells(layout, cell)]
    assert [place(line) for line in lines(result, "pwell.ring")] == expected


def test_ntap_ring_removed(tmp_path):
    layout, cell = flat("bdnfet_w1_l0p5_f2")
    cut(layout, cell, TAP_LAYER, db.Region(ntap_rings(layout, cell)))
    result = run(write(layout, cell, tmp_path / "removed.gds"))
    assert result.returncode == 1
    assert len(lines(result, "dnw.ring")) == 1


def loop(ring):
    """A small closed loop in the bottom side of the ring, around no gate."""
    outline = ring.bbox()
    left, bottom = outline.left, outline.bottom
    return (db.Region(db.Box(left, bottom, left + 1000, bottom + TAP))
            - db.Region(db.Box(left + 150, bottom + 150, left + 850, bottom + TAP - 150)))


def test_ptap_loop_around_no_gate(tmp_path):
    layout, cell = flat("nfet_w1_l0p5_f2_ptap_dnw")
    (ring,) = ptap_rings(layout, cell)
    replace(layout, cell, TAP_LAYER, region(layout, cell, TAP_LAYER) - db.Region(ring) + loop(ring))
    result = run(write(layout, cell, tmp_path / "loop.gds"))
    assert result.returncode == 1
    assert_names_well(result, "pwell.ring", layout, pwells(layout, cell)[0])


def test_ntap_loop_around_no_well(tmp_path):
    layout, cell = flat("bdnfet_w1_l0p5_f2")
    (ring,) = ntap_rings(layout, cell)
    replace(layout, cell, TAP_LAYER, region(layout, cell, TAP_LAYER) - db.Region(ring) + loop(ring))
    result = run(write(layout, cell, tmp_path / "loop.gds"))
    assert result.returncode == 1
    assert len(lines(result, "dnw.ring")) == 1


# cannot run

def test_missing_file(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "guard_ring: 0 violations" not in result.stdout


@pytest.mark.parametrize("content", [
    b"this is not a layout\n" * 40,
    random.Random(1).randbytes(4096),
    b"\x00\x06\x00\x02" + random.Random(2).randbytes(4096),
    b"",
], ids=["text", "random", "random after header", "empty"])
def test_garbled_file(tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    result = run(path)
    assert result.returncode == 2
    assert "guard_ring: 0 violations" not in result.stdout


def test_truncated_file(tmp_path):
    layout, component = build("bdnfet_w1_l0p5_f2")
    path = write(layout, component.cell, tmp_path / "whole.gds")
    path.write_bytes(path.read_bytes()[:path.stat().st_size // 2])
    assert run(path).returncode == 2


def test_no_top_cell(tmp_path):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    assert run(path).returncode == 2
    assert run(path, "--allow-empty").returncode == 2


def test_top_cell_choice(tmp_path):
    layout, component = build("bdnfet_w1_l0p5_f2")
    layout.create_cell("stray")
    path = tmp_path / "two_tops.gds"
    layout.write(str(path))
    assert run(path).returncode == 2
    assert run(path, "--top", component.name).returncode == 0
    assert run(path, "--top", "absent").returncode == 2


@pytest.mark.parametrize("name", ["nfet_w1_l0p5_f2_ptap", "pfet_w1_l0p35_f2_ntap"])
def test_nothing_to_judge(tmp_path, name):
    layout, component = build(name)
    path = write(layout, component.cell, tmp_path / f"{name}.gds")
    result = run(path)
    assert result.returncode == 2
    assert "guard_ring: 0 violations" not in result.stdout
    allowed = run(path, "--allow-empty")
    assert allowed.returncode == 0
    assert allowed.stdout.splitlines()[-1] == "guard_ring: 0 violations"
