"""Layout of a block drawn from its schematic netlist, one cell per subcircuit.

The devices and instances of a subcircuit stand in a row of columns. Each terminal runs right on met2 (or on its
own plate metal) to a vertical met3 stripe of its own, which rises to a horizontal met2 track of its net, with a via2
only where it meets that track. A track lies just above the columns it spans. Stripes never cross stripes and tracks
never cross tracks. The subcircuit's ports are the right-hand ends of their tracks, which the level above treats as
the terminals of the instance.
"""

import dataclasses
import re

import klayout.db as db

from ..primitives.base import LayoutError, box, cut_array, label, new_layout
from ..primitives.bd_pair import bus_vias
from ..primitives.df_pair import check_pair, df_pair, split_spice
from ..primitives.dnw_wrap import dnw_wrap
from ..primitives.guard_ring import guard_ring
from ..primitives.mim_array import MODEL as MIM_MODEL
from ..primitives.mim_array import mim_array
from ..primitives.mosfet import COLUMN, mosfet
from ..tech import DEVICES, RULES

KINDS = {device["model"]: kind for kind, device in DEVICES.items()}
MIM_NAME = re.compile(r"mim_u(\d+(?:p\d+)?)_r(\d+)_c(\d+)")
PAIR_NAME = re.compile(r"df(nfet|pfet)_w(\d+(?:p\d+)?)_l(\d+(?:p\d+)?)_f(\d+)_split_d(\d+)")
NET_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
GROUND = "VSS"                # the substrate, which a plain nfet's ring ties to

# where each terminal of a split df_pair leaves it, chosen so that no two jogs share a height inside the pair
PAIR_TERMINALS = {"D1": "D1", "D2": "D2", "G1": "G1", "G2": "G2", "S": "S", "B1": "ring1_top", "B2": "ring2_bottom",
                  "DNW": "dnw_bottom"}

# a net that reaches this much device width (um) gets wide metal
WIDE_DEVICE = 1000.0

STRIPE = {False: 400, True: 2000}
TRACK = {False: 300, True: 3000}
STRIPE_SPACE = 800
TRACK_SPACE = 1200
CHANNEL_GAP = 1000            # the tallest column to the first track

# an outline to the nearest stripe: met3.2 beside a device, capm.11 and capm.2b_a beside a MIM or a cell that may hold one
STRIPE_MARGIN = {"deep": 500, "well": 500, "plain": 500, "mim": 1500, "cell": 1500}

# how far each kind of element keeps others from its outline, so that two reaches add up to the well rules:
# dnwell.3 between deep n-wells and nwell.7 from a deep n-well to another n-well, both less the nwell.5a margin,
# and nwell.2a between n-wells; a cell may have a deep n-well at its edge
REACH = {"deep": 3000, "well": 1200, "plain": 200, "mim": 1000, "cell": 3000}

BAND = RULES["via2.1a"] + 2 * RULES["via2.4a"]   # met2 height of a jog from a met1 terminal
VIA_RUN = 2000                # length of a met1 terminal's end that takes via1 cuts
MIM_BAND = 2                  # via3 rows along each MIM unit's edge, which keeps the extraction short

# a device whose fingers span more than this (nm) is drawn as parallel pieces, each in a ring of its own, because
# the middle of a 50 um finger lies too far from the top and bottom of its ring for LU.2 and LU.3
PIECE = 2 * (RULES["LU.3"] - 3000)


@dataclasses.dataclass
class Device:
    name: str
    kind: str
    nets: dict
    w: float
    l: float
    fingers: int


@dataclasses.dataclass
class Instance:
    name: str
    nets: list
    reference: str


@dataclasses.dataclass
class Circuit:
    name: str
    pins: list
    elements: list
    mim: tuple = None
    pair: tuple = None


@dataclasses.dataclass(frozen=True)
class Rails:
    """The nets that get wide metal in every subcircuit, and the net that every deep n-well is tied to."""

    supplies: tuple
    deep_well: str


@dataclasses.dataclass(eq=False)
class Element:
    """A placed part: its cell, its terminals in the cell's own coordinates, and its kind for spacing."""

    cell: db.Cell
    terminals: list
    kind: str

    @property
    def outline(self):
        return self.cell.bbox()


@dataclasses.dataclass
class Terminal:
    """Where a net leaves an element: the start of its jog on `layer`, whose band is the jog's y extent."""

    net: str
    layer: str
    box: db.Box
    wide: bool = False


@dataclasses.dataclass
class Block:
    """A drawn subcircuit, its port tracks' right-hand ends, and the nets that are wide in it."""

    cell: db.Cell
    ports: dict
    wide: set


# netlist

def parse(text):
    """The subcircuits of a SPICE text by name; refuses any line that a layout cannot be drawn from."""
    circuits = read(text)
    for circuit in circuits.values():
        found = PAIR_NAME.fullmatch(circuit.name)
        if found:
            circuit.pair = split_pair_of(circuit, found)
    for circuit in circuits.values():
        for part in circuit.elements:
            if isinstance(part, Instance):
                if part.reference not in circuits:
                    raise LayoutError(f"{circuit.name}: {part.name} instantiates {part.reference}, which is not defined")
                if len(part.nets) != len(circuits[part.reference].pins):
                    raise LayoutError(f"{circuit.name}: {part.name} has {len(part.nets)} nets for the "
                                      f"{len(circuits[part.reference].pins)} pins of {part.reference}")
    return circuits


def read(text):
    """The subcircuits line by line, before their instances are checked against each other."""
    circuits, current = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue

        def fail(why):
            raise LayoutError(f"netlist line {number}, {line.strip()!r}: {why}")

        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                fail("a subcircuit that does not open cleanly")
            current = Circuit(words[1], words[2:], [])
            circuits[current.name] = current
        elif keyword == ".ends":
            if current is None:
                fail(".ends outside a subcircuit")
            current = None
        elif current is None:
            fail("a line outside any subcircuit")
        elif keyword[0] != "x":
            fail("only kit devices and subcircuits can be drawn")
        elif any("=" in word for word in words):
            element(current, words, fail)
        elif len(words) < 3:
            fail("an instance without nets")
        else:
            current.elements.append(Instance(words[0], words[1:-1], words[-1]))
    if current is not None:
        raise LayoutError(f"subcircuit {current.name} has no .ends")
    return circuits


def element(circuit, words, fail):
    """A kit device line: a fet of the circuit, or the MIM that makes the circuit a mim_array."""
    nets = [word for word in words[1:] if "=" not in word]
    try:
        params = {key.lower(): float(value) for key, value in (word.split("=", 1) for word in words if "=" in word)}
    except ValueError:
        fail("a parameter that is not a number")
    model = nets.pop() if nets else ""
    fingers = params.get("m", 1)
    if "w" not in params or "l" not in params or fingers != int(fingers):
        fail("a device needs W, L and a whole m")
    if model == MIM_MODEL:
        found = MIM_NAME.fullmatch(circuit.name)
        if not found or len(nets) != 2 or circuit.elements or circuit.pins != nets:
            fail(f"a MIM stands alone in a subcircuit named like mim_u50_r2_c3 with pins TOP BOT")
        unit, rows, columns = float(found[1].replace("p", ".")), int(found[2]), int(found[3])
        if params["w"] != unit or params["l"] != unit or fingers != rows * columns:
            fail(f"the MIM does not match the {rows} x {columns} units of {unit} um of its name")
        circuit.mim = (unit, rows, columns)
        return
    if model not in KINDS:
        fail(f"no layout for the device {model or '(none)'}")
    if len(nets) != 4:
        fail("a fet needs drain, gate, source and bulk")
    circuit.elements.append(Device(words[0], KINDS[model], dict(zip("DGSB", nets)), params["w"], params["l"],
                                   int(fingers)))


def split_pair_of(circuit, found):
    """The parameters of a subcircuit named like a split df_pair, which must be the text that df_pair writes."""
    def size(text):
        return float(text.replace("p", "."))

    kind, w, l, fingers, dummies = found[1], size(found[2]), size(found[3]), int(found[4]), int(found[5])
    check_pair(kind, w, l, fingers, None, dummies, "split")
    written = read(split_spice(kind, w, l, fingers, circuit.name))[circuit.name]
    if (circuit.pins, circuit.elements) != (written.pins, written.elements):
        raise LayoutError(f"{circuit.name} is named like a split df_pair but is not the subcircuit that df_pair writes")
    return kind, w, l, fingers, dummies


def wide_nets(circuit, blocks, rails):
    """Supplies, nets on a device of WIDE_DEVICE um or more, and nets on ports that are wide inside their cell."""
    wide = set(rails.supplies)
    for part in circuit.elements:
        if isinstance(part, Device) and part.w * part.fingers >= WIDE_DEVICE:
            wide.update(part.nets.values())
        elif isinstance(part, Instance) and part.reference in blocks:
            inner = blocks[part.reference]
            wide.update(net for net, pin in zip(part.nets, inner.ports) if pin in inner.wide)
    return wide


# elements

def pieces(device):
    """The device as parallel devices of at most PIECE of fingers each, which LVS merges back into one."""
    most = max(1, PIECE // (round(device.l * 1000) + COLUMN))
    count = -(-device.fingers // most)
    return [dataclasses.replace(device, fingers=device.fingers // count + (i < device.fingers % count))
            for i in range(count)]


def needs_deep_well(circuit, part, rails):
    if rails.deep_well not in circuit.pins:
        raise LayoutError(f"{circuit.name}: {part} needs a deep n-well on {rails.deep_well}, "
                          f"which is not a pin of the subcircuit")


def device_element(layout, device, circuit, rails):
    """The ringed device with its terminals D, G, S, the ring, and for a deep n-well its ntap ring."""
    inner = mosfet(device.kind, device.w, device.l, device.fingers, layout=layout)
    bulk = device.nets["B"]
    if device.kind == "pfet":
        component, kind = guard_ring(inner, "ntap", "B"), "well"
    elif bulk == GROUND:
        component, kind = guard_ring(inner, "ptap", "B"), "plain"
    else:
        needs_deep_well(circuit, device.name, rails)
        component, kind = dnw_wrap([guard_ring(inner, "ptap", "B")], "DNW"), "deep"
    ports = component.ports
    terminals = [Terminal(device.nets["D"], "met2", ports["D"].box), Terminal(device.nets["G"], "met1", ports["G"].box),
                 Terminal(device.nets["S"], "met1", ports["S"].box), Terminal(bulk, "met1", ports["ring_bottom"].box)]
    if "dnw_bottom" in ports:
        terminals.append(Terminal(rails.deep_well, "met1", ports["dnw_bottom"].box))
    return Element(component.cell, terminals, kind)


def pair_element(layout, instance, pair, circuit, rails):
    """The split df_pair with a terminal for each of its pins; its deep n-well must be on the block's."""
    kind, w, l, fingers, dummies = pair.pair
    nets = dict(zip(pair.pins, instance.nets))
    if kind == "nfet":
        needs_deep_well(circuit, instance.name, rails)
        if nets["DNW"] != rails.deep_well:
            raise LayoutError(f"{circuit.name}: {instance.name} ties its deep n-well to {nets['DNW']}, "
                              f"not to {rails.deep_well}")
    component = df_pair(kind, w, l, fingers, dummies=dummies, wells="split", layout=layout)
    if component.name != pair.name:
        raise LayoutError(f"df_pair drew {component.name} for {pair.name}")
    ports = component.ports
    terminals = [Terminal(nets[pin], ports[PAIR_TERMINALS[pin]].layer, ports[PAIR_TERMINALS[pin]].box)
                 for pin in pair.pins]
    return Element(component.cell, terminals, "deep" if kind == "nfet" else "well")


def mim_element(layout, circuit, nets):
    unit, rows, columns = circuit.mim
    component = mim_array(unit, rows, columns, band=MIM_BAND, layout=layout)
    if component.name != circuit.name:
        raise LayoutError(f"mim_array drew {component.name} for {circuit.name}")
    return Element(component.cell, [Terminal(nets[0], "met4", component.ports["TOP"].box),
                                    Terminal(nets[1], "met3", component.ports["BOT"].box)], "mim")


def instance_element(block, nets):
    return Element(block.cell, [Terminal(net, "met2", port) for net, port in zip(nets, block.ports.values())], "cell")


# placement

def span(order, wide, pins, weights=None):
    """Summed length of the narrow nets along a plain row of the elements in this order, each times its weight
    (one unless given); a port runs to the end."""
    ends, x = {}, 0
    for element in order:
        right = x + element.outline.width()
        for terminal in element.terminals:
            if terminal.net not in wide:
                low, high = ends.get(terminal.net, (x, right))
                ends[terminal.net] = (min(low, x), max(high, right))
        x = right
    weights = weights or {}
    return sum(weights.get(net, 1) * ((x if net in pins else high) - low) for net, (low, high) in ends.items())


def arrange(elements, wide, pins, weights=None):
    """The elements reordered by moves and swaps while one shortens the narrow nets, so boosted nodes stay short."""
    order, best = list(elements), span(elements, wide, pins, weights)
    improved = True
    while improved:
        improved = False
        for i in range(len(order)):
            for j in range(len(order)):
                moved = order[:i] + order[i + 1:]
                moved.insert(j, order[i])
                swapped = list(order)
                swapped[i], swapped[j] = order[j], order[i]
                for trial in (moved, swapped):
                    cost = span(trial, wide, pins, weights)
                    if cost < best:
                        order, best, improved = trial, cost, True
    return order


def stack(order, height):
    """Columns of consecutive devices and MIMs, each no taller than `height` unless one element alone is.

    An instance of a subcircuit stands alone in its column. The nets between instances, such as those of the chain's
    front stages, carry a few tens of fF, and a stripe that climbs a stacked column would add as much again.
    """
    columns = [[]]
    for element in order:
        column = columns[-1]
        used = sum(part.outline.height() for part in column) + sum(
            REACH[a.kind] + REACH[b.kind] for a, b in zip(column, column[1:] + [element]))
        if column and (used + element.outline.height() > height or "cell" in (element.kind, column[-1].kind)):
            columns.append([])
        columns[-1].append(element)
    return columns


def stripes_width(column, wide):
    terminals = [terminal for element in column for terminal in element.terminals]
    return sum(STRIPE[terminal.net in wide] + STRIPE_SPACE for terminal in terminals) - STRIPE_SPACE


def margin(column):
    return max(STRIPE_MARGIN[element.kind] for element in column)


def reach(column):
    return max(REACH[element.kind] for element in column)


def width_of(columns, wide):
    x = 0
    for column, following in zip(columns, columns[1:] + [None]):
        x += max(part.outline.width() for part in column)
        room = margin(column) + stripes_width(column, wide) + (margin(following) if following else STRIPE_MARGIN["cell"])
        x += max(room, reach(column) + reach(following) if following else room)
    return x


def stacked(order, count):
    tallest = max(element.outline.height() for element in order)
    return stack(order, count * tallest + (count - 1) * 2 * REACH["cell"])


def columns_for(order, wide, count=None):
    """The stacking, among heights of one to four times the tallest element, that gives the smallest area.

    `count` picks one height instead.
    """
    if count is not None:
        return stacked(order, count)
    best = None
    for count in range(1, 5):
        columns = stacked(order, count)
        height = max(sum(part.outline.height() for part in column) for column in columns)
        area = width_of(columns, wide) * height
        if best is None or area < best[0]:
            best = (area, columns)
    return best[1]


# column heights that a block drawn to an outline ratio tries, as multiples of its tallest element
COUNTS = 12


# wiring

def jog(cell, terminal, stripe):
    """From the terminal's end, right along its band to the stripe, and down or up to met3 there; returns the band."""
    end = terminal.box
    if terminal.layer == "met1":
        run = db.Box(max(end.left, end.right - VIA_RUN), end.bottom, end.right, end.top)
        bus_vias(cell, run, cell.name)
        middle = end.center().y
        band = db.Box(run.left, middle - BAND // 2, stripe.right, middle + BAND // 2)
        box(cell, "met2", band.left, band.bottom, band.right, band.top)
    else:
        band = db.Box(max(end.left, end.right - VIA_RUN), end.bottom, stripe.right, end.top)
        box(cell, terminal.layer, band.left, band.bottom, band.right, band.top)
    landing = db.Box(stripe.left, band.bottom, stripe.right, band.top)
    if terminal.layer in ("met1", "met2"):
        cut_array(cell, "via2", landing, RULES["via2.1a"], RULES["via2.2"], RULES["via2.4a"], RULES["via2.4"])
    elif terminal.layer == "met4":
        cut_array(cell, "via3", landing, RULES["via3.1"], RULES["via3.2"], RULES["via3.5"], RULES["via3.5"])
    return band


def place(cell, columns, wide):
    """Instances of the columns' elements, their jogs and stripe feet: [(net, stripe)], [(left, right, top)] and the edge."""
    stripes, skyline, x = [], [], 0
    for column, following in zip(columns, columns[1:] + [None]):
        y, terminals = 0, []
        for element, above in zip(column, column[1:] + [None]):
            outline = element.outline
            shift = db.Vector(x - outline.left, y - outline.bottom)
            cell.insert(db.CellInstArray(element.cell.cell_index(), db.Trans(shift)))
            terminals += [dataclasses.replace(terminal, box=terminal.box.moved(shift)) for terminal in element.terminals]
            if above is not None:
                y += outline.height() + REACH[element.kind] + REACH[above.kind]
        right = x + max(element.outline.width() for element in column)

        # the highest terminal takes the nearest stripe, so that no jog passes under the foot of another stripe
        left = right + margin(column)
        for terminal in sorted(terminals, key=lambda terminal: -terminal.box.center().y):
            width = STRIPE[terminal.net in wide]
            band = jog(cell, terminal, db.Box(left, 0, left + width, 0))
            stripes.append((terminal.net, db.Box(left, band.bottom - RULES["via3.5"], left + width, band.top)))
            left += width + STRIPE_SPACE
        feet = [stripe.top for _, stripe in stripes[-len(terminals):]]
        skyline.append((x, left - STRIPE_SPACE, max(y + column[-1].outline.height(), *feet)))
        end = left - STRIPE_SPACE + (margin(following) if following else STRIPE_MARGIN["cell"])
        x = max(end, right + reach(column) + reach(following)) if following else end
    return stripes, skyline, x


def channel(nets, stripes, skyline, edge, pins, widths):
    """The y extent of each net's track: above the columns under it, and clear of every track placed before it.

    A track runs from the net's first stripe to its last, or to the right-hand edge for a port. Low, short tracks
    are placed first, so that a net local to a few short columns is not carried over the tallest one.
    """
    spans = {}
    for net in nets:
        mine = [stripe for owner, stripe in stripes if owner == net]
        left = min((stripe.left for stripe in mine), default=edge - STRIPE_MARGIN["cell"])
        right = edge if net in pins else max(stripe.right for stripe in mine)
        floor = max(top for start, end, top in skyline if start < right and end > left) if mine else 0
        spans[net] = (left, right, max(floor, max((stripe.top for stripe in mine), default=0)) + CHANNEL_GAP)
    tracks, placed = {}, []
    for net in sorted(nets, key=lambda net: (spans[net][2], spans[net][1] - spans[net][0])):
        left, right, y = spans[net]
        height = widths[net]
        clash = True
        while clash:
            clash = False
            for other_left, other_right, bottom, top in placed:
                if (other_left < right + TRACK_SPACE and other_right > left - TRACK_SPACE
                        and bottom < y + height + TRACK_SPACE and top > y - TRACK_SPACE):
                    y, clash = top + TRACK_SPACE, True
        placed.append((left, right, y, y + height))
        tracks[net] = db.Box(left, y, right, y + height)
    return tracks


def draw(circuits, name, layout, blocks, rails, count=None, weights=None):
    """Draws the subcircuit `name` after every subcircuit it uses; returns its Block.

    `count` sets the height of the columns of this subcircuit alone, as a multiple of its tallest element, and
    `weights` how much more each named net of it counts than others when its elements are ordered.
    """
    if name in blocks:
        return blocks[name]
    circuit = circuits[name]
    for part in circuit.elements:
        if isinstance(part, Instance) and not circuits[part.reference].mim and not circuits[part.reference].pair:
            draw(circuits, part.reference, layout, blocks, rails)
    wide = wide_nets(circuit, blocks, rails)
    cell = layout.create_cell(name)

    elements = []
    for part in circuit.elements:
        if isinstance(part, Device):
            elements += [device_element(layout, piece, circuit, rails) for piece in pieces(part)]
        elif circuits[part.reference].mim:
            elements.append(mim_element(layout, circuits[part.reference], part.nets))
        elif circuits[part.reference].pair:
            elements.append(pair_element(layout, part, circuits[part.reference], circuit, rails))
        else:
            elements.append(instance_element(blocks[part.reference], part.nets))
    if not elements:
        raise LayoutError(f"{name} holds nothing to draw")
    stripes, skyline, edge = place(cell, columns_for(arrange(elements, wide, circuit.pins, weights), wide, count), wide)

    # tracks, and the stripes up to their own
    nets = list(dict.fromkeys([*(net for net, _ in stripes), *circuit.pins]))
    tracks = channel(nets, stripes, skyline, edge, circuit.pins, {net: TRACK[net in wide] for net in nets})
    for net, stripe in stripes:
        track = tracks[net]
        box(cell, "met3", stripe.left, stripe.bottom, stripe.right, track.top + RULES["met3.4"])
        crossing = db.Box(stripe.left, track.bottom, stripe.right, track.top)
        cut_array(cell, "via2", crossing, RULES["via2.1a"], RULES["via2.2"], RULES["via2.4a"], RULES["via2.4"])
    ports = {}
    for net, track in tracks.items():
        box(cell, "met2", track.left, track.bottom, track.right, track.top)
        if net in circuit.pins:
            ports[net] = db.Box(track.right - STRIPE_MARGIN["cell"], track.bottom, track.right, track.top)
            label(cell, "met2", net, ports[net])
    blocks[name] = Block(cell, {pin: ports[pin] for pin in circuit.pins}, wide & set(circuit.pins))
    return blocks[name]


def build(text, top, supplies=("VIN", GROUND), deep_well="VIN", ratio=None, weights=None):
    """A new layout holding the cell `top` drawn from the SPICE text, and its Block.

    The `supplies` get wide metal in every subcircuit, and every deep n-well is tied to `deep_well`, which must be a
    pin of each subcircuit that holds one. With a `ratio`, the top cell is drawn at the column height of least
    area among those whose outline is at most that many times as long as it is wide. The `weights` of nets of the
    top cell make the ordering of its elements keep those nets shorter.
    """
    if not isinstance(supplies, (list, tuple)) or not supplies:
        raise LayoutError(f"a block needs its supply nets as a list, not {supplies!r}")
    supplies = tuple(supplies)
    for net in (*supplies, deep_well):
        if not isinstance(net, str) or not NET_NAME.fullmatch(net):
            raise LayoutError(f"{net!r} is not a net name")
    if deep_well == GROUND:
        raise LayoutError(f"a deep n-well on {GROUND} would leave the p-wells in it no isolation from the substrate")
    circuits = parse(text)
    if top not in circuits:
        raise LayoutError(f"the netlist has no subcircuit {top}")
    if ratio is None:
        layout = new_layout()
        return layout, draw(circuits, top, layout, {}, Rails(supplies, deep_well), weights=weights)
    best = None
    for count in range(1, COUNTS + 1):
        layout = new_layout()
        block = draw(circuits, top, layout, {}, Rails(supplies, deep_well), count, weights)
        outline = block.cell.bbox()
        long_side, short_side = max(outline.width(), outline.height()), min(outline.width(), outline.height())
        if long_side <= ratio * short_side and (best is None or outline.area() < best[2].cell.bbox().area()):
            best = (count, layout, block)
    if best is None:
        raise LayoutError(f"{top}: no column height up to {COUNTS} times the tallest element gives an outline within "
                          f"{ratio} to 1")
    return best[1], best[2]
