"""Layers and rule values of sky130A that the generators use, in nm."""

LAYERS = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "nwell_label": (64, 5),
    "pwell_label": (64, 59),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "li_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
    "met4_pin": (71, 16),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "lvtn": (125, 44),
}

GRID = 5

RULES = {
    "dnwell.2": 3000,     # dnwell width
    "dnwell.3": 6300,     # dnwell spacing
    "nwell.1": 840,       # nwell width
    "nwell.2a": 1270,     # nwell spacing
    "nwell.5a": 400,      # nwell overlap of dnwell edge, outside
    "nwell.6": 1030,      # dnwell enclosure of an nwell hole
    "difftap.1": 150,     # diff and tap width
    "difftap.2": 420,     # transistor width
    "difftap.3": 270,     # diff and tap spacing
    "difftap.8": 180,     # nwell enclosure of pdiff
    "difftap.9": 340,     # ndiff spacing to nwell
    "difftap.10": 180,    # nwell enclosure of ntap
    "difftap.11": 130,    # ptap spacing to nwell
    "poly.1a": 150,       # poly width
    "poly.1b": 350,       # pfet_01v8_lvt gate length
    "poly.2": 210,        # poly spacing
    "poly.4": 75,         # poly spacing to diff
    "poly.5": 55,         # poly spacing to tap
    "poly.7": 250,        # diff extension past the gate
    "poly.8": 130,        # poly extension past the gate
    "licon.1": 170,       # licon size
    "licon.2": 170,       # licon spacing
    "licon.5a": 40,       # diff enclosure of licon
    "licon.5c": 60,       # diff enclosure of licon, one direction
    "licon.7": 120,       # tap enclosure of licon, one direction
    "licon.8": 50,        # poly enclosure of licon
    "licon.8a": 80,       # poly enclosure of licon, one direction
    "licon.11": 55,       # diff licon spacing to gate
    "licon.14": 190,      # poly licon spacing to diff
    "licon.15": 100,      # npc enclosure of poly licon
    "licon.4": 90,        # npc spacing to diff licon
    "li.1": 170,          # li width
    "li.3": 170,          # li spacing
    "li.5": 80,           # li enclosure of licon, one direction
    "li.6": 56100,        # li area, nm2 / 1000
    "mcon.1": 170,        # mcon size
    "mcon.2": 190,        # mcon spacing
    "met1.1": 140,        # met1 width
    "met1.2": 140,        # met1 spacing
    "met1.4": 30,         # met1 enclosure of mcon
    "met1.5": 60,         # met1 enclosure of mcon, one direction
    "met1.6": 83000,      # met1 area, nm2 / 1000
    "via.1a": 150,        # via size
    "via.2": 170,         # via spacing
    "via.4a": 55,         # met1 enclosure of via
    "via.5a": 85,         # met1 enclosure of via, one direction
    "met2.1": 140,        # met2 width
    "met2.2": 140,        # met2 spacing
    "met2.4": 55,         # met2 enclosure of via
    "met2.5": 85,         # met2 enclosure of via, one direction
    "via2.1a": 200,       # via2 size
    "via2.2": 200,        # via2 spacing
    "via2.4": 40,         # met2 enclosure of via2
    "via2.4a": 85,        # met2 enclosure of via2, one direction
    "met3.1": 300,        # met3 width
    "met3.2": 300,        # met3 spacing
    "met3.4": 65,         # met3 enclosure of via2
    "via3.1": 200,        # via3 size
    "via3.2": 200,        # via3 spacing
    "via3.4": 60,         # met3 enclosure of via3
    "via3.5": 90,         # met3 enclosure of via3, one direction
    "met4.1": 300,        # met4 width
    "met4.2": 300,        # met4 spacing
    "met4.3": 65,         # met4 enclosure of via3
    "nsdm.1": 380,        # nsdm and psdm spacing
    "nsdm.2": 380,        # nsdm and psdm width
    "nsd.7": 125,         # implant enclosure of diff and tap
    "lvtn.1a": 380,       # lvtn width
    "lvtn.4b": 180,       # lvtn enclosure of the gate
    "capm.1": 1000,       # capm width
    "capm.2a": 840,       # capm spacing
    "capm.3": 140,        # met3 enclosure of capm
    "capm.4": 140,        # capm enclosure of via3
    "LU.2": 15000,        # ndiff distance to a ptap
    "LU.3": 15000,        # pdiff distance to an ntap
}

# model bins of the kit's 1.8 V low-threshold devices
DEVICES = {
    "nfet": {"model": "sky130_fd_pr__nfet_01v8_lvt", "min_w": 420, "max_w": 100000, "min_l": 150},
    "pfet": {"model": "sky130_fd_pr__pfet_01v8_lvt", "min_w": 420, "max_w": 100000, "min_l": 350},
}


# licon and mcon stacked on one pitch, which meets both spacings
STACK_PITCH = RULES["mcon.1"] + RULES["mcon.2"]


def snap(value):
    """Round a length in nm to the manufacturing grid."""
    return int(round(value / GRID)) * GRID


def nm(microns):
    return snap(microns * 1000)
