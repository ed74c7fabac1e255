"""DT-CCCP stage: the nfet pair in deep n-well, the pfet pair and two flying capacitors.

The nfets join the stage input IN to the flying nodes A and B, and the pfets join A and B to the stage output OUT.
Each device's gate and bulk follow the opposite flying node. The deep n-well of the nfet pair is tied to OUT, the
stage's highest node. The flying capacitors' top plates face the plate drives CK and CKB.
"""

from ..netlist import Subcircuits
from ..primitives.bd_pair import spice as pair_spice
from ..primitives.mim_array import name_of as mim_name_of
from ..primitives.mim_array import spice as mim_spice
from ..primitives.mosfet import name_of

NAME = "dtcccp_stage"


def flying_shape(units):
    """Rows and columns of a flying array of `units` units, as near square as the count allows."""
    rows = max(r for r in range(1, int(units ** 0.5) + 1) if units % r == 0)
    return rows, units // rows


def mim(circuits, unit, units):
    """The array of `units` units of `unit` um, as near square as the count allows; returns its name."""
    rows, columns = flying_shape(units)
    name = mim_name_of(unit, rows, columns, False, False)
    return circuits.add(mim_spice(unit, rows, columns, False, False, name))


def pair(circuits, kind, size):
    name = "bd" + name_of(kind, size["w"], size["l"], size["fingers"])
    return circuits.add(pair_spice(kind, size["w"], size["l"], size["fingers"], name))


def define(circuits, sizes, name=NAME, flying_units=None):
    """Adds the stage subcircuit IN OUT CK CKB, after the cells it uses; returns its name."""
    core = sizes["core"]
    nfet = pair(circuits, "nfet", core["nfet"])
    pfet = pair(circuits, "pfet", core["pfet"])
    flying = mim(circuits, core["flying"]["unit"], flying_units if flying_units is not None else core["flying"]["units"])
    return circuits.add("\n".join([
        f".subckt {name} IN OUT CK CKB",
        f"XN A B IN OUT {nfet}",
        f"XP A B OUT {pfet}",
        f"XCA CK A {flying}",
        f"XCB CKB B {flying}",
        f".ends {name}"]))


def netlist(sizes):
    circuits = Subcircuits()
    define(circuits, sizes)
    return circuits.text()
