# SKY130 layers and rules

KIT = "sky130"
GRID_NM = 5
DBU_UM = 0.001

# GDS layer and datatype of each drawn layer
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
}

# Label and pin datatypes of the routing layers
LABEL_LAYERS = {
    "li1": ((67, 5), (67, 16)),
    "met1": ((68, 5), (68, 16)),
    "met2": ((69, 5), (69, 16)),
    "met3": ((70, 5), (70, 16)),
    "met4": ((71, 5), (71, 16)),
}

# Rules drawn to, in um, named as in the kit's KLayout deck and Magic's tech file
RULES = {
    "capm.1": 1.0,       # capm width
    "capm.2a": 0.84,     # capm spacing
    "capm.2b": 1.2,      # bottom plates of separate capacitors
    "capm.3": 0.14,      # met3 enclosure of capm
    "capm.4": 0.14,      # capm enclosure of via3
    "capm.5": 0.14,      # capm to a via3 off the plate
    "capm.11": 1.34,     # capm to unrelated met3 (Magic's value; the KLayout deck has 0.5)
    "via3.1": 0.2,
    "via3.2": 0.2,
    "via3.4": 0.06,      # met3 enclosure of via3
    "via3.5": 0.09,      # met3 enclosure of via3, two adjacent edges
    "m4.1": 0.3,
    "m4.2": 0.3,
    "m4.3": 0.065,       # met4 enclosure of via3
    "m3.1": 0.3,
    "m3.2": 0.3,
    "m3.4": 0.065,       # met3 enclosure of via2
    "via2.1a": 0.2,
    "via2.2": 0.2,
    "via2.4": 0.04,      # met2 enclosure of via2
    "via2.5": 0.085,     # met3 enclosure of via2, two adjacent edges
    "m2.1": 0.14,
    "m2.2": 0.14,
    "m2.4": 0.055,       # met2 enclosure of via1
    "m2.5": 0.085,       # met2 enclosure of via1, two adjacent edges
    "via.1a": 0.15,
    "via.2": 0.17,
    "via.4a": 0.055,     # met1 enclosure of via1
    "via.5a": 0.085,     # met1 enclosure of via1, two adjacent edges
    "m1.1": 0.14,
    "m1.2": 0.14,
    "m1.4": 0.03,        # met1 enclosure of mcon
    "m1.5": 0.06,        # met1 enclosure of mcon, two adjacent edges
    "ct.1": 0.17,        # mcon size
    "ct.2": 0.19,        # mcon spacing
    "li.1": 0.17,
    "li.3": 0.17,
    "li.5": 0.08,        # li1 enclosure of licon, two adjacent edges
    "licon.1": 0.17,     # licon size
    "licon.2": 0.17,     # licon spacing
    "licon.4": 0.09,     # licon on diff to npc
    "licon.5a": 0.04,    # diff enclosure of licon
    "licon.5c": 0.06,    # diff enclosure of licon, one of two adjacent edges
    "licon.7": 0.12,     # tap enclosure of licon
    "licon.8": 0.05,     # poly enclosure of licon
    "licon.8a": 0.08,    # poly enclosure of licon, one of two adjacent edges
    "licon.11": 0.055,   # licon on diff to gate
    "licon.14": 0.19,    # licon on poly to diff
    "licon.15": 0.1,     # npc enclosure of licon on poly
    "li.6": 0.0561,      # li1 area, um2
    "m1.6": 0.083,       # met1 area, um2
    "poly.1a": 0.15,
    "poly.2": 0.21,
    "poly.4": 0.075,     # poly on field to diff
    "poly.7": 0.25,      # diff beyond the gate
    "poly.8": 0.13,      # poly beyond the diff
    "npc.1": 0.27,
    "npc.2": 0.27,
    "difftap.1": 0.15,   # tap width
    "difftap.3": 0.27,   # diff and tap spacing
    "difftap.8": 0.18,   # nwell enclosure of pdiff
    "difftap.9": 0.34,   # ndiff to nwell
    "difftap.10": 0.18,  # nwell enclosure of ntap
    "difftap.11": 0.13,  # ptap to nwell
    "nsd.5a": 0.125,     # nsdm enclosure of diff
    "nsd.5b": 0.125,     # nsdm enclosure of tap
    "psd.5a": 0.125,     # psdm enclosure of diff
    "psd.5b": 0.125,     # psdm enclosure of tap
    "nwell.1": 0.84,
    "nwell.2a": 1.27,
}

# Kit devices that a cell may hold, with their terminals and least sizes in um
DEVICES = {
    "sky130_fd_pr__nfet_01v8": {"terminals": ("d", "g", "s", "b"), "min": {"w": 0.42, "l": 0.15}},
    "sky130_fd_pr__pfet_01v8": {"terminals": ("d", "g", "s", "b"), "min": {"w": 0.42, "l": 0.15}},
    "sky130_fd_pr__cap_mim_m3_1": {"terminals": ("c0", "c1"), "min": {"w": 1.0, "l": 1.0}},
}

# MIM density in fF/um2 and the kit's drawn-size offset in um, typical corner
MIM_FF_PER_UM2 = 2.0
MIM_DW_UM = 0.15


def nm(value_um):
    """Return a length in um as whole nm, refusing one off the 5 nm grid."""
    scaled = round(value_um * 1000)
    if abs(scaled - value_um * 1000) > 1e-6 or scaled % GRID_NM:
        raise ValueError(f"{value_um} um is off the {GRID_NM} nm grid")
    return scaled


def snap(value_um):
    """Round a derived length in um down to the 5 nm grid, in nm."""
    return int(value_um * 1000 + 1e-6) // GRID_NM * GRID_NM


def mim_capacitance_ff(w_um, l_um):
    return MIM_FF_PER_UM2 * (w_um + MIM_DW_UM) * (l_um + MIM_DW_UM)


def format_um(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return text or "0"
