# Inverter, NAND and NOR from the 1.8 V transistors

from akims.layout.mos import NFET, PFET
from akims.placement.mos_rows import MosUnit
from akims.primitives.mos_cells import build, check_size, split


def units(cell, prefix, kind, width, length, parameter, terminals):
    """Return one unit per input, each split into fingers of at most 4 um."""
    finger, count = split(cell, parameter, width, kind)
    body = "VDD" if kind == PFET else "VSS"
    return [MosUnit(f"{prefix}{gate}", kind, finger, length, count, {"d": drain, "g": gate, "s": source, "b": body})
            for gate, drain, source in terminals]


def inv(name="inv", n_width=1.0, p_width=2.0, length=0.15):
    """An inverter from A to Y."""
    check_size(name, "length", length, key="l")
    nfet = units(name, "MN", NFET, n_width, length, "n_width", [("A", "Y", "VSS")])
    pfet = units(name, "MP", PFET, p_width, length, "p_width", [("A", "Y", "VDD")])
    return build(name, ["A", "Y", "VDD", "VSS"], "logic", [nfet, pfet])


def nand2(name="nand2", n_width=2.0, p_width=2.0, length=0.15):
    """Y = not (A and B), the nfets in series through X with B at VSS, the pfets in parallel."""
    check_size(name, "length", length, key="l")
    nfets = units(name, "MN", NFET, n_width, length, "n_width",
                  [("A", "Y", "X"), ("B", "X", "VSS")])
    pfets = units(name, "MP", PFET, p_width, length, "p_width",
                  [("A", "Y", "VDD"), ("B", "Y", "VDD")])
    return build(name, ["A", "B", "Y", "VDD", "VSS"], "logic", [nfets, pfets])


def nor2(name="nor2", n_width=1.0, p_width=4.0, length=0.15):
    """Y = not (A or B), the nfets in parallel, the pfets in series through X with B at VDD."""
    check_size(name, "length", length, key="l")
    nfets = units(name, "MN", NFET, n_width, length, "n_width",
                  [("A", "Y", "VSS"), ("B", "Y", "VSS")])
    pfets = units(name, "MP", PFET, p_width, length, "p_width",
                  [("A", "Y", "X"), ("B", "X", "VDD")])
    return build(name, ["A", "B", "Y", "VDD", "VSS"], "logic", [nfets, pfets])
