# MOS rows side by side in bands, with packed tracks and spines and a hole for a block placed by the caller, in nm
#
# The row placer of mos_rows stacks one row above the other, each with its own tracks and with one spine
# column for each net. This placer puts several rows (here called segments) side by side in one band, packs
# the tracks of a band so that tracks whose spans do not meet share a height, packs the spines so that
# spines whose heights do not meet share a column, and can leave a hole in the middle of the top bands for
# a block that the caller places there, with spines of its own at the hole's edges. It is used only by the
# cells that ask for it (the OTAs), and mos_rows keeps its own behaviour.

from dataclasses import dataclass, field

from akims import tech
from akims.layout import mos, ring
from akims.layout.shapes import cuts
from akims.placement.mos_rows import MosRules, column_nets, place_row, tie_dummy, unit_geometry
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


@dataclass
class Track:
    net: str
    band: int
    part: int                       # 0 in a band with no hole; 0 left of the hole, 1 right of it
    side: str                       # "below" for sources and drains, "above" for gates
    vias: list                      # x of the via1 to each column or gate
    ends: list = field(default_factory=list)    # x of the spine or ring middles that the track reaches
    inner: list = field(default_factory=list)   # x of the middles of met3 spines that the track reaches by via2
    slot: int = 0
    y: int = 0                      # lower edge
    join: bool = False              # reaches the spines on both sides, to join them

    def span(self):
        xs = self.vias + self.ends + self.inner
        return min(xs), max(xs)


@dataclass
class Spine:
    net: str
    side: str                       # "left" or "right" of the bands; inner spines: the edge of the hole
    inner: bool
    x: int = 0                      # left edge
    y0: int = 0
    y1: int = 0
    column: int = 0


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


def plan_bands(rows, bands, supplies, outer, inner=None, reserve=(0, 0), rules=None, bars=True, leaving=(),
               down=(), order=None, anchors=None, joins=None, bridges=None):
    """Place segments of MOS units in bands and give every net its tracks, spines and ring.

    rows are the segments in netlist order, each drawn as a row of mos_rows. bands lists the
    segment indices of each band from left to right, bottom band first; HOLE in a band leaves
    the middle free, and the holed bands (the top ones) keep a box of reserve (width, height)
    there for the caller, with the parts left and right of it. Every band holds one kind of
    device, and the PMOS bands follow each other in one n-well inside an n-tap ring.

    outer maps "left" and "right" to the nets whose met1 spines run beside the bands there, in
    order from the bands outward; a net on both lists has a spine on both sides. inner does the
    same for met3 spines at the edges of the hole, in order from the reserved box outward. A
    track reaches every spine of its net on its side (in a band without a hole, both sides), and
    spines whose heights do not meet share a column. A net that needs a spine (more than one
    track, or in leaving) must be given one. Nets in down run their spines to the bottom of the
    cell. order gives the order in which the tracks of a band take their heights, nearest the
    devices first (default: by name, supplies last). anchors maps a band without a hole to the
    segment that it centres (default: the band is centred as a whole). A net with spines on both
    sides is joined through one track that reaches both: the one in the band that joins names
    for it, or else the track of a band without a hole whose vias come nearest the middle.
    bridges maps a net to a band without a hole where a track of its own joins its two spines,
    for a net that no such band carries.
    """
    rules = rules or BandRules()
    inner = inner or {}
    kinds, holed = _check(rows, bands)
    spined = {(net, side) for side in SIDES for net in outer.get(side, [])}
    inner_spined = {(net, side) for side in SIDES for net in inner.get(side, [])}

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
    for net, number in (bridges or {}).items():
        if len(parts[number]) > 1:
            raise PatternError(f"the bridge of {net} is in band {number + 1}, which has a hole")
        tracks.append(Track(net, number, 0, "above", [], join=True))

    # Decide which nets need spines, and check that they have them
    counts = {}
    for track in tracks:
        counts[track.net] = counts.get(track.net, 0) + 1
    unknown = [net for net in leaving if net not in counts]
    if unknown:
        raise PatternError(f"nets {unknown} are to leave the bands, but no track carries them")
    needing = sorted(net for net, count in counts.items()
                     if (count > 1 or net in leaving) and net not in supplies)
    given = {net for net, _ in spined | inner_spined}
    missing = [net for net in needing if net not in given]
    if missing:
        raise PatternError(f"nets {missing} need a spine, and none is given")
    stray = sorted(net for net in given if net not in counts)
    if stray:
        raise PatternError(f"nets {stray} are given spines, but no track carries them")

    # Put the n-tap ring around the PMOS bands, across, and the spines beside everything
    pfet_units = [unit.name for number, band in enumerate(bands) if kinds[number] == mos.PFET
                  for index in band if index != HOLE for unit in rows[index]]
    all_units = [unit.name for row in rows for unit in row]

    def extent_x(names):
        units = {unit.name: unit for row in rows for unit in row}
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

    spines = []
    for side in SIDES:
        for position, net in enumerate(outer.get(side, [])):
            step = -position if side == "left" else position
            spines.append(Spine(net, side, False, spine_base[side] + step * rules.pitch, column=position))
        for position, net in enumerate(inner.get(side, [])):
            if side == "left":
                x = -reserve_half - rules.inner_gap - rules.inner_track - position * rules.inner_pitch
            else:
                x = reserve_half + rules.inner_gap + position * rules.inner_pitch
            spines.append(Spine(net, side, True, x, column=position))

    def reach(track):
        """Return the sides of the spines that a track reaches: its own part's side in a holed band,
        otherwise the sides of its vias, or both sides where its vias lie on both."""
        if len(parts[track.band]) > 1:
            return [SIDES[track.part]]
        if not track.vias:
            return list(SIDES)
        sides = []
        if min(track.vias) < 0:
            sides.append("left")
        if max(track.vias) > 0:
            sides.append("right")
        return sides

    def connect(ring_x):
        """Set the ends of every track from the spines and the rings."""
        for track in tracks:
            band_holed = len(parts[track.band]) > 1
            sides = reach(track)
            track.ends, track.inner = [], []
            nets_spines = [spine for spine in spines if spine.net == track.net]
            if track.net in supplies:
                kind = supplies[track.net]
                ring_sides = sides if band_holed else list(SIDES)
                track.ends = [ring_x[kind][side] for side in ring_sides]
            has_outer = any(not spine.inner for spine in nets_spines)
            outer_sides = [spine.side for spine in nets_spines if not spine.inner]
            if not band_holed and has_outer and not set(sides) & set(outer_sides):
                sides = outer_sides[:1]
            if track.join:
                sides = list(SIDES)
            track.ends += [spine.x + rules.track // 2 for spine in nets_spines
                           if not spine.inner and spine.side in sides]
            if band_holed or not has_outer:
                track.inner = [spine.x + rules.inner_track // 2 for spine in nets_spines
                               if spine.inner and (spine.side in sides or not band_holed)]
            if track.net in needing and not track.ends and not track.inner:
                place = f"the {sides[0]} part of band" if band_holed else "band"
                raise PatternError(f"net {track.net} in {place} {track.band + 1} has no spine to reach")

    # Join the two outer spines of a net through the full band's track that lies nearest the middle
    for net in sorted({spine.net for spine in spines if not spine.inner}):
        sides = {spine.side for spine in spines if spine.net == net and not spine.inner}
        if len(sides) < 2:
            continue
        full = [track for track in tracks if track.net == net and len(parts[track.band]) == 1]
        if any(len(reach(track)) == 2 or track.join for track in full):
            continue
        if joins and net in joins:
            full = [track for track in full if track.band == joins[net]] or full
        if not full:
            raise PatternError(f"net {net} has spines on both sides and no track in a band without a hole to join them")
        best = min(full, key=lambda track: (min(abs(x) for x in track.vias or [0]), track.band, track.side))
        best.join = True

    # A ring's middle is beyond every spine until the rings are placed
    far = 10 ** 9
    provisional = {"ptap": {"left": -far, "right": far}}
    if ntap_x:
        provisional["ntap"] = {"left": ntap_x[0] + rules.ring_width // 2, "right": ntap_x[1] - rules.ring_width // 2}
    connect(provisional)

    # Pack the tracks of each band and side into heights, nearest the devices first
    def rank(track):
        if order and track.net in order:
            return (1, order.index(track.net), track.part)
        return (3 if track.net in supplies else 2, track.net, track.part)

    room = rules.pitch - rules.track
    slots = {}
    for number in range(len(bands)):
        for side in ("below", "above"):
            taken = []
            for track in sorted((track for track in tracks if track.band == number and track.side == side), key=rank):
                low, high = track.span()
                low -= rules.via // 2 + rules.via_end
                high += rules.via // 2 + rules.via_end
                for slot, spans in enumerate(taken):
                    if all(high + room <= other_low or other_high + room <= low for other_low, other_high in spans):
                        spans.append((low, high))
                        track.slot = slot
                        break
                else:
                    taken.append([(low, high)])
                    track.slot = len(taken) - 1
            slots[(number, side)] = len(taken)

    # Stack the bands with their tracks, below for columns and above for gates
    units = {unit.name: unit for row in rows for unit in row}
    tap_bars = []
    y = previous_top = 0
    reserved = hole = None
    for number, band in enumerate(bands):
        members = [units[name] for index in band if index != HOLE for name in (unit.name for unit in rows[index])]
        if number:
            if kinds[number] != kinds[number - 1]:
                y += rules.well_gap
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
            if track.band != number:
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
        if holed and number == holed[0]:
            hole_bottom = gap_start
        if holed and number == holed[-1]:
            hole = (-hole_half, hole_bottom, hole_half, max(y, reserved[3]))
            y = hole[3]
        previous_top = y
    origins = {name: tuple(origin) for name, origin in origins.items()}

    # Run each spine over its tracks, and pack the outer spines into columns
    for spine in spines:
        ys = [track.y for track in tracks if track.net == spine.net
              and (spine.x + (rules.inner_track if spine.inner else rules.track) // 2) in
              (track.inner if spine.inner else track.ends)]
        if not ys:
            raise PatternError(f"the {'inner ' if spine.inner else ''}{spine.side} spine of {spine.net} "
                               f"reaches no track")
        spine.y0 = min(ys) - rules.via_end
        spine.y1 = max(ys) + rules.track + rules.via_end
    bottom = min(track.y for track in tracks)
    for spine in spines:
        if spine.net in down and not spine.inner:
            spine.y0 = -far
    for side in SIDES:
        columns = []
        for net in outer.get(side, []):
            spine = next(spine for spine in spines if spine.net == net and spine.side == side and not spine.inner)
            for column, held in enumerate(columns):
                if all(spine.y1 + rules.spine_space <= other.y0 or other.y1 + rules.spine_space <= spine.y0
                       for other in held):
                    held.append(spine)
                    spine.column = column
                    break
            else:
                columns.append([spine])
                spine.column = len(columns) - 1
            step = -spine.column if side == "left" else spine.column
            spine.x = spine_base[side] + step * rules.pitch

    # Ring the PMOS bands in an n-well
    ntap = None
    if pfet_units:
        pfet_bands = [number for number, kind in enumerate(kinds) if kind == mos.PFET]
        low = min(track.y for track in tracks if track.band in pfet_bands)
        high = max(track.y + rules.track for track in tracks if track.band in pfet_bands)
        low = min(low, min(origins[name][1] for name in pfet_units) - mos.BAR)
        ntap = (ntap_x[0], low - rules.ring_gap - rules.ring_width, ntap_x[1], high + rules.ring_gap + rules.ring_width)

    # Ring everything in the substrate
    outer_spines = [spine for spine in spines if not spine.inner]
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
    for spine in outer_spines:
        if spine.y0 == -far:
            spine.y0 = extent[1]
    rings = {"ptap": {"left": ptap[0] + rules.ring_width // 2, "right": ptap[2] - rules.ring_width // 2}}
    if ntap:
        rings["ntap"] = {"left": ntap[0] + rules.ring_width // 2, "right": ntap[2] - rules.ring_width // 2}
    connect(rings)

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
    # The tap stops short of the ring, so that the ring keeps one hole around every device.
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
        cell.add_shape(implant, (li_low, bar[1] - _um(enclosure), li_high, bar[3] + _um(enclosure)))
        licon = (_um("licon.1"), _um("licon.2") + 30, _um("licon.7"))
        for box in cuts(bar, *licon):
            cell.add_shape("licon", box, net)

    # Draw the rings
    for kind, outer in rings.items():
        if outer is None:
            continue
        net = next((name for name, ring_kind in supplies.items() if ring_kind == kind), None)
        if net is None:
            raise PatternError(f"no supply is named for the {kind} ring")
        draw = ring.ptap_ring if kind == "ptap" else ring.ntap_ring
        for layer, box in draw(outer, rules.ring_width):
            cell.add_shape(layer, box, net)


def label_ports(cell, plan, ports, supplies, down=()):
    """Label each port on its ring, on its left (else right) outer spine, on its inner spine or on its first track."""
    rules = plan.rules
    rings = {"ptap": plan.ptap, "ntap": plan.ntap}
    for port in ports:
        if port in supplies:
            outer = rings[supplies[port]]
            middle = (outer[1] + outer[3]) // 2
            cell.add_label(port, "met1", (outer[0], middle - 250, outer[0] + rules.ring_width, middle + 250))
            continue
        spine = plan.spine(port, "left") or plan.spine(port, "right")
        if spine:
            ys = [track.y for track in plan.tracks if track.net == port and spine.x + rules.track // 2 in track.ends]
            y = spine.y0 if port in down else min(ys)
            cell.add_label(port, "met1", (spine.x, y, spine.x + rules.track, y + rules.track))
            continue
        spine = plan.spine(port, "left", inner=True) or plan.spine(port, "right", inner=True)
        if spine:
            cell.add_label(port, "met3", (spine.x, spine.y0, spine.x + rules.inner_track, spine.y0 + rules.inner_track))
            continue
        track = next((track for track in plan.tracks if track.net == port), None)
        if track is None:
            raise PatternError(f"port {port} is on no track")
        x = min(track.vias)
        cell.add_label(port, "met2", (x - rules.track // 2, track.y, x + rules.track // 2, track.y + rules.track))
