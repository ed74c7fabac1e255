"""Writes the GDS and the schematic netlist of every library cell, and the netlist of every block, into build/."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from . import sizes as sizes_file
from .blocks import assembly, clockgen, core, driver, monitor, output, stage
from .library import CELLS, build

# block cell: writer of its netlist from the sizes
BLOCKS = {
    "dtcccp_stage": stage.netlist,
    "dtcccp_core": core.netlist,
    "output_cap": output.netlist,
    "driver": driver.netlist,
    "clockgen": clockgen.netlist,
    "monitor": monitor.netlist,
}

# blocks drawn from their netlist, with their wide supplies and their deep n-well's net
DRAWN = {
    # the driver's p-wells hold bulks between about -VIN and VIN, while a deep n-well on a boosted node would float
    # up to 2 VIN, so its deep n-wells are tied to VIN
    "driver": {"supplies": ("VIN", "VSS"), "deep_well": "VIN"},

    # the monitor's highest node is its own supply
    "monitor": {"supplies": ("VSENSE", "VSS"), "deep_well": "VSENSE", "ratio": 3, "weights": monitor.WEIGHTS},
}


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


def write_block(name, folder, sizes):
    spice = folder / "spice" / f"{name}.spice"
    spice.parent.mkdir(parents=True, exist_ok=True)
    text = BLOCKS[name](sizes)
    spice.write_text(f"* {name}, written by nukta_pump.build from {sizes_file.DEFAULT.name}\n" + text)
    if name not in DRAWN:
        return [spice]
    layout, block = assembly.build(text, name, **DRAWN[name])
    gds = folder / "gds" / f"{name}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.select_cell(block.cell.cell_index())
    layout.write(str(gds), options)
    return [spice, gds]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", help="cells and blocks to write (default: all)")
    parser.add_argument("--out", default="build", type=Path)
    args = parser.parse_args(argv)
    unknown = [name for name in args.cells if name not in CELLS and name not in BLOCKS]
    if unknown:
        sys.exit(f"unknown cell: {', '.join(unknown)}")
    names = args.cells or [*CELLS, *BLOCKS]
    try:
        sizes = sizes_file.load() if any(name in BLOCKS for name in names) else None
    except sizes_file.SizesError as error:
        sys.exit(str(error))
    for name in names:
        for path in write(name, args.out) if name in CELLS else write_block(name, args.out, sizes):
            print(path)


if __name__ == "__main__":
    main()
