"""The cells that the primitive library signs off, at the sizes the pump uses and at one small size."""

from .primitives import bd_pair, dnw_wrap, guard_ring, mosfet
from .primitives import df_pair as df_pair_cells
from .primitives import mim_array as mim_array_cells
from .primitives.base import new_layout
from .primitives.guard_ring import label_ports


def ringed(kind, w, l, fingers, layout):
    tap = "ptap" if kind == "nfet" else "ntap"
    component = guard_ring(mosfet(kind, w, l, fingers, layout=layout), tap, "B")
    label_ports(component, ["D", "G", "S", "B"])
    return component


def in_deep_well(w, l, fingers, layout):
    inner = guard_ring(mosfet("nfet", w, l, fingers, layout=layout), "ptap", "B")
    component = dnw_wrap([inner], "DNW")
    label_ports(component, ["D", "G", "S", "B", "DNW"])
    return component


# cell name: generator of a new layout
CELLS = {
    "nfet_w1_l0p5_f2_ptap": lambda layout: ringed("nfet", 1, 0.5, 2, layout),
    "pfet_w1_l0p35_f2_ntap": lambda layout: ringed("pfet", 1, 0.35, 2, layout),
    "nfet_w1_l0p5_f2_ptap_dnw": lambda layout: in_deep_well(1, 0.5, 2, layout),
    "bdnfet_w50_l0p5_f20": lambda layout: bd_pair("nfet", 50, 0.5, 20, layout=layout),
    "bdnfet_w1_l0p5_f2": lambda layout: bd_pair("nfet", 1, 0.5, 2, layout=layout),
    "bdnfet_w1_l0p5_f1": lambda layout: bd_pair("nfet", 1, 0.5, 1, layout=layout),
    "bdpfet_w50_l0p35_f20": lambda layout: bd_pair("pfet", 50, 0.35, 20, layout=layout),
    "bdpfet_w1_l0p35_f2": lambda layout: bd_pair("pfet", 1, 0.35, 2, layout=layout),
    "bdpfet_w1_l0p35_f1": lambda layout: bd_pair("pfet", 1, 0.35, 1, layout=layout),
}
CELLS.update(mim_array_cells.CELLS)
CELLS.update(df_pair_cells.CELLS)


def build(name):
    """A new layout holding the named cell, and the component."""
    layout = new_layout()
    component = CELLS[name](layout)
    if component.name != name:
        raise ValueError(f"the generator of {name} drew {component.name}")
    return layout, component
