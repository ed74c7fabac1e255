"""Matched pair with dummy fingers at both ends.

In the shared form both devices share one diffusion row and one source. Each drain column lies between two fingers
of the same device, so the pattern is laid out in units of two fingers: ABAB for "interdigitated", ABBA ABBA for
"centroid". The gates of device A meet in poly bars above the row and those of B in bars below it; the dummies at
each end have their gates and both sides on the source, so that LVS drops them as shorted.

In the split form, for a pair whose inputs are its bulks, each device has a row of its own in its own ringed well,
with the same dummies at its ends, and the two sources are joined on met2. A's gates meet above its row and B's
below, each row's dummies on the other side, so that the two rows have one outline and no two ports share a height.
"""

import klayout.db as db

from ..tech import DEVICES, RULES, STACK_PITCH, nm, snap
from .base import Component, LayoutError, Port, box, cut_array, new_layout
from .cache import cached
from .dnw_wrap import dnw_wrap
from .guard_ring import guard_ring, label_ports
from .mosfet import COLUMN, END, STRIP, check, name_of

PATTERNS = {"interdigitated": "AB", "centroid": "ABBA"}
WELLS = ("shared", "split")
BAR = RULES["via.1a"] + 2 * RULES["met2.5"]
BAR_SPACE = 160               # between the three met2 bars
CONTACT = RULES["licon.1"]
TO_BUS = RULES["met1.2"] + RULES["met1.5"]     # column strip end to the gate contact row
PINS = ["D1", "D2", "G1", "G2", "S", "B"]
SPLIT_PINS = {"nfet": ["D1", "D2", "G1", "G2", "S", "B1", "B2", "DNW"], "pfet": ["D1", "D2", "G1", "G2", "S", "B1", "B2"]}
DRAIN = {"A": "D1", "B": "D2"}
GATE = {"A": "G1", "B": "G2"}
WELL_GAP = 1500               # between the two n-wells of the split pfet form, over nwell.2a

# the split form keeps each gate bus far enough from the bars for a met2 jog of one via2's height along it, which is
# how a block drawn from its netlist leaves a gate; a narrow row would otherwise bring that jog within met2.2
JOG = RULES["via2.1a"] + 2 * RULES["via2.4a"]

# Magic keeps a poly contact 235 nm from p-diffusion (licon.9 with psdm.5a), further than licon.14 asks
TO_DIFF = {"nfet": RULES["licon.14"], "pfet": 235}


def check_pair(kind, w, l, fingers, pattern, dummies, wells="shared"):
    check(kind, w, l, fingers)
    if wells not in WELLS:
        raise LayoutError(f"wells {wells!r} is not one of {', '.join(WELLS)}")
    if wells == "split":
        if pattern is not None:
            raise LayoutError(f"a split pair takes no pattern, since each device has a row of its own, not {pattern!r}")
        if fingers % 2:
            raise LayoutError(f"a split pair needs an even number of fingers per side, not {fingers}")
    else:
        pattern = pattern or "centroid"
        if pattern not in PATTERNS:
            raise LayoutError(f"pattern {pattern!r} is not one of {', '.join(PATTERNS)}")
        unit = len(PATTERNS[pattern])
        if fingers % unit:
            raise LayoutError(f"the {pattern} pattern needs a multiple of {unit} fingers per side, not {fingers}")
    if not isinstance(dummies, int) or isinstance(dummies, bool) or dummies < 1:
        raise LayoutError(f"a pair needs at least one dummy finger at each end, not {dummies!r}")


def pair_name(kind, w, l, fingers, pattern, dummies, wells="shared"):
    if wells == "split":
        return f"df{name_of(kind, w, l, fingers)}_split_d{dummies}"
    return f"df{name_of(kind, w, l, fingers)}_{(pattern or 'centroid')[:3]}_d{dummies}"


def pair_spice(kind, w, l, fingers, name, pins, bulks):
    model = DEVICES[kind]["model"]
    return (f".subckt {name} {' '.join(pins)}\n"
            f"XM1 D1 G1 S {bulks[0]} {model} W={w:g} L={l:g} m={fingers}\n"
            f"XM2 D2 G2 S {bulks[1]} {model} W={w:g} L={l:g} m={fingers}\n"
            f".ends {name}\n")


def spice(kind, w, l, fingers, name):
    """The two devices, with the fingers of each side as the multiplier; the shorted dummies are left out."""
    return pair_spice(kind, w, l, fingers, name, PINS, ["B", "B"])


def split_spice(kind, w, l, fingers, name):
    """The two devices, each on the bulk of its own well; the deep n-well pin of the nfet form joins no device."""
    return pair_spice(kind, w, l, fingers, name, SPLIT_PINS[kind], ["B1", "B2"])


def row_spice(kind, w, l, fingers, name, device):
    model = DEVICES[kind]["model"]
    drain, gate = DRAIN[device], GATE[device]
    return (f".subckt {name} {drain} {gate} S B\n"
            f"XM1 {drain} {gate} S B {model} W={w:g} L={l:g} m={fingers}\n"
            f".ends {name}\n")


def order(units, dummies):
    """The device of each finger from left to right ("A", "B" or "X" for a dummy), and the net of each column.

    Each letter of `units` stands for two fingers of that device around one drain column.
    """
    gates = ["X"] * dummies + [device for unit in units for device in (unit, unit)] + ["X"] * dummies
    nets = ["S"] * (dummies + 1)
    for unit in units:
        nets += [DRAIN[unit], "S"]
    return gates, nets + ["S"] * dummies


def draw_row(layout, name, kind, w, l, gates, nets, sides, jog=0):
    """One diffusion row of the given fingers and columns, with the heads of each device "above" or "under" it.

    Returns the cell and its ports: a met2 bar for each drain and the source, a met1 bus for each gate.
    """
    cell = layout.create_cell(name)
    width, length = nm(w), nm(l)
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

    # contact rows, met2 bars and column strips; the bars keep their three places in a row of one device too
    margin = RULES["licon.5c"]
    rows = (width - 2 * margin - CONTACT) // STACK_PITCH + 1
    first = snap((width - (rows * STACK_PITCH - RULES["mcon.2"])) / 2)
    last = first + (rows - 1) * STACK_PITCH + CONTACT
    strip_bottom, strip_top = first - RULES["li.5"] - 5, last + RULES["li.5"] + 5
    span = 3 * BAR + 2 * BAR_SPACE
    bars_bottom = snap(width / 2 - span / 2)
    bar_y = {net: bars_bottom + i * (BAR + BAR_SPACE) for i, net in enumerate(["D2", "S", "D1"]) if net in nets}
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

    # gate contact rows above and below
    above = max(metal_top + TO_BUS, width + TO_DIFF[kind], strip_top + RULES["li.3"])
    under = min(metal_bottom - TO_BUS, -TO_DIFF[kind], strip_bottom - RULES["li.3"]) - CONTACT
    if jog:
        above = max(above, bars_bottom + span + RULES["met2.2"] + jog // 2 - CONTACT // 2)
        under = min(under, bars_bottom - RULES["met2.2"] - jog // 2 - CONTACT // 2)
    rows_y = {"above": above, "under": under}
    heads = {device: rows_y[side] for device, side in sides.items()}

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

        # dummy heads carry no mcon, since a gate bus may run over them; li takes them to the outer source column
        cuts = ["licon"] if device == "X" else ["licon", "mcon"]
        if cut_array(cell, cuts, head, CONTACT, RULES["mcon.2"], RULES["licon.8a"], RULES["licon.8a"]) == 0:
            raise LayoutError(f"{name}: a gate head holds no contact")
        box(cell, "li", head.left, contact_y, head.right, contact_y + CONTACT)
        if device == "X" and contact_y == above:
            box(cell, "li", outer - CONTACT // 2, strip_top - CONTACT, outer + CONTACT // 2, contact_y + CONTACT)
        elif device == "X":
            box(cell, "li", outer - CONTACT // 2, contact_y, outer + CONTACT // 2, strip_bottom + CONTACT)

    # npc along each contact row, and the gate buses
    outline_left, outline_right = -RULES["lvtn.4b"], right + RULES["lvtn.4b"]
    for side, contact_y in rows_y.items():
        used = [device for device in dict.fromkeys(gates) if sides[device] == side]
        if not used:
            continue
        npc = RULES["licon.15"]
        box(cell, "npc", outline_left, contact_y - npc, outline_right, contact_y + CONTACT + npc)
        for device in used:
            if device != "X":
                net = GATE[device]
                shape = box(cell, "met1", outline_left, contact_y - RULES["met1.5"], outline_right,
                            contact_y + CONTACT + RULES["met1.5"])
                ports[net] = Port(net, "met1", shape)
    return cell, ports


@cached
def df_pair(kind, w, l, fingers, pattern=None, dummies=2, name=None, layout=None, wells="shared"):
    """Devices A and B of `fingers` fingers each of W = w um and L = l um, ringed; ports D1, D2, S (met2), G1, G2 (met1).

    The shared form has one ring, B (met1). The split form has a ring for each device, B1 and B2 (met1), and for
    nfets the deep n-well's ring, DNW (met1).
    """
    check_pair(kind, w, l, fingers, pattern, dummies, wells)
    layout = layout or new_layout()
    name = name or pair_name(kind, w, l, fingers, pattern, dummies, wells)
    if wells == "split":
        return split_pair(kind, w, l, fingers, dummies, name, layout)

    units = PATTERNS[pattern or "centroid"] * (fingers // len(PATTERNS[pattern or "centroid"]))
    gates, nets = order(units, dummies)
    cell, ports = draw_row(layout, f"{name}_row", kind, w, l, gates, nets, {"A": "above", "B": "under", "X": "above"})
    row = Component(layout, cell, ports, cell.name, PINS, spice(kind, w, l, fingers, cell.name))

    # ring and top cell
    ringed = guard_ring(row, "ptap" if kind == "nfet" else "ntap", "B")
    top = layout.create_cell(name)
    top.insert(db.CellInstArray(ringed.cell.cell_index(), db.Trans()))
    component = Component(layout, top, dict(ringed.ports), name, PINS, spice(kind, w, l, fingers, name))
    label_ports(component, PINS)
    return component


def split_pair(kind, w, l, fingers, dummies, name, layout):
    """A on the left and B on the right, each row in its own ring, with A's D1 bar above the sources and B's D2 below."""
    tap = "ptap" if kind == "nfet" else "ntap"
    ringed = []
    for device, sides in (("A", {"A": "above", "X": "under"}), ("B", {"B": "under", "X": "above"})):
        gates, nets = order(device * (fingers // 2), dummies)
        cell, ports = draw_row(layout, f"{name}_row_{device.lower()}", kind, w, l, gates, nets, sides, JOG)
        row = Component(layout, cell, ports, cell.name, [DRAIN[device], GATE[device], "S", "B"],
                        row_spice(kind, w, l, fingers, cell.name, device))
        ringed.append(guard_ring(row, tap, "B"))

    # wells: two isolated p-wells in one deep n-well, or two n-wells apart
    top = layout.create_cell(name)
    if kind == "nfet":
        wrap = dnw_wrap(ringed, "DNW", name=f"{name}_wells")
        top.insert(db.CellInstArray(wrap.cell.cell_index(), db.Trans()))
        a, b = [{key[2:]: port for key, port in wrap.ports.items() if key.startswith(f"{i}/")} for i in (0, 1)]
    else:
        x, places = 0, []
        for component in ringed:
            shift = db.Vector(x - component.bbox.left, -component.bbox.bottom)
            top.insert(db.CellInstArray(component.cell.cell_index(), db.Trans(shift)))
            places.append({key: port.moved(shift.x, shift.y) for key, port in component.ports.items()})
            x += component.bbox.width() + WELL_GAP
        a, b = places

    # sources joined on met2 across both rings
    source_a, source_b = a["S"].box, b["S"].box
    if (source_a.bottom, source_a.top) != (source_b.bottom, source_b.top):
        raise LayoutError(f"{name}: the source bars of the two rows do not line up")
    source = box(top, "met2", source_a.left, source_a.bottom, source_b.right, source_a.top)

    ports = {"D1": a["D1"], "D2": b["D2"], "G1": a["G1"], "G2": b["G2"], "S": Port("S", "met2", source),
             "B1": Port("B1", "met1", a["B"].box), "B2": Port("B2", "met1", b["B"].box)}
    for number, place in ((1, a), (2, b)):
        for side in ("bottom", "top", "left", "right"):
            ports[f"ring{number}_{side}"] = Port(f"B{number}", "met1", place[f"ring_{side}"].box)
    if kind == "nfet":
        ports.update({key: port for key, port in wrap.ports.items() if key == "DNW" or key.startswith("dnw_")})
    pins = SPLIT_PINS[kind]
    component = Component(layout, top, ports, name, pins, split_spice(kind, w, l, fingers, name))
    label_ports(component, pins)
    return component


# cell name: generator of the cell in a given layout, for nukta_pump.library
CELLS = {
    "df_pair": lambda layout: df_pair("nfet", 2, 2, 4, "centroid", 2, name="df_pair", layout=layout),
    "df_pair_pfet_interdigitated":
        lambda layout: df_pair("pfet", 1, 0.5, 4, "interdigitated", 1, name="df_pair_pfet_interdigitated", layout=layout),
    "dfnfet_w4_l1_f4_split_d2": lambda layout: df_pair("nfet", 4, 1, 4, dummies=2, wells="split", layout=layout),
}
