"""DT-CCCP core: k branches of three stages between VIN and VOUT, and the output capacitor.

Every branch instantiates the same three stage cells, so a change to one cell reaches all branches. The third
stage has a start-up path, a gate-tied nfet diode from the second stage's output to VOUT, which keeps the strong
output pfets from pinning each high node of the last stage to VOUT at start-up.
"""

from ..tech import DEVICES
from .stage import flying_shape, spice as stage_spice
from ..primitives.mim_array import name_of as mim_name_of
from ..primitives.mim_array import spice as mim_spice

STAGES = 3
NFET, PFET = DEVICES["nfet"]["model"], DEVICES["pfet"]["model"]


def stage_names(stages=STAGES):
    return [f"dtcccp_stage{i + 1}" for i in range(stages)]


def core_spice(sizes, third_stage_units=None):
    """The subcircuit dtcccp_core VIN VOUT CK CKB, with the cells it needs before it.

    `third_stage_units` gives the third stage cell its own flying capacitance, as the halved-capacitor fault does.
    """
    texts, seen = [], set()
    for index, name in enumerate(stage_names()):
        units = third_stage_units if index == STAGES - 1 else None
        for text in stage_spice(sizes, name, units):
            header = text.split("\n", 1)[0]
            if header not in seen:
                seen.add(header)
                texts.append(text)

    startup = sizes["core"]["startup"]
    lines = [".subckt dtcccp_core VIN VOUT CK CKB"]
    for branch in range(sizes["core"]["branches"]):
        nodes = ["VIN"] + [f"n{stage + 1}_{branch}" for stage in range(STAGES - 1)] + ["VOUT"]
        for stage, name in enumerate(stage_names()):
            lines.append(f"X{branch}_{stage + 1} {nodes[stage]} {nodes[stage + 1]} CK CKB {name}")
        second = nodes[STAGES - 1]
        lines.append(f"XD{branch} {second} {second} VOUT {second} {NFET} "
                     f"W={startup['w']:g} L={startup['l']:g} m={startup['fingers']}")
    lines += [".ends dtcccp_core", ""]
    return "\n".join(texts + ["\n".join(lines)])


def output_spice(sizes):
    """The subcircuit output_cap VOUT VSS: MIM with an inverted pfet under it, gate to VSS and the rest to VOUT."""
    mim, pfet = sizes["output"]["mim"], sizes["output"]["pfet"]
    rows, columns = flying_shape(mim["units"])
    mim_name = mim_name_of(mim["unit"], rows, columns, False, False)
    lines = [".subckt output_cap VOUT VSS",
             f"XC VOUT VSS {mim_name}",
             f"XM VOUT VSS VOUT VOUT {PFET} W={pfet['w']:g} L={pfet['l']:g} m={pfet['fingers']}",
             ".ends output_cap", ""]
    return "\n".join([mim_spice(mim["unit"], rows, columns, False, False, mim_name), "\n".join(lines)])


def netlist(sizes, third_stage_units=None):
    return core_spice(sizes, third_stage_units) + "\n" + output_spice(sizes)
