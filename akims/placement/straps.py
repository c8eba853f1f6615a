# MIM unit placement and strap routing, in nm

from dataclasses import dataclass, field
from fractions import Fraction

from akims import tech
from akims.tiler import DUMMY, Pattern, PatternError


@dataclass
class Unit:
    """Edges of a unit relative to its origin, the lower left corner of its top plate."""
    width: int
    height: int
    enclosure: int                  # bottom plate beyond the top plate


def _um(rule):
    return tech.nm(tech.RULES[rule])


@dataclass
class Rules:
    # Neighbouring bottom plates apart by capm.2b, each plate capm.3 beyond its capm
    gap: int = _um("capm.2b") + 2 * _um("capm.3")
    # Unrelated met3 away from every capm (capm.11) and from every bottom plate (capm.2b)
    clearance: int = max(_um("capm.11"), _um("capm.2b") + _um("capm.3"))
    track: int = 400                # straps and tabs, over m3.1 and m4.1 to enclose their cuts
    lane: int = 800                 # strap pitch, leaving m4.2 and m3.2 with margin
    cut: int = _um("via3.1")        # via2.1a and via3.1 are both 0.2 um
    landing: int = 400              # via3 from met4 down to the start of a top tab
    ring_gap: int = 1500            # bottom plate to the inner edge of the guard ring
    ring_width: int = 500
    exit: int = 1000                # strap end beyond the guard ring


@dataclass
class Site:
    label: str
    column: int
    row: int
    x: int
    y: int


@dataclass
class Tab:
    x: int
    y0: int
    y1: int


@dataclass
class Strap:
    net: str
    plate: str                      # "top" or "bottom"
    side: str                       # "left" or "right", where the strap leaves the array
    labels: tuple
    tabs: list = field(default_factory=list)
    zone: str = ""                  # "upper", "lower" or "mixed": the rows its units lie in
    lane: int = -1
    y: int = 0                      # lower edge of the strap
    x0: int = 0
    x1: int = 0


@dataclass
class Plan:
    pattern: Pattern
    unit: Unit
    rules: Rules
    sites: list
    straps: list
    column_x: list
    row_y: list
    channel: tuple                  # lowest and highest y of the strap channel
    ring: tuple                     # outer box of the guard ring
    shields: list = field(default_factory=list)     # shield straps across the array, tied to the ring


def tab_offsets(unit, rules):
    """Return the x offsets of the tabs: top and bottom, and the pair a lower tab moves to on a clash."""
    span = unit.width + 2 * unit.enclosure
    step = span // 5 // 5 * 5
    offsets = [-unit.enclosure + step * index - rules.track // 2 for index in range(1, 5)]
    return {"top": offsets[0], "bottom": offsets[1]}, {"top": offsets[2], "bottom": offsets[3]}


def plan(pattern, unit, nets, rules=None, lanes=None, shield="VSS"):
    """Place the units and route one strap per net and plate.

    nets maps each label to its (top net, bottom net). Labels that share a net share its strap.
    lanes, when given, sets the lanes from the lower core row up, each a list of (plate, net); a
    top-plate lane of the net shield, which no unit has, is a shield strap across the array, on
    met4, that the array ties to its guard ring at both ends. By default the straps are packed.
    """
    rules = rules or Rules()
    if pattern.kind != "mim":
        raise PatternError(f"the strap router places MIM units, not a {pattern.kind} pattern")
    core_rows = pattern.height - 2
    if core_rows not in (1, 2):
        raise PatternError(f"the strap router serves cores of one or two rows, not {core_rows}")
    missing = sorted({label for label, _, _ in pattern.sites() if label != DUMMY} - set(nets))
    if missing:
        raise PatternError(f"labels {missing} have no nets")

    # Gather straps by net
    straps = {}
    for label, _, _ in pattern.sites():
        if label == DUMMY:
            continue
        for plate, net in zip(("top", "bottom"), nets[label]):
            strap = straps.setdefault((plate, net), Strap(net, plate, "", ()))
            if label not in strap.labels:
                strap.labels += (label,)
    for plate, net in straps:
        if plate == "top" and ("bottom", net) in straps:
            raise PatternError(f"net {net} is on both plates")

    # Choose the exit side nearest each strap's units, on a tie the side of its highest unit
    middle = Fraction(pattern.width - 1, 2)
    channel_row = 1
    for strap in straps.values():
        places = [(row, column) for label, column, row in pattern.sites() if label in strap.labels]
        mean = Fraction(sum(column for _, column in places), len(places))
        if mean == middle:
            mean = max(places, key=lambda place: (place[0], -place[1]))[1]
        strap.side = "left" if mean <= middle else "right"
        rows = {row for row, _ in places}
        strap.zone = "mixed" if len(rows) > 1 else ("upper" if channel_row + 1 in rows else "lower")

    # Place columns and find the strap ends beyond the guard ring
    pitch = unit.width + rules.gap
    column_x = [column * pitch for column in range(pattern.width)]
    left_plate = -unit.enclosure
    right_plate = column_x[-1] + unit.width + unit.enclosure
    left_end = left_plate - rules.ring_gap - rules.ring_width - rules.exit
    right_end = right_plate + rules.ring_gap + rules.ring_width + rules.exit

    # Give every unit a tab into the channel, mirrored above and below it
    offsets, moved = tab_offsets(unit, rules)
    for strap in straps.values():
        for label, column, row in pattern.sites():
            if label in strap.labels:
                side = "upper" if row == channel_row + 1 else "lower"
                strap.tabs.append((side, Tab(column_x[column] + offsets[strap.plate], 0, 0), column))
        xs = [tab.x for _, tab, _ in strap.tabs]
        if strap.side == "left":
            strap.x0, strap.x1 = left_end, max(xs) + rules.track
        else:
            strap.x0, strap.x1 = min(xs), right_end

    # Pack each zone's straps into lanes, counted from the zone's own edge
    zones = {}
    order = {"bottom": 0, "top": 1}
    for zone in ("upper", "lower"):
        members = sorted((strap for strap in straps.values() if strap.zone == zone),
                         key=lambda strap: (order[strap.plate], strap.side, strap.net))
        zones[zone] = pack(members, [], rules)
    mixed = [strap for strap in straps.values() if strap.zone == "mixed"]
    left = sorted((strap for strap in mixed if strap.side == "left"), key=lambda strap: (order[strap.plate], strap.net))
    right = sorted((strap for strap in mixed if strap.side == "right"), key=lambda strap: (-order[strap.plate], strap.net))
    given, lanes = lanes, pack(left, [], rules)
    lanes.reverse()
    lanes = pack(right, lanes, rules)
    lanes.reverse()
    stack = zones["lower"] + lanes + list(reversed(zones["upper"]))
    if given is not None:
        stack = ordered_lanes(given, straps, shield, left_end, right_end)
    for index, occupants in enumerate(stack):
        for strap in occupants:
            strap.lane = index

    # Place rows around a channel sized for the lanes
    landing = rules.clearance + rules.landing + rules.track
    channel_height = 2 * landing + len(stack) * rules.lane - (rules.lane - rules.track)
    row_y = [0]
    for row in range(1, pattern.height):
        gap = channel_height if row - 1 == channel_row else rules.gap
        row_y.append(row_y[-1] + unit.height + gap)
    lower_top = row_y[channel_row] + unit.height
    upper_bottom = row_y[channel_row + 1]

    # Run each tab from its unit to its lane
    for strap in straps.values():
        strap.y = lower_top + landing + strap.lane * rules.lane
        for side, tab, _ in strap.tabs:
            if side == "upper":
                tab.y0, tab.y1 = upper_bottom, strap.y
            else:
                tab.y0, tab.y1 = lower_top, strap.y + rules.track

    # Move a lower tab aside where it would run into an upper tab of another net
    for strap in straps.values():
        for side, tab, column in strap.tabs:
            if side != "lower":
                continue
            for other in straps.values():
                if other.net == strap.net or other.plate != strap.plate:
                    continue
                for other_side, other_tab, other_column in other.tabs:
                    if other_side == "upper" and other_column == column and other_tab.y1 < tab.y1 + rules.lane:
                        tab.x = column_x[column] + moved[strap.plate]
        xs = [tab.x for _, tab, _ in strap.tabs]
        if strap.side == "left":
            strap.x1 = max(xs) + rules.track
        else:
            strap.x0 = min(xs)
    clash = [(a.net, b.net) for a in straps.values() for b in straps.values()
             if a.lane == b.lane and a.net < b.net and not (a.x1 + rules.lane <= b.x0 or b.x1 + rules.lane <= a.x0)]
    if clash:
        raise PatternError(f"straps {clash} overlap after their tabs moved aside")
    for strap in straps.values():
        strap.tabs = [(side, tab) for side, tab, _ in strap.tabs]
    shields = [strap for occupants in stack for strap in occupants if strap.side == "both"]
    for strap in shields:
        strap.y = lower_top + landing + strap.lane * rules.lane

    sites = [Site(label, column, row, column_x[column], row_y[row]) for label, column, row in pattern.sites()]
    inner = (left_plate - rules.ring_gap, -unit.enclosure - rules.ring_gap,
             right_plate + rules.ring_gap, row_y[-1] + unit.height + unit.enclosure + rules.ring_gap)
    ring = (inner[0] - rules.ring_width, inner[1] - rules.ring_width,
            inner[2] + rules.ring_width, inner[3] + rules.ring_width)
    ordered = sorted(straps.values(), key=lambda strap: (strap.lane, strap.side, strap.net))
    return Plan(pattern, unit, rules, sites, ordered, column_x, row_y, (lower_top, upper_bottom), ring, shields)


def ordered_lanes(order, straps, shield, left_end, right_end):
    """Return the lanes in the order given, with a shield strap for each lane of the shield net."""
    stack, placed = [], set()
    for lane in order:
        occupants = []
        for plate, net in lane:
            if (plate, net) in straps:
                occupants.append(straps[(plate, net)])
                placed.add((plate, net))
            elif net == shield and plate == "top":
                occupants.append(Strap(net, plate, "both", (), x0=left_end, x1=right_end, zone="shield"))
            else:
                raise PatternError(f"lane {lane} names the {plate} plate of {net}, which no unit has")
        stack.append(occupants)
    missing = sorted(set(straps) - placed)
    if missing:
        raise PatternError(f"the lanes leave out the straps {missing}")
    return stack


def pack(straps, lanes, rules):
    """Put each strap in the first lane whose straps leave room beside it."""
    for strap in straps:
        for occupants in lanes:
            if all(strap.x1 + rules.lane <= other.x0 or other.x1 + rules.lane <= strap.x0 for other in occupants):
                occupants.append(strap)
                break
        else:
            lanes.append([strap])
    return lanes

