import copy

import pytest

from nukta_pump import sizes as sizes_file
from nukta_pump.blocks.core import netlist
from nukta_pump.blocks.stage import flying_shape


@pytest.fixture
def sizes():
    return sizes_file.load()


def subckt(text, name):
    lines = text.splitlines()
    start = lines.index(next(line for line in lines if line.startswith(f".subckt {name} ")))
    return lines[start:lines.index(f".ends {name}", start) + 1]


def test_each_branch_has_three_stages_and_a_start_up_diode(sizes):
    for branches in (2, 3, 4):
        sizes["core"]["branches"] = branches
        core = subckt(netlist(sizes), "dtcccp_core")
        assert sum(line.split()[-1].startswith("dtcccp_stage") for line in core) == 3 * branches
        diodes = [line.split() for line in core if line.startswith("XD")]
        assert len(diodes) == branches
        # drain, gate and bulk on the second stage's output, source on VOUT
        assert all(d[1] == d[2] == d[4] and d[3] == "VOUT" for d in diodes)


def test_stage_ties_gate_and_bulk_across_and_the_deep_well_to_its_output(sizes):
    text = netlist(sizes)
    stage = subckt(text, "dtcccp_stage1")
    assert stage[1].split()[:5] == ["XN", "A", "B", "IN", "OUT"]
    assert stage[2].split()[:4] == ["XP", "A", "B", "OUT"]
    # top plates on the drives
    assert stage[3].split()[:3] == ["XCA", "CK", "A"] and stage[4].split()[:3] == ["XCB", "CKB", "B"]


def test_halving_reaches_only_the_third_stage_cell(sizes):
    units = sizes["core"]["flying"]["units"]
    text = netlist(sizes, third_stage_units=units // 2)
    rows, columns = flying_shape(units)
    half_rows, half_columns = flying_shape(units // 2)
    assert subckt(text, "dtcccp_stage1")[3].endswith(f"_r{rows}_c{columns}")
    assert subckt(text, "dtcccp_stage3")[3].endswith(f"_r{half_rows}_c{half_columns}")


@pytest.mark.parametrize("units, shape", [(15, (3, 5)), (16, (4, 4)), (7, (1, 7)), (1, (1, 1))])
def test_flying_shape(units, shape):
    assert flying_shape(units) == shape


def test_sizes_round_trip_and_refuse_a_gap(sizes, tmp_path):
    path = tmp_path / "pump.toml"
    sizes_file.dump(sizes, path, "written by a test")
    assert sizes_file.load(path) == sizes
    broken = copy.deepcopy(sizes)
    del broken["core"]["pfet"]["l"]
    with pytest.raises(sizes_file.SizesError, match=r"\[core.pfet\] lacks l"):
        sizes_file.dump(broken, path, "written by a test")
    path.write_text(path.read_text().replace("l = 0.35\n", "", 1))
    with pytest.raises(sizes_file.SizesError, match=r"\[core.pfet\] lacks l"):
        sizes_file.load(path)
    path.write_text("[core\n")
    with pytest.raises(sizes_file.SizesError):
        sizes_file.load(path)
    with pytest.raises(sizes_file.SizesError, match="cannot read"):
        sizes_file.load(tmp_path / "none.toml")
