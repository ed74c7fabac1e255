"""Bulk-driven cross-coupled pair of the DT-CCCP stage.

The gate and the bulk of each device follow the other device's drain, so each device has a well of its own: an
isolated p-well in a shared deep n-well for the nfet form, and an n-well each for the pfet form. The ring of each
device ties its well, and its gate bus runs out to that ring, so that gate and bulk are one net drawn once.
"""

import klayout.db as db

from ..tech import DEVICES, RULES
from .base import Component, LayoutError, Port, box, cut_array, label, new_layout
from .cache import cached
from .dnw_wrap import dnw_wrap
from .guard_ring import guard_ring
from .mosfet import check, mosfet, name_of

WELL_GAP = 1500               # between the two n-wells of the pfet form
VIA = RULES["via.1a"]
VIA2 = RULES["via2.1a"]
PAD2 = VIA2 + 2 * RULES["via2.4a"]           # met2 under a via2
PAD3 = VIA2 + 2 * RULES["met3.4"]            # met3 over a via2
WIRE3 = 400                                   # met3 width of the cross wire


def spice(kind, w, l, fingers, name):
    model = DEVICES[kind]["model"]
    pins = "D1 D2 S DNW" if kind == "nfet" else "D1 D2 S"
    return (f".subckt {name} {pins}\n"
            f"XM1 D1 D2 S D2 {model} W={w:g} L={l:g} m={fingers}\n"
            f"XM2 D2 D1 S D1 {model} W={w:g} L={l:g} m={fingers}\n"
            f".ends {name}\n")


def via1(cell, x, y):
    box(cell, "via", x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)


def bus_vias(cell, bus, name):
    """Vias from a met1 bus up to met2 drawn over at least its outline; refuses a bus with no room for one."""
    count = cut_array(cell, "via", bus, VIA, RULES["via.2"], RULES["via.5a"], RULES["via.5a"])
    if count:
        return count

    # a bus too narrow for via.5a all round takes via.4a on its long sides
    narrow, wide = sorted((bus.width(), bus.height()))
    if bus.width() <= bus.height():
        margins = RULES["via.4a"], RULES["via.5a"]
    else:
        margins = RULES["via.5a"], RULES["via.4a"]
    count = cut_array(cell, "via", bus, VIA, RULES["via.2"], *margins)
    if count == 0:
        raise LayoutError(f"{name}: a met1 bus of {narrow} x {wide} nm holds no via, which needs "
                          f"{VIA + 2 * RULES['via.4a']} x {VIA + 2 * RULES['via.5a']} nm (via.4a, via.5a)")
    return count


def via2(cell, x, y):
    box(cell, "via2", x - VIA2 // 2, y - VIA2 // 2, x + VIA2 // 2, y + VIA2 // 2)
    box(cell, "met2", x - PAD2 // 2, y - PAD2 // 2, x + PAD2 // 2, y + PAD2 // 2)
    box(cell, "met3", x - PAD3 // 2, y - PAD3 // 2, x + PAD3 // 2, y + PAD3 // 2)


@cached
def bd_pair(kind, w, l, fingers, layout=None):
    """Two devices of `fingers` fingers of W = w um, L = l um, cross-coupled; ports D1, D2, S and, for nfets, DNW."""
    check(kind, w, l, fingers)
    layout = layout or new_layout()
    name = "bd" + name_of(kind, w, l, fingers)
    device = mosfet(kind, w, l, fingers, layout=layout)
    if kind == "nfet":
        ringed = guard_ring(device, "ptap", "B")
        wrap = dnw_wrap([ringed, ringed], "DNW", name=f"{name}_wells")
        place = [{key[2:]: port for key, port in wrap.ports.items() if key.startswith(f"{i}/")} for i in (0, 1)]
    else:
        ringed = guard_ring(device, "ntap", "B")
        width = ringed.bbox.width()
        wrap = None
        place = [{key: port.moved(i * (width + WELL_GAP) - ringed.bbox.left, -ringed.bbox.bottom)
                  for key, port in ringed.ports.items()} for i in (0, 1)]

    cell = layout.create_cell(name)
    if wrap is not None:
        cell.insert(db.CellInstArray(wrap.cell.cell_index(), db.Trans()))
    else:
        for i in (0, 1):
            shift = db.Vector(i * (width + WELL_GAP) - ringed.bbox.left, -ringed.bbox.bottom)
            cell.insert(db.CellInstArray(ringed.cell.cell_index(), db.Trans(shift)))
    a, b = place

    # gate bus of each device out to both sides of its own ring
    for side in (a, b):
        gate = side["G"].box
        box(cell, "met1", side["ring_left"].box.left, gate.bottom, side["ring_right"].box.right, gate.top)

    # drain of A on met2 along its bar to the ring of B
    drain_a, ring_b = a["D"].box, b["ring_left"].box
    box(cell, "met2", drain_a.left, drain_a.bottom, ring_b.right, drain_a.top)
    via1(cell, ring_b.center().x, drain_a.center().y)

    # drain of B up on met3 and over to the ring of A at its gate bus
    drain_b, ring_a, gate_a = b["D"].box, a["ring_right"].box, a["G"].box
    start = db.Point(drain_b.left + PAD2 // 2, drain_b.center().y)
    end = db.Point(ring_a.center().x, gate_a.center().y)
    via2(cell, start.x, start.y)
    via2(cell, end.x, end.y)
    via1(cell, end.x, end.y)
    box(cell, "met3", start.x - WIRE3 // 2, start.y - WIRE3 // 2, start.x + WIRE3 // 2, end.y + WIRE3 // 2)
    box(cell, "met3", end.x - WIRE3 // 2, end.y - WIRE3 // 2, start.x + WIRE3 // 2, end.y + WIRE3 // 2)

    # sources joined on met2 under both source buses
    source_a, source_b = a["S"].box, b["S"].box
    source = box(cell, "met2", source_a.left, source_a.bottom, source_b.right, source_a.top)
    for bus in (source_a, source_b):
        bus_vias(cell, bus, name)

    ports = {"D1": Port("D1", "met2", drain_a), "D2": Port("D2", "met2", drain_b), "S": Port("S", "met2", source)}
    if wrap is not None:
        ports["DNW"] = wrap.ports["DNW"]
    for port in ports.values():
        label(cell, port.layer, port.net, port.box)
    pins = ["D1", "D2", "S", "DNW"] if kind == "nfet" else ["D1", "D2", "S"]
    return Component(layout, cell, ports, name, pins, spice(kind, w, l, fingers, name))
