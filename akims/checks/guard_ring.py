# Closed guard-ring rule

import argparse
import pathlib
import sys
from dataclasses import dataclass

import klayout.db as db

from akims.build import CELLS
from akims.circuit import CircuitError

ROLES = ("ota", "cap_array")
OPEN_RING = "no closed tap ring around the devices"

# Layer numbers are kept here rather than taken from akims.tech, because a rule that shares the writer's table would share its mistakes
LAYERS = {
    "tap": (65, 44),
    "psdm": (94, 20),
    "nsdm": (93, 44),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
}
TEXTS = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
IMPLANTS = {"p-tap": "psdm", "n-tap": "nsdm"}

# Split via3 by capm, because a via3 on capm joins the top plate to met4 only, and taking it as met3 to met4 would short the MIM plates
STACK = [
    ("tap", "licon", "li1"),
    ("li1", "mcon", "met1"),
    ("met1", "via1", "met2"),
    ("met2", "via2", "met3"),
    ("met3", "via3_met3", "met4"),
    ("capm", "via3_capm", "met4"),
]


@dataclass
class Finding:
    place: str
    passed: bool
    text: str

    def line(self):
        return f"{self.place}: {'PASS' if self.passed else 'FAIL'} {self.text}"


def read_layers(layout, top):
    layers = {}
    for name, pair in LAYERS.items():
        index = layout.find_layer(*pair)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        layers[name] = region.merged()
    layers["via3_capm"] = layers["via3"].overlapping(layers["capm"])
    layers["via3_met3"] = layers["via3"].not_overlapping(layers["capm"])
    return layers


class Mismatch(Exception):
    pass


@dataclass
class Placed:
    box: db.Box
    owner: str
    above: tuple


def survey(layout, top, cells):
    """Return every placement of a described cell and every device below the top cell, in top coordinates.

    A device is an instance of a leaf cell that the description does not name. Every described cell must place
    exactly as many devices and cells in the GDS as its description holds, so that no device goes unseen.
    """
    described = {cell.name: cell for cell in cells}
    places = []
    devices = []
    counted = set()

    def walk(cell, trans, above):
        here = len(places)
        places.append((cell.name, trans))
        above = above + (here,)
        own = below = 0
        for instance in cell.each_inst():
            child = instance.cell
            for step in instance.cell_inst.each_cplx_trans():
                if child.name in described:
                    below += 1
                    walk(child, trans * step, above)
                elif not child.is_leaf():
                    raise Mismatch(f"{cell.name} places {child.name}, which is neither a described cell nor a device")
                elif child.bbox().empty():
                    raise Mismatch(f"{cell.name} places {child.name}, a device cell with no shapes")
                else:
                    own += 1
                    devices.append(Placed(child.bbox().transformed(trans * step), cell.name, above))

        # Compare each cell once with its description
        if cell.name in counted:
            return
        counted.add(cell.name)
        description = described[cell.name]
        if own != len(description.devices):
            raise Mismatch(f"{cell.name} places {own} devices in the GDS and {len(description.devices)} "
                           f"in its description")
        if below != len(description.instances):
            raise Mismatch(f"{cell.name} places {below} cells in the GDS and {len(description.instances)} "
                           f"in its description")

    walk(top, db.ICplxTrans(), ())
    return places, devices


def flood(layers, seed):
    """Return every shape connected to the seed tap, by layer."""
    net = {name: db.Region() for name in layers}
    net["tap"] = seed
    conductors = [(a, b) for lower, cut, upper in STACK for a, b in ((lower, cut), (cut, upper))]
    changed = True
    while changed:
        changed = False
        for first, second in conductors + [(b, a) for a, b in conductors]:
            grown = layers[second].overlapping(net[first] + net[second])
            if grown.count() > net[second].count():
                net[second] = grown
                changed = True
    return net


def supply_labels(layout, top, supplies):
    labels = []
    for metal, pair in TEXTS.items():
        index = layout.find_layer(*pair)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text() and shape.text.string in supplies:
                point = shape.text.trans.disp
                labels.append((shape.text.string, metal, db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
    return labels


def enclosing_rings(tap, devices):
    """Return the tap polygons with a hole around every device, each with its hole, innermost first."""
    rings = []
    for polygon in tap.each():
        for hole in range(polygon.holes()):
            inside = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            if (devices - inside).is_empty():
                rings.append((inside.area(), inside, polygon))
    return [(inside, polygon) for _, inside, polygon in sorted(rings, key=lambda ring: ring[0])]


def held(inside, foreign):
    """Return the foreign devices that share area with a ring's hole."""
    frame = inside.bbox()
    return [device for device in foreign
            if device.box.overlaps(frame) and not inside.overlapping(db.Region(device.box)).is_empty()]


def intruders(devices):
    owners = sorted({device.owner for device in devices})
    names = ", ".join(owners[:3])
    more = len(owners) - 3
    if more > 0:
        names += f" and {more} more cell{'s' if more > 1 else ''}"
    return f"{len(devices)} device{'s' if len(devices) > 1 else ''} of {names}"


def judge(layers, labels, devices, foreign, dbu, supplies):
    rings = enclosing_rings(layers["tap"], devices)
    if not rings:
        return False, OPEN_RING

    # Drop every ring that also holds a device of another cell
    clean = [polygon for inside, polygon in rings if not held(inside, foreign)]
    if not clean:
        inside, polygon = rings[0]
        box = polygon.bbox().to_dtype(dbu)
        return False, (f"{OPEN_RING} that keeps out other cells, the tap ring {box} um around them "
                       f"also holds {intruders(held(inside, foreign))}")

    # Take the innermost ring that carries an implant and reaches a supply label
    reasons = []
    for polygon in clean:
        box = polygon.bbox().to_dtype(dbu)
        ring = db.Region(polygon)
        kinds = [kind for kind, implant in IMPLANTS.items() if (ring - layers[implant]).is_empty()]
        if not kinds:
            reasons.append(f"tap ring {box} um has neither psdm nor nsdm over it")
            continue
        net = flood(layers, ring)
        tied = sorted({port for port, metal, spot in labels if not net[metal].interacting(db.Region(spot)).is_empty()})
        if tied:
            return True, f"{kinds[0]} ring {box} um tied to {', '.join(tied)}"
        reasons.append(f"{kinds[0]} ring {box} um is tied to no supply port ({', '.join(supplies) or 'none declared'})")
    return False, reasons[0]


def check_gds(path, description):
    """Check every region of role ota or cap_array in a GDS file against its cell description."""
    # Read the layout and the description
    path = pathlib.Path(path)
    name = description.name
    if not path.is_file():
        return [Finding(name, False, f"{path} is missing")]
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        return [Finding(name, False, f"{path} is unreadable ({error})")]
    top = layout.cell(name)
    if top is None:
        return [Finding(name, False, f"{path} holds no cell {name}")]
    try:
        cells = description.hierarchy()
    except CircuitError as error:
        return [Finding(name, False, f"description is unusable ({error})")]

    # Find every device and every placement of a described cell
    try:
        places, devices = survey(layout, top, cells)
    except Mismatch as error:
        return [Finding(name, False, f"{path} does not match the description, {error}")]

    # Flatten the conductors and the supply labels of the top cell once
    layers = read_layers(layout, top)
    labels = supply_labels(layout, top, description.supplies)
    scale = db.CplxTrans(layout.dbu)

    # Check every placement of every region against the devices inside and outside its subtree
    findings = []
    regions = [cell for cell in cells if cell.role in ROLES]
    if not regions:
        return [Finding(name, True, f"no region of role {' or '.join(ROLES)}, nothing to enclose")]
    for cell in regions:
        spots = [(index, trans) for index, (placed, trans) in enumerate(places) if placed == cell.name]
        if not spots:
            findings.append(Finding(f"{name}/{cell.name}", False, f"{cell.role} cell {cell.name} is placed nowhere"))
        for index, trans in spots:
            where = name if cell.name == name else f"{name}/{cell.name} at {(scale * trans * scale.inverted()).disp}"
            own = db.Region()
            foreign = []
            for device in devices:
                if index in device.above:
                    own.insert(device.box)
                else:
                    foreign.append(device)
            if own.is_empty():
                findings.append(Finding(where, False, f"{cell.name} has no devices"))
                continue
            passed, text = judge(layers, labels, own, foreign, layout.dbu, description.supplies)
            findings.append(Finding(where, passed, text))
    return findings


def check_cell(name, build="build"):
    if name not in CELLS:
        return [Finding(name, False, "no description, the cell is not in akims.build.CELLS")]
    return check_gds(pathlib.Path(build) / "gds" / f"{name}.gds", CELLS[name]())


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check that every ota and cap_array region has a closed, tied tap ring of its own.")
    parser.add_argument("--build", default="build", help="build folder holding gds/CELL.gds")
    parser.add_argument("cells", nargs="+", help="cells to check")
    args = parser.parse_args(argv)
    failed = 0
    total = 0
    for name in args.cells:
        for finding in check_cell(name, args.build):
            print(finding.line())
            total += 1
            failed += not finding.passed
    print(f"guard rings: {total} checked, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
