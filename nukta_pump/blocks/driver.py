"""Boosted plate driver: two boost chains and the output inverters of PLATE and PLATEB.

Each chain turns one complementary pair of non-overlap phases into the boosted gates of one device of each output
inverter, so that the nfet of one plate and the pfet of the other switch on the same edge. A boost stage kicks one
capacitor up and one down from its input and switches its output onto the kicked node, so a gate swings from about
-VIN to about 2 VIN with charge drawn from VIN on that same edge. Between stages, inverters with boosted gates drive
the next stage's capacitors. The last stage restores the capacitor behind each on-level from a gate of the other
chain, which the break-before-make gap has already switched, so the restore cannot eat the next kick when the two
phases of a chain arrive skewed at a cold corner.
"""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import sizes as sizes_file
from ..sizing.runner import RunError, corners, run
from ..primitives.mim_array import name_of as mim_name_of
from ..primitives.mim_array import spice as mim_spice
from ..tech import DEVICES
from .stage import flying_shape

NFET, PFET = DEVICES["nfet"]["model"], DEVICES["pfet"]["model"]
FINGER = 50.0
MIN_W = DEVICES["nfet"]["min_w"] / 1000
MIM_DENSITY = 2e-15          # F/um2
MIM_UNIT = 100.0              # largest unit side, um
COX = 8.5e-15                 # F/um2, 1.8 V oxide
OVERLAP = 0.5e-15             # F/um, both overlaps
REFERENCE_LOAD = 2.7e-9
PORTS = ["CKP", "CKN", "CKBP", "CKBN", "PLATE", "PLATEB", "VIN", "VSS"]

# boost capacitors as multiples of the output gate they drive: the on-level side gets the larger ratio
BOOST = {"n": {"high": 10.0, "low": 3.0}, "p": {"high": 3.5, "low": 7.0}}


def plate_load(sizes):
    """Flying capacitance on one plate phase: every stage of every branch hangs one capacitor on each plate."""
    flying = sizes["core"]["flying"]
    return sizes["core"]["branches"] * 3 * flying["units"] * flying["unit"] ** 2 * MIM_DENSITY


def gate_capacitance(w, l):
    return w * (l * COX + OVERLAP)


def sizing(load=REFERENCE_LOAD):
    """Device widths (um), lengths (um) and boost capacitors (F) for a plate load in farads."""
    scale = load / REFERENCE_LOAD
    output = {"p": 3500 * scale, "n": 1000 * scale}
    gate = {"p": gate_capacitance(output["p"], 0.35), "n": gate_capacitance(output["n"], 0.5)}

    # last stage, one side per output gate; restores of the high nodes are long so that they hold at ff_hot
    final = {
        "n": {"cap_high": BOOST["n"]["high"] * gate["n"], "cap_low": BOOST["n"]["low"] * gate["n"],
              "switch_high": 150 * scale, "switch_low": 450 * scale, "restore_high": 44 * scale,
              "restore_low": 100 * scale, "restore_length": 0.35, "restore_high_length": 1.0},
        "p": {"cap_high": BOOST["p"]["high"] * gate["p"], "cap_low": BOOST["p"]["low"] * gate["p"],
              "switch_high": 200 * scale, "switch_low": 600 * scale, "restore_high": 113 * scale,
              "restore_low": 20 * scale, "restore_length": 0.35, "restore_high_length": 1.0},
    }

    # front stages and the inverters after each; the first restores its 30 fF high node through L = 1 um, since
    # a minimum pfet at L = 0.35 um leaks it away within a few microseconds at fs_cold
    stages = [
        {"cap": 30e-15, "switch_high": 0.42, "switch_low": 1.26, "restore_high": 0.42, "restore_low": 0.42,
         "restore_length": 0.35, "restore_high_length": 1.0, "inverter": 2.0},
        {"cap": 0.3e-12, "switch_high": 2.0, "switch_low": 6.0, "restore_high": 0.42, "restore_low": 2.0,
         "restore_length": 0.35, "inverter": 20.0},
        {"cap": 6e-12 * scale, "switch_high": 20.0, "switch_low": 60.0, "restore_high": 1.0, "restore_low": 20.0,
         "restore_length": 0.35, "inverter": 200 * scale},
    ]
    return {"load": load, "output": output, "gate": gate, "final": final, "stages": stages,
            "dtmos": {"p": 20.0, "n": 10.0}}


def fet(name, model, d, g, s, b, w, l):
    w = max(w, MIN_W)
    fingers = max(1, math.ceil(w / FINGER - 1e-9))
    return f"{name} {d} {g} {s} {b} {model} W={w / fingers:.3f} L={l:g} m={fingers}"


class Capacitors:
    """MIM arrays by value; each distinct array is written once."""

    def __init__(self):
        self.texts = {}

    def __call__(self, name, top, bottom, farads):
        count = max(1, math.ceil(farads / (MIM_DENSITY * MIM_UNIT ** 2) - 1e-9))
        side = round(math.sqrt(farads / count / MIM_DENSITY) / 0.005) * 0.005
        rows, columns = flying_shape(count)
        array = mim_name_of(side, rows, columns, False, False)
        self.texts.setdefault(array, mim_spice(side, rows, columns, False, False, array))
        return f"{name} {top} {bottom} {array}"


def half(tag, kick, switch, out, other_x, other_u, size, caps, high_gate=None, low_gate=None):
    """One side of a boost stage: the kick raises x and u, switch opens the output onto x or u."""
    x, u = f"x{tag}", f"u{tag}"
    length = size["restore_length"]
    lines = [caps(f"XC{tag}X", kick, x, size["cap_high"]), caps(f"XC{tag}U", kick, u, size["cap_low"]),
             fet(f"XS{tag}H", PFET, out, switch, x, other_x, size["switch_high"], 0.35),
             fet(f"XS{tag}L", NFET, out, switch, u, u, size["switch_low"], 0.5),
             fet(f"XR{tag}H", PFET, x, high_gate or out, "VIN", x, size["restore_high"],
                 size.get("restore_high_length", length))]
    if low_gate:
        lines.append(fet(f"XR{tag}L", NFET, u, low_gate, "VSS", u, size["restore_low"], 0.5))
    else:
        lines.append(fet(f"XR{tag}L", PFET, u, other_u, "VSS", "VSS", size["restore_low"], length))
    return lines


def boost_spice(index, stage, caps):
    name = f"driver_boost{index}"
    size = {"cap_high": stage["cap"], "cap_low": stage["cap"], **stage}
    lines = [f".subckt {name} A B OA OB VIN VSS"]
    lines += half("A", "A", "B", "OA", "xB", "uB", size, caps)
    lines += half("B", "B", "A", "OB", "xA", "uA", size, caps)
    return "\n".join(lines + [f".ends {name}", ""])


def final_spice(final, caps):
    lines = [".subckt driver_final A B ON OP GHN GLP VIN VSS"]
    lines += half("N", "A", "B", "ON", "xP", "uP", final["n"], caps, high_gate="GHN")
    lines += half("P", "B", "A", "OP", "xN", "uN", final["p"], caps, low_gate="GLP")
    return "\n".join(lines + [".ends driver_final", ""])


def inverters_spice(index, width):
    """Two inverters whose bulks sit on each other's outputs, so an on device gets 0.3 V of forward bias."""
    name = f"driver_inverters{index}"
    lines = [f".subckt {name} A B OA OB VIN VSS",
             fet("XPA", PFET, "OA", "A", "VIN", "OB", width, 0.35),
             fet("XNA", NFET, "OA", "A", "VSS", "OB", width, 0.5),
             fet("XPB", PFET, "OB", "B", "VIN", "OA", width, 0.35),
             fet("XNB", NFET, "OB", "B", "VSS", "OA", width, 0.5),
             f".ends {name}", ""]
    return "\n".join(lines)


def dtmos_spice(dtmos):
    return "\n".join([".subckt driver_dtmos IN OUT VIN VSS",
                      fet("XP", PFET, "OUT", "IN", "VIN", "IN", dtmos["p"], 0.5),
                      fet("XN", NFET, "OUT", "IN", "VSS", "IN", dtmos["n"], 0.5),
                      ".ends driver_dtmos", ""])


def chain_spice(stages):
    """IN high turns ON high, which is always an nfet gate; INB is the complement and drives OP, a pfet gate."""
    lines = [".subckt driver_chain IN INB ON OP GHN GLP VIN VSS",
             "XDA INB a0 VIN VSS driver_dtmos", "XDB IN b0 VIN VSS driver_dtmos"]
    for k in range(len(stages)):
        lines += [f"XB{k} a{k} b{k} oa{k} ob{k} VIN VSS driver_boost{k}",
                  f"XI{k} ob{k} oa{k} a{k + 1} b{k + 1} VIN VSS driver_inverters{k}"]
    last = len(stages)
    lines += [f"XF a{last} b{last} ON OP GHN GLP VIN VSS driver_final", ".ends driver_chain", ""]
    return "\n".join(lines)


def top_spice(output):
    """The nfet gate of one plate and the pfet gate of the other come from one chain; bulks follow the other plate."""
    return "\n".join([
        f".subckt driver {' '.join(PORTS)}",
        "XN CKN CKBP GN GPB GP GNB VIN VSS driver_chain",
        "XP CKBN CKP GNB GP GPB GN VIN VSS driver_chain",
        fet("XMP", PFET, "PLATE", "GP", "VIN", "PLATEB", output["p"], 0.35),
        fet("XMN", NFET, "PLATE", "GN", "VSS", "PLATEB", output["n"], 0.5),
        fet("XMPB", PFET, "PLATEB", "GPB", "VIN", "PLATE", output["p"], 0.35),
        fet("XMNB", NFET, "PLATEB", "GNB", "VSS", "PLATE", output["n"], 0.5),
        ".ends driver", ""])


def netlist(load=None, sizes=None):
    """The subcircuit driver and everything below it, sized for `load` farads per plate or the sizes file's load."""
    if load is None:
        load = plate_load(sizes or sizes_file.load())
    size = sizing(load)
    caps = Capacitors()
    body = [dtmos_spice(size["dtmos"])]
    for k, stage in enumerate(size["stages"]):
        body += [boost_spice(k, stage, caps), inverters_spice(k, stage["inverter"])]
    body += [final_spice(size["final"], caps), chain_spice(size["stages"]), top_spice(size["output"])]
    return "\n".join([*caps.texts.values(), *body])


# benches and the figures each prints
ROOT = Path(__file__).resolve().parents[2]
BENCHES = {
    "edge": (ROOT / "benches" / "driver_edge.sp",
             ["t_rise_us", "t_fall_us", "vgp_min_v", "vgn_max_v", "plate_low_v", "plate_high_v", "edge_ok", "level_ok",
              "t_delay_us", "t_both_low_us"]),
    "bbm": (ROOT / "benches" / "driver_bbm.sp", ["i_cross_ua", "i_load_ua", "cross_pct", "cross_ok"]),
    "power": (ROOT / "benches" / "driver_power.sp", ["p_total_uw", "p_load_uw", "p_overhead_uw"]),
}


def with_params(deck, **values):
    """The deck with some of its own .param defaults replaced; they come after the runner's and would win."""
    lines, left = deck.splitlines(), dict(values)
    for i, line in enumerate(lines):
        if line.startswith(".param"):
            words = line.split()
            for j, word in enumerate(words[1:], 1):
                key = word.split("=", 1)[0]
                if key in left:
                    words[j] = f"{key}={left.pop(key):g}"
            lines[i] = " ".join(words)
    if left:
        raise ValueError(f"the deck sets no {', '.join(left)}")
    return "\n".join(lines) + "\n"


def characterise(load, folder, benches=("edge", "bbm", "power"), corner_names=None, jobs=2):
    """Runs the benches at the corners on two ngspice processes; returns {(bench, corner): figures or error}."""
    table = corners()
    names = corner_names or list(table)
    text = netlist(load)
    tasks = [(bench, name) for bench in benches for name in names]

    def one(task):
        bench, name = task
        path, figures = BENCHES[bench]
        where = Path(folder) / bench / name
        where.mkdir(parents=True, exist_ok=True)
        deck = where / path.name
        deck.write_text(with_params(path.read_text(), cload=load))
        try:
            return task, run(text, deck, table[name], where, figures)
        except RunError as error:
            return task, str(error)

    with ThreadPoolExecutor(jobs) as pool:
        return dict(pool.map(one, tasks))


def main(argv=None):
    parser = argparse.ArgumentParser(description="driver benches at the corners")
    parser.add_argument("--load", type=float, default=None, help="plate load in farads; the sizes file's by default")
    parser.add_argument("--out", default="build/driver")
    parser.add_argument("--corner", action="append")
    parser.add_argument("--bench", action="append")
    parser.add_argument("--netlist", action="store_true", help="print the netlist and stop")
    args = parser.parse_args(argv)
    load = args.load if args.load is not None else plate_load(sizes_file.load())
    if args.netlist:
        sys.stdout.write(netlist(load))
        return 0
    results = characterise(load, Path(args.out) / f"{load * 1e9:g}n", tuple(args.bench or BENCHES), args.corner)
    for (bench, corner), figures in results.items():
        if isinstance(figures, str):
            print(f"{bench:6s} {corner:8s} FAILED {figures}")
        else:
            print(f"{bench:6s} {corner:8s} " + " ".join(f"{k}={v:.4g}" for k, v in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
