"""Matched pair with dummy fingers at both ends.

Both devices share one diffusion row and one source. Each drain column lies between two fingers of the same device,
so the pattern is laid out in units of two fingers: ABAB for "interdigitated", ABBA ABBA for "centroid". The gates of
device A meet in poly bars above the row and those of B in bars below it; the dummies at each end have their gates
and both sides on the source, so that LVS drops them as shorted.
"""

import klayout.db as db

from ..tech import DEVICES, RULES, STACK_PITCH, nm, snap
from .base import Component, LayoutError, Port, box, cut_array, new_layout
from .cache import cached
from .guard_ring import guard_ring, label_ports
from .mosfet import COLUMN, END, STRIP, check, name_of

PATTERNS = {"interdigitated": "AB", "centroid": "ABBA"}
BAR = RULES["via.1a"] + 2 * RULES["met2.5"]
BAR_SPACE = 160               # between the three met2 bars
CONTACT = RULES["licon.1"]
TO_BUS = RULES["met1.2"] + RULES["met1.5"]     # column strip end to the gate contact row
PINS = ["D1", "D2", "G1", "G2", "S", "B"]

# Magic keeps a poly contact 235 nm from p-diffusion (licon.9 with psdm.5a), further than licon.14 asks
TO_DIFF = {"nfet": RULES["licon.14"], "pfet": 235}


def check_pair(kind, w, l, fingers, pattern, dummies):
    check(kind, w, l, fingers)
    if pattern not in PATTERNS:
        raise LayoutError(f"pattern {pattern!r} is not one of {', '.join(PATTERNS)}")
    unit = len(PATTERNS[pattern])
    if fingers % unit:
        raise LayoutError(f"the {pattern} pattern needs a multiple of {unit} fingers per side, not {fingers}")
    if not isinstance(dummies, int) or dummies < 1:
        raise LayoutError(f"a pair needs at least one dummy finger at each end, not {dummies!r}")


def pair_name(kind, w, l, fingers, pattern, dummies):
    return f"df{name_of(kind, w, l, fingers)}_{pattern[:3]}_d{dummies}"


def spice(kind, w, l, fingers, name):
    """The two devices, with the fingers of each side as the multiplier; the shorted dummies are left out."""
    model = DEVICES[kind]["model"]
    return (f".subckt {name} {' '.join(PINS)}\n"
            f"XM1 D1 G1 S B {model} W={w:g} L={l:g} m={fingers}\n"
            f"XM2 D2 G2 S B {model} W={w:g} L={l:g} m={fingers}\n"
            f".ends {name}\n")


def order(fingers, pattern, dummies):
    """The device of each finger from left to right ("A", "B" or "X" for a dummy), and the net of each column."""
    units = PATTERNS[pattern] * (fingers // len(PATTERNS[pattern]))
    gates = ["X"] * dummies + [device for unit in units for device in (unit, unit)] + ["X"] * dummies
    nets = ["S"] * (dummies + 1)
    for unit in units:
        nets += ["D1" if unit == "A" else "D2", "S"]
    return gates, nets + ["S"] * dummies


@cached
def df_pair(kind, w, l, fingers, pattern="centroid", dummies=2, name=None, layout=None):
    """Devices A and B of `fingers` fingers each of W = w um and L = l um, ringed; ports D1, D2, S (met2), G1, G2, B (met1)."""
    check_pair(kind, w, l, fingers, pattern, dummies)
    layout = layout or new_layout()
    name = name or pair_name(kind, w, l, fingers, pattern, dummies)
    cell = layout.create_cell(f"{name}_row")
    width, length = nm(w), nm(l)
    gates, nets = order(fingers, pattern, dummies)
    pitch = length + COLUMN
    columns = [END - COLUMN // 2 + j * pitch for j in range(len(nets))]
    lefts = [END + i * pitch for i in range(len(gates))]
    right = columns[-1] + END - COLUMN // 2

    # diffusion and implants
    box(cell, "diff", 0, 0, right, width)
    implant = "nsdm" if kind == "nfet" else "psdm"
    enclosure = RULES["nsd.7"]
    box(cell, implant, -enclosure, -enclosure, right + enclosure, width + enclosure)
    box(cell, "lvtn", -RULES["lvtn.4b"], -RULES["lvtn.4b"], right + RULES["lvtn.4b"], width + RULES["lvtn.4b"])

    # contact rows, met2 bars and column strips
    margin = RULES["licon.5c"]
    rows = (width - 2 * margin - CONTACT) // STACK_PITCH + 1
    first = snap((width - (rows * STACK_PITCH - RULES["mcon.2"])) / 2)
    last = first + (rows - 1) * STACK_PITCH + CONTACT
    strip_bottom, strip_top = first - RULES["li.5"] - 5, last + RULES["li.5"] + 5
    span = 3 * BAR + 2 * BAR_SPACE
    bars_bottom = snap(width / 2 - span / 2)
    bar_y = {net: bars_bottom + i * (BAR + BAR_SPACE) for i, net in enumerate(["D2", "S", "D1"])}
    metal_bottom = min(strip_bottom - RULES["met1.5"], bars_bottom)
    metal_top = max(strip_top + RULES["met1.5"], bars_bottom + span)
    via = RULES["via.1a"]
    for x, net in zip(columns, nets):
        for r in range(rows):
            y = first + r * STACK_PITCH
            box(cell, "licon", x - CONTACT // 2, y, x + CONTACT // 2, y + CONTACT)
            box(cell, "mcon", x - CONTACT // 2, y, x + CONTACT // 2, y + CONTACT)
        box(cell, "li", x - CONTACT // 2, strip_bottom, x + CONTACT // 2, strip_top)
        box(cell, "met1", x - STRIP // 2, metal_bottom, x + STRIP // 2, metal_top)
        y = bar_y[net] + RULES["met2.5"]
        box(cell, "via", x - via // 2, y, x + via // 2, y + via)
    ports = {}
    for net, y in bar_y.items():
        shape = box(cell, "met2", columns[0] - STRIP // 2, y, columns[-1] + STRIP // 2, y + BAR)
        ports[net] = Port(net, "met2", shape)

    # gate contact rows above (A and dummies) and below (B)
    above = max(metal_top + TO_BUS, width + TO_DIFF[kind], strip_top + RULES["li.3"])
    below = min(metal_bottom - TO_BUS, -TO_DIFF[kind], strip_bottom - RULES["li.3"]) - CONTACT
    heads = {"A": above, "X": above, "B": below}

    # one poly head for each drain's two fingers, and one for each end's dummies
    groups = []
    for i, device in enumerate(gates):
        if groups and groups[-1][0] == device and (device == "X" or len(groups[-1][1]) < 2):
            groups[-1][1].append(i)
        else:
            groups.append((device, [i]))
    for device, members in groups:
        contact_y = heads[device]
        head_left, head_right = lefts[members[0]], lefts[members[-1]] + length
        if device == "X":
            outer = columns[0] if members[0] == 0 else columns[-1]
            reach = CONTACT // 2 + RULES["licon.8a"]
            head_left, head_right = min(head_left, outer - reach), max(head_right, outer + reach)
        head = db.Box(head_left, contact_y - RULES["licon.8a"], head_right, contact_y + CONTACT + RULES["licon.8a"])
        box(cell, "poly", head.left, head.bottom, head.right, head.top)
        for i in members:
            bottom = min(-RULES["poly.8"], head.bottom)
            top = max(width + RULES["poly.8"], head.top)
            box(cell, "poly", lefts[i], bottom, lefts[i] + length, top)

        # dummy heads carry no mcon, since the G1 bus runs over them; li takes them down to the outer source column
        cuts = ["licon"] if device == "X" else ["licon", "mcon"]
        if cut_array(cell, cuts, head, CONTACT, RULES["mcon.2"], RULES["licon.8a"], RULES["licon.8a"]) == 0:
            raise LayoutError(f"{name}: a gate head holds no contact")
        box(cell, "li", head.left, contact_y, head.right, contact_y + CONTACT)
        if device == "X":
            box(cell, "li", outer - CONTACT // 2, strip_top - CONTACT, outer + CONTACT // 2, contact_y + CONTACT)

    # npc and gate buses across the whole row
    outline_left, outline_right = -RULES["lvtn.4b"], right + RULES["lvtn.4b"]
    for contact_y, net in ((above, "G1"), (below, "G2")):
        npc = RULES["licon.15"]
        box(cell, "npc", outline_left, contact_y - npc, outline_right, contact_y + CONTACT + npc)
        shape = box(cell, "met1", outline_left, contact_y - RULES["met1.5"], outline_right, contact_y + CONTACT + RULES["met1.5"])
        ports[net] = Port(net, "met1", shape)
    row = Component(layout, cell, ports, cell.name, PINS, spice(kind, w, l, fingers, cell.name))

    # ring and top cell
    ringed = guard_ring(row, "ptap" if kind == "nfet" else "ntap", "B")
    top = layout.create_cell(name)
    top.insert(db.CellInstArray(ringed.cell.cell_index(), db.Trans()))
    component = Component(layout, top, dict(ringed.ports), name, PINS, spice(kind, w, l, fingers, name))
    label_ports(component, PINS)
    return component


# cell name: generator of the cell in a given layout, for nukta_pump.library
CELLS = {
    "df_pair": lambda layout: df_pair("nfet", 2, 2, 4, "centroid", 2, name="df_pair", layout=layout),
    "df_pair_pfet_interdigitated":
        lambda layout: df_pair("pfet", 1, 0.5, 4, "interdigitated", 1, name="df_pair_pfet_interdigitated", layout=layout),
}
