"""Clock path: divide-by-two, the PUMP_OFF gate and the break-before-make generator, all from VINC.

Every logic device has its bulk tied to its own gate, each nfet in its own isolated p-well and each pfet in its own
n-well. The one exception is the inverter that receives PUMP_OFF, whose bulks sit on the rails, because the 0.5 V
from the VSENSE domain would forward-bias a gate-tied p-well.

The gate holds the divider preset (Q high) while PUMP_OFF is high and forces PHI high through the NAND that joins
Q and the inverted PUMP_OFF. When PUMP_OFF falls, PHI falls at once because Q is already high, and that is the
release packet. The preset itself is released only while CLK_EXT is high. A release in the high half of CLK_EXT
lets the divider go at once, and its next rising edge is 10 to 20 us away. A release in the low half keeps the
preset through the coming rising edge, which is then skipped, so the first divider edge after a release is never
less than 10 us away. The hold latch reads a copy of the clock two inverters later than the one the flip-flop
sees, so the preset is still on when the flip-flop's input latch takes a skipped edge.

PHI and its complement drive two break-before-make cells, one for each output inverter of the driver. Each cell
turns its conducting device off, and only the feedback from that control lets the other device turn on.
"""

from ..primitives.mosfet import check
from ..tech import DEVICES

NFET, PFET = DEVICES["nfet"]["model"], DEVICES["pfet"]["model"]

# W and L in um of each device of a cell; the nol cells are those of the non-overlap generator
SIZES = {
    "inverter": {"nfet": (3.0, 0.5), "pfet": (2.0, 0.5)},
    "nand2": {"nfet": (6.0, 0.5), "pfet": (2.0, 0.5)},
    "nand3": {"nfet": (9.0, 0.5), "pfet": (2.0, 0.5)},
    "nol_inverter": {"nfet": (3.0, 0.5), "pfet": (2.0, 0.5)},
    "nol_nand2": {"nfet": (6.0, 0.5), "pfet": (2.0, 0.5)},
    "plain": {"nfet": (1.0, 0.5), "pfet": (1.0, 0.5)},
}

PORTS = ["CLK_EXT", "PUMP_OFF", "CKP", "CKN", "CKBP", "CKBN", "VINC", "VSS"]


def device(name, kind, drain, gate, source, bulk, size):
    w, l = size
    check(kind, w, l, 1)
    model = NFET if kind == "nfet" else PFET
    return f"X{name} {drain} {gate} {source} {bulk} {model} W={w:g} L={l:g}"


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


def plain_inverter_spice(size):
    return "\n".join([".subckt plain_inv A Y VINC VSS",
                      device("N", "nfet", "Y", "A", "VSS", "VSS", size["nfet"]),
                      device("P", "pfet", "Y", "A", "VINC", "VINC", size["pfet"]),
                      ".ends plain_inv", ""])


def cells_spice(sizes=SIZES):
    return "\n".join([inverter_spice("gtb_inv", sizes["inverter"]),
                      nand_spice("gtb_nand2", 2, sizes["nand2"]),
                      nand_spice("gtb_nand3", 3, sizes["nand3"]),
                      inverter_spice("nol_inv", sizes["nol_inverter"]),
                      nand_spice("nol_nand2", 2, sizes["nol_nand2"]),
                      plain_inverter_spice(sizes["plain"])])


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
    """Holds PHI high while PUMP_OFF is high, and holds the divider preset until CLK_EXT is high."""
    return "\n".join([
        ".subckt clock_gate PUMP_OFF CLKB_LATE Q PRE_N PHI PHIB VINC VSS",
        "XOFF PUMP_OFF RUN VINC VSS plain_inv",

        # hold latch, set by PUMP_OFF and cleared by the first clock high after it falls
        "XWAIT HOLD CLKB_LATE WAIT VINC VSS gtb_nand2",
        "XHOLD RUN WAIT HOLD VINC VSS gtb_nand2",
        "XPRE HOLD PRE_N VINC VSS gtb_inv",

        # phase
        "XPHI Q RUN PHI VINC VSS gtb_nand2",
        "XPHIB PHI PHIB VINC VSS gtb_inv",
        ".ends clock_gate", ""])


def nonoverlap_spice():
    """Two break-before-make cells; CK follows PHI and CKB follows PHIB."""
    lines = [".subckt nonoverlap PHI PHIB CKP CKN CKBP CKBN VINC VSS"]
    for plate, high, low in (("CK", "PHI", "PHIB"), ("CKB", "PHIB", "PHI")):
        lines += [f"X{plate}P {high} {plate}NB {plate}P VINC VSS nol_nand2",
                  f"X{plate}M {low} {plate}P {plate}M VINC VSS nol_nand2",
                  f"X{plate}N {plate}M {plate}N VINC VSS nol_inv",
                  f"X{plate}NB {plate}N {plate}NB VINC VSS nol_inv"]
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
        "XGATE PUMP_OFF CLKB_LATE Q PRE_N PHI PHIB VINC VSS clock_gate",
        "XNOL PHI PHIB CKP CKN CKBP CKBN VINC VSS nonoverlap",
        ".ends clockgen", ""])


def netlist(sizes=SIZES):
    """The clockgen subcircuit and every cell it uses, in order of use."""
    return "\n".join([cells_spice(sizes), divider_spice(), gate_spice(), nonoverlap_spice(), clockgen_spice()])
