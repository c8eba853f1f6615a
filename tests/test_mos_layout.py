# MOS devices, rows and primitives

import klayout.db as db
import pytest

from akims import tech, tiler
from akims.placement import mos_rows
from akims.circuit import Cell, CircuitError, netlist
from akims.layout import mos
from akims.placement.mos_rows import MosUnit
from akims.primitives import mos_cells


@pytest.mark.parametrize("name", ["tgate", "mirror", "diff_pair"])
def test_netlist_matches_golden(name, cases):
    print(f"writing the netlist of {name}")
    text = netlist(getattr(mos_cells, name)())
    assert text == (cases / f"{name}.spice").read_text()


@pytest.mark.parametrize("kind, width, length, fingers", [
    (mos.NFET, 2.0, 0.15, 1),
    (mos.PFET, 1.0, 0.5, 3),
    (mos.NFET, 0.42, 1.0, 4),
])
def test_gates_cross_the_diffusion_once_per_finger(kind, width, length, fingers):
    layout = db.Layout()
    layout.dbu = tech.DBU_UM
    top = layout.create_cell("device")
    for layer, box in mos.device_shapes(kind, width, length, fingers):
        top.shapes(layout.layer(*tech.LAYERS[layer])).insert(db.Box(*box))
    diff = db.Region(top.shapes(layout.layer(*tech.LAYERS["diff"]))).merged()
    poly = db.Region(top.shapes(layout.layer(*tech.LAYERS["poly"]))).merged()
    gates = sorted((polygon.bbox().width(), polygon.bbox().height()) for polygon in (diff & poly).each())
    print(f"{fingers} fingers of {width} um x {length} um: gates {gates}")
    assert gates == [(tech.nm(length), tech.nm(width))] * fingers
    shape = mos.geometry(kind, width, length, fingers)
    assert len(shape.columns) == fingers + 1
    assert [shape.terminal(column) for column in range(fingers + 1)][:2] == ["s", "d"]


def refusal(build, words):
    with pytest.raises((CircuitError, tiler.PatternError)) as caught:
        build()
    print(f"refused: {caught.value}")
    assert words in str(caught.value)


def test_refuses_bad_fingers():
    cell = Cell("bad", ["A", "B"])
    nets = {"d": "A", "g": "B", "s": "A", "b": "B"}
    refusal(lambda: cell.add_device("M1", mos.NFET, nets, w=2.0, l=0.15, nf=0), "not a whole number of fingers")
    refusal(lambda: cell.add_device("M2", mos.NFET, nets, w=2.0, l=0.15, nf=1.5), "not a whole number of fingers")
    refusal(lambda: cell.add_device("M3", mos.NFET, nets, w=1.0, l=0.15, nf=3), "off the 5 nm grid")
    refusal(lambda: cell.add_device("M4", mos.PFET, nets, w=0.8, l=0.15, nf=2), "fingers of 0.4 um, under the kit's least")
    cell.add_device("M5", mos.PFET, nets, w=0.84, l=0.15, nf=2)


def pair_units(width=2.0):
    return {
        "A": MosUnit("MA", mos.PFET, width, 0.5, 2, {"d": "DP", "g": "INP", "s": "S", "b": "VDD"}),
        "B": MosUnit("MB", mos.PFET, width, 0.5, 2, {"d": "DN", "g": "INN", "s": "S", "b": "VDD"}),
    }


def test_units_share_sources_and_part_elsewhere():
    pattern = tiler.parse_mos("D A B D", {"A": ("A",), "B": ("B",)}, {"A": 1, "B": 1}, centroid_limit=0.5)
    row = mos_rows.rows_from_pattern(pattern, pair_units())[0]
    xs = mos_rows.place_row(row, mos_rows.MosRules())
    steps = [after - before for before, after in zip(xs, xs[1:])]
    extents = [mos_rows.unit_geometry(unit).extent for unit in row]
    print(f"units {[unit.name for unit in row]} at {xs}")
    assert steps == [extent - mos.SD for extent in extents[:-1]]
    assert [unit.nets["g"] for unit in row] == ["S", "INP", "INN", "S"]

    # Odd units meet drain to source, so they get their own diffusions
    odd = [MosUnit("M1", mos.NFET, 1.0, 0.5, 1, {"d": "X", "g": "G", "s": "S", "b": "VSS"}),
           MosUnit("M2", mos.NFET, 1.0, 0.5, 1, {"d": "Y", "g": "G", "s": "S", "b": "VSS"})]
    xs = mos_rows.place_row(odd, mos_rows.MosRules())
    assert xs[1] - xs[0] == mos_rows.unit_geometry(odd[0]).extent + mos_rows.MosRules().gap


def test_refuses_dummy_between_nets():
    pattern = tiler.parse_mos("D A D B D", {"A": ("A",), "B": ("B",)}, {"A": 1, "B": 1}, centroid_limit=1)
    units = pair_units()
    units["B"].nets["s"] = "T"
    refusal(lambda: mos_rows.rows_from_pattern(pattern, units), "dummy 3 sits between the nets ['S', 'T']")


def test_refuses_mixed_row():
    units = [MosUnit("M1", mos.NFET, 1.0, 0.5, 2, {"d": "X", "g": "G", "s": "S", "b": "VSS"}),
             MosUnit("M2", mos.PFET, 1.0, 0.5, 2, {"d": "Y", "g": "G", "s": "S", "b": "VDD"})]
    refusal(lambda: mos_rows.plan_rows([units], {"VSS": "ptap", "VDD": "ntap"}), "row 1 mixes")


def test_matched_drains_have_equal_strip_lengths():
    pattern = tiler.parse_mos(mos_cells.PAIR_PATTERN, mos_cells.PAIR_GROUPS, mos_cells.PAIR_RATIO)
    rows = mos_rows.rows_from_pattern(pattern, pair_units())
    plan = mos_rows.plan_rows(rows, {"VDD": "ntap", "VSS": "ptap"})
    depth = {}
    for track in plan.tracks:
        if track.side == "below":
            diffusion = min(plan.origins[unit.name][1] for unit in rows[track.row])
            depth.setdefault(track.net, []).append(diffusion - track.y)
    print(f"track depths below the diffusion: {depth}")
    assert sum(depth["DP"]) == sum(depth["DN"])
