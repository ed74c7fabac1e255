"""Output capacitor: a MIM array over a pfet_01v8_lvt in inversion, its gate on VSS and the rest on VOUT."""

from ..netlist import Subcircuits
from ..tech import DEVICES
from . import stage

PFET = DEVICES["pfet"]["model"]


def define(circuits, sizes):
    """Adds output_cap VOUT VSS after its MIM array; returns its name."""
    mim, pfet = sizes["output"]["mim"], sizes["output"]["pfet"]
    array = stage.mim(circuits, mim["unit"], mim["units"])
    return circuits.add("\n".join([
        ".subckt output_cap VOUT VSS",
        f"XC VOUT VSS {array}",
        f"XM VOUT VSS VOUT VOUT {PFET} W={pfet['w']:g} L={pfet['l']:g} m={pfet['fingers']}",
        ".ends output_cap"]))


def netlist(sizes):
    circuits = Subcircuits()
    define(circuits, sizes)
    return circuits.text()
