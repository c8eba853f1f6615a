# Banded MOS placement and routing, in nm

from dataclasses import dataclass, field

from akims import tech
from akims.layout import mos
from akims.layout.shapes import cuts
from akims.placement.mos_rows import MosRules, column_nets, draw_rings, place_row, tie_dummy, unit_geometry
from akims.tiler import PatternError

HOLE = "hole"
SIDES = ("left", "right")


def _um(rule):
    return tech.nm(tech.RULES[rule])


@dataclass
class BandRules(MosRules):
    segment_gap: int = 340          # diffusions of neighbouring segments, as rules.gap
    spine_space: int = 600          # ends of two spines that share a column
    inner_track: int = 400          # met3 spines at the hole's edges, wide enough for via2 and via3 (m3.4, via3.5)
    inner_pitch: int = 800          # over m3.2
    inner_gap: int = 800            # a band's part to the nearest inner spine, and the hole's block to its nearest
    bridge_gap: int = 450           # the bands on either side of the well gap to a bridge in it
    inner_least: int = 700          # met3 spine length, over m3.6 (0.24 um2 at 0.4 um wide)


@dataclass
class Track:
    net: str
    band: int
    part: int                       # 0 in a band with no hole; 0 left of the hole, 1 right of it
    side: str                       # "below" for sources and drains, "above" for gates, "gap" for a bridge
                                    # in the well gap below the band
    vias: list                      # x of the via1 to each column or gate
    ends: list = field(default_factory=list)    # x of the spine or ring middles that the track reaches
    inner: list = field(default_factory=list)   # x of the middles of met3 spines that the track reaches by via2
    slot: int = 0
    y: int = 0                      # lower edge
    join: bool = False              # reaches the spines on both sides, to join them
    reached: list = field(default_factory=list)   # ids of the spines that the track reaches
    rings: list = field(default_factory=list)     # sides of the ring that a supply's track reaches

    def span(self):
        xs = self.vias + self.ends + self.inner
        return min(xs), max(xs)


@dataclass
class Spine:
    net: str
    side: str                       # "left" or "right" of the middle, or "middle"
    kind: str                       # "outer": met1 beside the bands; "inner": met3 from the hole's edge
                                    # outward; "middle": met3 about the middle
    x: int = 0                      # left edge
    y0: int = 0
    y1: int = 0
    column: int = 0
    low: int = 0                    # lowest and highest track zone (2 x band, + 1 above the devices)
    high: int = 0

    @property
    def inner(self):
        return self.kind != "outer"


@dataclass
class BandPlan:
    rows: list                      # segments, in netlist order
    bands: list                     # segment indices (and HOLE) of each band, bottom band first
    origins: dict                   # unit name -> lower left corner of its diffusion
    tracks: list
    spines: list
    ptap: tuple
    ntap: tuple
    rules: BandRules
    reserved: tuple = None          # box kept free for the caller inside the hole
    hole: tuple = None              # the hole, from the parts' edges, over the holed bands and the reserved box
    bars: list = field(default_factory=list)    # (ring kind, x0, x1, y of lower edge)
    parts: list = field(default_factory=list)   # per band: (segment indices, x0, x1) of each part

    def spine(self, net, side, inner=False):
        return next((spine for spine in self.spines if spine.net == net and spine.side == side
                     and spine.inner == inner), None)

    def spines_of(self, track):
        """Return the spines that a track reaches."""
        return [spine for spine in self.spines if spine.net == track.net and id(spine) in track.reached]

    def band_of(self, index):
        return next(number for number, band in enumerate(self.bands) if index in band)


def _check(rows, bands):
    if not rows or not all(rows):
        raise PatternError("a banded layout needs at least one segment, and no segment may be empty")
    names = [unit.name for row in rows for unit in row]
    if len(set(names)) != len(names):
        raise PatternError(f"unit names repeat in {names}")
    placed = [index for band in bands for index in band if index != HOLE]
    if sorted(placed) != list(range(len(rows))):
        raise PatternError(f"the bands must place every segment once, and place {sorted(placed)} "
                           f"of {len(rows)} segments")
    kinds = []
    for number, band in enumerate(bands):
        if band.count(HOLE) > 1:
            raise PatternError(f"band {number + 1} has more than one hole")
        found = {unit.kind for index in band if index != HOLE for unit in rows[index]}
        if len(found) != 1:
            raise PatternError(f"band {number + 1} mixes {sorted(found)} or holds no device")
        kinds.append(found.pop())
    pfets = [number for number, kind in enumerate(kinds) if kind == mos.PFET]
    if pfets and pfets != list(range(pfets[0], pfets[-1] + 1)):
        raise PatternError(f"the PMOS bands {[number + 1 for number in pfets]} must follow each other, "
                           f"so that one n-well holds them")
    holed = [number for number, band in enumerate(bands) if HOLE in band]
    if holed and holed != list(range(holed[0], len(bands))):
        raise PatternError(f"the holed bands {[number + 1 for number in holed]} must be the top bands")
    return kinds, holed


def _grid(value):
    return value // tech.GRID_NM * tech.GRID_NM


def plan_bands(rows, bands, supplies, outer, inner=None, middle=None, edge=None, reserve=(0, 0), rules=None,
               bars=True, leaving=(), down=(), order=None, anchors=None, joins=None, bridges=None, pairs=None):
    """Place segments of MOS units in bands and give every net its tracks, spines and ring.

    rows are the segments in netlist order, each drawn as a row of mos_rows. bands lists the
    segment indices of each band from left to right, bottom band first; HOLE in a band leaves
    the middle free, and the holed bands (the top ones) keep a box of reserve (width, height)
    there for the caller, with the parts left and right of it. Every band holds one kind of
    device, and the PMOS bands follow each other in one n-well inside an n-tap ring.

    Spines join the tracks of a net. outer maps "left" and "right" to the nets whose met1 spines
    run beside the bands there, in order from the bands outward; a net on both lists has a spine
    on both sides. inner does the same for met3 spines that run over the parts from the edges of
    the hole outward, and edge for met3 spines that run over the outer ends of the bands, from
    the outermost unit inward. middle lists met3 spines about the middle, from the middle outward: a net
    alone on the middle (first only), or a pair (left net, right net) mirrored about it. A track
    in a holed band reaches the spines of its part's side; a track in another band reaches the
    middle spines and those on the sides of its vias. Spines whose tracks lie in bands that do
    not meet share a column. A net that needs a spine (more than one track, or in leaving) must
    be given one. Nets in down run their spines to the bottom edge of the cell.

    order gives the order in which the tracks of a band take their heights, nearest the devices
    first (default: by name, supplies last). anchors maps a band without a hole to the segment
    that it centres (default: the band is centred as a whole). A net with spines on both sides
    is joined through one track that reaches both: the one in the band that joins names for it,
    or else the track of a band without a hole whose vias come nearest the middle. bridges maps
    a net to a band without a hole where a track of its own joins its two spines, for a net that
    no such band carries, or to "gap" for a track in the gap between the n-well and the NMOS bands.
    pairs lists matched nets (left net, right net): their tracks share a height where they can,
    and where they cannot they take neighbouring heights, each nearer the devices as often as the
    other; their spines run over the same heights.
    """
    rules = rules or BandRules()
    inner, middle, edge = inner or {}, middle or [], edge or {}
    kinds, holed = _check(rows, bands)

    # Place each segment, then each band's parts about the middle, x = 0, with the hole between them
    local = [place_row(row, rules) for row in rows]
    widths = [xs[-1] + unit_geometry(row[-1]).extent for row, xs in zip(rows, local)]
    reserve_half = _grid(reserve[0] // 2 + tech.GRID_NM)
    hole_half = reserve_half + rules.inner_gap if holed else 0
    origins, parts = {}, []
    for number, band in enumerate(bands):
        if HOLE in band:
            split = band.index(HOLE)
            pieces = [band[:split], band[split + 1:]]
        else:
            pieces = [band]
        spans = [sum(widths[index] for index in piece) + rules.segment_gap * max(0, len(piece) - 1)
                 for piece in pieces]
        if len(pieces) == 1 and anchors and number in anchors:
            before = pieces[0][:pieces[0].index(anchors[number])]
            offset = sum(widths[index] for index in before) + rules.segment_gap * len(before)
            starts = [-offset - _grid(widths[anchors[number]] // 2)]
        elif len(pieces) == 1:
            starts = [-_grid(spans[0] // 2)]
        else:
            starts = [-hole_half - spans[0], hole_half]
        band_parts = []
        for piece, start, span in zip(pieces, starts, spans):
            x = start
            for index in piece:
                for unit, offset in zip(rows[index], local[index]):
                    origins[unit.name] = [x + offset, 0]
                x += widths[index] + rules.segment_gap
            band_parts.append((piece, start, start + span))
        parts.append(band_parts)

    # Find each net's tracks, with the vias of its columns and gates
    tracks = []
    for number, band in enumerate(bands):
        for part, (piece, _, _) in enumerate(parts[number]):
            below, above, routed = {}, {}, set()
            for index in piece:
                for unit in rows[index]:
                    x0 = origins[unit.name][0]
                    shape = unit_geometry(unit)
                    for column, net in enumerate(column_nets(unit)):
                        x = x0 + shape.columns[column]
                        if x in routed:
                            continue
                        routed.add(x)
                        below.setdefault(net, []).append(x)
                    if not unit.dummy:
                        bar = shape.gate_bar
                        x = x0 + (bar[0] + bar[2]) // 2 // tech.GRID_NM * tech.GRID_NM
                        above.setdefault(unit.nets["g"], []).append(x)
            for side, nets in (("below", below), ("above", above)):
                for net, xs in nets.items():
                    tracks.append(Track(net, number, part, side, sorted(xs)))
    well_band = next((number for number in range(1, len(bands)) if kinds[number] != kinds[number - 1]), None)
    for net, number in (bridges or {}).items():
        if number == "gap":
            if well_band is None:
                raise PatternError(f"the bridge of {net} is in the well gap, and no band changes kind")
            tracks.append(Track(net, well_band, 0, "gap", [], join=True))
            continue
        if len(parts[number]) > 1:
            raise PatternError(f"the bridge of {net} is in band {number + 1}, which has a hole")
        tracks.append(Track(net, number, 0, "above", [], join=True))
    gap_bridges = [track for track in tracks if track.side == "gap"]

    # Give the nets their spines, and check that every net that needs one has one
    spines = []
    for side in SIDES:
        spines += [Spine(net, side, "outer") for net in outer.get(side, [])]
        spines += [Spine(net, side, "inner") for net in inner.get(side, [])]
        spines += [Spine(net, side, "edge") for net in edge.get(side, [])]
    for position, entry in enumerate(middle):
        if isinstance(entry, str):
            if position:
                raise PatternError(f"the middle spine of {entry} must come first, on the middle")
            spines.append(Spine(entry, "middle", "middle", -rules.inner_track // 2))
            continue
        offset = (position + (0 if isinstance(middle[0], str) else 1)) * rules.inner_pitch
        spines.append(Spine(entry[0], "left", "middle", -offset - rules.inner_track // 2))
        spines.append(Spine(entry[1], "right", "middle", offset - rules.inner_track // 2))
    counts = {}
    for track in tracks:
        counts[track.net] = counts.get(track.net, 0) + 1
    unknown = [net for net in leaving if net not in counts]
    if unknown:
        raise PatternError(f"nets {unknown} are to leave the bands, but no track carries them")
    needing = sorted(net for net, count in counts.items()
                     if (count > 1 or net in leaving) and net not in supplies)
    given = {spine.net for spine in spines}
    missing = [net for net in needing if net not in given]
    if missing:
        raise PatternError(f"nets {missing} need a spine, and none is given")
    stray = sorted(net for net in given if net not in counts)
    if stray:
        raise PatternError(f"nets {stray} are given spines, but no track carries them")

    # Decide which spines and ring sides each track reaches
    def holed_track(track):
        return len(parts[track.band]) > 1 and track.side != "gap"

    def reach(track):
        if track.join or not track.vias:
            return list(SIDES)
        if holed_track(track):
            return [SIDES[track.part]]
        sides = []
        if min(track.vias) < 0:
            sides.append("left")
        if max(track.vias) > 0:
            sides.append("right")
        return sides

    def connect(track):
        holed_band = holed_track(track)
        sides = reach(track)
        own = [spine for spine in spines if spine.net == track.net]
        if track.net in supplies:
            track.rings = sides if holed_band else list(SIDES)
        found = [spine for spine in own if spine.side in sides or (spine.kind == "middle" and not holed_band)]
        if not found and not holed_band:
            found = [spine for spine in own if spine.kind == "middle"] or own
            if found and found[0].side in SIDES:
                found = [spine for spine in found if spine.side == found[0].side]
        if track.net in needing and not found:
            place = f"the {sides[0]} part of band" if holed_band else "band"
            raise PatternError(f"net {track.net} in {place} {track.band + 1} has no spine to reach")
        track.reached = [id(spine) for spine in found]

    for track in tracks:
        connect(track)
    for net in sorted({spine.net for spine in spines}):
        sides = {spine.side for spine in spines if spine.net == net} & set(SIDES)
        if len(sides) < 2:
            continue
        full = [track for track in tracks if track.net == net and not holed_track(track)]
        if any({spine.side for spine in spines if id(spine) in track.reached} >= set(SIDES) for track in full):
            continue
        if joins and net in joins:
            full = [track for track in full if track.band == joins[net]] or full
        if not full:
            raise PatternError(f"net {net} has spines on both sides and no track in a band without a hole "
                               f"to join them; give it a bridge")
        best = min(full, key=lambda track: (min(abs(x) for x in track.vias or [0]), track.band, track.side))
        best.join = True
        connect(best)

    # Give each spine the zones of its tracks, and pack the spines of a side into columns
    for spine in spines:
        zones = [2 * track.band + {"below": 0, "above": 1, "gap": -1}[track.side] for track in tracks
                 if id(spine) in track.reached]
        if not zones:
            raise PatternError(f"the {spine.kind} {spine.side} spine of {spine.net} reaches no track")
        spine.low, spine.high = min(zones), max(zones)
        if spine.net in down:
            spine.low = -1
        if spine.net in leaving and spine.kind == "inner" and holed:
            spine.low, spine.high = min(spine.low, 2 * holed[0]), max(spine.high, 2 * holed[-1] + 1)
    for first, second in pairs or []:
        matched = [spine for spine in spines if spine.net in (first, second)]
        low, high = min(spine.low for spine in matched), max(spine.high for spine in matched)
        for spine in matched:
            spine.low, spine.high = low, high

    pfet_units = [unit.name for number, band in enumerate(bands) if kinds[number] == mos.PFET
                  for index in band if index != HOLE for unit in rows[index]]
    all_units = [unit.name for row in rows for unit in row]
    units = {unit.name: unit for row in rows for unit in row}

    def extent_x(names):
        return (min(origins[name][0] for name in names),
                max(origins[name][0] + unit_geometry(units[name]).extent for name in names))

    left, right = extent_x(all_units)
    left, right = min(left, -hole_half), max(right, hole_half)
    ntap_x = None
    if pfet_units:
        low, high = extent_x(pfet_units)
        ntap_x = (low - rules.ring_gap - rules.ring_width, high + rules.ring_gap + rules.ring_width)
        left, right = min(left, ntap_x[0]), max(right, ntap_x[1])
    spine_base = {"left": left - rules.spine_gap - rules.track, "right": right + rules.spine_gap}
    core = extent_x(all_units)
    for kind, lists in (("outer", outer), ("inner", inner), ("edge", edge)):
        for side in SIDES:
            columns = []
            for net in lists.get(side, []):
                spine = next(spine for spine in spines if spine.net == net and spine.side == side and spine.kind == kind)
                for column, held in enumerate(columns):
                    if all(spine.high < other.low or other.high < spine.low for other in held):
                        held.append(spine)
                        spine.column = column
                        break
                else:
                    columns.append([spine])
                    spine.column = len(columns) - 1
                if kind == "outer":
                    step = -spine.column if side == "left" else spine.column
                    spine.x = spine_base[side] + step * rules.pitch
                elif kind == "edge" and side == "left":
                    spine.x = core[0] + spine.column * rules.inner_pitch
                elif kind == "edge":
                    spine.x = core[1] - rules.inner_track - spine.column * rules.inner_pitch
                elif side == "left":
                    spine.x = -hole_half - rules.inner_track - spine.column * rules.inner_pitch
                else:
                    spine.x = hole_half + spine.column * rules.inner_pitch
    for side in SIDES:
        inners = [spine.x for spine in spines if spine.kind == "inner" and spine.side == side]
        edges = [spine.x for spine in spines if spine.kind == "edge" and spine.side == side]
        if inners and edges and (side == "left" and max(edges) + rules.inner_pitch > min(inners)
                                 or side == "right" and min(edges) < max(inners) + rules.inner_pitch):
            raise PatternError(f"the edge spines on the {side} run into the inner spines; the bands are too narrow")

    # Set the ends of every track, with the rings beyond every spine until they are placed
    far = 10 ** 9

    def ends(ring_x):
        for track in tracks:
            reached = [spine for spine in spines if id(spine) in track.reached]
            track.ends = [spine.x + rules.track // 2 for spine in reached if spine.kind == "outer"]
            track.inner = [spine.x + rules.inner_track // 2 for spine in reached if spine.kind != "outer"]
            if track.net in supplies:
                track.ends += [ring_x[supplies[track.net]][side] for side in track.rings]

    provisional = {"ptap": {"left": -far, "right": far}}
    if ntap_x:
        provisional["ntap"] = {"left": ntap_x[0] + rules.ring_width // 2, "right": ntap_x[1] - rules.ring_width // 2}
    ends(provisional)

    # Pack the tracks of each band and side into heights, nearest the devices first
    def rank(track):
        if order and track.net in order:
            return (1, order.index(track.net), track.part)
        return (3 if track.net in supplies else 2, track.net, track.part)

    room = rules.pitch - rules.track
    partner = {}
    for first, second in pairs or []:
        partner[first], partner[second] = second, first
    balance = {}                    # per pair: zones where its left net lay nearer the devices, less the right net's
    slots = {}

    def reach_of(track):
        low, high = track.span()
        return low - rules.via // 2 - rules.via_end, high + rules.via // 2 + rules.via_end

    def fits(span, held):
        return all(span[1] + room <= other[0] or other[1] + room <= span[0] for other in held)

    def mate_of(track, zone):
        other_part = 1 - track.part if len(parts[track.band]) > 1 else 0
        return next((other for other in zone if other.net == partner.get(track.net) and other.part == other_part),
                    None)

    # Split a pair in every zone where its tracks cross, and in one more where they do not if the count is odd
    split = set()
    for first, second in pairs or []:
        crossing, parallel = [], []
        for number in range(len(bands)):
            for side in ("below", "above"):
                zone = [track for track in tracks if track.band == number and track.side == side]
                lead = next((track for track in zone if track.net == first), None)
                other = mate_of(lead, zone) if lead else None
                if other is None:
                    continue
                (parallel if fits(reach_of(lead), [reach_of(other)]) else crossing).append((number, side))
        split.update((first, zone) for zone in crossing)
        if len(crossing) % 2 and parallel:
            split.add((first, parallel[0]))

    for number in range(len(bands)):
        for side in ("below", "above"):
            taken = []
            if side == "below" and number == well_band:
                for slot, track in enumerate(gap_bridges):
                    track.slot = slot
            zone = sorted((track for track in tracks if track.band == number and track.side == side), key=rank)
            placed = set()
            for track in zone:
                if id(track) in placed:
                    continue
                mate = mate_of(track, zone)
                if mate is None:
                    group = [track]
                else:
                    # Give split matched tracks neighbouring heights, nearer first the net that lay farther until now
                    lead, other = (track, mate) if (track.net, mate.net) in (pairs or []) else (mate, track)
                    key = (lead.net, other.net)
                    together = (lead.net, (number, side)) not in split
                    if together:
                        group = [lead, other]
                    else:
                        group = [lead, other] if balance.get(key, 0) <= 0 else [other, lead]
                        balance[key] = balance.get(key, 0) + (1 if group[0] is lead else -1)
                        together = False
                if mate is None or together:
                    spans = [reach_of(member) for member in group]
                    slot = next((index for index, held in enumerate(taken) if all(fits(span, held) for span in spans)),
                                len(taken))
                    if slot == len(taken):
                        taken.append([])
                    for member, span in zip(group, spans):
                        taken[slot].append(span)
                        member.slot = slot
                else:
                    spans = [reach_of(member) for member in group]
                    slot = next((index for index in range(len(taken) + 1)
                                 if (index >= len(taken) or fits(spans[0], taken[index]))
                                 and (index + 1 >= len(taken) or fits(spans[1], taken[index + 1]))), len(taken))
                    while len(taken) < slot + 2:
                        taken.append([])
                    for offset, (member, span) in enumerate(zip(group, spans)):
                        taken[slot + offset].append(span)
                        member.slot = slot + offset
                placed.update(id(member) for member in group)
            slots[(number, side)] = len(taken)

    # Stack the bands with their tracks, below for columns and above for gates
    tap_bars = []
    y = previous_top = 0
    reserved = hole = None
    for number, band in enumerate(bands):
        members = [unit for index in band if index != HOLE for unit in rows[index]]
        if number:
            if kinds[number] != kinds[number - 1]:
                for track in gap_bridges:
                    track.y = y + rules.bridge_gap + track.slot * rules.pitch
                y += max(rules.well_gap, 2 * rules.bridge_gap + len(gap_bridges) * rules.pitch - (rules.pitch - rules.track))
            elif bars:
                tap_bars.append(("ntap" if kinds[number] == mos.PFET else "ptap", number, y + rules.bar_gap))
                y += 2 * rules.bar_gap + rules.bar
            else:
                y += rules.row_gap
        start, gap_start = y, previous_top
        below, above = slots[(number, "below")], slots[(number, "above")]
        base = y + below * rules.pitch - (rules.pitch - rules.track) + rules.track_gap
        bar_top = base + max(unit_geometry(unit).gate_bar[3] for unit in members)
        for track in tracks:
            if track.band != number or track.side == "gap":
                continue
            if track.side == "below":
                track.y = base - rules.track_gap - rules.track - track.slot * rules.pitch
            else:
                track.y = bar_top + rules.track_gap + track.slot * rules.pitch
        for unit in members:
            origins[unit.name][1] = base
        top = bar_top + (above * rules.pitch - (rules.pitch - rules.track) + rules.track_gap if above else 0)
        y = max(top, base + max(tech.nm(unit.width) for unit in members))
        if holed and number == holed[0]:
            reserved = (-reserve_half, start, reserve_half, start + reserve[1])
            hole_bottom = gap_start
        if holed and number == holed[-1]:
            hole = (-hole_half, hole_bottom, hole_half, max(y, reserved[3]))
            y = hole[3]
        previous_top = y
    origins = {name: tuple(origin) for name, origin in origins.items()}

    # Run each spine over its tracks
    for spine in spines:
        ys = [track.y for track in tracks if id(spine) in track.reached]
        spine.y0 = min(ys) - rules.via_end
        spine.y1 = max(ys) + rules.track + rules.via_end
        if spine.inner:
            # Keep a short met3 spine above the least area (m3.6)
            spine.y1 = max(spine.y1, spine.y0 + rules.inner_least)
    for first, second in pairs or []:
        matched = [spine for spine in spines if spine.net in (first, second)]
        low, high = min(spine.y0 for spine in matched), max(spine.y1 for spine in matched)
        for spine in matched:
            spine.y0, spine.y1 = low, high
    for spine in spines:
        if spine.kind == "middle" and hole and spine.y1 > hole[1]:
            raise PatternError(f"the middle spine of {spine.net} runs into the hole")
    bottom = min(track.y for track in tracks)

    # Ring the PMOS bands in an n-well
    ntap = None
    if pfet_units:
        pfet_bands = [number for number, kind in enumerate(kinds) if kind == mos.PFET]
        low = min(track.y for track in tracks if track.band in pfet_bands)
        high = max(track.y + rules.track for track in tracks if track.band in pfet_bands)
        low = min(low, min(origins[name][1] for name in pfet_units) - mos.BAR)
        ntap = (ntap_x[0], low - rules.ring_gap - rules.ring_width, ntap_x[1], high + rules.ring_gap + rules.ring_width)

    # Ring everything in the substrate
    outer_spines = [spine for spine in spines if spine.kind == "outer"]
    extent = [left, bottom, right, max(track.y + rules.track for track in tracks)]
    if outer_spines:
        extent[0] = min(extent[0], min(spine.x for spine in outer_spines))
        extent[2] = max(extent[2], max(spine.x + rules.track for spine in outer_spines))
    if hole:
        extent[3] = max(extent[3], hole[3])
    if ntap:
        well = _um("difftap.10") + _um("difftap.11")
        extent = [min(extent[0], ntap[0] - well), min(extent[1], ntap[1] - well),
                  max(extent[2], ntap[2] + well), max(extent[3], ntap[3] + well)]
    ptap = (extent[0] - rules.ring_gap - rules.ring_width, extent[1] - rules.ring_gap - rules.ring_width,
            extent[2] + rules.ring_gap + rules.ring_width, extent[3] + rules.ring_gap + rules.ring_width)
    for spine in spines:
        if spine.net in down:
            spine.y0 = ptap[1] if spine.inner else extent[1]
    rings = {"ptap": {"left": ptap[0] + rules.ring_width // 2, "right": ptap[2] - rules.ring_width // 2}}
    if ntap:
        rings["ntap"] = {"left": ntap[0] + rules.ring_width // 2, "right": ntap[2] - rules.ring_width // 2}
    ends(rings)

    # Split the tap bars that cross the hole
    placed_bars = []
    for kind, number, low in tap_bars:
        outer_box = ntap if kind == "ntap" else ptap
        inset = rules.ring_width + _um("difftap.3")
        x0, x1 = outer_box[0] + inset, outer_box[2] - inset
        if hole and low < hole[3] and low + rules.bar > hole[1]:
            placed_bars += [(kind, x0, hole[0] - rules.ring_gap, low), (kind, hole[2] + rules.ring_gap, x1, low)]
        else:
            placed_bars.append((kind, x0, x1, low))
    return BandPlan(rows, bands, origins, tracks, spines, ptap, ntap, rules, reserved, hole, placed_bars, parts)


def draw_bands(cell, plan, supplies):
    """Add the planned units in netlist order, their routing, the implants, the tap bars and the rings to a cell."""
    rules = plan.rules
    cut = rules.via
    lookup = {(track.band, track.part, track.side, track.net): track for track in plan.tracks}

    def via1(x, track):
        inset = (rules.track - cut) // 2
        cell.add_shape("via1", (x - cut // 2, track.y + inset, x + cut // 2, track.y + inset + cut), track.net)

    # Place the devices in netlist order
    for row in plan.rows:
        for unit in row:
            x0, y0 = plan.origins[unit.name]
            cell.add_device(unit.name, unit.kind, unit.nets, origin=(x0, y0), role="dummy" if unit.dummy else "unit",
                            w=round(unit.width * unit.fingers, 3), l=unit.length, nf=unit.fingers)

    # Run the columns down and the gates up to their tracks
    for number, band_parts in enumerate(plan.parts):
        for part, (piece, _, _) in enumerate(band_parts):
            routed = set()
            for index in piece:
                row = plan.rows[index]
                for position, unit in enumerate(row):
                    x0, y0 = plan.origins[unit.name]
                    shape = unit_geometry(unit)
                    for column, net in enumerate(column_nets(unit)):
                        x = x0 + shape.columns[column]
                        if x in routed:
                            continue
                        routed.add(x)
                        track = lookup[(number, part, "below", net)]
                        strip = shape.strip(column)
                        low = track.y + (rules.track - cut) // 2 - rules.via_end
                        cell.add_shape("met1", (x - mos.STRIP // 2, low, x + mos.STRIP // 2, y0 + strip[3]), net)
                    if unit.dummy:
                        tie_dummy(cell, unit, shape, (x0, y0), free_left=position == 0)
                        continue
                    bar = shape.gate_bar
                    track = lookup[(number, part, "above", unit.nets["g"])]
                    x = x0 + (bar[0] + bar[2]) // 2 // tech.GRID_NM * tech.GRID_NM
                    high = track.y + (rules.track + cut) // 2 + rules.via_end
                    cell.add_shape("met1", (x - mos.STRIP // 2, y0 + bar[1], x + mos.STRIP // 2, high),
                                   unit.nets["g"])

    # Draw the tracks with their vias, and the spines
    via2 = _um("via2.1a")
    for track in plan.tracks:
        for x in track.vias + track.ends:
            via1(x, track)
        low, high = track.span()
        low, high = low - cut // 2 - rules.via_end, high + cut // 2 + rules.via_end
        for x in track.inner:
            inset = (rules.track - via2) // 2
            cell.add_shape("via2", (x - via2 // 2, track.y + inset, x + via2 // 2, track.y + inset + via2), track.net)
            low, high = min(low, x - via2 // 2 - _um("via2.5")), max(high, x + via2 // 2 + _um("via2.5"))
        cell.add_shape("met2", (low, track.y, high, track.y + rules.track), track.net)
    for spine in plan.spines:
        if spine.inner:
            cell.add_shape("met3", (spine.x, spine.y0, spine.x + rules.inner_track, spine.y1), spine.net)
        else:
            cell.add_shape("met1", (spine.x, spine.y0, spine.x + rules.track, spine.y1), spine.net)

    # Cover each part of a band with its implant
    units = {unit.name: unit for row in plan.rows for unit in row}
    for band_parts in plan.parts:
        for piece, _, _ in band_parts:
            members = [unit for index in piece for unit in plan.rows[index]]
            low = min(plan.origins[unit.name][0] for unit in members)
            high = max(plan.origins[unit.name][0] + unit_geometry(unit).extent for unit in members)
            bottom = min(plan.origins[unit.name][1] for unit in members)
            top = max(plan.origins[unit.name][1] + tech.nm(unit.width) for unit in members)
            implant, enclosure = ("psdm", "psd.5a") if members[0].kind == mos.PFET else ("nsdm", "nsd.5a")
            margin = _um(enclosure)
            cell.add_shape(implant, (low - margin, bottom - margin, high + margin, top + margin))
    del units

    # Run the tap bars to their rings, tied to them in li1
    # The tap stops short of the ring, which must keep one hole around every device for the guard-ring rule.
    rings = {"ptap": plan.ptap, "ntap": plan.ntap}
    for kind, x0, x1, low in plan.bars:
        outer = rings[kind]
        inset = rules.ring_width + _um("difftap.3")
        bar = (x0, low, x1, low + rules.bar)
        implant, enclosure = ("psdm", "psd.5b") if kind == "ptap" else ("nsdm", "nsd.5b")
        net = next(name for name, ring_kind in supplies.items() if ring_kind == kind)
        cell.add_shape("tap", bar, net)
        li_low = outer[0] if x0 == outer[0] + inset else x0
        li_high = outer[2] if x1 == outer[2] - inset else x1
        cell.add_shape("li1", (li_low, low, li_high, low + rules.bar), net)
        margin = _um(enclosure)
        cell.add_shape(implant, (min(li_low, x0 - margin), bar[1] - margin, max(li_high, x1 + margin), bar[3] + margin))
        licon = (_um("licon.1"), _um("licon.2") + 30, _um("licon.7"))
        for box in cuts(bar, *licon):
            cell.add_shape("licon", box, net)

    # Draw the rings
    draw_rings(cell, rings, supplies, rules.ring_width)


def label_ports(cell, plan, ports, supplies, down=()):
    """Label each port on its ring, on a spine (an outer spine first, the left one first) at its
    lowest track or, for nets in down, at its bottom end, or else on its first track."""
    rules = plan.rules
    rings = {"ptap": plan.ptap, "ntap": plan.ntap}
    for port in ports:
        if port in supplies:
            outer = rings[supplies[port]]
            middle = (outer[1] + outer[3]) // 2
            cell.add_label(port, "met1", (outer[0], middle - 250, outer[0] + rules.ring_width, middle + 250))
            continue
        own = sorted((spine for spine in plan.spines if spine.net == port),
                     key=lambda spine: (spine.inner, spine.side != "left", spine.x))
        if own:
            spine = own[0]
            ys = [track.y for track in plan.tracks if id(spine) in track.reached]
            width = rules.inner_track if spine.inner else rules.track
            y = spine.y0 if port in down else min(ys)
            cell.add_label(port, "met3" if spine.inner else "met1", (spine.x, y, spine.x + width, y + width))
            continue
        track = next((track for track in plan.tracks if track.net == port), None)
        if track is None:
            raise PatternError(f"port {port} is on no track")
        x = min(track.vias)
        cell.add_label(port, "met2", (x - rules.track // 2, track.y, x + rules.track // 2, track.y + rules.track))
