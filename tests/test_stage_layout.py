# Floorplan and wiring of the 2-C stage

import klayout.db as db
import pytest

from akims import tech
from akims.blocks import stage, stage_layout
from akims.circuit import Cell
from akims.layout.writer import write_gds
from akims.placement.instances import Placed, gap
from akims.tiler import PatternError

CLOCKS_AND_CODES = {"PS", "PSD", "PRD", "PSDB", "PRDB", "SPOS", "SPOSB", "SNEG", "SNEGB", "SZERO", "SZEROB",
                    "UP", "DN", "UPB", "DNB", "DPOS", "DNEG", "DZERO"}
SUMMING = {"TOPP", "TOPN"}
KEEP_OFF = 1000
METALS = ("met2", "met3", "met4")


@pytest.fixture(scope="module")
def built():
    return stage.dac_stage()


def edge_shapes(cell, side):
    """Return (y0, y1, net) of the routing metal that reaches one side of the stage's outer ring."""
    rings = [shape.box for shape in cell.shapes if shape.layer == "met1" and shape.net == "VSS"]
    edge = min(box[0] for box in rings) if side == "left" else max(box[2] for box in rings)
    return sorted((shape.box[1], shape.box[3], shape.net) for shape in cell.shapes
                  if shape.layer in METALS and shape.box[0 if side == "left" else 2] == edge)


def test_outputs_face_the_next_inputs(built):
    left = edge_shapes(built, "left")
    right = edge_shapes(built, "right")
    facing = {"OUTP": "INP", "OUTN": "INN"}
    print(f"left edge: {left}")
    print(f"right edge: {right}")
    assert [(y0, y1, facing.get(net, net)) for y0, y1, net in right] == left
    assert {net for _, _, net in left} == {"INP", "INN", "VSS", "VDD", "VCMI", "VREFN", "VCM", "VREFP"}


def test_halves_mirror_each_other(built):
    origins = {instance.name: (instance.origin, instance.mirror) for instance in built.instances}
    for p_name, n_name in stage_layout.MIRRORED.items():
        (px, py), p_mirror = origins[p_name]
        (nx, ny), n_mirror = origins[n_name]
        print(f"{p_name} at {px, py} mirrored {p_mirror}, {n_name} at {nx, ny} mirrored {n_mirror}")
        assert (px, py) == (-nx, ny) and p_mirror != n_mirror
    for name in ("CAP", "OTA"):
        instance = next(item for item in built.instances if item.name == name)
        box = Placed(name, instance.cell, instance.origin, instance.mirror).outline()
        print(f"{name}: {box}")
        assert abs(box[0] + box[2]) <= 10


def test_clocks_and_codes_enter_at_the_bottom(built):
    bottom = min(shape.box[1] for shape in built.shapes if shape.layer == "met1" and shape.net == "VSS")
    for label in built.labels:
        if label.net in stage.PORTS and label.net in CLOCKS_AND_CODES:
            print(f"{label.net}: {label.layer} {label.box}")
            assert label.box[1] == bottom


def flattened(cell):
    """Return (layer, box, net) of the routing metal of the stage and of every instance, in stage nets."""
    shapes = [(shape.layer, shape.box, shape.net) for shape in cell.shapes if shape.layer in METALS]
    for instance in cell.instances:
        part = Placed(instance.name, instance.cell, instance.origin, instance.mirror)
        shapes += list(part.shapes(instance.nets, METALS))
    return shapes


def test_summing_nodes_keep_off_clocks_and_codes(built):
    shapes = flattened(built)
    summing = [box for _, box, net in shapes if net in SUMMING]
    clocks = [box for _, box, net in shapes if net in CLOCKS_AND_CODES]
    nearest = min(gap(a, b) for a in summing for b in clocks)
    print(f"{len(summing)} summing-node shapes, {len(clocks)} clock and code shapes, nearest {nearest} nm apart")
    assert nearest >= KEEP_OFF


def test_area_breakdown_adds_up_to_the_ring(built, tmp_path):
    parts = stage_layout.area_breakdown(built)
    print(", ".join(f"{name} {value:.1f} um2" for name, value in parts.items()))
    assert sum(value for name, value in parts.items() if name != "total") == pytest.approx(parts["total"])

    # Measure the outer ring again from the written layout
    path = tmp_path / "dac_stage.gds"
    write_gds(built, path)
    layout = db.Layout()
    layout.read(str(path))
    taps = db.Region(layout.top_cell().shapes(layout.layer(*tech.LAYERS["tap"])))
    box = taps.bbox()
    measured = box.width() * box.height() * layout.dbu ** 2
    print(f"outer tap ring from the GDS: {measured:.1f} um2")
    assert measured == pytest.approx(parts["total"], rel=1e-6)


def test_area_of_a_cell_without_ring_is_refused():
    with pytest.raises(PatternError, match="no outer ring"):
        stage_layout.area_breakdown(Cell("bare", ["A"]))
