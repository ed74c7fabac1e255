"""Runs a block's shortest bench once at each crossing of the ranges outside the five corners of the specification."""

import argparse
import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import limits, sim
from . import sizes as sizes_file
from .blocks import monitor

# process and temperature pairs outside the corner set, and the two mixed passive sets
CROSSINGS = [
    {"name": "ss_hot", "process": "ss", "temp": 85},
    {"name": "sf_hot", "process": "sf", "temp": 85},
    {"name": "ff_cold", "process": "ff", "temp": -20},
    {"name": "fs_hot", "process": "fs", "temp": 85},
    {"name": "tt_cold", "process": "tt", "temp": -20},
    {"name": "tt_hot", "process": "tt", "temp": 85},
    {"name": "ss_cold_high_cap", "process": "ss", "temp": -20, "res": "high", "cap": "high"},
    {"name": "ff_hot_low_cap", "process": "ff", "temp": 85, "res": "low", "cap": "low"},
]

# block: netlist writer, bench, its figures and the configuration that holds its rows
BLOCKS = {
    "monitor": (monitor.netlist, "trip", monitor.BENCHES["trip"], "monitor"),
}


def corner(crossing, vdd):
    return {"vdd": vdd, **crossing}


def run_one(netlist, deck, figures, crossing, vdd, folder):
    try:
        return sim.run(netlist, deck, corner(crossing, vdd), folder / crossing["name"], figures), ""
    except sim.RunError as error:
        return {}, str(error)


def verdicts(rows, figures, failure):
    """The rows that a crossing's figures miss, or the failure that left it without figures."""
    if failure:
        return [f"no figures: {failure}"]
    found = []
    for row in rows:
        value = figures[row.figure]
        if not row.holds(value):
            found.append(f"{row.name}: {row.figure} = {value:.4g}, not {row.bounds()}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("block", choices=sorted(BLOCKS))
    parser.add_argument("--sizes", type=Path, default=sizes_file.DEFAULT)
    parser.add_argument("--netlist", type=Path, help="a netlist to run instead of the schematic, such as the "
                                                     "one that `signoff extract` writes")
    parser.add_argument("--out", type=Path, required=True, help="run folder")
    parser.add_argument("--csv", type=Path, required=True)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    writer_of, bench, (deck, figures), config = BLOCKS[args.block]
    try:
        netlist = args.netlist.read_text() if args.netlist else writer_of(sizes_file.load(args.sizes))
        rows = limits.bench_rows(bench, config)
        vdd = next(iter(sim.corners(limits.ROOT / "signoff" / f"{config}.limits.toml").values()))["vdd"]
    except (sizes_file.SizesError, limits.LimitsError, sim.RunError) as error:
        sys.exit(str(error))
    except OSError as error:
        sys.exit(f"cannot read {error.filename}: {error.strerror}")
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda crossing: run_one(netlist, deck, figures, crossing, vdd, args.out), CROSSINGS))

    args.csv.parent.mkdir(parents=True, exist_ok=True)
    with open(args.csv, "w", newline="") as stream:
        stream.write(f"# written by python -m nukta_pump.crossings {args.block}\n")
        out = csv.writer(stream)
        out.writerow(["crossing", "process", "temp", "res", "cap", *figures, "missed"])
        for crossing, (found, failure) in zip(CROSSINGS, results):
            out.writerow([crossing["name"], crossing["process"], crossing["temp"], crossing.get("res", "nom"),
                          crossing.get("cap", "nom"), *(f"{found[name]:.6g}" if name in found else "" for name in figures),
                          "; ".join(verdicts(rows, found, failure))])
    print(args.csv)


if __name__ == "__main__":
    main()
