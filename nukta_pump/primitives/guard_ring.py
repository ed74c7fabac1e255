"""A closed ptap or ntap ring with its li and met1 strap around a cell.

The ring ties the well or substrate under the cell to a named net. An ntap ring also draws the n-well that fills it.
"""

import klayout.db as db

from ..tech import RULES, snap
from .base import Component, LayoutError, Port, box, cut_array, label
from .cache import cached

TAP = RULES["licon.1"] + 2 * RULES["licon.7"]
CLEARANCE = 300               # from the inner cell's outline to the ring's tap


def spice(inner, name, bulk, net):
    pins = [net if pin == bulk else pin for pin in inner.pins]
    outer = list(dict.fromkeys(pins))
    return (f".subckt {name} {' '.join(outer)}\n"
            f"X1 {' '.join(pins)} {inner.subckt}\n"
            f".ends {name}\n")


def sides(ring_box, width):
    """The four sides of a ring of the given width inside the box: bottom, top, left, right."""
    left, bottom, right, top = ring_box.left, ring_box.bottom, ring_box.right, ring_box.top
    return [db.Box(left, bottom, right, bottom + width), db.Box(left, top - width, right, top),
            db.Box(left, bottom + width, left + width, top - width), db.Box(right - width, bottom + width, right, top - width)]


def ring_shapes(cell, ring, tap):
    """Tap, implant, li and met1 of a closed ring just inside the box, with its contacts; returns its four sides."""
    implant = "psdm" if tap == "ptap" else "nsdm"
    grow = RULES["nsd.7"]
    outer = sides(ring, TAP)
    for side in outer:
        for layer_name in ("tap", "li", "met1"):
            box(cell, layer_name, side.left, side.bottom, side.right, side.top)
        box(cell, implant, side.left - grow, side.bottom - grow, side.right + grow, side.top + grow)
    bottom, top, left, right = outer
    for side in (bottom, top, left.enlarged(0, -RULES["licon.2"]), right.enlarged(0, -RULES["licon.2"])):
        cut_array(cell, ["licon", "mcon"], side, RULES["licon.1"], RULES["mcon.2"], RULES["licon.7"], RULES["licon.7"])
    return outer


@cached
def guard_ring(inner, tap, net, bulk="B", clearance=CLEARANCE, layout=None):
    """The inner component inside a closed ring of `tap` ("ptap" or "ntap") tied to `net`, which replaces its pin `bulk`."""
    if tap not in ("ptap", "ntap"):
        raise LayoutError(f"a guard ring is of ptap or ntap, not {tap!r}")
    if bulk not in inner.pins:
        raise LayoutError(f"{inner.name} has no pin {bulk} for the ring to tie")
    layout = inner.layout
    name = f"{inner.name}_{tap}"
    cell = layout.create_cell(name)
    cell.insert(db.CellInstArray(inner.cell.cell_index(), db.Trans()))
    outline = inner.bbox
    ring = outline.enlarged(snap(clearance) + TAP, snap(clearance) + TAP)

    bottom, top, left, right = ring_shapes(cell, ring, tap)
    if tap == "ntap":
        well = RULES["difftap.10"]
        box(cell, "nwell", ring.left - well, ring.bottom - well, ring.right + well, ring.top + well)

    ports = {pin: port for pin, port in inner.ports.items() if pin != bulk}
    ports[net] = Port(net, "met1", left)
    for side, shape in zip(("bottom", "top", "left", "right"), (bottom, top, left, right)):
        ports[f"ring_{side}"] = Port(net, "met1", shape)
    pins = list(dict.fromkeys(net if pin == bulk else pin for pin in inner.pins))
    return Component(layout, cell, ports, name, pins, spice(inner, name, bulk, net), needs=[inner])


def label_ports(component, names=None):
    """Labels on the top cell for the named ports, or for all."""
    for name, port in component.ports.items():
        if names is None or name in names:
            label(component.cell, port.layer, port.net, port.box)
