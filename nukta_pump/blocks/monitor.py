"""Supply monitor: VSENSE/2 against VREF in a bulk-driven comparator with hysteresis, supplied from VSENSE.

Two gate-tied-bulk nfet diodes make VDIV, with two gate-tied-bulk pfet diodes beside them, and VDIV and VREF sit on
the bulks of the input pair. The pfets carry the divider at fs_cold, where the nfets carry under a nA, and a MIM
from VSENSE to VDIV evens the divider's capacitance so that VDIV follows a step of the supply at once. A replica
branch, a pfet diode over an nfet diode on VREF's bulk, sets the gate of the pair (node B), and the loads and the
pair are copies of that branch, so the drains follow B at every corner and the loads sit between triode and
starvation. nfets with their gates on VSENSE, under the replica and under the pair, cap the current at ff_hot.

Every ratio is a count of equal fingers, because the kit's model bins differ in threshold by more than the
hysteresis. The load of the VREF side mirrors its current into the VDIV side with one finger fewer, and while the
output is low two switched fingers add their current, so the trips lie one finger's share either side of the
balance. A second stage compares D2 against D1 through a copy of each side's load, the D1 copy into an nfet mirror,
so it balances where D2 meets D1 at every corner and its low level sits on VSS. While VSENSE is low a detector
holds that stage and the mirror low, so PUMP_OFF stays low while the supply comes up.
"""

import argparse
import sys
from pathlib import Path

from .. import limits, sim
from .. import sizes as sizes_file
from ..netlist import Subcircuits
from ..primitives.df_pair import check_pair, pair_name, split_spice
from ..primitives.mosfet import check
from ..sizes import SizesError
from ..tech import DEVICES
from . import stage

NFET, PFET = DEVICES["nfet"]["model"], DEVICES["pfet"]["model"]
DUMMIES = 2
PORTS = ["VSENSE", "VREF", "PUMP_OFF", "VSS"]

# benches and the figures each prints
BENCHES = {
    "trip": (sim.ROOT / "benches" / "monitor_trip.sp",
             ["rise_v", "fall_v", "hyst_mv", "power_nw", "early_mv", "high_gap_mv"]),
    "delay": (sim.ROOT / "benches" / "monitor_delay.sp", ["t_us", "rise_v"]),
}


def misses(bench, figures, corner):
    """The rows of signoff/monitor.toml on the bench that the figures miss at `corner`, as text; none for a pass."""
    return limits.misses(limits.bench_rows(bench, "monitor"), figures, corner)


# nets whose capacitance sets the decision delay, kept short in the layout
WEIGHTS = {"D2": 4, "OUT": 4}

# instance, kind, drain, gate, source, bulk, sizes table, fingers key of the table
DEVICES_OF = [
    # dividers
    ("XDT", "nfet", "VSENSE", "VSENSE", "VDIV", "VSENSE", "divider", "fingers"),
    ("XDB", "nfet", "VDIV", "VDIV", "VSS", "VDIV", "divider", "fingers"),
    ("XDPT", "pfet", "VDIV", "VDIV", "VSENSE", "VDIV", "divider_pfet", "fingers"),
    ("XDPB", "pfet", "VSS", "VSS", "VDIV", "VSS", "divider_pfet", "fingers"),

    # replica and limiters
    ("XPB", "pfet", "B", "B", "VSENSE", "VSENSE", "load", "replica"),
    ("XNB", "nfet", "B", "B", "TB", "VREF", "replica", "fingers"),
    ("XNBL", "nfet", "TB", "VSENSE", "VSS", "VSS", "limiter", "replica"),
    ("XNT", "nfet", "TAIL", "VSENSE", "VSS", "VSS", "limiter", "fingers"),

    # loads and hysteresis
    ("XPL", "pfet", "D1", "D1", "VSENSE", "VSENSE", "load", "fingers"),
    ("XPM", "pfet", "D2", "D1", "VSENSE", "VSENSE", "mirror", "fingers"),
    ("XPH", "pfet", "D2", "D1", "HYST", "VSENSE", "hysteresis", "fingers"),
    ("XPS", "pfet", "HYST", "OUT", "VSENSE", "VSENSE", "switch", "fingers"),

    # second stage
    ("XPA", "pfet", "SENSE", "D1", "VSENSE", "VSENSE", "second_pfet", "fingers"),
    ("XNA", "nfet", "SENSE", "SENSE", "VSS", "VSS", "second_nfet", "fingers"),
    ("XPO", "pfet", "OUT", "D2", "VSENSE", "VSENSE", "second_pfet", "fingers"),
    ("XNO", "nfet", "OUT", "SENSE", "VSS", "VSS", "second_nfet", "fingers"),

    # low-supply detector
    ("XPR", "pfet", "RESET", "VSENSE", "VSENSE", "VSENSE", "detector_pfet", "fingers"),
    ("XNR", "nfet", "RESET", "VSENSE", "VSS", "VSS", "detector_nfet", "fingers"),
    ("XNC", "nfet", "OUT", "RESET", "VSS", "VSS", "clear", "fingers"),
    ("XND", "nfet", "D1", "RESET", "VSS", "VSS", "clear", "fingers"),

    # output
    ("XIN", "nfet", "OUTB", "OUT", "VSS", "VSS", "inverter_nfet", "fingers"),
    ("XIP", "pfet", "OUTB", "OUT", "VSENSE", "VSENSE", "inverter_pfet", "fingers"),
    ("XON", "nfet", "PUMP_OFF", "OUTB", "VSS", "VSS", "driver_nfet", "fingers"),
    ("XOP", "pfet", "PUMP_OFF", "OUTB", "VSENSE", "VSENSE", "driver_pfet", "fingers"),
]


def device_line(name, kind, drain, gate, source, bulk, size, fingers):
    check(kind, size["w"], size["l"], fingers)
    model = NFET if kind == "nfet" else PFET
    return f"{name} {drain} {gate} {source} {bulk} {model} W={size['w']:g} L={size['l']:g} m={fingers}"


def input_pair(circuits, size):
    """The split df_pair of the inputs, each device in its own p-well; returns its name."""
    check_pair("nfet", size["w"], size["l"], size["fingers"], None, DUMMIES, "split")
    name = pair_name("nfet", size["w"], size["l"], size["fingers"], None, DUMMIES, "split")
    return circuits.add(split_spice("nfet", size["w"], size["l"], size["fingers"], name))


# copies and the device whose L each must keep
COPIES = {"mirror": "load", "hysteresis": "load", "second_pfet": "load"}


def check_copies(sizes):
    for table, original in COPIES.items():
        if sizes[table]["l"] != sizes[original]["l"]:
            raise SizesError(f"[monitor.{table}] has L = {sizes[table]['l']} um, not the {sizes[original]['l']} um "
                             f"of [monitor.{original}] that it copies")


def monitor_spice(sizes, pair, compensation):
    """VREF on the bulk of the D1 side and VDIV on the D2 side, gates on B and sources on the tail."""
    lines = [f".subckt monitor {' '.join(PORTS)}",
             f"XPAIR D1 D2 B B TAIL VREF VDIV VSENSE {pair}",
             f"XCC VSENSE VDIV {compensation}"]
    for name, kind, drain, gate, source, bulk, table, key in DEVICES_OF:
        size = sizes[table]
        lines.append(device_line(name, kind, drain, gate, source, bulk, size, size[key]))
    return "\n".join(lines + [".ends monitor", ""])


def netlist(sizes):
    check_copies(sizes["monitor"])
    circuits = Subcircuits()
    pair = input_pair(circuits, sizes["monitor"]["input"])
    compensation = stage.mim(circuits, sizes["monitor"]["compensation"]["unit"], 1)
    circuits.add(monitor_spice(sizes["monitor"], pair, compensation))
    return circuits.text()


# divider characterisation, outside CI
DIVIDER_BENCH = sim.ROOT / "benches" / "monitor_divider.sp"
DIVIDER_FIGURES = ["nfet_plain_pa", "nfet_tied_pa", "pfet_plain_pa", "pfet_tied_pa"]


def divider_table(sizes, folder):
    """Current of each diode form at the divider's size and 0.25 V at every corner of the monitor, as CSV text."""
    corners = sim.corners(sim.ROOT / "signoff" / "monitor.limits.toml")
    size = {"w": sizes["monitor"]["divider"]["w"], "l": sizes["monitor"]["divider"]["l"]}
    lines = ["corner," + ",".join(DIVIDER_FIGURES)]
    for name, corner in corners.items():
        found = sim.run("", DIVIDER_BENCH, corner, Path(folder) / name, DIVIDER_FIGURES, size)
        lines.append(name + "," + ",".join(f"{found[figure]:.4g}" for figure in DIVIDER_FIGURES))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterises the divider's diode forms at the monitor's corners.")
    parser.add_argument("--out", type=Path, required=True, help="run folder")
    parser.add_argument("--csv", type=Path, help="also write the table here")
    args = parser.parse_args(argv)
    try:
        table = divider_table(sizes_file.load(), args.out)
    except (sim.RunError, SizesError) as error:
        sys.exit(str(error))
    if args.csv:
        args.csv.write_text(f"# written by python -m nukta_pump.blocks.monitor\n{table}")
    print(table, end="")


if __name__ == "__main__":
    main()
