"""Components with named ports, and the shapes they are drawn from."""

import dataclasses

import klayout.db as db

from ..netlist import Subcircuits
from ..tech import GRID, LAYERS, snap


class LayoutError(ValueError):
    """A parameter outside what the kit or the generator allows."""


@dataclasses.dataclass
class Port:
    """A named terminal: a net, and a rectangle on a metal layer in the owning cell's nm."""

    net: str
    layer: str
    box: db.Box

    def moved(self, dx, dy):
        return Port(self.net, self.layer, self.box.moved(dx, dy))


@dataclasses.dataclass
class Component:
    """A layout cell with named ports, and the SPICE subcircuit written for the same parameters."""

    layout: db.Layout
    cell: db.Cell
    ports: dict
    subckt: str
    pins: list
    spice: str
    needs: list = dataclasses.field(default_factory=list)

    @property
    def name(self):
        return self.cell.name

    @property
    def bbox(self):
        return self.cell.bbox()

    def define(self, circuits):
        """Adds this subcircuit to the collector after every one it instantiates; returns its name."""
        for part in self.needs:
            part.define(circuits)
        return circuits.add(self.spice)

    def netlist(self):
        circuits = Subcircuits()
        self.define(circuits)
        return circuits.text()


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def box(cell, name, left, bottom, right, top):
    shape = db.Box(snap(left), snap(bottom), snap(right), snap(top))
    cell.shapes(layer(cell.layout(), name)).insert(shape)
    return shape


def label(cell, metal, text, shape):
    """A net label and pin on a metal, at the middle of the shape."""
    layout = cell.layout()
    cell.shapes(layer(layout, f"{metal}_label")).insert(db.Text(text, shape.center().x, shape.center().y))
    if f"{metal}_pin" in LAYERS:
        cell.shapes(layer(layout, f"{metal}_pin")).insert(shape)


def cut_array(cell, cut, area, size, space, margin_x, margin_y, keep=None):
    """As many cuts of the given size and spacing as fit in the area, centred, kept the margins in from its edges.

    `cut` may be a list of layers, which then get the same boxes: Magic accepts a licon under an mcon only where
    the two coincide. `keep(i, j, columns, rows)` may pick the places of the grid that get a cut.
    """
    pitch = size + space
    inner_w = area.width() - 2 * margin_x
    inner_h = area.height() - 2 * margin_y
    if inner_w < size or inner_h < size:
        return 0
    columns = (inner_w - size) // pitch + 1
    rows = (inner_h - size) // pitch + 1

    # offsets floored to the grid, since rounding half to even can put a cut that just fits 5 nm past its margin
    left = area.left + (area.width() - (columns * pitch - space)) // (2 * GRID) * GRID
    bottom = area.bottom + (area.height() - (rows * pitch - space)) // (2 * GRID) * GRID
    places = [(i, j) for i in range(columns) for j in range(rows) if keep is None or keep(i, j, columns, rows)]
    for name in [cut] if isinstance(cut, str) else cut:
        shapes = cell.shapes(layer(cell.layout(), name))
        for i, j in places:
            x, y = left + i * pitch, bottom + j * pitch
            shapes.insert(db.Box(x, y, x + size, y + size))
    return len(places)

