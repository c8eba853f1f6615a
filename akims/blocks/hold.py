# The Nicollini hold stage

from akims.blocks import hold_layout
from akims.blocks.ota import ota_hold
from akims.blocks.stage import subcell
from akims.circuit import Cell
from akims.primitives.cap_array import cap_array_hold

PORTS = ["INP", "INN", "OUTP", "OUTN", "PS", "PSD", "PT", "PTD", "VCMI", "VCM", "IBIAS", "VDD", "VSS"]

# Array nets: CA stays between the summing node and its own output, CB's bottom plate sits on the
# opposite output, and every top plate faces the summing node
ARRAY_NETS = {
    "CSP_TOP": "CSPT", "CSP_BOTTOM": "CSPB", "CSN_TOP": "CSNT", "CSN_BOTTOM": "CSNB",
    "CAP_TOP": "SUMP", "CAP_BOTTOM": "OUTP", "CAN_TOP": "SUMN", "CAN_BOTTOM": "OUTN",
    "CBP_TOP": "CBPT", "CBP_BOTTOM": "OUTN", "CBN_TOP": "CBNT", "CBN_BOTTOM": "OUTP",
    "VSS": "VSS",
}

# Switch instances: stage switch cell, side A, side B, enable; the pfet takes the enable's complement
# The top plates leave the summing node on the early transfer phase and CS's bottom plate leaves the
# output on the delayed one, so the bottom plate's channel charge never lands on CA, which alone
# holds the output while the hold samples.
SWITCH_INSTANCES = [
    ("SINP", "sw_in", "CSPB", "INP", "PSD"),
    ("SINN", "sw_in", "CSNB", "INN", "PSD"),
    ("STOPP", "sw_top", "CSPT", "VCMI", "PS"),
    ("STOPN", "sw_top", "CSNT", "VCMI", "PS"),
    ("SBIASP", "sw_top", "CBPT", "VCMI", "PS"),
    ("SBIASN", "sw_top", "CBNT", "VCMI", "PS"),
    ("SSUMP", "sw_top", "CSPT", "SUMP", "PT"),
    ("SSUMN", "sw_top", "CSNT", "SUMN", "PT"),
    ("SCBP", "sw_top", "CBPT", "SUMP", "PT"),
    ("SCBN", "sw_top", "CBNT", "SUMN", "PT"),
    ("SFBP", "sw_fb", "CSPB", "OUTP", "PTD"),
    ("SFBN", "sw_fb", "CSNB", "OUTN", "PTD"),
]

# Phase inverters for the pfets: gate cell, input, output
INVERTER_INSTANCES = [
    ("IPSD", "inv_clock", "PSD", "PSDB"),
    ("IPTD", "inv_clock", "PTD", "PTDB"),
]


def parts():
    """Return every instance of the hold as (name, cell, nets), in netlist order."""
    found = [("CAP", cap_array_hold(), dict(ARRAY_NETS))]

    # Close each half's loop through the inverting input, so OUTP faces SUMP on INN
    # The CMFB refreshes while the hold samples and shares while it transfers.
    found.append(("OTA", ota_hold(), {"INP": "SUMN", "INN": "SUMP", "OUTP": "OUTP", "OUTN": "OUTN",
                                      "CMC": "CMC", "VCM": "VCM", "IBIAS": "IBIAS", "P1": "PSD", "P2": "PTD",
                                      "VDD": "VDD", "VSS": "VSS"}))

    # Add the switches and the inverters
    cells = {}
    for instance, role, a, b, enable in SWITCH_INSTANCES:
        switch_cell = cells.setdefault(role, subcell(role))
        nets = {"A": a, "B": b, "EN": enable, "VSS": "VSS"}
        if "ENB" in switch_cell.ports:
            nets.update({"ENB": f"{enable}B", "VDD": "VDD"})
        found.append((instance, switch_cell, nets))
    for instance, role, source, output in INVERTER_INSTANCES:
        gate = cells.setdefault(role, subcell(role))
        found.append((instance, gate, {"A": source, "Y": output, "VDD": "VDD", "VSS": "VSS"}))
    return found


def dac_hold(name="dac_hold"):
    """Build the differential Nicollini hold: capacitor array, OTA, switches and phase inverters."""
    cell = Cell(name, PORTS, role="hold")
    found = parts()
    places = hold_layout.place(found)
    for instance, part, nets in found:
        origin, mirror = places[instance]
        cell.add_instance(instance, part, nets, origin=origin, mirror=mirror)
    hold_layout.route(cell, places)
    return cell
