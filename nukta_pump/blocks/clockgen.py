"""Clock path of the pump: divide-by-two, the PUMP_OFF gate and the break-before-make generator, all on VINC.

Every logic device has its bulk tied to its own gate, each nfet in its own isolated p-well and each pfet in its own
n-well. The two devices driven by PUMP_OFF are the one exception. Their bulks sit on the rails, because the 0.5 V
from the VSENSE domain would forward-bias a gate-tied p-well.

The cell sizes come from the clockgen tables of sizes/pump.toml. The pfets use 2 um fingers, where the model gives
them the most current at sf_cold per nA of leakage at ff_hot. The plain pfet of the PUMP_OFF input has no forward
bias and carries 0.16 nA a finger at sf_cold, so it has forty fingers.
"""

from .. import limits
from ..netlist import Subcircuits
from ..primitives.mosfet import check
from ..tech import DEVICES

NFET, PFET = DEVICES["nfet"]["model"], DEVICES["pfet"]["model"]

# subcircuit and input count of each sized cell
CELLS = {
    "inverter": ("gtb_inv", 1),
    "nand2": ("gtb_nand2", 2),
    "nand3": ("gtb_nand3", 3),
    "phase_nand2": ("gtb_phase_nand2", 2),
    "phase_inverter": ("gtb_phase_inv", 1),
    "pfet_nand2": ("gtb_pfet_nand2", 2),
    "nfet_nand2": ("gtb_nfet_nand2", 2),
    "nfet_inverter": ("gtb_nfet_inv", 1),
    "feedback_inverter": ("gtb_feedback_inv", 1),
}

PORTS = ["CLK_EXT", "PUMP_OFF", "CKP", "CKN", "CKBP", "CKBN", "VINC", "VSS"]


def device(name, kind, drain, gate, source, bulk, size):
    w, l, fingers = size["w"], size["l"], size["fingers"]
    check(kind, w, l, fingers)
    model = NFET if kind == "nfet" else PFET
    return f"X{name} {drain} {gate} {source} {bulk} {model} W={w:g} L={l:g} m={fingers}"


def inverter_spice(name, size):
    return "\n".join([f".subckt {name} A Y VINC VSS",
                      device("N", "nfet", "Y", "A", "VSS", "A", size["nfet"]),
                      device("P", "pfet", "Y", "A", "VINC", "A", size["pfet"]),
                      f".ends {name}", ""])


def nand_spice(name, inputs, size):
    """NAND of `inputs` inputs; the first input's nfet sits at the output end of the stack."""
    pins = "ABC"[:inputs]
    lines = [f".subckt {name} {' '.join(pins)} Y VINC VSS"]
    stack = ["Y"] + [f"s{i}" for i in range(1, inputs)] + ["VSS"]
    for i, pin in enumerate(pins):
        lines.append(device(f"N{pin}", "nfet", stack[i], pin, stack[i + 1], pin, size["nfet"]))
    for pin in pins:
        lines.append(device(f"P{pin}", "pfet", "Y", pin, "VINC", pin, size["pfet"]))
    lines += [f".ends {name}", ""]
    return "\n".join(lines)


def stop_nand_spice(plain, other):
    """NAND of PUMP_OFF (A, rail bulks, at the ground end of the stack) and a logic signal (B, gate-tied bulks)."""
    return "\n".join([".subckt stop_nand2 A B Y VINC VSS",
                      device("NA", "nfet", "s1", "A", "VSS", "VSS", plain["nfet"]),
                      device("NB", "nfet", "Y", "B", "s1", "B", other["nfet"]),
                      device("PA", "pfet", "Y", "A", "VINC", "VINC", plain["pfet"]),
                      device("PB", "pfet", "Y", "B", "VINC", "B", other["pfet"]),
                      ".ends stop_nand2", ""])


def define_cells(circuits, sizes):
    circuits.add(stop_nand_spice(sizes["plain"], sizes["nand2"]))
    for cell, (name, inputs) in CELLS.items():
        if inputs == 1:
            circuits.add(inverter_spice(name, sizes[cell]))
        else:
            circuits.add(nand_spice(name, inputs, sizes[cell]))


def divider_spice():
    """Edge-triggered toggle flip-flop with an active-low preset, D taken from QB."""
    return "\n".join([
        ".subckt clock_divider CLK PRE_N Q VINC VSS",

        # input latches
        "X1 PRE_N n4 n2 n1 VINC VSS gtb_nand3",
        "X2 n1 CLK n2 VINC VSS gtb_nand2",
        "X3 n2 CLK n4 n3 VINC VSS gtb_nand3",
        "X4 n3 QB n4 VINC VSS gtb_nand2",

        # output latch
        "X5 PRE_N n2 QB Q VINC VSS gtb_nand3",
        "X6 Q n3 QB VINC VSS gtb_nand2",
        ".ends clock_divider", ""])


def gate_spice():
    """PHI from the divider's Q, held high while PUMP_OFF is high, and the divider's preset.

    PHI is the NAND of Q and RUN, and RUN the NAND of PUMP_OFF and STOPPABLE. STOPPABLE is high while PHI is high,
    and while PHI is low once plate CK's feedback (CKNB) has fallen, so PUMP_OFF stops the phases at once unless
    the CK cell is still in a transition, and then as soon as it has finished it. Forcing PHI high in the middle
    of that transition would let CKP fall on a stale CKNB while CKN is still high. The hold latch then presets the
    divider (Q high) behind PHI, which RUN already holds high.

    When PUMP_OFF falls, RUN rises and PHI falls at once, since Q is already high, and that edge is the release
    packet. The hold latch keeps the preset until CLK_EXT is high. A release in the high half of CLK_EXT frees the
    divider at once, and its next rising edge is 10 to 20 us away. A release in the low half keeps the preset
    through the coming rising edge, so that edge is skipped and the next one is 20 to 30 us away. The latch reads
    CLKB_LATE, one inverter behind the flip-flop's clock, and the preset ends three gates later still, so it holds
    while the input latch takes a skipped edge.
    """
    return "\n".join([
        ".subckt clock_gate PUMP_OFF CLKB_LATE Q CKNB PRE_N PHI PHIB VINC VSS",
        "XSTOPPABLE PHIB CKNB STOPPABLE VINC VSS gtb_nand2",
        "XSTOP PUMP_OFF STOPPABLE RUN VINC VSS stop_nand2",

        # hold latch, set by RUN and cleared by the first clock high after RUN rises
        "XWAIT HOLD CLKB_LATE WAIT VINC VSS gtb_nand2",
        "XHOLD RUN WAIT HOLD VINC VSS gtb_nand2",
        "XPRE HOLD PRE_N VINC VSS gtb_inv",

        # phase
        "XPHI Q RUN PHI VINC VSS gtb_phase_nand2",
        "XPHIB PHI PHIB VINC VSS gtb_phase_inv",
        ".ends clock_gate", ""])


def nonoverlap_spice():
    """Two break-before-make cells, CK following PHI and CKB following PHIB.

    In each cell the phase turns the conducting device off, and the other device turns on only after the
    feedback from the first device's control has crossed, through the second NAND or through the feedback
    inverter.
    """
    lines = [".subckt nonoverlap PHI PHIB CKP CKN CKBP CKBN CKNB VINC VSS"]
    for plate, high, low in (("CK", "PHI", "PHIB"), ("CKB", "PHIB", "PHI")):
        lines += [f"X{plate}P {plate}NB {high} {plate}P VINC VSS gtb_pfet_nand2",
                  f"X{plate}M {plate}P {low} {plate}M VINC VSS gtb_nfet_nand2",
                  f"X{plate}N {plate}M {plate}N VINC VSS gtb_nfet_inv",
                  f"X{plate}NB {plate}N {plate}NB VINC VSS gtb_feedback_inv"]
    lines += [".ends nonoverlap", ""]
    return "\n".join(lines)


def clockgen_spice():
    return "\n".join([
        f".subckt clockgen {' '.join(PORTS)}",

        # clock input and its two later copies
        "XCLKB CLK_EXT CLKB VINC VSS gtb_inv",
        "XCLK CLKB CLK VINC VSS gtb_inv",
        "XLATE CLK CLKB_LATE VINC VSS gtb_inv",

        "XDIV CLK PRE_N Q VINC VSS clock_divider",
        "XGATE PUMP_OFF CLKB_LATE Q CKNB PRE_N PHI PHIB VINC VSS clock_gate",
        "XNOL PHI PHIB CKP CKN CKBP CKBN CKNB VINC VSS nonoverlap",
        ".ends clockgen", ""])


def netlist(sizes):
    """The clockgen subcircuit and every cell it uses, with the cell sizes of sizes["clockgen"]."""
    circuits = Subcircuits()
    define_cells(circuits, sizes["clockgen"])
    for text in (divider_spice(), gate_spice(), nonoverlap_spice(), clockgen_spice()):
        circuits.add(text)
    return circuits.text()


# figures of benches/clockgen_toggle.sp and benches/clockgen_gate.sp
FIGURES = {
    "clockgen_toggle": ["period_us", "period_min_us", "period_max_us", "swing_low_pct", "swing_high_pct", "clk_edges",
                        "ckn_edges", "missed_edges", "gap_ck_rise_us", "gap_ck_fall_us", "gap_ckb_rise_us",
                        "gap_ckb_fall_us", "float_us", "both_low_us", "both_high_us", "p_nw"],
    "clockgen_gate": ["stop_us", "held_wrong", "restart_us", "switched_us", "release_edges_min", "release_edges_max",
                      "next_us", "gap_min_us"],
}


def misses(bench, figures, corner):
    """The rows of signoff/pump.toml on the bench that the figures miss at `corner`, as text; none for a pass."""
    return limits.misses(limits.bench_rows(bench), figures, corner)
