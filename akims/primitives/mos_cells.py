# Transmission gate, current mirror and differential pair

from akims import placement, tiler
from akims.circuit import Cell
from akims.layout.mos import NFET, PFET
from akims.placement import MosUnit

RINGS = {"VSS": "ptap", "VDD": "ntap"}

MIRROR_PATTERN = "D O2 IN O1 O2 O2 O1 IN O2 D"
MIRROR_GROUPS = {"IN": ("IN",), "OUT1": ("O1",), "OUT2": ("O2",)}
MIRROR_RATIO = {"IN": 1, "OUT1": 1, "OUT2": 2}

PAIR_PATTERN = """
D A B D
D B A D
"""
PAIR_GROUPS = {"P": ("A",), "N": ("B",)}
PAIR_RATIO = {"P": 1, "N": 1}


def build(name, ports, role, rows):
    supplies = {net: kind for net, kind in RINGS.items() if net in ports}
    plan = placement.plan_rows(rows, supplies)
    cell = Cell(name, ports, role=role)
    placement.draw_rows(cell, plan, supplies)
    placement.label_ports(cell, plan, ports, supplies)
    return cell


def tgate(name="tgate", n_width=2.0, p_width=4.0, length=0.15, p_fingers=2):
    """An nfet and a pfet in parallel from A to B, on when EN is high, with an inverter for the pfet gate."""
    nfet = MosUnit("MN", NFET, n_width, length, 1, {"d": "A", "g": "EN", "s": "B", "b": "VSS"})
    pfet = MosUnit("MP", PFET, round(p_width / p_fingers, 3), length, p_fingers,
                   {"d": "A", "g": "ENB", "s": "B", "b": "VDD"})
    inverter_n = MosUnit("MNI", NFET, 0.42, 0.15, 1, {"d": "ENB", "g": "EN", "s": "VSS", "b": "VSS"})
    inverter_p = MosUnit("MPI", PFET, 0.84, 0.15, 1, {"d": "ENB", "g": "EN", "s": "VDD", "b": "VDD"})
    return build(name, ["A", "B", "EN", "VDD", "VSS"], "switch", [[nfet, inverter_n], [pfet, inverter_p]])


def mirror(name="mirror", width=1.0, length=1.0, fingers=2):
    """A 1:1:2 nfet mirror in one common-centroid row, each unit two fingers on shared sources."""
    pattern = tiler.parse_mos(MIRROR_PATTERN, MIRROR_GROUPS, MIRROR_RATIO)
    templates = {
        "IN": MosUnit("MIN", NFET, width, length, fingers, {"d": "IN", "g": "IN", "s": "VSS", "b": "VSS"}),
        "O1": MosUnit("MOUT1_", NFET, width, length, fingers, {"d": "OUT1", "g": "IN", "s": "VSS", "b": "VSS"}),
        "O2": MosUnit("MOUT2_", NFET, width, length, fingers, {"d": "OUT2", "g": "IN", "s": "VSS", "b": "VSS"}),
    }
    rows = placement.rows_from_pattern(pattern, templates)
    return build(name, ["IN", "OUT1", "OUT2", "VSS"], "mirror", rows)


def diff_pair(name="diff_pair", width=2.0, length=0.5, fingers=2):
    """A PMOS pair in a two-row cross, its well on VDD, with a common source S."""
    pattern = tiler.parse_mos(PAIR_PATTERN, PAIR_GROUPS, PAIR_RATIO)
    templates = {
        "A": MosUnit("MA", PFET, width, length, fingers, {"d": "DP", "g": "INP", "s": "S", "b": "VDD"}),
        "B": MosUnit("MB", PFET, width, length, fingers, {"d": "DN", "g": "INN", "s": "S", "b": "VDD"}),
    }
    rows = placement.rows_from_pattern(pattern, templates)
    return build(name, ["INP", "INN", "DP", "DN", "S", "VDD", "VSS"], "diff_pair", rows)
