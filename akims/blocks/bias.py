# Bias distribution

from akims import tiler
from akims.circuit import Cell
from akims.layout.mos import NFET, PFET
from akims.placement import mos_rows
from akims.placement.mos_rows import MosUnit

OUTPUTS = 9
PORTS = ["IIN", *[f"OUT{index}" for index in range(1, OUTPUTS + 1)], "VDD", "VSS"]
SUPPLIES = {"VSS": "ptap", "VDD": "ntap"}

# Sizes in um: width of one finger, length, fingers of one unit
SINK = (2.0, 2.0, 2)
NMOS_CASCODE = (2.0, 0.5, 2)
VBNC_DIODE = (0.5, 3.0, 1)
VBPC_DIODE = (1.0, 2.0, 2)
SOURCE = (4.0, 1.0, 2)
PMOS_CASCODE = (4.0, 0.35, 2)

# NMOS sinks from the IIN gate, the cascodes of the input and reference sinks and the VBNC diode,
# two rows in a cross
NMOS_PATTERN = """
D CNI BN BPS BPCS BNC D
D BNC BPCS BPS BN CNR D
"""
NMOS_GROUPS = {"BN": ("BN",), "BPS": ("BPS",), "BPCS": ("BPCS",), "CN": ("CNI", "CNR"), "BNC": ("BNC",)}
NMOS_RATIO = {"BN": 1, "BPS": 1, "BPCS": 1, "CN": 1, "BNC": 1}

# PMOS sources, reference (S0) and nine outputs, two rows in a cross
SOURCE_LABELS = [f"S{index}" for index in range(OUTPUTS + 1)]
SOURCE_PATTERN = "\n".join(["D " + " ".join(SOURCE_LABELS) + " D", "D " + " ".join(reversed(SOURCE_LABELS)) + " D"])
SOURCE_GROUPS = {label: (label,) for label in SOURCE_LABELS}
SOURCE_RATIO = {label: 1 for label in SOURCE_LABELS}

# PMOS cascodes, with the VBPC diode and the VBNC source in the middle
CASCODE_LABELS = [f"C{index}" for index in range(OUTPUTS + 1)]
PMOS_CASCODE_PATTERN = " ".join(["D", *CASCODE_LABELS[:5], "BPC", "BNCS", *CASCODE_LABELS[5:], "D"])
PMOS_CASCODE_GROUPS = {"C": tuple(CASCODE_LABELS), "B": ("BPC", "BNCS")}
PMOS_CASCODE_RATIO = {"C": 5, "B": 1}


def unit(name, kind, size, drain, gate, source):
    width, length, fingers = size
    body = "VSS" if kind == NFET else "VDD"
    return MosUnit(name, kind, width, length, fingers, {"d": drain, "g": gate, "s": source, "b": body})


def output(index):
    return "VBP" if index == 0 else f"OUT{index}"


def templates():
    """Return the unit of every label; branch 0 is the reference, whose cascode drains into the VBP diode."""
    # The NMOS cascodes keep VBP's swing with VDD off the reference sink.
    # MBNCSRC takes its gate from VBPC, which IIN sets alone, so VBNC does not wait on the VBP loop and
    # the cell has no state without current.
    units = {
        "BN": unit("MBN", NFET, SINK, "SINKIN", "IIN", "VSS"),
        "BPS": unit("MBPSINK", NFET, SINK, "SINKREF", "IIN", "VSS"),
        "BPCS": unit("MBPCSINK", NFET, SINK, "VBPC", "IIN", "VSS"),
        "CNI": unit("MCASNI", NFET, NMOS_CASCODE, "IIN", "VBNC", "SINKIN"),
        "CNR": unit("MCASNR", NFET, NMOS_CASCODE, "VBP", "VBNC", "SINKREF"),
        "BNC": unit("MBNC", NFET, VBNC_DIODE, "VBNC", "VBNC", "VSS"),
        "BPC": unit("MBPC", PFET, VBPC_DIODE, "VBPC", "VBPC", "VDD"),
        "BNCS": unit("MBNCSRC", PFET, VBPC_DIODE, "VBNC", "VBPC", "VDD"),
    }
    for index in range(OUTPUTS + 1):
        units[f"S{index}"] = unit(f"MSRC{index}_", PFET, SOURCE, f"SRC{index}", "VBP", "VDD")
        units[f"C{index}"] = unit(f"MCAS{index}_", PFET, PMOS_CASCODE, output(index), "VBPC", f"SRC{index}")
    return units


def rows():
    """Return the rows of units, bottom first, each dummy with a name of its own."""
    units = templates()
    patterns = [
        (NMOS_PATTERN, NMOS_GROUPS, NMOS_RATIO),
        (PMOS_CASCODE_PATTERN, PMOS_CASCODE_GROUPS, PMOS_CASCODE_RATIO),
        (SOURCE_PATTERN, SOURCE_GROUPS, SOURCE_RATIO),
    ]
    # Check each pattern and stack its rows
    stacked = []
    for text, groups, ratio in patterns:
        pattern = tiler.parse_mos(text, groups, ratio)
        stacked += mos_rows.rows_from_pattern(pattern, units)

    # Number the dummies again, because each pattern numbers its own from 1
    count = 0
    for row in stacked:
        for member in row:
            if member.dummy:
                count += 1
                member.name = f"MD{count}"
    return stacked


def dac_bias(name="dac_bias"):
    """Nine cascoded PMOS current sources of 10 uA each, mirrored from 10 uA sunk at IIN."""
    # Run tap bars between rows of one kind, which keeps every diffusion within LU.2 and LU.3 of a tap
    plan = mos_rows.plan_rows(rows(), SUPPLIES, bars=True)
    cell = Cell(name, PORTS, role="bias")
    mos_rows.draw_rows(cell, plan, SUPPLIES)
    mos_rows.label_ports(cell, plan, PORTS, SUPPLIES)
    return cell
