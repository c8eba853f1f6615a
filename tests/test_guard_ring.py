# Closed guard-ring rule

import pytest

from akims import build
from akims.checks import guard_ring
from akims.circuit import Cell
from akims.layout.ring import ptap_ring
from akims.layout.shapes import grow
from akims.layout.writer import write_gds

MIM = "sky130_fd_pr__cap_mim_m3_1"
WIDTH = 1000
OUTER = (-3000, -3000, 9000, 5000)
LEFT = (OUTER[0], OUTER[1] + WIDTH, OUTER[0] + WIDTH, OUTER[3] - WIDTH)
SPLIT_Y = 1000


def block(name, gap=0, leave_left=False, label="ring", implant=True):
    """Return a cap_array cell of two MIM units inside a p-tap ring, optionally broken."""
    cell = Cell(name, ["TOP", "BOTTOM", "VSS"], role="cap_array")
    for index, x in enumerate((0, 4000)):
        cell.add_device(f"C{index}", MIM, {"c0": "TOP", "c1": "BOTTOM"}, origin=(x, 0), w=2.0, l=2.0)

    # Draw the ring, cutting or dropping its left side
    margin = grow(LEFT, 200)
    for layer, box in ptap_ring(OUTER, WIDTH):
        on_left = margin[0] <= box[0] and margin[1] <= box[1] and box[2] <= margin[2] and box[3] <= margin[3]
        if (leave_left and on_left) or (layer == "psdm" and not implant):
            continue
        if gap and layer == "tap" and box == LEFT:
            cell.add_shape("tap", (box[0], box[1], box[2], SPLIT_Y), "VSS")
            cell.add_shape("tap", (box[0], SPLIT_Y + gap, box[2], box[3]), "VSS")
            continue
        cell.add_shape(layer, box, "VSS")

    # Label VSS on the ring, on a lone met1 pad or on a plate
    if label == "ring":
        cell.add_label("VSS", "met1", (2000, OUTER[1], 2500, OUTER[1] + WIDTH))
    elif label == "pad":
        cell.add_shape("met1", (11000, 0, 12000, 1000), "VSS")
        cell.add_label("VSS", "met1", (11000, 0, 12000, 1000))
    elif label in ("top_plate", "bottom_plate"):
        tie_bottom_plate(cell)
        if label == "top_plate":
            cell.add_label("VSS", "met4", (800, 800, 1200, 1200))
        else:
            cell.add_label("VSS", "met3", (500, -1500, 1000, -1000))
    return cell


def tie_bottom_plate(cell):
    """Run the bottom plate of C0 down to the ring's met1 through via1 and via2."""
    cell.add_shape("met3", (500, -2700, 1000, 0), "BOTTOM")
    cell.add_shape("via2", (650, -2650, 850, -2450), "BOTTOM")
    cell.add_shape("met2", (500, -2700, 1000, -2400), "BOTTOM")
    cell.add_shape("via1", (675, -2625, 825, -2475), "BOTTOM")


def run(cell, tmp_path):
    path = tmp_path / f"{cell.name}.gds"
    write_gds(cell, path)
    findings = guard_ring.check_gds(path, cell)
    for finding in findings:
        print(finding.line())
    return findings


def test_side_left_out_fails(tmp_path):
    findings = run(block("no_left", leave_left=True), tmp_path)
    assert [finding.passed for finding in findings] == [False]
    assert findings[0].text == guard_ring.OPEN_RING


def test_one_grid_gap_fails_and_closed_passes(tmp_path):
    findings = run(block("gap", gap=5), tmp_path)
    assert [finding.passed for finding in findings] == [False]
    assert findings[0].text == guard_ring.OPEN_RING
    findings = run(block("closed"), tmp_path)
    assert [finding.passed for finding in findings] == [True]
    assert findings[0].text == "p-tap ring (-3,-3;9,5) um tied to VSS"


def test_ring_tied_to_no_port_fails(tmp_path):
    findings = run(block("untied", label="pad"), tmp_path)
    assert [finding.passed for finding in findings] == [False]
    assert "tied to no supply port" in findings[0].text


def test_ring_without_implant_fails(tmp_path):
    findings = run(block("bare", implant=False), tmp_path)
    assert [finding.passed for finding in findings] == [False]
    assert "neither psdm nor nsdm" in findings[0].text


def test_top_plate_label_does_not_reach_through_mim(tmp_path):
    findings = run(block("through_plate", label="top_plate"), tmp_path)
    assert [finding.passed for finding in findings] == [False]
    assert "tied to no supply port" in findings[0].text
    findings = run(block("bottom_plate", label="bottom_plate"), tmp_path)
    assert [finding.passed for finding in findings] == [True]


@pytest.mark.parametrize("gaps", [(5, 10), (10, 5)])
def test_two_regions_both_reported(gaps, tmp_path):
    top = Cell("pair", ["TOP", "BOTTOM", "VSS"])
    nets = {"TOP": "TOP", "BOTTOM": "BOTTOM", "VSS": "VSS"}

    # Place two arrays with unequal gaps, each labelled VSS on its ring
    for index, gap in enumerate(gaps):
        x = index * 15000
        top.add_instance(f"A{index}", block(f"array_gap{gap}", gap=gap, label=""), nets, origin=(x, 0))
        top.add_label("VSS", "met1", (x + 2000, OUTER[1], x + 2500, OUTER[1] + WIDTH))
    findings = run(top, tmp_path)
    assert len(findings) == 2
    assert [finding.passed for finding in findings] == [False, False]
    assert {finding.text for finding in findings} == {guard_ring.OPEN_RING}


def test_two_closed_regions_pass(tmp_path):
    top = Cell("pair", ["TOP", "BOTTOM", "VSS"])
    nets = {"TOP": "TOP", "BOTTOM": "BOTTOM", "VSS": "VSS"}
    array = block("array_closed", label="")
    for index in range(2):
        x = index * 15000
        top.add_instance(f"A{index}", array, nets, origin=(x, 0))
        top.add_label("VSS", "met1", (x + 2000, OUTER[1], x + 2500, OUTER[1] + WIDTH))
    findings = run(top, tmp_path)
    assert [finding.passed for finding in findings] == [True, True]


def test_missing_gds_fails(tmp_path):
    findings = guard_ring.check_cell("cap_array", tmp_path)
    print(findings[0].line())
    assert not findings[0].passed and "missing" in findings[0].text
    assert guard_ring.main(["--build", str(tmp_path), "cap_array"]) != 0


def test_garbled_gds_fails(tmp_path):
    (tmp_path / "gds").mkdir()
    (tmp_path / "gds" / "cap_array.gds").write_bytes(bytes(range(256)) * 8)
    findings = guard_ring.check_cell("cap_array", tmp_path)
    print(findings[0].line())
    assert not findings[0].passed and "unreadable" in findings[0].text


def test_cell_without_description_fails(tmp_path):
    (tmp_path / "gds").mkdir()
    write_gds(block("no_such_cell"), tmp_path / "gds" / "no_such_cell.gds")
    findings = guard_ring.check_cell("no_such_cell", tmp_path)
    print(findings[0].line())
    assert not findings[0].passed and "no description" in findings[0].text
    assert guard_ring.main(["--build", str(tmp_path), "no_such_cell"]) != 0


def test_built_arrays_pass(tmp_path):
    build.main(["--out", str(tmp_path)])
    for name in ("cap_array", "cap_array_hold"):
        findings = guard_ring.check_cell(name, tmp_path)
        for finding in findings:
            print(finding.line())
        assert findings and all(finding.passed for finding in findings)


@pytest.mark.parametrize("tied", ["inner", "outer"])
def test_nested_rings_report_the_tied_one(tied, tmp_path):
    cell = block(f"nested_{tied}", label="")
    outer = grow(OUTER, 3000)
    for layer, box in ptap_ring(outer, WIDTH):
        cell.add_shape(layer, box, "VSS")
    ring = OUTER if tied == "inner" else outer
    cell.add_label("VSS", "met1", (2000, ring[1], 2500, ring[1] + WIDTH))
    findings = run(cell, tmp_path)
    assert [finding.passed for finding in findings] == [True]
    low = ring[0] // 1000
    assert findings[0].text.startswith(f"p-tap ring ({low},{low};")
