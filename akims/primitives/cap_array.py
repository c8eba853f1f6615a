# Common-centroid MIM unit arrays

from akims import tech, tiler
from akims.placement import straps
from akims.circuit import Cell
from akims.layout import mim, ring
from akims.layout.shapes import centred

MIM = "sky130_fd_pr__cap_mim_m3_1"
UNIT_UM = 7.1

STAGE_PATTERN = """
D D   D   D
D C1P C2N D
D C2P C1N D
D D   D   D
"""

HOLD_PATTERN = """
D D   D   D   D   D
D CSP CAP CBN CSN D
D CSN CBP CAN CSP D
D D   D   D   D   D
"""


def array(name, pattern, nets, ports, w_um=UNIT_UM, l_um=UNIT_UM, rules=None, lanes=None):
    """Build a unit array cell from a checked pattern and the nets of each label.

    lanes, when given, orders the strap lanes and may add shield straps (see straps.plan).
    """
    width, height, enclosure = mim.unit_edges(w_um, l_um)
    unit = straps.Unit(width, height, enclosure)
    plan = straps.plan(pattern, unit, nets, rules, lanes=lanes)
    rules = plan.rules
    cell = Cell(name, ports, role="cap_array")

    # Place the units, dummies shorted to VSS
    units = {}
    for site in plan.sites:
        units.setdefault(site.label, []).append(site)
    for label, sites in sorted(units.items()):
        for index, site in enumerate(sites, start=1):
            device = label if len(sites) == 1 and label != tiler.DUMMY else f"{label}{index}"
            top, bottom = ("VSS", "VSS") if label == tiler.DUMMY else nets[label]
            cell.add_device(device, MIM, {"c0": top, "c1": bottom}, origin=(site.x, site.y),
                            role="dummy" if label == tiler.DUMMY else "unit", w=w_um, l=l_um)

    # Draw the straps, their tabs and their ports
    for strap in plan.straps:
        layer = "met4" if strap.plate == "top" else "met2"
        cell.add_shape(layer, (strap.x0, strap.y, strap.x1, strap.y + rules.track), strap.net)
        for side, tab in strap.tabs:
            draw_tab(cell, strap, side, tab, unit, rules)
        end = strap.x0 if strap.side == "left" else strap.x1 - rules.exit
        if strap.net in ports:
            cell.add_label(strap.net, layer, (end, strap.y, end + rules.exit, strap.y + rules.track))

    # Tie each dummy outward to the guard ring
    for site in units.get(tiler.DUMMY, []):
        tie_dummy(cell, plan, site)
    for layer, box in ring.ptap_ring(plan.ring, rules.ring_width):
        cell.add_shape(layer, box, "VSS")
    bottom_side = plan.ring
    middle = (bottom_side[0] + bottom_side[2]) // 2
    cell.add_label("VSS", "met1", (middle - 250, bottom_side[1], middle + 250, bottom_side[1] + rules.ring_width))

    # Draw each shield strap across the array, tied to the guard ring at both ends
    for strap in plan.shields:
        cell.add_shape("met4", (strap.x0, strap.y, strap.x1, strap.y + rules.track), strap.net)
        for middle in (plan.ring[0] + rules.ring_width // 2, plan.ring[2] - rules.ring_width // 2):
            tie_shield(cell, strap, middle, rules)
    return cell


def tie_shield(cell, strap, x, rules):
    """Drop a met4 shield strap to the ring's met1 at x, through via3, met3, via2, met2 and via1."""
    y = strap.y + rules.track // 2
    pad = rules.ring_width // 2
    for layer, size in (("via3", rules.cut), ("via2", rules.cut), ("via1", 150)):
        cell.add_shape(layer, (x - size // 2, y - size // 2, x + size // 2, y + size // 2), strap.net)
    for layer in ("met3", "met2"):
        cell.add_shape(layer, (x - pad, y - pad, x + pad, y + pad), strap.net)


def draw_tab(cell, strap, side, tab, unit, rules):
    """Run one unit's plate down or up to its strap, with a via at the strap."""
    x, track, cut = tab.x, rules.track, rules.cut
    inset = (track - cut) // 2
    sense = -1 if side == "upper" else 1
    edge = tab.y0
    at_strap = (strap.y + inset, strap.y + inset + cut)
    if strap.plate == "bottom":
        cell.add_shape("met3", ordered(x, edge - sense * unit.enclosure, x + track, tab.y1), strap.net)
        cell.add_shape("via2", (x + inset, at_strap[0], x + inset + cut, at_strap[1]), strap.net)
        return

    # Step a top plate from met4 down to met3 clear of every top plate
    start = edge + sense * rules.clearance
    reach = start + sense * (cut + 2 * inset)
    cell.add_shape("met4", ordered(x, edge - sense * inset, x + track, reach), strap.net)
    landing = ordered(x + inset, start + sense * inset, x + inset + cut, start + sense * (inset + cut))
    cell.add_shape("via3", landing, strap.net)
    cell.add_shape("met3", ordered(x, start, x + track, tab.y1), strap.net)
    cell.add_shape("via3", (x + inset, at_strap[0], x + inset + cut, at_strap[1]), strap.net)


def ordered(x0, y0, x1, y1):
    return (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def tie_dummy(cell, plan, site):
    """Short a dummy's plates together and to the guard ring beside it."""
    unit, rules = plan.unit, plan.rules
    pattern = plan.pattern
    if site.column == 0:
        sense, axis = -1, "x"
    elif site.column == pattern.width - 1:
        sense, axis = 1, "x"
    else:
        sense, axis = (-1 if site.row == 0 else 1), "y"
    half = rules.track // 2
    ring_middle = {
        ("x", -1): plan.ring[0] + rules.ring_width // 2,
        ("x", 1): plan.ring[2] - rules.ring_width // 2,
        ("y", -1): plan.ring[1] + rules.ring_width // 2,
        ("y", 1): plan.ring[3] - rules.ring_width // 2,
    }[(axis, sense)]
    across = site.y + unit.height // 2 if axis == "x" else site.x + unit.width // 2
    edge = {
        ("x", -1): site.x, ("x", 1): site.x + unit.width,
        ("y", -1): site.y, ("y", 1): site.y + unit.height,
    }[(axis, sense)]
    via_at = edge + sense * (unit.enclosure + 600)
    pieces = [
        ("met3", (edge - sense * half, ring_middle + sense * rules.ring_width // 2), rules.track),
        ("met4", (edge - sense * half, via_at + sense * half), rules.track),
        ("via3", (via_at - rules.cut // 2, via_at + rules.cut // 2), rules.cut),
        ("via2", (ring_middle - rules.cut // 2, ring_middle + rules.cut // 2), rules.cut),
        ("met2", (ring_middle - half, ring_middle + half), rules.track),
        ("via1", (ring_middle - 75, ring_middle + 75), 150),
    ]
    for layer, (start, stop), breadth in pieces:
        lo, hi = min(start, stop), max(start, stop)
        if axis == "x":
            box = (lo, across - breadth // 2, hi, across + breadth // 2)
        else:
            box = (across - breadth // 2, lo, across + breadth // 2, hi)
        cell.add_shape(layer, box, "VSS")


STAGE_GROUPS = {"C1": ("C1P", "C1N"), "C2": ("C2P", "C2N")}
STAGE_RATIO = {"C1": 1, "C2": 1}
STAGE_NETS = {"C1P": ("TOPP", "C1P"), "C2P": ("TOPP", "C2P"), "C1N": ("TOPN", "C1N"), "C2N": ("TOPN", "C2N")}

HOLD_GROUPS = {"CS": ("CSP", "CSN"), "CA": ("CAP", "CAN"), "CB": ("CBP", "CBN")}
HOLD_RATIO = {"CS": 2, "CA": 1, "CB": 1}
HOLD_NETS = {label: (f"{label}_TOP", f"{label}_BOTTOM") for labels in HOLD_GROUPS.values() for label in labels}


def cap_array():
    pattern = tiler.parse(STAGE_PATTERN, STAGE_GROUPS, STAGE_RATIO)
    return array("cap_array", pattern, STAGE_NETS, ["TOPP", "TOPN", "C1P", "C2P", "C1N", "C2N", "VSS"])


def cap_array_hold():
    pattern = tiler.parse(HOLD_PATTERN, HOLD_GROUPS, HOLD_RATIO)
    ports = [net for label in HOLD_NETS for net in HOLD_NETS[label]] + ["VSS"]
    return array("cap_array_hold", pattern, HOLD_NETS, ports)
