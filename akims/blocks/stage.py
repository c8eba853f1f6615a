# The 2-C stage

from akims.blocks import stage_layout
from akims.blocks.ota import ota_fc
from akims.circuit import Cell
from akims.primitives.cap_array import cap_array
from akims.primitives.gates import inv, nand2, nor2
from akims.primitives.mos_cells import switch

PORTS = ["INP", "INN", "OUTP", "OUTN", "UP", "DN", "PS", "PSD", "PRD",
         "VREFP", "VREFN", "VCM", "VCMI", "IBIAS", "VDD", "VSS"]

# Switch cells by role: nfet width, pfet width (0 for an nfet alone), fingers of each, in um
SWITCHES = {
    "sw_top": (1.0, 0.0, 1, 1),
    "sw_in": (12.0, 17.0, 3, 17),
    "sw_refp": (1.0, 2.0, 1, 1),
    "sw_refn": (1.0, 0.0, 1, 1),
    "sw_refm": (2.0, 40.0, 1, 40),
    "sw_fb": (24.0, 34.0, 6, 34),
    "sw_reset": (4.0, 1.0, 1, 1),
}

# Gate cells: nfet and pfet width in um
GATES = {
    "inv_code": (inv, 0.5, 1.0),
    "nor2_code": (nor2, 0.5, 2.0),
    "nand2_code": (nand2, 1.0, 1.0),
    "inv_select": (inv, 1.0, 2.0),
    "inv_clock": (inv, 1.0, 2.0),
    "inv_feedback": (inv, 4.0, 8.0),
}

# Switch instances: role, side A, side B, enable; the pfet takes the enable's complement, named with a B
SWITCH_INSTANCES = [
    ("STOPP", "sw_top", "TOPP", "VCMI", "PS"),
    ("STOPN", "sw_top", "TOPN", "VCMI", "PS"),
    ("SINP", "sw_in", "B1P", "INP", "PSD"),
    ("SINN", "sw_in", "B1N", "INN", "PSD"),
    ("SREFPP", "sw_refp", "B2P", "VREFP", "SPOS"),
    ("SREFNP", "sw_refn", "B2P", "VREFN", "SNEG"),
    ("SCMP", "sw_refm", "B2P", "VCM", "SZERO"),
    ("SREFNN", "sw_refn", "B2N", "VREFN", "SPOS"),
    ("SREFPN", "sw_refp", "B2N", "VREFP", "SNEG"),
    ("SCMN", "sw_refm", "B2N", "VCM", "SZERO"),
    ("SFB1P", "sw_fb", "B1P", "OUTP", "PRD"),
    ("SFB2P", "sw_fb", "B2P", "OUTP", "PRD"),
    ("SFB1N", "sw_fb", "B1N", "OUTN", "PRD"),
    ("SFB2N", "sw_fb", "B2N", "OUTN", "PRD"),
    ("SRESET", "sw_reset", "OUTP", "OUTN", "PSD"),
]

# Gate instances: gate cell, inputs, output
# D = +1 needs UP alone and D = -1 needs DN alone; UP and DN both high falls to D = 0, so no two
# references are ever joined.
GATE_INSTANCES = [
    ("IUP", "inv_code", ("UP",), "UPB"),
    ("IDN", "inv_code", ("DN",), "DNB"),
    ("NPOS", "nor2_code", ("UPB", "DN"), "DPOS"),
    ("NNEG", "nor2_code", ("DNB", "UP"), "DNEG"),
    ("NZERO", "nor2_code", ("DPOS", "DNEG"), "DZERO"),
    ("APOS", "nand2_code", ("DPOS", "PSD"), "SPOSB"),
    ("ANEG", "nand2_code", ("DNEG", "PSD"), "SNEGB"),
    ("AZERO", "nand2_code", ("DZERO", "PSD"), "SZEROB"),
    ("IPOS", "inv_select", ("SPOSB",), "SPOS"),
    ("INEG", "inv_select", ("SNEGB",), "SNEG"),
    ("IZERO", "inv_select", ("SZEROB",), "SZERO"),
    ("IPSD", "inv_clock", ("PSD",), "PSDB"),
    ("IPRD", "inv_feedback", ("PRD",), "PRDB"),
]


def subcell(name):
    """Return one switch or gate cell of the stage at its size."""
    if name in SWITCHES:
        n_width, p_width, n_fingers, p_fingers = SWITCHES[name]
        return switch(name, n_width=n_width, p_width=p_width, n_fingers=n_fingers, p_fingers=p_fingers)
    maker, n_width, p_width = GATES[name]
    return maker(name, n_width=n_width, p_width=p_width)


def parts():
    """Return every instance of the stage as (name, cell, nets), in netlist order."""
    found = [("CAP", cap_array(), {"TOPP": "TOPP", "TOPN": "TOPN", "C1P": "B1P", "C2P": "B2P",
                                   "C1N": "B1N", "C2N": "B2N", "VSS": "VSS"})]

    # Close the loop through the inverting input of each half, so OUTP faces TOPP on INN
    # The CMFB refreshes while the stage samples and shares while it redistributes, because
    # the opposite order lets the refresh edge's coupling onto CMC set the output common mode.
    found.append(("OTA", ota_fc(), {"INP": "TOPN", "INN": "TOPP", "OUTP": "OUTP", "OUTN": "OUTN",
                                    "CMC": "CMC", "VCM": "VCM", "IBIAS": "IBIAS", "P1": "PSD", "P2": "PRD",
                                    "VDD": "VDD", "VSS": "VSS"}))

    # Add the switches
    switches = {name: subcell(name) for name in SWITCHES}
    for instance, role, a, b, enable in SWITCH_INSTANCES:
        switch_cell = switches[role]
        nets = {"A": a, "B": b, "EN": enable, "VSS": "VSS"}
        if "ENB" in switch_cell.ports:
            nets.update({"ENB": f"{enable}B", "VDD": "VDD"})
        found.append((instance, switch_cell, nets))

    # Add the code gates and the phase inverters
    gates = {name: subcell(name) for name in GATES}
    for instance, role, inputs, output in GATE_INSTANCES:
        gate = gates[role]
        nets = dict(zip(("A", "B"), inputs))
        nets.update({"Y": output, "VDD": "VDD", "VSS": "VSS"})
        found.append((instance, gate, nets))
    return found


def dac_stage(name="dac_stage"):
    """Build the differential 2-C stage: capacitor array, OTA, switches and code gates, drawn."""
    cell = Cell(name, PORTS, role="stage")
    found = parts()
    places = stage_layout.place(found)
    for instance, part, nets in found:
        origin, mirror = places[instance]
        cell.add_instance(instance, part, nets, origin=origin, mirror=mirror)
    stage_layout.route(cell, places)
    return cell
