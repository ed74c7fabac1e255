"""Writes the GDS and the schematic netlist of every library cell into build/."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from .library import CELLS, build


def write(name, folder):
    layout, component = build(name)
    gds, spice = folder / "gds" / f"{name}.gds", folder / "spice" / f"{name}.spice"
    gds.parent.mkdir(parents=True, exist_ok=True)
    spice.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.select_cell(component.cell.cell_index())
    layout.write(str(gds), options)
    spice.write_text(f"* {name}, written by nukta_pump.build\n" + component.netlist())
    return gds, spice


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", help="cells to write (default: all)")
    parser.add_argument("--out", default="build", type=Path)
    args = parser.parse_args(argv)
    unknown = [name for name in args.cells if name not in CELLS]
    if unknown:
        sys.exit(f"unknown cell: {', '.join(unknown)}")
    for name in args.cells or CELLS:
        for path in write(name, args.out):
            print(path)


if __name__ == "__main__":
    main()
