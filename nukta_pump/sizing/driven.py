"""The chosen core rerun at every corner with the driver's schematic in place of the start-up bench's clocks."""

import argparse
import sys
from pathlib import Path

from tqdm import tqdm

from .. import sim
from .. import sizes as sizes_file
from ..blocks import driver
from ..netlist import NetlistError, Subcircuits
from . import conditions, study

BENCH = sim.ROOT / "benches" / "core_driven.sp"
FIGURES = study.FIGURES + ["p_core_nw", "p_driver_nw", "p_plates_nw", "run_pct", "gate_high_v", "gate_overlap_us"]

# the order in which the deck connects the driver
DRIVER_PORTS = ["CKP", "CKN", "CKBP", "CKBN", "PLATE", "PLATEB", "CKG", "CKBG", "VIN", "VSS"]

# the gate clocks' timing is the driver's own, so each corner runs once
TIMINGS = {"driver": {}}


class DrivenError(ValueError):
    """A driver netlist that the deck cannot use."""


def netlist(sizes):
    """The core, its output capacitor and the driver of `driver.netlist(sizes)`, each subcircuit once.

    The driver is written afresh at every call, so that a changed schematic is the one that runs.
    """
    circuits = Subcircuits()
    circuits.extend(study.core_netlist(sizes))
    try:
        names = circuits.extend(driver.netlist(sizes))
    except NetlistError as error:
        raise DrivenError(f"driver netlist: {error}") from None
    if "driver" not in names:
        raise DrivenError("the driver netlist holds no subcircuit driver")
    ports = circuits.texts["driver"].splitlines()[0].split()[2:]
    if [port.upper() for port in ports] != DRIVER_PORTS:
        raise DrivenError(f"subcircuit driver has ports {' '.join(ports)}, and the deck connects "
                          f"{' '.join(DRIVER_PORTS)}")
    return circuits.text()


def runs(names=None, table=None, params=None):
    """(run name, corner, bench parameters) of every corner, from study.runs with the driven deck's parameters."""
    return [(name, corner, {**bench, **(params or {})})
            for name, corner, bench in study.runs(names, table, TIMINGS, conditions.driven_params)]


def rerun(sizes, out, jobs=2, names=None, table=None, params=None):
    """Runs the deck at the corners into OUT/driven.csv; the CSV rows, one a run."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    planned = runs(names, table, params)
    figures, errors = study.run_all(netlist(sizes), BENCH, FIGURES, planned, out / "driven", jobs)
    rows = study.run_rows("driven", sizes, figures, errors, [name for name, _, _ in planned], FIGURES)
    for row, (_, _, bench) in zip(rows, planned):
        row["params"] = " ".join(f"{key}={value}" for key, value in bench.items())
    study.write_csv(out / "driven.csv", rows)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nukta_pump.sizing.driven", description=__doc__)
    parser.add_argument("sizes", nargs="?", type=Path, default=sizes_file.DEFAULT, metavar="SIZES_FILE",
                        help="point to rerun, laid over sizes/pump.toml")
    parser.add_argument("--out", type=Path, required=True, help="folder of the runs and of driven.csv")
    parser.add_argument("--jobs", type=int, default=2, help="runs at once")
    parser.add_argument("--corner", nargs="+", metavar="CORNER", help="these corners only")
    parser.add_argument("--conditions", type=Path, metavar="FILE",
                        help="the clock path restart of this file instead of the committed conditions")
    parser.add_argument("--set", nargs="+", default=[], metavar="NAME=VALUE",
                        help="bench parameters, such as t_end=3m")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    known = list(sim.corners())
    unknown = [name for name in args.corner or [] if name not in known]
    if unknown:
        parser.error(f"no corner {', '.join(unknown)}; the corners are {', '.join(known)}")
    try:
        params = dict(setting.split("=", 1) for setting in args.set)
    except ValueError:
        parser.error("--set takes NAME=VALUE")

    # the point, the conditions and every netlist, read before any run
    try:
        point = sizes_file.point(args.sizes)
        table = conditions.load(args.conditions) if args.conditions is not None else conditions.load()
        netlist(point)
        sim.override([BENCH.read_text()], params)
    except (sizes_file.SizesError, conditions.ConditionsError, NetlistError, DrivenError, sim.RunError) as error:
        parser.error(str(error))

    rows = rerun(point, args.out, args.jobs, args.corner, table, params)
    for row in rows:
        if row["error"]:
            tqdm.write(f"{row['run']}: failed: {row['error']}")
        else:
            tqdm.write(f"{row['run']}: start-up {row['startup_ms']:.3f} ms, VOUT {row['vout_min_v']:.3f} to "
                       f"{row['vout_max_v']:.3f} V, ripple {row['ripple_mv']:.1f} mV, open loop "
                       f"{row['vopen_v']:.3f} V, input {row['p_in_nw']:.0f} nW; missed: {row['missed'] or 'none'}")
    print(f"wrote {args.out / 'driven.csv'}")
    return 1 if any(row["error"] for row in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
