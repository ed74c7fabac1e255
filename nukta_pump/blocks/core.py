"""DT-CCCP core: k branches of three stages between VIN and VOUT, and the output capacitor.

Every branch instantiates the same three stage cells, so a change to one cell reaches all branches. The third
stage has a start-up path, a gate-tied nfet diode from the second stage's output to VOUT, which keeps the strong
output pfets from pinning each high node of the last stage to VOUT at start-up.
"""

from ..netlist import Subcircuits
from ..tech import DEVICES
from . import stage

STAGES = 3
NFET, PFET = DEVICES["nfet"]["model"], DEVICES["pfet"]["model"]


def stage_names(stages=STAGES):
    return [f"dtcccp_stage{i + 1}" for i in range(stages)]


def define_core(circuits, sizes, third_stage_units=None):
    """Adds dtcccp_core VIN VOUT CK CKB after its cells; `third_stage_units` gives the third stage its own array."""
    for index, name in enumerate(stage_names()):
        stage.define(circuits, sizes, name, third_stage_units if index == STAGES - 1 else None)

    startup = sizes["core"]["startup"]
    lines = [".subckt dtcccp_core VIN VOUT CK CKB"]
    for branch in range(sizes["core"]["branches"]):
        nodes = ["VIN"] + [f"n{stage_index + 1}_{branch}" for stage_index in range(STAGES - 1)] + ["VOUT"]
        for index, name in enumerate(stage_names()):
            lines.append(f"X{branch}_{index + 1} {nodes[index]} {nodes[index + 1]} CK CKB {name}")
        second = nodes[STAGES - 1]
        lines.append(f"XD{branch} {second} {second} VOUT {second} {NFET} "
                     f"W={startup['w']:g} L={startup['l']:g} m={startup['fingers']}")
    return circuits.add("\n".join(lines + [".ends dtcccp_core"]))


def define_output(circuits, sizes):
    """Adds output_cap VOUT VSS: MIM with an inverted pfet under it, gate to VSS and the rest to VOUT."""
    mim, pfet = sizes["output"]["mim"], sizes["output"]["pfet"]
    array = stage.mim(circuits, mim["unit"], mim["units"])
    return circuits.add("\n".join([
        ".subckt output_cap VOUT VSS",
        f"XC VOUT VSS {array}",
        f"XM VOUT VSS VOUT VOUT {PFET} W={pfet['w']:g} L={pfet['l']:g} m={pfet['fingers']}",
        ".ends output_cap"]))


def netlist(sizes, third_stage_units=None):
    """dtcccp_core and output_cap, with every cell they use once."""
    circuits = Subcircuits()
    define_core(circuits, sizes, third_stage_units)
    define_output(circuits, sizes)
    return circuits.text()
