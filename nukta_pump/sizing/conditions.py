"""The start-up bench's conditions at each corner, measured on the driver and clock path schematics."""

import argparse
import datetime
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import sim
from .. import sizes as sizes_file
from ..blocks import clockgen, driver
from ..files import read_toml

DEFAULT = Path(__file__).resolve().parent / "conditions.toml"
KEYS = ["plate_rise_us", "plate_fall_us", "driver_delay_us", "restart_us"]

# a linear edge covers 10 to 90 % of its swing in 0.8 of its length
EDGE_SHARE = 0.8


class ConditionsError(ValueError):
    pass


def measure(sizes, folder, jobs=5):
    """The driver's 10 to 90 % plate edges and latency, and the clock path's restart, at every corner, in us."""
    corners = sim.corners()
    plate_load = driver.plate_load(sizes)
    driver_text, clock_text = driver.netlist(sizes), clockgen.netlist(sizes)
    edge_deck, edge_figures = driver.BENCHES["driver_edge"]

    def one(name):
        edges = sim.run(driver_text, edge_deck, corners[name], Path(folder) / "driver_edge" / name, edge_figures,
                        {"cload": plate_load})
        gate = sim.run(clock_text, sim.ROOT / "benches" / "clockgen_gate.sp", corners[name],
                       Path(folder) / "clockgen_gate" / name, clockgen.FIGURES["clockgen_gate"])
        return name, {"plate_rise_us": edges["t_rise_us"], "plate_fall_us": edges["t_fall_us"],
                      "driver_delay_us": edges["t_delay_us"], "restart_us": gate["restart_us"]}

    with ThreadPoolExecutor(jobs) as pool:
        return dict(pool.map(one, corners))


def write(table, path, note):
    lines = [f"# {note}"]
    for corner, values in table.items():
        lines += ["", f"[{corner}]"] + [f"{key} = {values[key]:.4g}" for key in KEYS]
    Path(path).write_text("\n".join(lines) + "\n")


def load(path=DEFAULT):
    table = read_toml(path, ConditionsError)
    for corner in sim.corners():
        missing = [key for key in KEYS if not isinstance(table.get(corner, {}).get(key), (int, float))]
        if missing:
            raise ConditionsError(f"{path}: [{corner}] lacks {', '.join(missing)}")
    return table


def bench_params(values):
    """Parameters of benches/core_startup.sp for one corner's conditions.

    The gate clocks take the slower plate edge, since the driver that makes them is not drawn yet, and the release
    waits for the clock path's restart and the driver's latency on top of the monitor's decision.
    """
    rise = values["plate_rise_us"] / EDGE_SHARE
    fall = values["plate_fall_us"] / EDGE_SHARE
    return {"t_rise": f"{rise:.4g}u", "t_fall": f"{fall:.4g}u", "t_gate": f"{max(rise, fall):.4g}u",
            "t_restart": f"{values['restart_us'] + values['driver_delay_us']:.4g}u"}


def driven_params(values):
    """Parameters of benches/core_driven.sp for one corner's conditions.

    The driver's schematic makes the plate edges and the latency itself, so the release waits only for the clock
    path's restart on top of the monitor's decision.
    """
    return {"t_restart": f"{values['restart_us']:.4g}u"}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nukta_pump.sizing.conditions", description=__doc__)
    parser.add_argument("--out", type=Path, default=Path("build/conditions"), help="folder of the runs")
    parser.add_argument("--write", type=Path, default=DEFAULT)
    parser.add_argument("--jobs", type=int, default=5)
    args = parser.parse_args(argv)
    try:
        table = measure(sizes_file.load(), args.out, args.jobs)
    except sim.RunError as error:
        print(f"conditions: {error}", file=sys.stderr)
        return 1
    note = (f"written by python -m nukta_pump.sizing.conditions on {datetime.date.today()}, from the driver at the "
            f"plate load of sizes/pump.toml and the clock path schematic")
    write(table, args.write, note)
    print(f"wrote {args.write}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
