# Closed guard-ring rule

import pytest

import ring_cells
from akims import build, tech
from akims.blocks.ota import ota_fc
from akims.checks import guard_ring
from akims.circuit import Cell
from akims.layout import mos
from akims.layout.ring import ptap_ring
from akims.layout.shapes import grow
from akims.layout.writer import write_gds
from akims.primitives.mos_cells import switch, tgate

MIM = "sky130_fd_pr__cap_mim_m3_1"
WIDTH = 1000
OUTER = (-3000, -3000, 9000, 5000)
LEFT = (OUTER[0], OUTER[1] + WIDTH, OUTER[0] + WIDTH, OUTER[3] - WIDTH)
SPLIT_Y = 1000
GAP = 3000
KEEPS_OUT = f"{guard_ring.OPEN_RING} that keeps out other cells"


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


def ota_region(name="ota_tgate"):
    """Return a transmission gate, its pfets in an n-tap ring and all in a p-tap ring, taken as an ota region."""
    cell = tgate(name)
    cell.role = "ota"
    return cell


REGIONS = {"cap_array": lambda: block("array", label=""), "ota": ota_region}


def enclosed(name, region, others=(), tie_region=True):
    """Return a top cell with a region and other cells in a row inside one p-tap ring tied to VSS."""
    cells = [region, *others]
    top = Cell(name, sorted({port for cell in cells for port in cell.ports}))

    # Place the region where it was drawn and the others in a row to its right
    top.add_instance("X0", region, {port: port for port in region.ports})
    x = ring_cells.extent(region)[2] + GAP
    for index, cell in enumerate(others, 1):
        box = ring_cells.extent(cell)
        top.add_instance(f"X{index}", cell, {port: port for port in cell.ports}, origin=(x - box[0], 0))
        x += box[2] - box[0] + GAP

    # Tie the region's ring and the outer ring to VSS
    if tie_region:
        ring_cells.label_ring(top, *ring_cells.outer_ring(region))
    ring_cells.enclose(top, ring_cells.extent(top), GAP, WIDTH)
    return top


@pytest.mark.parametrize("role", ["cap_array", "ota"])
def test_outer_ring_does_not_count_for_a_region_that_lost_its_own(role, tmp_path):
    region = REGIONS[role]()
    top = enclosed(f"shared_{role}", region, [switch()])
    findings = run(top, tmp_path)
    assert [finding.passed for finding in findings] == [True]
    outer, _ = ring_cells.outer_ring(region)
    assert findings[0].text.startswith(f"p-tap ring ({outer[0] / 1000:g},{outer[1] / 1000:g};")

    # Leave out the region's own ring
    top.instances[0].cell = ring_cells.without_ring(region)
    findings = run(top, tmp_path)
    assert [finding.passed for finding in findings] == [False]
    assert findings[0].text.startswith(KEEPS_OUT)
    assert findings[0].text.endswith("also holds 2 devices of switch")


@pytest.mark.parametrize("role", ["cap_array", "ota"])
def test_outer_ring_counts_when_it_holds_nothing_else(role, tmp_path):
    region = REGIONS[role]()
    top = enclosed(f"alone_{role}", region)
    top.instances[0].cell = ring_cells.without_ring(region)
    findings = run(top, tmp_path)
    assert [finding.passed for finding in findings] == [True]


@pytest.mark.parametrize("order", [("switch", "switch_n"), ("switch_n", "switch")])
def test_every_foreign_device_is_counted(order, tmp_path):
    foreign = {"switch": switch(), "switch_n": switch("switch_n", p_width=0)}
    region = block("array", label="")
    top = enclosed("shared_two", region, [foreign[name] for name in order])
    top.instances[0].cell = ring_cells.without_ring(region)
    findings = run(top, tmp_path)
    assert [finding.passed for finding in findings] == [False]
    assert findings[0].text.startswith(KEEPS_OUT)
    assert findings[0].text.endswith("also holds 3 devices of switch, switch_n")


@pytest.mark.parametrize("tied", ["region", "outer"])
def test_untied_region_ring_is_not_saved_by_the_outer_ring(tied, tmp_path):
    top = enclosed(f"tied_{tied}", block("array", label=""), [switch()], tie_region=tied == "region")
    findings = run(top, tmp_path)
    assert [finding.passed for finding in findings] == [tied == "region"]
    if tied == "outer":
        assert findings[0].text == "p-tap ring (-3,-3;9,5) um is tied to no supply port (VDD, VSS)"


@pytest.mark.parametrize("spot, passed", [("into_hole", False), ("flush_with_hole", True), ("beyond_ring", True)])
def test_foreign_device_at_the_region_ring(spot, passed, tmp_path):
    top = Cell(f"near_{spot}", ["TOP", "BOTTOM", "VSS"])
    top.add_instance("A", block("array", label=""), {"TOP": "TOP", "BOTTOM": "BOTTOM", "VSS": "VSS"})
    top.add_label("VSS", "met1", (2000, OUTER[1], 2500, OUTER[1] + WIDTH))

    # Put the right edge of a bare nfet one grid step into the hole, on its edge or one step left of the ring
    shapes = mos.device_shapes(mos.NFET, 1.0, 0.15, 1)
    right = max(box[2] for _, box in shapes)
    edge = {"into_hole": LEFT[2] + tech.GRID_NM, "flush_with_hole": LEFT[2], "beyond_ring": OUTER[0] - tech.GRID_NM}
    top.add_device("MX", mos.NFET, {"d": "VSS", "g": "VSS", "s": "VSS", "b": "VSS"},
                   origin=(edge[spot] - right, 0), w=1.0, l=0.15)
    findings = run(top, tmp_path)
    assert [finding.passed for finding in findings] == [passed]
    if not passed:
        assert findings[0].text == f"{KEEPS_OUT}, the tap ring (-3,-3;9,5) um around them also holds 1 device of {top.name}"


def test_device_in_a_subcell_of_the_region_passes(tmp_path):
    holder = Cell("unit_holder", ["TOP", "BOTTOM"])
    for index, x in enumerate((0, 4000)):
        holder.add_device(f"C{index}", MIM, {"c0": "TOP", "c1": "BOTTOM"}, origin=(x, 0), w=2.0, l=2.0)
    region = Cell("array_nested", ["TOP", "BOTTOM", "VSS"], role="cap_array")
    region.add_instance("XU", holder, {"TOP": "TOP", "BOTTOM": "BOTTOM"})
    for layer, box in ptap_ring(OUTER, WIDTH):
        region.add_shape(layer, box, "VSS")
    findings = run(enclosed("shared_nested", region, [switch()]), tmp_path)
    assert [finding.passed for finding in findings] == [True]
    assert findings[0].text == "p-tap ring (-3,-3;9,5) um tied to VSS"


def test_region_without_devices_fails(tmp_path):
    cell = Cell("ring_only", ["VSS"], role="cap_array")
    for layer, box in ptap_ring(OUTER, WIDTH):
        cell.add_shape(layer, box, "VSS")
    cell.add_label("VSS", "met1", (2000, OUTER[1], 2500, OUTER[1] + WIDTH))
    findings = run(cell, tmp_path)
    assert [finding.passed for finding in findings] == [False]
    assert findings[0].text == "ring_only has no devices"


@pytest.mark.parametrize("garble", ["device_missing", "cell_undescribed"])
def test_gds_unlike_its_description_fails(garble, tmp_path):
    nets = {"TOP": "TOP", "BOTTOM": "BOTTOM", "VSS": "VSS"}
    drawn = Cell("wrap", ["TOP", "BOTTOM", "VSS"])
    drawn.add_instance("A", block("array", label=""), nets)
    described = Cell("wrap", ["TOP", "BOTTOM", "VSS"])
    array = block("array" if garble == "device_missing" else "other", label="")
    if garble == "device_missing":
        array.add_device("C2", MIM, {"c0": "TOP", "c1": "BOTTOM"}, origin=(0, 3000), w=2.0, l=2.0)
    described.add_instance("A", array, nets)
    path = tmp_path / "wrap.gds"
    write_gds(drawn, path)
    findings = guard_ring.check_gds(path, described)
    print(findings[0].line())
    assert [finding.passed for finding in findings] == [False]
    assert findings[0].text.startswith(f"{path} does not match the description")
    reason = {"device_missing": "array places 2 devices in the GDS and 3 in its description",
              "cell_undescribed": "wrap places array, which is neither a described cell nor a device"}
    assert findings[0].text.endswith(reason[garble])


def test_built_ota_fc_passes(tmp_path):
    findings = run(ota_fc(), tmp_path)
    assert [finding.place.split(" ")[0] for finding in findings] == ["ota_fc/ota_fc_cmfb", "ota_fc"]
    assert all(finding.passed for finding in findings)


def test_ota_fc_cmfb_array_without_its_ring_fails(tmp_path):
    cell = ota_fc()
    caps = next(instance for instance in cell.instances if instance.cell.role == "cap_array")
    caps.cell = ring_cells.without_ring(caps.cell)
    findings = run(cell, tmp_path)
    assert [finding.passed for finding in findings] == [False, True]
    assert findings[0].text.startswith(KEEPS_OUT)
    assert findings[0].text.endswith("devices of ota_fc")
