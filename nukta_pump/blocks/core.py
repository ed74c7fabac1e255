"""DT-CCCP core: k branches of three stages between VIN and VOUT.

Every branch instantiates the same three stage cells, so a change to one cell reaches all branches. The third
stage has a start-up path, a gate-tied nfet diode from the second stage's output to VOUT, which keeps the strong
output pfets from pinning each high node of the last stage to VOUT at start-up.
"""

from ..netlist import Subcircuits
from ..tech import DEVICES
from . import stage

STAGES = 3
NFET = DEVICES["nfet"]["model"]
PORTS = ["VIN", "VOUT", "CK", "CKB", "CKG", "CKBG"]


def stage_names(stages=STAGES):
    return [f"dtcccp_stage{i + 1}" for i in range(stages)]


def define(circuits, sizes, third_stage_units=None):
    """Adds dtcccp_core after its cells; `third_stage_units` gives the third stage its own flying array."""
    for index, name in enumerate(stage_names()):
        stage.define(circuits, sizes, name, third_stage_units if index == STAGES - 1 else None)

    startup = sizes["core"]["startup"]
    lines = [f".subckt dtcccp_core {' '.join(PORTS)}"]
    for branch in range(sizes["core"]["branches"]):
        nodes = ["VIN"] + [f"n{stage_index + 1}_{branch}" for stage_index in range(STAGES - 1)] + ["VOUT"]
        for index, name in enumerate(stage_names()):
            lines.append(f"X{branch}_{index + 1} {nodes[index]} {nodes[index + 1]} CK CKB CKG CKBG {name}")
        second = nodes[STAGES - 1]
        lines.append(f"XD{branch} {second} {second} VOUT {second} {NFET} "
                     f"W={startup['w']:g} L={startup['l']:g} m={startup['fingers']}")
    return circuits.add("\n".join(lines + [".ends dtcccp_core"]))


def netlist(sizes, third_stage_units=None):
    circuits = Subcircuits()
    define(circuits, sizes, third_stage_units)
    return circuits.text()
