# Transmission gate, switch, current mirror and differential pair

from akims import tech, tiler
from akims.circuit import Cell, CircuitError
from akims.layout.mos import NFET, PFET
from akims.placement import mos_rows
from akims.placement.mos_rows import MosUnit

RINGS = {"VSS": "ptap", "VDD": "ntap"}
FINGER_MAX = 4.0

MIRROR_PATTERN = "D O2 IN O1 O2 O2 O1 IN O2 D"
MIRROR_GROUPS = {"IN": ("IN",), "OUT1": ("O1",), "OUT2": ("O2",)}
MIRROR_RATIO = {"IN": 1, "OUT1": 1, "OUT2": 2}

PAIR_PATTERN = """
D A B D
D B A D
"""
PAIR_GROUPS = {"P": ("A",), "N": ("B",)}
PAIR_RATIO = {"P": 1, "N": 1}


def check_size(cell, parameter, value, kind=NFET, key="w"):
    """Refuse a width or length off the 5 nm grid or under the kit's least."""
    least = tech.DEVICES[kind]["min"][key]
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise CircuitError(f"cell {cell}: {parameter} = {value!r} is not a length in um")
    try:
        tech.nm(value)
    except ValueError:
        raise CircuitError(f"cell {cell}: {parameter} = {value} um is off the {tech.GRID_NM} nm grid") from None
    if value < least:
        raise CircuitError(f"cell {cell}: {parameter} = {value} um is under the kit's least {least} um")


def finger_width(cell, parameter, width, fingers, kind=NFET):
    """Return the width of one finger, refusing one off the grid, under the kit's least or over 4 um."""
    check_size(cell, parameter, width, kind)
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
        raise CircuitError(f"cell {cell}: {parameter} needs a whole number of fingers, not {fingers!r}")
    finger = round(tech.nm(width) / fingers / 1000, 6)
    check_size(cell, f"{parameter} / {fingers} fingers", finger, kind)
    if finger > FINGER_MAX:
        raise CircuitError(f"cell {cell}: {parameter} = {width} um gives fingers of {finger:g} um, "
                           f"over {FINGER_MAX:g} um. Give it more fingers.")
    return finger


def split(cell, parameter, width, kind=NFET):
    """Return the finger width and count that keep every finger at or under 4 um and on the grid."""
    check_size(cell, parameter, width, kind)
    total = tech.nm(width) // tech.GRID_NM
    least = tech.nm(tech.DEVICES[kind]["min"]["w"]) // tech.GRID_NM
    count = -(-total // (tech.nm(FINGER_MAX) // tech.GRID_NM))

    # Add fingers until they fall on the grid
    while total % count:
        count += 1
    if total // count < least:
        raise CircuitError(f"cell {cell}: {parameter} = {width} um has no split into fingers of at most "
                           f"{FINGER_MAX:g} um on the {tech.GRID_NM} nm grid")
    return total // count * tech.GRID_NM / 1000, count


def build(name, ports, role, rows):
    supplies = {net: kind for net, kind in RINGS.items() if net in ports}
    plan = mos_rows.plan_rows(rows, supplies)
    cell = Cell(name, ports, role=role)
    mos_rows.draw_rows(cell, plan, supplies)
    mos_rows.label_ports(cell, plan, ports, supplies)
    return cell


def tgate(name="tgate", n_width=2.0, p_width=4.0, length=0.15, p_fingers=2):
    """An nfet and a pfet in parallel from A to B, on when EN is high, with an inverter for the pfet gate."""
    nfet = MosUnit("MN", NFET, n_width, length, 1, {"d": "A", "g": "EN", "s": "B", "b": "VSS"})
    pfet = MosUnit("MP", PFET, round(p_width / p_fingers, 3), length, p_fingers,
                   {"d": "A", "g": "ENB", "s": "B", "b": "VDD"})
    inverter_n = MosUnit("MNI", NFET, 0.42, 0.15, 1, {"d": "ENB", "g": "EN", "s": "VSS", "b": "VSS"})
    inverter_p = MosUnit("MPI", PFET, 0.84, 0.15, 1, {"d": "ENB", "g": "EN", "s": "VDD", "b": "VDD"})
    return build(name, ["A", "B", "EN", "VDD", "VSS"], "switch", [[nfet, inverter_n], [pfet, inverter_p]])


def switch(name="switch", n_width=2.0, p_width=4.0, length=0.15, n_fingers=1, p_fingers=2):
    """An nfet and a pfet in parallel from A to B, on when EN is high and ENB low; with p_width = 0, the nfet alone."""
    check_size(name, "length", length, key="l")
    nfet = MosUnit("MN", NFET, finger_width(name, "n_width", n_width, n_fingers), length, n_fingers,
                   {"d": "A", "g": "EN", "s": "B", "b": "VSS"})
    if p_width == 0:
        return build(name, ["A", "B", "EN", "VSS"], "switch", [[nfet]])
    pfet = MosUnit("MP", PFET, finger_width(name, "p_width", p_width, p_fingers, PFET), length, p_fingers,
                   {"d": "A", "g": "ENB", "s": "B", "b": "VDD"})
    return build(name, ["A", "B", "EN", "ENB", "VDD", "VSS"], "switch", [[nfet], [pfet]])


def mirror(name="mirror", width=1.0, length=1.0, fingers=2):
    """A 1:1:2 nfet mirror in one common-centroid row, each unit two fingers on shared sources."""
    pattern = tiler.parse_mos(MIRROR_PATTERN, MIRROR_GROUPS, MIRROR_RATIO)
    templates = {
        "IN": MosUnit("MIN", NFET, width, length, fingers, {"d": "IN", "g": "IN", "s": "VSS", "b": "VSS"}),
        "O1": MosUnit("MOUT1_", NFET, width, length, fingers, {"d": "OUT1", "g": "IN", "s": "VSS", "b": "VSS"}),
        "O2": MosUnit("MOUT2_", NFET, width, length, fingers, {"d": "OUT2", "g": "IN", "s": "VSS", "b": "VSS"}),
    }
    rows = mos_rows.rows_from_pattern(pattern, templates)
    return build(name, ["IN", "OUT1", "OUT2", "VSS"], "mirror", rows)


def diff_pair(name="diff_pair", width=2.0, length=0.5, fingers=2):
    """A PMOS pair in a two-row cross, its well on VDD, with a common source S."""
    pattern = tiler.parse_mos(PAIR_PATTERN, PAIR_GROUPS, PAIR_RATIO)
    templates = {
        "A": MosUnit("MA", PFET, width, length, fingers, {"d": "DP", "g": "INP", "s": "S", "b": "VDD"}),
        "B": MosUnit("MB", PFET, width, length, fingers, {"d": "DN", "g": "INN", "s": "S", "b": "VDD"}),
    }
    rows = mos_rows.rows_from_pattern(pattern, templates)
    return build(name, ["INP", "INN", "DP", "DN", "S", "VDD", "VSS"], "diff_pair", rows)
