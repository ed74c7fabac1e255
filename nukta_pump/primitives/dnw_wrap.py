"""Deep n-well around ptap-ringed nfet cells, each in its own isolated p-well.

The cells stand side by side. The n-well covers the deep n-well's edge and the strips between the cells, so that each
cell's p-well is a separate hole in it. An ntap ring with its met1 strap on that n-well ties the deep n-well to a net.
"""

import klayout.db as db

from ..tech import RULES
from .base import Component, LayoutError, Port, layer
from .cache import cached
from .guard_ring import TAP, ring_shapes

HOLE_MARGIN = 300             # from a cell's outline to the edge of its p-well
DIVIDER = 1000                # n-well between two p-wells
TAP_INSET = 200               # from the deep n-well's edge in to its ntap ring


def spice(inners, name, net):
    pins = list(dict.fromkeys([pin for inner in inners for pin in inner.pins] + [net]))
    lines = [f".subckt {name} {' '.join(pins)}"]
    lines += [f"X{i + 1} {' '.join(inner.pins)} {inner.subckt}" for i, inner in enumerate(inners)]
    return "\n".join(lines + [f".ends {name}", ""])


@cached
def dnw_wrap(inners, net, name=None, layout=None):
    """The inner cells, each tapped by its own ptap ring, in one deep n-well tied to `net`.

    Ports keep the inner cells' names, with the cell's place in the list before them ("0/D") once there are several.
    """
    if not inners:
        raise LayoutError("a deep n-well wraps at least one cell")
    layout = inners[0].layout
    name = name or "_".join(inner.name for inner in inners) + "_dnw"
    cell = layout.create_cell(name)

    # p-well holes, side by side
    holes, ports, x = [], {}, 0
    for i, inner in enumerate(inners):
        outline = inner.bbox
        dx, dy = x + HOLE_MARGIN - outline.left, -outline.bottom + HOLE_MARGIN
        cell.insert(db.CellInstArray(inner.cell.cell_index(), db.Trans(db.Vector(dx, dy))))
        hole = outline.moved(dx, dy).enlarged(HOLE_MARGIN, HOLE_MARGIN)
        holes.append(hole)
        prefix = f"{i}/" if len(inners) > 1 else ""
        ports.update({prefix + key: port.moved(dx, dy) for key, port in inner.ports.items()})
        x = hole.right + DIVIDER
    top = max(hole.top for hole in holes)
    holes = [db.Box(hole.left, 0, hole.right, top) for hole in holes]

    # deep n-well, its n-well with the holes, and the ntap ring
    deep = sum((db.Region(hole) for hole in holes), db.Region()).bbox().enlarged(RULES["nwell.6"], RULES["nwell.6"])
    cell.shapes(layer(layout, "dnwell")).insert(deep)
    well = db.Region(deep.enlarged(RULES["nwell.5a"], RULES["nwell.5a"])) - db.Region([*holes])
    cell.shapes(layer(layout, "nwell")).insert(well)
    ring = deep.enlarged(-TAP_INSET, -TAP_INSET)
    if ring.left + TAP + RULES["difftap.10"] > holes[0].left:
        raise LayoutError(f"{name}: the ntap ring does not fit beside the p-wells")
    bottom, ring_top, left, right = ring_shapes(cell, ring, "ntap")
    ports[net] = Port(net, "met1", left)
    for side, shape in zip(("bottom", "top", "left", "right"), (bottom, ring_top, left, right)):
        ports[f"dnw_{side}"] = Port(net, "met1", shape)

    pins = list(dict.fromkeys([pin for inner in inners for pin in inner.pins] + [net]))
    return Component(layout, cell, ports, name, pins, spice(inners, name, net), needs=list(inners))
