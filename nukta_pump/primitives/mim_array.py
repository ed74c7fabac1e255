"""Array of cap_mim_m3_1 units with common plates.

Units stand in columns. The met3 bottom plates and the met4 top plates of a column merge into one strip each, and
the strips join in buses. With a via3 band, the met4 of a unit is a frame over the band, and the frames of a column
join in two rails instead of a strip. A split array gives alternate columns to halves A and B, with A's buses above the array
and B's below, so that the two halves are the same drawing turned by 180 degrees. The optional dummy ring has both
plates of every dummy unit tied to one net, DUM.
"""

import klayout.db as db

from ..tech import RULES, nm
from .base import Component, LayoutError, Port, box, cut_array, label, layer, new_layout
from .cache import cached

MODEL = "sky130_fd_pr__cap_mim_m3_1"
GAP_X = 1600                  # capm to capm across columns: two capm.3 enclosures, capm.2b and a margin for capm.11
GAP_Y = 1000                  # capm to capm within a column, where the plates merge
SEPARATION = 1600             # a bus or a dummy plate from another net's bottom plate, over capm.2b
BUS = 2000                    # bus width
VIA3 = RULES["via3.1"]
ENCLOSURE = RULES["capm.3"]


def name_of(unit, rows, columns, split, dummies):
    size = f"{unit:g}".replace(".", "p")
    return f"mim_u{size}_r{rows}_c{columns}" + ("_split" if split else "") + ("_dummy" if dummies else "")


def pins_of(split, dummies):
    return (["TA", "BA", "TB", "BB"] if split else ["TOP", "BOT"]) + (["DUM"] if dummies else [])


def dummy_count(rows, columns):
    return 2 * (columns + 2) + 2 * rows


def spice(unit, rows, columns, split, dummies, name):
    size = f"W={unit:g} L={unit:g}"
    lines = [f".subckt {name} {' '.join(pins_of(split, dummies))}"]
    if split:
        half = rows * columns // 2
        lines += [f"XCA TA BA {MODEL} {size} m={half}", f"XCB TB BB {MODEL} {size} m={half}"]
    else:
        lines += [f"XC TOP BOT {MODEL} {size} m={rows * columns}"]
    if dummies:
        lines += [f"XCD DUM DUM {MODEL} {size} m={dummy_count(rows, columns)}"]
    return "\n".join(lines + [f".ends {name}", ""])


def unit_cell(layout, unit, band):
    """One capm square on its met3 plate, under a met4 plate joined to it by via3.

    With `band` rows of via3 the cuts line the capm edge only, which keeps a large array's cut count, and so its
    extraction time, down. Magic merges each band into one contact. None fills the capm.
    """
    name = f"mim_unit_{unit}" + (f"_band{band}" if band else "")
    if layout.has_cell(name):
        return layout.cell(name)
    cell = layout.create_cell(name)
    box(cell, "capm", 0, 0, unit, unit)
    box(cell, "met3", -ENCLOSURE, -ENCLOSURE, unit + ENCLOSURE, unit + ENCLOSURE)
    margin = RULES["capm.4"]

    def edge(i, j, columns, rows):
        return not band or min(i, j, columns - 1 - i, rows - 1 - j) < band

    cut_array(cell, "via3", db.Box(0, 0, unit, unit), VIA3, RULES["via3.2"], margin, margin, keep=edge)
    outline, width = top_plate(cell, unit, band)
    if width is None:
        box(cell, "met4", 0, 0, unit, unit)
    else:
        for side in sides(outline, width):
            box(cell, "met4", side.left, side.bottom, side.right, side.top)
    return cell


def top_plate(cell, unit, band):
    """The outline of a unit's met4, and the width of its frame, or None where the met4 covers the whole capm.

    Magic's sky130A technology counts met4 over capm as met4-to-met3 overlap, since capm does not shield, so with a
    band the met4 is a frame over the band alone, met4.3 beyond its cuts.
    """
    whole = db.Box(0, 0, unit, unit)
    if not band:
        return whole, None
    cuts = db.Region(cell.shapes(layer(cell.layout(), "via3"))).bbox()
    outline = cuts.enlarged(RULES["met4.3"], RULES["met4.3"])
    width = band * (VIA3 + RULES["via3.2"]) - RULES["via3.2"] + 2 * RULES["met4.3"]
    if min(outline.width(), outline.height()) - 2 * width < RULES["met4.2"]:
        return whole, None
    return outline, width


def sides(outline, width):
    """The four sides of a frame of the given width inside the outline."""
    left, bottom, right, top = outline.left, outline.bottom, outline.right, outline.top
    return [db.Box(left, bottom, right, bottom + width), db.Box(left, top - width, right, top),
            db.Box(left, bottom + width, left + width, top - width), db.Box(right - width, bottom + width, right, top - width)]


def check(unit, rows, columns, split):
    if nm(unit) < RULES["capm.1"]:
        raise LayoutError(f"a MIM unit of {unit} um is under the capm.1 width of {RULES['capm.1'] / 1000} um")
    if nm(unit) != round(unit * 1000):
        raise LayoutError(f"a MIM unit of {unit} um is off the 5 nm grid")
    if not isinstance(rows, int) or not isinstance(columns, int) or rows < 1 or columns < 1:
        raise LayoutError(f"an array needs at least one row and one column, not {rows} x {columns}")
    if split and columns % 2:
        raise LayoutError(f"a split array needs an even number of columns, not {columns}")


@cached
def mim_array(unit, rows, columns, split=False, dummies=False, band=None, name=None, layout=None):
    """Units of `unit` um square in rows x columns; ports TOP and BOT, or TA, BA, TB and BB when split, and DUM.

    `band` sets the rows of via3 along each capm edge; None fills the capm with via3.
    """
    check(unit, rows, columns, split)
    layout = layout or new_layout()
    name = name or name_of(unit, rows, columns, split, dummies)
    cell = layout.create_cell(name)
    size = nm(unit)
    pitch_x, pitch_y = size + GAP_X, size + GAP_Y
    square = unit_cell(layout, size, band)
    unit_index = square.cell_index()
    top = (rows - 1) * pitch_y + size
    right = (columns - 1) * pitch_x + size

    # met4 along a column: the whole unit width, or two rails over the sides of the frames
    outline, width = top_plate(square, size, band)
    if width is None:
        rails = [(0, size)]
    else:
        rails = [(outline.left, outline.left + width), (outline.right - width, outline.right)]
    rail_bottom, rail_top = outline.bottom, top - size + outline.top

    # active units and their column strips
    half_of = (lambda column: "A" if column % 2 == 0 else "B") if split else (lambda column: "")
    for column in range(columns):
        x = column * pitch_x
        for row in range(rows):
            cell.insert(db.CellInstArray(unit_index, db.Trans(db.Vector(x, row * pitch_y))))
        box(cell, "met3", x - ENCLOSURE, -ENCLOSURE, x + size + ENCLOSURE, top + ENCLOSURE)
        for start, end in rails:
            box(cell, "met4", x + start, rail_bottom, x + end, rail_top)

    # buses: A above, B below, or top plate above and bottom plate below
    upper = top + ENCLOSURE + SEPARATION
    lower = -ENCLOSURE - SEPARATION
    ports = {}
    if split:
        layout_buses = {"A": (upper, upper + BUS, "TA", "BA"), "B": (lower - BUS, lower, "TB", "BB")}
        for half, (bottom, ceiling, top_pin, bottom_pin) in layout_buses.items():
            columns_of = [c for c in range(columns) if half_of(c) == half]
            for column in columns_of:
                x = column * pitch_x
                if half == "A":
                    box(cell, "met3", x - ENCLOSURE, top, x + size + ENCLOSURE, ceiling)
                    for start, end in rails:
                        box(cell, "met4", x + start, rail_top, x + end, ceiling)
                else:
                    box(cell, "met3", x - ENCLOSURE, bottom, x + size + ENCLOSURE, 0)
                    for start, end in rails:
                        box(cell, "met4", x + start, bottom, x + end, rail_bottom)
            plate3 = box(cell, "met3", -ENCLOSURE, bottom, right + ENCLOSURE, ceiling)
            plate4 = box(cell, "met4", 0, bottom, right, ceiling)
            ports[top_pin] = Port(top_pin, "met4", plate4)
            ports[bottom_pin] = Port(bottom_pin, "met3", plate3)
        low, high = lower - BUS, upper + BUS
    else:
        plate4 = box(cell, "met4", 0, upper, right, upper + BUS)
        plate3 = box(cell, "met3", -ENCLOSURE, lower - BUS, right + ENCLOSURE, lower)
        for column in range(columns):
            x = column * pitch_x
            for start, end in rails:
                box(cell, "met4", x + start, rail_top, x + end, upper)
            box(cell, "met3", x - ENCLOSURE, lower, x + size + ENCLOSURE, 0)
        ports = {"TOP": Port("TOP", "met4", plate4), "BOT": Port("BOT", "met3", plate3)}
        low, high = lower - BUS, upper + BUS

    if dummies:
        ports["DUM"] = dummy_ring(cell, unit_index, size, rows, columns, low, high)
    for port in ports.values():
        label(cell, port.layer, port.net, port.box)
    pins = pins_of(split, dummies)
    return Component(layout, cell, ports, name, pins, spice(unit, rows, columns, split, dummies, name))


def dummy_ring(cell, unit_index, size, rows, columns, low, high):
    """Dummy units around the array and its buses, both plates of each on one met3 and met4 ring; returns its port."""
    pitch_x, pitch_y = size + GAP_X, size + GAP_Y
    left, right = -pitch_x, columns * pitch_x
    bottom = low - SEPARATION - ENCLOSURE - size
    ceiling = high + SEPARATION + ENCLOSURE
    places = [(column * pitch_x, y) for column in range(-1, columns + 1) for y in (bottom, ceiling)]
    places += [(x, row * pitch_y) for x in (left, right) for row in range(rows)]
    for x, y in places:
        cell.insert(db.CellInstArray(unit_index, db.Trans(db.Vector(x, y))))

    # plates of the ring, and via3 rows between units to tie top to bottom
    strips = [db.Box(left, bottom, right + size, bottom + size), db.Box(left, ceiling, right + size, ceiling + size),
              db.Box(left, bottom, left + size, ceiling + size), db.Box(right, bottom, right + size, ceiling + size)]
    for strip in strips:
        box(cell, "met3", strip.left - ENCLOSURE, strip.bottom - ENCLOSURE, strip.right + ENCLOSURE, strip.top + ENCLOSURE)
        box(cell, "met4", strip.left, strip.bottom, strip.right, strip.top)
    margin = RULES["capm.4"]
    gaps = [db.Box(x + size, y, x + pitch_x, y + size) for x in range(left, right, pitch_x) for y in (bottom, ceiling)]
    rows_y = [bottom] + [row * pitch_y for row in range(rows)] + [ceiling]
    gaps += [db.Box(x, y + size, x + size, following) for x in (left, right) for y, following in zip(rows_y, rows_y[1:])]
    for gap in gaps:
        cut_array(cell, "via3", gap, VIA3, RULES["via3.2"], margin + 5, margin + 5)
    return Port("DUM", "met3", strips[2].enlarged(ENCLOSURE, ENCLOSURE))


# cell name: generator of the cell in a given layout, for nukta_pump.library
CELLS = {
    "mim_array": lambda layout: mim_array(30, 2, 4, split=True, dummies=True, name="mim_array", layout=layout),
    "mim_u100_r5_c5": lambda layout: mim_array(100, 5, 5, band=2, layout=layout),
    "mim_u100_r10_c10": lambda layout: mim_array(100, 10, 10, layout=layout),
    "mim_u100_r10_c10_band": lambda layout: mim_array(100, 10, 10, band=2, name="mim_u100_r10_c10_band", layout=layout),
}
