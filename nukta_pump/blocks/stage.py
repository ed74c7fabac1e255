"""DT-CCCP stage: the nfet pair in deep n-well, the pfet pair and two flying capacitors.

The nfets join the stage input IN to the flying nodes A and B, and the pfets join A and B to the stage output OUT.
Each device's gate and bulk follow the opposite flying node. The deep n-well of the nfet pair is tied to OUT, the
stage's highest node. The flying capacitors' top plates face the plate drives CK and CKB.
"""

from ..primitives.bd_pair import spice as pair_spice
from ..primitives.mim_array import name_of as mim_name_of
from ..primitives.mim_array import spice as mim_spice
from ..primitives.mosfet import name_of


def flying_shape(units):
    """Rows and columns of a flying array of `units` units, as near square as the count allows."""
    rows = max(r for r in range(1, int(units ** 0.5) + 1) if units % r == 0)
    return rows, units // rows


def parts(sizes, flying_units=None):
    """The subcircuits a stage uses: nfet pair, pfet pair and flying array, as (name, text)."""
    core = sizes["core"]
    nfet, pfet, flying = core["nfet"], core["pfet"], core["flying"]
    units = flying_units if flying_units is not None else flying["units"]
    rows, columns = flying_shape(units)
    nfet_name = "bd" + name_of("nfet", nfet["w"], nfet["l"], nfet["fingers"])
    pfet_name = "bd" + name_of("pfet", pfet["w"], pfet["l"], pfet["fingers"])
    mim_name = mim_name_of(flying["unit"], rows, columns, False, False)
    return [
        (nfet_name, pair_spice("nfet", nfet["w"], nfet["l"], nfet["fingers"], nfet_name)),
        (pfet_name, pair_spice("pfet", pfet["w"], pfet["l"], pfet["fingers"], pfet_name)),
        (mim_name, mim_spice(flying["unit"], rows, columns, False, False, mim_name)),
    ]


def spice(sizes, name="dtcccp_stage", flying_units=None):
    """The stage subcircuit IN OUT CK CKB, and the subcircuits it needs before it."""
    (nfet_name, nfet_text), (pfet_name, pfet_text), (mim_name, mim_text) = parts(sizes, flying_units)
    lines = [f".subckt {name} IN OUT CK CKB",
             f"XN A B IN OUT {nfet_name}",
             f"XP A B OUT {pfet_name}",
             f"XCA CK A {mim_name}",
             f"XCB CKB B {mim_name}",
             f".ends {name}", ""]
    return [nfet_text, pfet_text, mim_text, "\n".join(lines)]
