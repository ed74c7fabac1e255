"""Sweep of one core size about a base point, at chosen corners, into a CSV."""

import argparse
import copy
from pathlib import Path

from .. import sizes as sizes_file
from .study import evaluate, run_rows, show, write_csv

SIZES = {"pfet_fingers": ("core", "pfet", "fingers"), "nfet_fingers": ("core", "nfet", "fingers"),
         "flying_units": ("core", "flying", "units"), "boost_units": ("core", "boost", "units")}


def point(base, size, value):
    sizes = copy.deepcopy(base)
    first, second, key = SIZES[size]
    sizes[first][second][key] = value
    return sizes


def sweep(base, size, values, corners, out, jobs=5):
    out = Path(out)
    rows = []
    for value in values:
        sizes = point(base, size, value)
        figures, errors = evaluate(sizes, out / f"{size}_{value}", jobs, names=corners)
        rows += [row for row in run_rows(f"{size}_{value}", sizes, figures, errors) if row["run"].split("/")[0] in corners]
        show(f"{size} = {value}", sizes, figures, errors)
    write_csv(out / "sweep.csv", rows)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nukta_pump.sizing.sweep", description=__doc__)
    parser.add_argument("--base", type=Path, required=True, help="sizes file of the base point")
    parser.add_argument("--size", choices=sorted(SIZES), required=True)
    parser.add_argument("--values", type=int, nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--jobs", type=int, default=5)
    args = parser.parse_args(argv)
    try:
        base = sizes_file.point(args.base)
    except sizes_file.SizesError as error:
        parser.error(str(error))
    sweep(base, args.size, args.values, args.corners, args.out, args.jobs)


if __name__ == "__main__":
    main()
