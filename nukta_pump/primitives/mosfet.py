"""One nfet_01v8_lvt or pfet_01v8_lvt with vertical fingers.

Sources and drains alternate, starting and ending with a source for an even finger count. The gates join in a poly
bar above the diffusion, which is contacted to the gate bus on met1. The sources join in a met1 bus below the
diffusion and the drains in a met2 bar across the fingers. The well and its ties are drawn by the wrapper.
"""

import klayout.db as db

from ..tech import DEVICES, GRID, RULES, STACK_PITCH, nm, snap
from .base import Component, LayoutError, Port, box, cut_array, new_layout
from .cache import cached

CONTACT_TO_GATE = 60          # licon.11 with 5 nm margin
COLUMN = 2 * (CONTACT_TO_GATE + RULES["licon.1"] // 2)   # source or drain width between two gates
END = COLUMN // 2 + RULES["licon.1"] // 2 + RULES["licon.5c"] + 5   # diffusion beyond the outer gates
STRIP = 260                   # met1 width over a source or drain column, room for a via
BAR = RULES["via.1a"] + 2 * RULES["met2.5"]
POLY_GAP = 250                # diffusion top to the poly bar
POLY_BAR = RULES["licon.1"] + 2 * RULES["licon.8a"]
BUS = 340                     # source bus height, room for a via row
BUS_GAP = 300                 # diffusion bottom to the source bus


def check(kind, w, l, fingers):
    if kind not in DEVICES:
        raise LayoutError(f"device kind {kind!r} is not one of {', '.join(DEVICES)}")
    device = DEVICES[kind]
    if not isinstance(fingers, int) or fingers < 1:
        raise LayoutError(f"a {device['model']} needs at least one finger, not {fingers!r}")
    if nm(w) < device["min_w"]:
        raise LayoutError(f"{device['model']} W = {w} um is under the smallest model bin, W = {device['min_w'] / 1000} um")
    if nm(w) > device["max_w"]:
        raise LayoutError(f"{device['model']} W = {w} um per finger is over the largest model bin, {device['max_w'] / 1000} um")
    if nm(l) < device["min_l"]:
        raise LayoutError(f"{device['model']} L = {l} um is under its minimum, L = {device['min_l'] / 1000} um")
    if abs(nm(w) - w * 1000) > 1e-6 or abs(nm(l) - l * 1000) > 1e-6:
        raise LayoutError(f"W = {w} um and L = {l} um must lie on the {GRID} nm grid")


def name_of(kind, w, l, fingers):
    def size(value):
        return f"{value:g}".replace(".", "p")
    return f"{kind}_w{size(w)}_l{size(l)}_f{fingers}"


def spice(kind, w, l, fingers):
    """The subcircuit, with the fingers as the multiplier of the kit device."""
    name = name_of(kind, w, l, fingers)
    model = DEVICES[kind]["model"]
    return (f".subckt {name} D G S B\n"
            f"XM1 D G S B {model} W={w:g} L={l:g} m={fingers}\n"
            f".ends {name}\n")


@cached
def mosfet(kind, w, l, fingers, layout=None):
    """A transistor of `fingers` fingers of W = w um and L = l um; ports D (met2), G (met1) and S (met1)."""
    check(kind, w, l, fingers)
    layout = layout or new_layout()
    name = name_of(kind, w, l, fingers)
    cell = layout.create_cell(name)
    width, length = nm(w), nm(l)
    pitch = length + COLUMN
    columns = [END - COLUMN // 2 + j * pitch for j in range(fingers + 1)]   # centres of the sources and drains
    right = columns[-1] + END - COLUMN // 2

    # diffusion, gates and implants
    box(cell, "diff", 0, 0, right, width)
    bar_bottom = width + POLY_GAP
    bar_top = bar_bottom + POLY_BAR
    gates = [END + i * pitch for i in range(fingers)]
    for x in gates:
        box(cell, "poly", x, -RULES["poly.8"], x + length, bar_top)
    middle = (gates[0] + gates[-1] + length) // 2
    bar_left = min(gates[0], middle - POLY_BAR // 2 - RULES["licon.1"] // 2)
    bar_right = max(gates[-1] + length, middle + POLY_BAR // 2 + RULES["licon.1"] // 2)
    box(cell, "poly", bar_left, bar_bottom, bar_right, bar_top)
    implant = "nsdm" if kind == "nfet" else "psdm"
    enclosure = RULES["nsd.7"]
    box(cell, implant, -enclosure, -enclosure, right + enclosure, width + enclosure)
    box(cell, "lvtn", -RULES["lvtn.4b"], -RULES["lvtn.4b"], right + RULES["lvtn.4b"], width + RULES["lvtn.4b"])

    # source and drain contacts up to met1
    size = RULES["licon.1"]
    margin = RULES["licon.5c"]
    rows = (width - 2 * margin - size) // STACK_PITCH + 1
    first = snap((width - (rows * STACK_PITCH - RULES["mcon.2"])) / 2)
    last = first + (rows - 1) * STACK_PITCH + size
    strip_bottom, strip_top = first - RULES["li.5"] - 5, last + RULES["li.5"] + 5
    for j, x in enumerate(columns):
        for r in range(rows):
            y = first + r * STACK_PITCH
            box(cell, "licon", x - size // 2, y, x + size // 2, y + size)
            box(cell, "mcon", x - size // 2, y, x + size // 2, y + size)
        box(cell, "li", x - size // 2, strip_bottom, x + size // 2, strip_top)
        metal_bottom = -BUS_GAP if j % 2 == 0 else strip_bottom - RULES["met1.5"]
        box(cell, "met1", x - STRIP // 2, metal_bottom, x + STRIP // 2, strip_top + RULES["met1.5"])

    # source bus
    sources = columns[0::2]
    source = box(cell, "met1", sources[0] - STRIP // 2, -BUS_GAP - BUS, sources[-1] + STRIP // 2, -BUS_GAP)

    # drain bar across the fingers on met2
    drains = columns[1::2]
    bar_y = snap(width / 2 - BAR / 2)
    drain = box(cell, "met2", drains[0] - STRIP // 2 + RULES["via.4a"] - RULES["met2.4"], bar_y,
                drains[-1] + STRIP // 2 - RULES["via.4a"] + RULES["met2.4"], bar_y + BAR)
    via = RULES["via.1a"]
    for x in drains:
        box(cell, "via", x - via // 2, bar_y + RULES["met2.5"], x + via // 2, bar_y + RULES["met2.5"] + via)

    # gate contacts up to the gate bus
    contact_row = db.Box(bar_left, bar_bottom, bar_right, bar_top)
    count = cut_array(cell, ["licon", "mcon"], contact_row, size, RULES["mcon.2"], RULES["licon.8a"], RULES["licon.8a"])
    if count == 0:
        raise LayoutError(f"{name}: the poly bar holds no contact")
    contact_y = bar_bottom + RULES["licon.8a"]
    npc = RULES["licon.15"]
    box(cell, "npc", bar_left - npc + RULES["licon.8a"], contact_y - npc, bar_right + npc - RULES["licon.8a"],
        contact_y + size + npc)
    box(cell, "li", bar_left, contact_y, bar_right, contact_y + size)
    gate = box(cell, "met1", min(bar_left, -RULES["lvtn.4b"]), contact_y - RULES["met1.5"],
               max(bar_right, right + RULES["lvtn.4b"]), contact_y + size + RULES["met1.5"])

    ports = {"D": Port("D", "met2", drain), "G": Port("G", "met1", gate), "S": Port("S", "met1", source)}
    return Component(layout, cell, ports, name, ["D", "G", "S", "B"], spice(kind, w, l, fingers))
