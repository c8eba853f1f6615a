# Floorplan and wiring of the Nicollini hold

import pytest

from akims.blocks import hold, hold_layout, stage
from akims.placement.instances import Placed, gap

METALS = ("met2", "met3", "met4")
CLOCKS = {"PS", "PSD", "PT", "PTD", "PSDB", "PTDB"}
SUMMING = {"SUMP", "SUMN"}
KEEP_OFF = 1000


@pytest.fixture(scope="module")
def built():
    return hold.dac_hold(), stage.dac_stage()


def ring_edges(cell):
    rings = [shape.box for shape in cell.shapes if shape.layer == "met1" and shape.net == "VSS"]
    return min(box[0] for box in rings), min(box[1] for box in rings), max(box[2] for box in rings)


def edge_tracks(cell, side):
    left, bottom, right = ring_edges(cell)
    edge = left if side == "left" else right
    return {shape.net: (shape.box[1] - bottom, shape.box[3] - bottom) for shape in cell.shapes
            if shape.layer in METALS and shape.box[0 if side == "left" else 2] == edge}


def test_hold_abuts_the_last_stage(built):
    held, last = built
    facing = {"OUTP": "INP", "OUTN": "INN"}
    stage_right = {facing.get(net, net): span for net, span in edge_tracks(last, "right").items()}
    hold_left = edge_tracks(held, "left")
    print(f"stage right edge: {stage_right}")
    print(f"hold left edge: {hold_left}")
    assert set(hold_left) == {"INP", "INN", "VSS", "VDD", "VCMI", "VCM"}
    for net, span in hold_left.items():
        assert stage_right[net] == span
    assert ring_edges(held)[1] == ring_edges(last)[1]


def test_halves_mirror_each_other(built):
    held, _ = built
    origins = {instance.name: (instance.origin, instance.mirror) for instance in held.instances}
    for p_name, n_name in hold_layout.MIRRORED.items():
        (px, py), p_mirror = origins[p_name]
        (nx, ny), n_mirror = origins[n_name]
        print(f"{p_name} at {px, py}, {n_name} at {nx, ny}")
        assert (px, py) == (-nx, ny) and p_mirror != n_mirror


def test_summing_nodes_keep_off_clocks(built):
    held, _ = built
    shapes = [(shape.layer, shape.box, shape.net) for shape in held.shapes if shape.layer in METALS]
    for instance in held.instances:
        part = Placed(instance.name, instance.cell, instance.origin, instance.mirror)
        shapes += list(part.shapes(instance.nets, METALS))
    summing = [box for _, box, net in shapes if net in SUMMING]
    clocks = [box for _, box, net in shapes if net in CLOCKS]
    nearest = min(gap(a, b) for a in summing for b in clocks)
    print(f"{len(summing)} summing-node shapes, {len(clocks)} clock shapes, nearest {nearest} nm apart")
    assert nearest >= KEEP_OFF
