# Instance placement and wiring above instances

import pytest

from akims.circuit import Cell
from akims.placement.instances import SPACE, Placed, Wiring, gap, outline, pack_tracks
from akims.tiler import PatternError

MIM = "sky130_fd_pr__cap_mim_m3_1"


def test_gap_between_boxes():
    assert gap((0, 0, 100, 100), (100, 0, 200, 100)) == 0
    assert gap((0, 0, 100, 100), (400, 0, 500, 100)) == 300
    assert gap((400, 0, 500, 100), (0, 0, 100, 100)) == 300
    assert gap((0, 0, 100, 100), (400, 500, 500, 600)) == 500
    print("touching, apart in x in both orders, and apart on a diagonal")


def wiring():
    return Wiring(Cell("wires", ["A", "B"]))


@pytest.mark.parametrize("layer", ["met3", "met4"])
def test_other_net_just_inside_spacing_is_refused(layer):
    wires = wiring()
    wires.add(layer, (0, 0, 400, 2000), "A")
    space = SPACE[layer]
    with pytest.raises(PatternError, match="comes within"):
        wires.add(layer, (400 + space - 5, 0, 800 + space, 2000), "B")
    wires.add(layer, (400 + space, 0, 800 + space, 2000), "B")
    print(f"{layer}: B at {space - 5} nm from A refused, at {space} nm drawn")


def test_same_net_notch_is_refused_unless_joined():
    wires = wiring()
    wires.add("met3", (0, 0, 400, 2000), "A")
    with pytest.raises(PatternError, match="comes within"):
        wires.add("met3", (500, 0, 900, 2000), "A")
    wires.add("met3", (0, 1800, 900, 2200), "A")
    wires.add("met3", (500, 0, 900, 2000), "A")
    print("a same-net wire 100 nm away is refused alone and drawn once a bridge joins them")


def test_narrow_wire_is_refused():
    with pytest.raises(PatternError, match="narrower"):
        wiring().add("met3", (0, 0, 295, 2000), "A")


def test_crowded_cut_of_one_net_is_left_out():
    wires = wiring()
    wires.via("via3", 0, 0, "A")
    wires.via("via3", 100, 0, "A")
    wires.via("via3", 1000, 0, "A")
    cuts = [shape.box for shape in wires.cell.shapes if shape.layer == "via3"]
    print(f"cuts drawn: {cuts}")
    assert cuts == [(-100, -100, 100, 100), (900, -100, 1100, 100)]


def test_straight_wire_only():
    with pytest.raises(PatternError, match="not straight"):
        wiring().wire("met3", (0, 0), (1000, 1000), "A")


@pytest.mark.parametrize("order", [1, -1])
def test_tracks_are_shared_only_by_spans_apart(order):
    spans = [("A", 0, 5000), ("B", 4000, 9000), ("C", 5700, 9000)][::order]
    placed, count = pack_tracks(spans, 700, 100)
    print(f"order {order}: {placed}, {count} tracks")
    assert count == 2
    assert placed["A"] != placed["B"]
    assert placed["A"] == placed["C"]


def test_mirrored_instance_maps_points_and_boxes():
    part = Placed("X", Cell("part", ["A"]), (1000, 500), mirror=True)
    assert part.point(100, 200) == (900, 700)
    assert part.box((100, 0, 300, 50)) == (700, 500, 900, 550)
    plain = Placed("Y", Cell("part", ["A"]), (1000, 500))
    assert plain.box((100, 0, 300, 50)) == (1100, 500, 1300, 550)


def test_missing_label_and_empty_cell_are_refused():
    part = Placed("X", Cell("part", ["A"]), (0, 0))
    with pytest.raises(PatternError, match="no label for A"):
        part.label("A")
    with pytest.raises(PatternError, match="draws nothing"):
        outline(Cell("empty", ["A"]))


def test_wires_keep_off_a_capacitor_plate():
    capacitor = Cell("unit", ["T", "B"])
    capacitor.add_device("C1", MIM, {"c0": "T", "c1": "B"}, origin=(0, 0), w=4.0, l=4.0)
    wires = wiring()
    wires.block(Placed("U", capacitor, (0, 0)), {"T": "TOP", "B": "BOTTOM"})

    # Keep unrelated met3 1.34 um off the plate, and met4 off the plate itself
    with pytest.raises(PatternError, match="comes within"):
        wires.add("met3", (4000 + 1335, 0, 4000 + 1735, 4000), "A")
    wires.add("met3", (4000 + 1340, 0, 4000 + 1740, 4000), "A")
    with pytest.raises(PatternError, match="comes within"):
        wires.add("met4", (1000, 4000 + 295, 1400, 6000), "B")
    print("met3 at 1.335 um from the plate refused, at 1.34 um drawn; met4 over the plate's edge refused")
