import copy
import re

import pytest

from nukta_pump import sizes as sizes_file
from nukta_pump.blocks import output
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


def flatten(text, cell):
    """Element lines of a subcircuit with the pins of each subcircuit it instantiates named, as {name: {pin: net}}."""
    pins = {line.split()[1]: line.split()[2:] for line in text.splitlines() if line.startswith(".subckt")}
    found = {}
    for line in subckt(text, cell)[1:-1]:
        words = line.split()
        found[words[0]] = dict(zip(pins.get(words[-1], ["D", "G", "S", "B"]), words[1:]))
        found[words[0]]["cell"] = words[-1] if words[-1] in pins else words[5]
    return found


def devices(text, cell):
    """The kit devices of a subcircuit as {name: [drain, gate, source, bulk]}."""
    return {line.split()[0]: line.split()[1:5] for line in subckt(text, cell)[1:-1]}


def test_stage_wiring(sizes):
    text = netlist(sizes)
    stage = flatten(text, "dtcccp_stage1")
    assert subckt(text, "dtcccp_stage1")[0].split()[2:] == ["IN", "OUT", "CK", "CKB", "CKG", "CKBG"]

    # nfets cross-coupled in the deep n-well on OUT; pfets gated by the boost nodes
    assert [stage["XN"][pin] for pin in ("D1", "D2", "S", "DNW")] == ["A", "B", "IN", "OUT"]
    assert [stage["XP"][pin] for pin in ("D1", "D2", "S", "G1", "G2")] == ["A", "B", "OUT", "GA", "GB"]

    # top plates on the drives, the boost capacitor of each node on the gate clock high while its node is low
    assert [stage["XCA"][pin] for pin in ("TOP", "BOT")] == ["CK", "A"]
    assert [stage["XCB"][pin] for pin in ("TOP", "BOT")] == ["CKB", "B"]
    assert [stage["XGA"][pin] for pin in ("TOP", "BOT")] == ["CKG", "GA"]
    assert [stage["XGB"][pin] for pin in ("TOP", "BOT")] == ["CKBG", "GB"]


def test_pfet_bulks_follow_the_other_node_and_gates_their_own_boost_node(sizes):
    text = netlist(sizes)
    pair = flatten(text, "dtcccp_stage1")["XP"]["cell"]
    assert devices(text, pair)["XM1"] == ["D1", "G1", "S", "D2"]
    assert devices(text, pair)["XM2"] == ["D2", "G2", "S", "D1"]


@pytest.mark.parametrize("gating, gates", [("cross", ["GB", "GA"]), ("node", ["A", "B"])])
def test_clamps_hold_each_boost_node_at_in(sizes, gating, gates):
    sizes["core"]["clamp"]["gating"] = gating
    text = netlist(sizes)
    clamp = flatten(text, "dtcccp_stage1")["XK"]
    assert [clamp[pin] for pin in ("GA", "GB", "IN", "C1", "C2", "DNW")] == ["GA", "GB", "IN", *gates, "OUT"]
    assert devices(text, clamp["cell"]) == {"XM1": ["GA", "C1", "IN", "IN"], "XM2": ["GB", "C2", "IN", "IN"]}


def test_an_unknown_clamp_gating_is_refused(sizes):
    sizes["core"]["clamp"]["gating"] = "nokit"
    with pytest.raises(ValueError, match="clamp gating"):
        netlist(sizes)


def test_every_stage_gets_the_gate_clocks(sizes):
    core = subckt(netlist(sizes), "dtcccp_core")
    stages = [line.split() for line in core if line.split()[-1].startswith("dtcccp_stage")]
    assert all(words[3:7] == ["CK", "CKB", "CKG", "CKBG"] for words in stages)


def test_halving_reaches_only_the_third_stage_cell(sizes):
    units = sizes["core"]["flying"]["units"]
    text = netlist(sizes, third_stage_units=units // 2)
    rows, columns = flying_shape(units)
    half_rows, half_columns = flying_shape(units // 2)
    assert flatten(text, "dtcccp_stage1")["XCA"]["cell"].endswith(f"_r{rows}_c{columns}")
    assert flatten(text, "dtcccp_stage3")["XCA"]["cell"].endswith(f"_r{half_rows}_c{half_columns}")
    assert flatten(text, "dtcccp_stage3")["XGA"]["cell"] == flatten(text, "dtcccp_stage1")["XGA"]["cell"]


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
    text = path.read_text()
    start = text.index("[core.pfet]")
    path.write_text(text[:start] + re.sub(r"\nl = \S+", "", text[start:], count=1))
    with pytest.raises(sizes_file.SizesError, match=r"\[core.pfet\] lacks l"):
        sizes_file.load(path)
    path.write_text("[core\n")
    with pytest.raises(sizes_file.SizesError):
        sizes_file.load(path)
    with pytest.raises(sizes_file.SizesError, match="cannot read"):
        sizes_file.load(tmp_path / "none.toml")


def test_output_capacitor_is_mim_over_an_inverted_pfet(sizes):
    text = output.netlist(sizes)
    cap = flatten(text, "output_cap")
    assert [cap["XC"][pin] for pin in ("TOP", "BOT")] == ["VOUT", "VSS"]
    assert devices(text, "output_cap")["XM"] == ["VOUT", "VSS", "VOUT", "VOUT"]
    assert f"m={sizes['output']['pfet']['fingers']}" in subckt(text, "output_cap")[2]
