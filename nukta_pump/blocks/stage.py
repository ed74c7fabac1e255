"""DT-CCCP stage with gate-boosted pfets: the nfet pair in deep n-well, the pfet pair, two flying capacitors and two
gate-boost nodes.

The nfets join the stage input IN to the flying nodes A and B, each with gate and bulk on the opposite flying node.
The pfets join A and B to the stage output OUT, each with its bulk on the opposite flying node and its gate on its
own boost node, GA for the pfet of A and GB for the pfet of B. A boost capacitor kicks GA from the gate clock CKG,
which swings 2 VIN and is high while A is low, and a small clamp nfet holds the low level of GA at IN. GA therefore
sits at IN while A is high, so the pfet sees -VIN, and at about IN + 2 VIN less the divider of the boost capacitor
and the pfet gate while A is low, so the pfet's gate lies above OUT. The deep n-well of the nfets and clamps is
tied to OUT, the stage's highest node. The capacitors' top plates face the drives.
"""

from ..netlist import Subcircuits
from ..primitives.bd_pair import spice as pair_spice
from ..primitives.mim_array import name_of as mim_name_of
from ..primitives.mim_array import spice as mim_spice
from ..primitives.mosfet import check, name_of
from ..tech import DEVICES

NAME = "dtcccp_stage"
PORTS = ["IN", "OUT", "CK", "CKB", "CKG", "CKBG"]

# the gate of the clamp that holds GA at IN: the other boost node, or the pfet's own flying node
CLAMP_GATES = {"cross": ("GB", "GA"), "node": ("A", "B")}


def flying_shape(units):
    """Rows and columns of a flying array of `units` units, as near square as the count allows."""
    rows = max(r for r in range(1, int(units ** 0.5) + 1) if units % r == 0)
    return rows, units // rows


def mim(circuits, unit, units):
    """The array of `units` units of `unit` um, as near square as the count allows; returns its name."""
    rows, columns = flying_shape(units)
    name = mim_name_of(unit, rows, columns, False, False)
    return circuits.add(mim_spice(unit, rows, columns, False, False, name))


def nfet_pair(circuits, size):
    name = "bd" + name_of("nfet", size["w"], size["l"], size["fingers"])
    return circuits.add(pair_spice("nfet", size["w"], size["l"], size["fingers"], name))


def device_pair(circuits, kind, prefix, pins, terminals, size):
    """Two kit devices of one size in a subcircuit named from the prefix and the size; returns its name."""
    w, l, fingers = size["w"], size["l"], size["fingers"]
    check(kind, w, l, fingers)
    name = prefix + name_of(kind, w, l, fingers)
    model = DEVICES[kind]["model"]
    lines = [f"XM{index + 1} {' '.join(nets)} {model} W={w:g} L={l:g} m={fingers}" for index, nets in enumerate(terminals)]
    return circuits.add("\n".join([f".subckt {name} {' '.join(pins)}", *lines, f".ends {name}"]))


def pfet_pair(circuits, size):
    """The pfet pair D1 D2 S G1 G2: each gate on its own node and each bulk on the other drain."""
    return device_pair(circuits, "pfet", "gb", ["D1", "D2", "S", "G1", "G2"],
                       [("D1", "G1", "S", "D2"), ("D2", "G2", "S", "D1")], size)


def clamp_pair(circuits, size):
    """The clamps GA GB IN C1 C2 DNW: each boost node to IN, gated by C1 or C2, bulks on IN in the deep n-well."""
    return device_pair(circuits, "nfet", "clamp", ["GA", "GB", "IN", "C1", "C2", "DNW"],
                       [("GA", "C1", "IN", "IN"), ("GB", "C2", "IN", "IN")], size)


def define(circuits, sizes, name=NAME, flying_units=None):
    """Adds the stage subcircuit after the cells it uses; returns its name."""
    core = sizes["core"]
    gating = core["clamp"]["gating"]
    if gating not in CLAMP_GATES:
        raise ValueError(f"clamp gating {gating!r} is not one of {', '.join(CLAMP_GATES)}")
    nfet = nfet_pair(circuits, core["nfet"])
    pfet = pfet_pair(circuits, core["pfet"])
    clamp = clamp_pair(circuits, core["clamp"])
    flying = mim(circuits, core["flying"]["unit"], flying_units if flying_units is not None else core["flying"]["units"])
    boost = mim(circuits, core["boost"]["unit"], core["boost"]["units"])
    first, second = CLAMP_GATES[gating]
    return circuits.add("\n".join([
        f".subckt {name} {' '.join(PORTS)}",
        f"XN A B IN OUT {nfet}",
        f"XP A B OUT GA GB {pfet}",
        f"XCA CK A {flying}",
        f"XCB CKB B {flying}",
        f"XGA CKG GA {boost}",
        f"XGB CKBG GB {boost}",
        f"XK GA GB IN {first} {second} OUT {clamp}",
        f".ends {name}"]))


def netlist(sizes):
    circuits = Subcircuits()
    define(circuits, sizes)
    return circuits.text()
