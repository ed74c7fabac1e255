"""Boosted plate driver: two boost chains and the output inverters of PLATE and PLATEB.

Each chain turns one complementary pair of non-overlap phases into the boosted gates of one device of each output
inverter, so that the nfet of one plate and the pfet of the other switch on the same edge. A boost stage kicks one
capacitor up and one down from its input and switches its output onto the kicked node, so a gate swings from about
-VIN to about 2 VIN with charge drawn from VIN on that same edge. Between stages, inverters with boosted gates drive
the next stage's capacitors. The last stage restores the capacitor behind each on-level from a gate of the other
chain, which the break-before-make gap has already switched, so the restore cannot eat the next kick when the two
phases of a chain arrive skewed at a cold corner. Each chain also makes the gate clock of the core that is high
while its pfet gate is, from a rail capacitor of its own.
"""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import limits, sim
from .. import sizes as sizes_file
from ..netlist import Subcircuits
from ..primitives.mosfet import check
from ..tech import DEVICES, nm
from . import stage
from .core import STAGES

NFET, PFET = DEVICES["nfet"]["model"], DEVICES["pfet"]["model"]
FINGER = 50.0
MIM_DENSITY = 2e-15          # F/um2
MIM_UNIT = 100.0              # largest unit side, um
COX = 8.5e-15                 # F/um2, 1.8 V oxide
OVERLAP = 0.5e-15             # F/um, both overlaps
REFERENCE_LOAD = 2.7e-9
REFERENCE_GATE = {"boost": 300e-12, "behind": 84e-12}
PFET_BEHIND = 7e-12           # F, core pfet gate on each gate-boost node
PORTS = ["CKP", "CKN", "CKBP", "CKBN", "PLATE", "PLATEB", "CKG", "CKBG", "VIN", "VSS"]

# boost capacitors as multiples of the output gate they drive: the on-level side gets the larger ratio
BOOST = {"n": {"high": 10.0, "low": 3.0}, "p": {"high": 3.5, "low": 7.0}}

# gate clock rail capacitor as a multiple of the load that a gate clock charges
GATE_BOOST = 6.0


def plate_load(sizes):
    """Flying capacitance on one plate phase: every stage of every branch hangs one capacitor on each plate."""
    flying = sizes["core"]["flying"]
    return sizes["core"]["branches"] * STAGES * flying["units"] * flying["unit"] ** 2 * MIM_DENSITY


def gate_load(sizes):
    """Boost capacitance on one gate clock and the core pfet gates behind it, in farads."""
    boost = sizes["core"]["boost"]
    nodes = sizes["core"]["branches"] * STAGES
    return {"boost": nodes * boost["units"] * boost["unit"] ** 2 * MIM_DENSITY, "behind": nodes * PFET_BEHIND}


def gate_capacitance(w, l):
    return w * (l * COX + OVERLAP)


def sizing(load=REFERENCE_LOAD, gate=None):
    """Device widths (um), lengths (um) and boost capacitors (F) for a plate load and a gate clock load in farads."""
    scale = load / REFERENCE_LOAD
    gate_side = gate or REFERENCE_GATE
    charged = gate_side["boost"] * gate_side["behind"] / (gate_side["boost"] + gate_side["behind"])
    output = {"p": 3500 * scale, "n": 1000 * scale}
    gate = {"p": gate_capacitance(output["p"], 0.35), "n": gate_capacitance(output["n"], 0.5)}

    # last stage, one side per output gate; restores of the high nodes are long so that they hold at ff_hot, and
    # the nfet side's low node is restored through a wide pfet, which is slowest at sf_cold
    final = {
        "n": {"cap_high": BOOST["n"]["high"] * gate["n"], "cap_low": BOOST["n"]["low"] * gate["n"],
              "switch_high": 150 * scale, "switch_low": 450 * scale, "restore_high": 44 * scale,
              "restore_low": 400 * scale, "restore_length": 0.35, "restore_high_length": 1.0, "hold": 20.0},
        "p": {"cap_high": BOOST["p"]["high"] * gate["p"], "cap_low": BOOST["p"]["low"] * gate["p"],
              "switch_high": 200 * scale, "switch_low": 600 * scale, "restore_high": 113 * scale,
              "restore_low": 20 * scale, "restore_length": 0.35, "restore_high_length": 1.0},
    }

    # front stages and the inverters after each, sized for the 40 to 160 fF of wiring and well capacitance that
    # extraction adds to each of their nets: every boost capacitor is three to five times the node it switches onto.
    # The restores of the high nodes are long, because a restore still on when a fast pfet corner kicks ahead of
    # the switch bleeds the kick away. The last is twice what the plates alone need, because its inverter also
    # kicks a gate clock rail. The front stages also restore each high node through an nfet gated by the other
    # high node, which is fastest where the pfets are slowest and is off once its own side has been kicked.
    stages = [
        {"cap": 0.8e-12, "switch_high": 8.0, "switch_low": 24.0, "restore_high": 8.0, "restore_low": 8.0,
         "restore_length": 0.35, "restore_high_length": 1.0, "inverter": 10.0, "cross": 8.0},
        {"cap": 1.5e-12, "switch_high": 12.0, "switch_low": 36.0, "restore_high": 6.0, "restore_low": 12.0,
         "restore_length": 0.35, "restore_high_length": 1.0, "inverter": 60.0, "cross": 12.0},
        {"cap": 12e-12 * scale, "switch_high": 40.0, "switch_low": 120.0, "restore_high": 2.0, "restore_low": 200.0,
         "restore_length": 0.35, "inverter": 400 * scale},
    ]
    # gate clocks: a rail capacitor of their own against the series load of boost capacitor and pfet gates; the
    # restore's device on D is the wide one, since D's low level is poorest at sf_cold
    clock = {"cap": GATE_BOOST * charged, "switch": 200.0, "restore_top": 200.0, "restore": 50.0, "finish": 20.0,
             "sense": 4.0, "sense_cap": 20e-12}
    # input inverters with their bulks on their gates; the nfet is as wide as the pfet, so that at fs_cold
    # the switching edge of a boost stage does not trail its kick by long
    dtmos = {"p": 160.0, "n": 160.0}
    return {"load": load, "output": output, "gate": gate, "final": final, "stages": stages, "clock": clock,
            "dtmos": dtmos}


def split(w):
    """Finger width (um, snapped to the grid) and finger count of a device of total width w um."""
    fingers = max(1, math.ceil(w / FINGER - 1e-9))
    return nm(w / fingers) / 1000, fingers


def fet(name, model, d, g, s, b, w, l):
    """A kit device of total width w um in fingers of at most 50 um, each snapped to the grid and checked."""
    width, fingers = split(w)
    check("nfet" if model == NFET else "pfet", width, l, fingers)
    return f"{name} {d} {g} {s} {b} {model} W={width:g} L={l:g} m={fingers}"


class Capacitors:
    """MIM arrays by value, each added once to the netlist's subcircuits."""

    def __init__(self, circuits):
        self.circuits = circuits

    def __call__(self, name, top, bottom, farads):
        count = max(1, math.ceil(farads / (MIM_DENSITY * MIM_UNIT ** 2) - 1e-9))
        side = nm(math.sqrt(farads / count / MIM_DENSITY)) / 1000
        return f"{name} {top} {bottom} {stage.mim(self.circuits, side, count)}"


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


def boost_spice(index, front, caps):
    name = f"driver_boost{index}"
    size = {"cap_high": front["cap"], "cap_low": front["cap"], **front}
    lines = [f".subckt {name} A B OA OB VIN VSS"]
    lines += half("A", "A", "B", "OA", "xB", "uB", size, caps)
    lines += half("B", "B", "A", "OB", "xA", "uA", size, caps)
    if "cross" in front:
        lines += [fet("XKA", NFET, "xA", "xB", "VIN", "VSS", front["cross"], 0.5),
                  fet("XKB", NFET, "xB", "xA", "VIN", "VSS", front["cross"], 0.5)]
    return "\n".join(lines + [f".ends {name}", ""])


def final_spice(final, caps):
    lines = [".subckt driver_final A B ON OP GHN GLP VIN VSS"]
    lines += half("N", "A", "B", "ON", "xP", "uP", final["n"], caps, high_gate="GHN")
    lines += half("P", "B", "A", "OP", "xN", "uN", final["p"], caps, low_gate="GLP")

    # GHN decays in a long stop and leaves xN short of VIN, so a weak restore on A keeps it for the first kick
    lines.append(fet("XQN", PFET, "xN", "A", "VIN", "xN", final["n"]["hold"], 0.5))
    return "\n".join(lines + [".ends driver_final", ""])


def gate_spice(clock, caps):
    """One gate clock G from its own rail, which K kicks from VIN to about 2 VIN.

    S opens the switch one inverter ahead of the kick and shuts it one inverter ahead of the kick down, so G holds
    its high level on its load until the plate E has turned. The switch's n-well follows the higher of rail and G.
    The rail's restore waits for both D, low while K is, and P, the pfet gate of E, which falls as E rises. The
    sense node sits VIN above E, restored while both S and N, the nfet gate of the other plate, are low, and gates
    the nfet that pulls G to VSS once N is high.
    """
    # the pull-down's lower gate follows the plate itself, so G waits for the plate's rise at every corner
    return "\n".join([
        ".subckt driver_gate K S D P N E G VIN VSS",
        caps("XCR", "K", "rail", clock["cap"]),
        fet("XSH", PFET, "G", "S", "rail", "well", clock["switch"], 0.35),
        fet("XWA", PFET, "well", "G", "rail", "well", 1.0, 0.35),
        fet("XWB", PFET, "well", "rail", "G", "well", 1.0, 0.35),
        fet("XRA", PFET, "rail", "D", "restore", "rail", clock["restore_top"], 0.35),
        fet("XRB", PFET, "restore", "P", "VIN", "rail", clock["restore"], 0.35),
        caps("XCE", "E", "sense", clock["sense_cap"]),
        fet("XEA", PFET, "sense", "S", "refill", "sense", clock["sense"], 0.35),
        fet("XEB", PFET, "refill", "N", "VIN", "sense", clock["sense"], 0.35),
        fet("XNA", NFET, "G", "N", "low", "low", clock["finish"], 0.5),
        fet("XNB", NFET, "low", "sense", "VSS", "VSS", clock["finish"], 0.5),
        ".ends driver_gate", ""])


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
    """IN high turns ON high, which is always an nfet gate; INB is the complement and drives OP, a pfet gate.

    K is the last inverter output that kicks OP high, and S and D are the boosted nodes ahead of it, low and high
    while K is high; the gate clock of OP's plate takes all three.
    """
    last = len(stages)
    ports = {f"b{last}": "K", f"oa{last - 1}": "S", f"ob{last - 1}": "D"}

    def nets(*names):
        return " ".join(ports.get(name, name) for name in names)

    lines = [".subckt driver_chain IN INB ON OP GHN GLP K S D VIN VSS",
             "XDA INB a0 VIN VSS driver_dtmos", "XDB IN b0 VIN VSS driver_dtmos"]
    for k in range(last):
        lines += [f"XB{k} {nets(f'a{k}', f'b{k}', f'oa{k}', f'ob{k}')} VIN VSS driver_boost{k}",
                  f"XI{k} {nets(f'ob{k}', f'oa{k}', f'a{k + 1}', f'b{k + 1}')} VIN VSS driver_inverters{k}"]
    lines += [f"XF {nets(f'a{last}', f'b{last}')} ON OP GHN GLP VIN VSS driver_final", ".ends driver_chain", ""]
    return "\n".join(lines)


def top_spice(output):
    """The nfet gate of one plate and the pfet gate of the other come from one chain; bulks follow the other plate.

    Each gate clock is kicked from the chain that turns its plate's pfet off, so it rises a break-before-make gap
    ahead of its plate's fall.
    """
    return "\n".join([
        f".subckt driver {' '.join(PORTS)}",
        "XN CKN CKBP GN GPB GP GNB KB SB DB VIN VSS driver_chain",
        "XP CKBN CKP GNB GP GPB GN K S D VIN VSS driver_chain",
        "XG K S D GP GNB PLATE CKG VIN VSS driver_gate",
        "XGB KB SB DB GPB GN PLATEB CKBG VIN VSS driver_gate",
        fet("XMP", PFET, "PLATE", "GP", "VIN", "PLATEB", output["p"], 0.35),
        fet("XMN", NFET, "PLATE", "GN", "VSS", "PLATEB", output["n"], 0.5),
        fet("XMPB", PFET, "PLATEB", "GPB", "VIN", "PLATE", output["p"], 0.35),
        fet("XMNB", NFET, "PLATEB", "GNB", "VSS", "PLATE", output["n"], 0.5),
        ".ends driver", ""])


def netlist(sizes, load=None):
    """The subcircuit driver and everything below it, sized for the plate load of the sizes or for `load` farads."""
    size = sizing(plate_load(sizes) if load is None else load, gate_load(sizes))
    circuits = Subcircuits()
    caps = Capacitors(circuits)
    circuits.add(dtmos_spice(size["dtmos"]))
    for k, stage_size in enumerate(size["stages"]):
        circuits.add(boost_spice(k, stage_size, caps))
        circuits.add(inverters_spice(k, stage_size["inverter"]))
    circuits.add(final_spice(size["final"], caps))
    circuits.add(gate_spice(size["clock"], caps))
    circuits.add(chain_spice(size["stages"]))
    circuits.add(top_spice(size["output"]))
    return circuits.text()


def replicas(output):
    """Finger widths and counts of the crossover bench's replicas of the output devices, for output widths in um."""
    (wp, mp), (wn, mn) = split(output["p"]), split(output["n"])
    return {"wp": wp, "mp": mp, "wn": wn, "mn": mn}


# benches and the figures each prints
BENCHES = {
    "driver_edge": (sim.ROOT / "benches" / "driver_edge.sp",
                    ["t_rise_us", "t_fall_us", "vgp_min_v", "vgn_max_v", "plate_low_v", "plate_high_v",
                     "plate_low_pct", "plate_high_pct", "t_delay_us", "t_both_low_us"]),
    "driver_bbm": (sim.ROOT / "benches" / "driver_bbm.sp", ["i_cross_ua", "i_load_ua", "cross_pct"]),
    "driver_power": (sim.ROOT / "benches" / "driver_power.sp", ["p_total_uw", "p_load_uw", "p_overhead_uw"]),
    "driver_gate": (sim.ROOT / "benches" / "driver_gate.sp",
                    ["gate_swing_ratio", "gate_lead_us", "gate_lag_us", "t_rise_us", "t_fall_us"]),
    "driver_hold": (sim.ROOT / "benches" / "driver_hold.sp",
                    ["t_first_edge_us", "t_release_us", "p_held_nw", "plate_held_pct", "gp_held_v",
                     "gn_held_v"]),
}


def misses(bench, figures, corner):
    """The rows of signoff/pump.toml on this bench that the figures miss at `corner`; none for a pass or no row."""
    if bench == "driver_power":
        return []
    return limits.misses(limits.bench_rows(bench), figures, corner)


def characterise(sizes, folder, load=None, benches=tuple(BENCHES), corner_names=None, jobs=2, params=None):
    """Runs the benches at the corners on `jobs` ngspice processes; returns {(bench, corner): figures or error}."""
    load = plate_load(sizes) if load is None else load
    gate = gate_load(sizes)
    table = sim.corners()
    names = corner_names or list(table)
    text = netlist(sizes, load)
    tasks = [(bench, name) for bench in benches for name in names]
    settings = {"cload": load, "cgate": gate["boost"], "cbehind": gate["behind"]}
    replica = replicas(sizing(load, gate)["output"])

    def one(task):
        bench, name = task
        deck, figures = BENCHES[bench]
        values = {**settings, **(replica if bench == "driver_bbm" else {}), **(params or {})}
        try:
            return task, sim.run(text, deck, table[name], Path(folder) / bench / name, figures, values)
        except sim.RunError as error:
            return task, str(error)

    with ThreadPoolExecutor(jobs) as pool:
        return dict(pool.map(one, tasks))


def main(argv=None):
    parser = argparse.ArgumentParser(description="driver benches at the corners")
    parser.add_argument("--load", type=float, default=None, help="plate load in farads; the sizes file's by default")
    parser.add_argument("--out", default="build/driver")
    parser.add_argument("--corner", action="append")
    parser.add_argument("--bench", action="append", choices=list(BENCHES))
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="a bench parameter, such as t_hold=1m")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--netlist", action="store_true", help="print the netlist and stop")
    args = parser.parse_args(argv)
    try:
        params = dict(setting.split("=", 1) for setting in args.set)
    except ValueError:
        parser.error("--set takes NAME=VALUE")
    sizes = sizes_file.load()
    load = args.load if args.load is not None else plate_load(sizes)
    if args.netlist:
        sys.stdout.write(netlist(sizes, load))
        return 0
    folder = Path(args.out) / f"{load * 1e9:g}n"
    for name, value in params.items():
        folder /= f"{name}_{value}"
    results = characterise(sizes, folder, load, tuple(args.bench or BENCHES), args.corner, args.jobs, params)
    status = 0
    for (bench, corner), figures in results.items():
        if isinstance(figures, str):
            print(f"{bench:12s} {corner:8s} FAILED {figures}")
            status = 1
            continue
        found = misses(bench, figures, corner)
        print(f"{bench:12s} {corner:8s} " + " ".join(f"{k}={v:.4g}" for k, v in figures.items()) +
              ("".join(f"\n    missed {text}" for text in found)))
    return status


if __name__ == "__main__":
    sys.exit(main())
