# MOS row placement and routing, in nm

from dataclasses import dataclass, field

from akims import tech
from akims.layout import mos, ring
from akims.layout.shapes import cuts
from akims.tiler import DUMMY, PatternError


def _um(rule):
    return tech.nm(tech.RULES[rule])


@dataclass
class MosUnit:
    """One unit of a row: a device of one or more fingers, drawn with its source column first."""
    name: str
    kind: str
    width: float                    # per finger, um
    length: float
    fingers: int
    nets: dict                      # d, g, s, b
    dummy: bool = False


@dataclass
class MosRules:
    track: int = 300                # met2 tracks and met1 spines
    pitch: int = 600
    via: int = _um("via.1a")
    via_end: int = _um("via.5a")    # met1 and met2 beyond a via1 along a strip or track
    gap: int = 340                  # diffusions that share no column, over difftap.3 and npc.2
    track_gap: int = 400            # diffusion or gate bar to the nearest track
    row_gap: int = 600              # last track of a row to the first track of the next
    well_gap: int = 2000            # the same across an n-well edge, for the n-tap ring and difftap.9
    spine_gap: int = 800            # rows or n-tap ring to the nearest spine
    ring_width: int = 500
    ring_gap: int = 800             # devices and routing to the inner edge of a ring
    bar: int = 410                  # tap bar between rows, a licon with its tap enclosure
    bar_gap: int = 400              # tracks to a tap bar


@dataclass
class MosTrack:
    net: str
    row: int
    side: str                       # "below" for sources and drains, "above" for gates
    y: int                          # lower edge
    xs: list = field(default_factory=list)


@dataclass
class MosPlan:
    rows: list                      # units of each row, bottom row first
    origins: dict                   # unit name -> lower left corner of its diffusion
    tracks: list
    spines: dict                    # net -> x of its spine's left edge
    ptap: tuple                     # outer box of the p-tap ring
    ntap: tuple                     # outer box of the n-tap ring, or None
    rules: MosRules
    reserved: tuple = None          # box kept free above the rows, inside the p-tap ring
    bars: list = field(default_factory=list)    # (ring kind, y of lower edge) of tap bars between rows


def column_nets(unit):
    return [unit.nets["s"] if column % 2 == 0 else unit.nets["d"] for column in range(unit.fingers + 1)]


def unit_geometry(unit):
    return mos.geometry(unit.kind, unit.width, unit.length, unit.fingers)


def place_row(units, rules):
    """Return the x of each unit's diffusion, sharing the end column of neighbours on one net."""
    xs = []
    for index, unit in enumerate(units):
        if index == 0:
            xs.append(0)
            continue
        before = units[index - 1]
        shape = unit_geometry(before)
        shares = (before.kind == unit.kind and before.width == unit.width
                  and column_nets(before)[-1] == column_nets(unit)[0])
        if shares:
            for neighbour in (before, unit):
                low, high = mos.gate_span(tech.nm(neighbour.width), tech.nm(neighbour.length), neighbour.fingers)
                if low < mos.SD or high > unit_geometry(neighbour).extent - mos.SD:
                    raise PatternError(f"units {before.name} and {unit.name} share a column, "
                                       f"and the gate bar of {neighbour.name} is too long to leave poly.2 between them")
            xs.append(xs[-1] + shape.extent - mos.SD)
        else:
            xs.append(xs[-1] + shape.extent + rules.gap)
    return xs


def plan_rows(rows, supplies, rules=None, sides=None, reserve=(0, 0), bars=False, leaving=()):
    """Place rows of MOS units and give every net its tracks, spines and ring.

    supplies maps a ring's net to "ptap" or "ntap". Rows are drawn bottom first, and every
    row holds one kind of device. Nets with more than one track are joined by a spine.
    sides maps "left" and "right" to the nets whose spines go there, innermost first; the
    other spines alternate outside them. reserve is the width and height of a box kept free
    above the rows, centred on them, for parts that the caller places. With bars, a tap bar
    runs between neighbouring rows of one kind, from one side of their ring to the other,
    which keeps every diffusion of a tall block near a tap. Nets in leaving get a spine even with one
    track, because the caller joins them to parts placed outside the rows.
    """
    rules = rules or MosRules()
    if not rows or not all(rows):
        raise PatternError("a MOS layout needs at least one row, and no row may be empty")
    names = [unit.name for row in rows for unit in row]
    if len(set(names)) != len(names):
        raise PatternError(f"unit names repeat in {names}")
    for index, row in enumerate(rows):
        kinds = {unit.kind for unit in row}
        if len(kinds) != 1:
            raise PatternError(f"row {index + 1} mixes {sorted(kinds)}")

    # Place each row, centred on the widest
    placed = [place_row(row, rules) for row in rows]
    widths = [xs[-1] + unit_geometry(row[-1]).extent for row, xs in zip(rows, placed)]
    widest = max(widths)
    shift = [(widest - width) // 2 // tech.GRID_NM * tech.GRID_NM for width in widths]

    # Stack the rows with their tracks, below for columns and above for gates
    origins, tracks, tap_bars = {}, [], []
    y = 0
    previous = None
    for index, row in enumerate(rows):
        kind = row[0].kind
        if previous is not None and (kind == mos.PFET) != (previous == mos.PFET):
            y += rules.well_gap
        elif previous is not None and bars:
            tap_bars.append(("ntap" if kind == mos.PFET else "ptap", y + rules.bar_gap))
            y += 2 * rules.bar_gap + rules.bar
        elif previous is not None:
            y += rules.row_gap
        # Alternate the order of signal tracks from row to row, so matched nets share the lengths
        nets = {net for unit in row for net in column_nets(unit)}
        active = [set(column_nets(unit)) for unit in row if not unit.dummy]
        common = (set.intersection(*active) if active else set()) - set(supplies)
        rest = nets - set(supplies) - common
        below = sorted(nets & set(supplies)) + sorted(common) + sorted(rest, reverse=bool(index % 2))
        above = sorted({unit.nets["g"] for unit in row if not unit.dummy}, reverse=bool(index % 2))
        base = y + len(below) * rules.pitch - (rules.pitch - rules.track) + rules.track_gap
        for offset, net in enumerate(below):
            tracks.append(MosTrack(net, index, "below", base - rules.track_gap - rules.track - offset * rules.pitch))
        tallest = max(tech.nm(unit.width) for unit in row)
        bar_top = base + max(unit_geometry(unit).gate_bar[3] for unit in row)
        for offset, net in enumerate(above):
            tracks.append(MosTrack(net, index, "above", bar_top + rules.track_gap + offset * rules.pitch))
        for unit, x in zip(row, placed[index]):
            origins[unit.name] = (x + shift[index], base)
        top = bar_top + (len(above) * rules.pitch - (rules.pitch - rules.track) + rules.track_gap if above else 0)
        y = max(top, base + tallest)
        previous = kind

    # Find the nets that need a spine to join their tracks
    counts = {}
    for track in tracks:
        counts[track.net] = counts.get(track.net, 0) + 1
    unknown = [net for net in leaving if net not in counts]
    if unknown:
        raise PatternError(f"nets {unknown} are to leave the rows, but no track carries them")
    spine_nets = sorted(net for net, count in counts.items()
                        if (count > 1 or net in leaving) and net not in supplies)
    left = min(origins[row[0].name][0] for row in rows)
    right = max(origins[row[-1].name][0] + unit_geometry(row[-1]).extent for row in rows)
    pfet_rows = [index for index, row in enumerate(rows) if row[0].kind == mos.PFET]
    bottom = min(track.y for track in tracks) if tracks else 0
    top = max(track.y + rules.track for track in tracks) if tracks else y

    # Ring the p-type rows in an n-well
    ntap = None
    if pfet_rows:
        low = min(track.y for track in tracks if track.row in pfet_rows)
        high = max(track.y + rules.track for track in tracks if track.row in pfet_rows)
        devices_low = min(origins[unit.name][1] for index in pfet_rows for unit in rows[index])
        low = min(low, devices_low - mos.BAR)
        inner = (left - rules.ring_gap, low - rules.ring_gap, right + rules.ring_gap, high + rules.ring_gap)
        ntap = (inner[0] - rules.ring_width, inner[1] - rules.ring_width,
                inner[2] + rules.ring_width, inner[3] + rules.ring_width)

    # Put spines on alternate sides, so that neighbours in name order (INP and INN) mirror each other
    spine_left = (ntap[0] if ntap else left) - rules.spine_gap - rules.track
    spine_right = (ntap[2] if ntap else right) + rules.spine_gap
    sides = sides or {}
    placed_sides = {"left": [], "right": []}
    for side in placed_sides:
        for net in sides.get(side, []):
            if net not in spine_nets:
                raise PatternError(f"net {net} is given a spine on the {side}, but it has fewer than two tracks")
            placed_sides[side].append(net)
    free = [net for net in spine_nets if net not in placed_sides["left"] + placed_sides["right"]]
    for position, net in enumerate(free):
        placed_sides["left" if position % 2 == 0 else "right"].append(net)
    spines = {}
    for net in spine_nets:
        if net in placed_sides["left"]:
            spines[net] = spine_left - placed_sides["left"].index(net) * rules.pitch
        else:
            spines[net] = spine_right + placed_sides["right"].index(net) * rules.pitch

    # Keep the reserved box above everything drawn so far
    reserved = None
    extent = [left, bottom, right, top]
    if ntap:
        extent[3] = max(extent[3], ntap[3])
    if reserve[1]:
        middle = (left + right) // 2 // tech.GRID_NM * tech.GRID_NM
        low = extent[3] + (tech.nm(tech.RULES["difftap.10"]) + rules.ring_gap if ntap else rules.ring_gap)
        reserved = (middle - reserve[0] // 2, low, middle - reserve[0] // 2 + reserve[0], low + reserve[1])
        extent = [min(extent[0], reserved[0]), extent[1], max(extent[2], reserved[2]), reserved[3]]

    # Ring everything in the substrate
    if spines:
        extent[0] = min(extent[0], min(spines.values()))
        extent[2] = max(extent[2], max(spines.values()) + rules.track)
    if ntap:
        well = tech.nm(tech.RULES["difftap.10"]) + tech.nm(tech.RULES["difftap.11"])
        extent = [min(extent[0], ntap[0] - well), min(extent[1], ntap[1] - well),
                  max(extent[2], ntap[2] + well), max(extent[3], ntap[3] + well)]
    inner = (extent[0] - rules.ring_gap, extent[1] - rules.ring_gap, extent[2] + rules.ring_gap,
             extent[3] + rules.ring_gap)
    ptap = (inner[0] - rules.ring_width, inner[1] - rules.ring_width,
            inner[2] + rules.ring_width, inner[3] + rules.ring_width)
    return MosPlan(rows, origins, tracks, spines, ptap, ntap, rules, reserved, tap_bars)


def draw_rows(cell, plan, supplies):
    """Add the planned units, their routing, the rings and the port labels to a cell."""
    rules = plan.rules
    half, cut = rules.track // 2, rules.via
    lookup = {(track.row, track.side, track.net): track for track in plan.tracks}

    def via(x, track):
        inset = (rules.track - cut) // 2
        cell.add_shape("via1", (x - cut // 2, track.y + inset, x + cut // 2, track.y + inset + cut), track.net)
        track.xs.append(x)

    # Place the devices and run their columns down and their gates up
    for index, row in enumerate(plan.rows):
        routed = set()
        for position, unit in enumerate(row):
            x0, y0 = plan.origins[unit.name]
            shape = unit_geometry(unit)
            cell.add_device(unit.name, unit.kind, unit.nets, origin=(x0, y0), role="dummy" if unit.dummy else "unit",
                            w=round(unit.width * unit.fingers, 3), l=unit.length, nf=unit.fingers)
            for column, net in enumerate(column_nets(unit)):
                x = x0 + shape.columns[column]
                if x in routed:
                    continue
                routed.add(x)
                track = lookup[(index, "below", net)]
                strip = shape.strip(column)
                low = track.y + (rules.track - cut) // 2 - rules.via_end
                cell.add_shape("met1", (x - mos.STRIP // 2, low, x + mos.STRIP // 2, y0 + strip[3]), net)
                via(x, track)
            bar = shape.gate_bar
            if unit.dummy:
                tie_dummy(cell, unit, shape, (x0, y0), free_left=position == 0)
                continue
            track = lookup[(index, "above", unit.nets["g"])]
            x = x0 + (bar[0] + bar[2]) // 2 // tech.GRID_NM * tech.GRID_NM
            high = track.y + (rules.track + cut) // 2 + rules.via_end
            cell.add_shape("met1", (x - mos.STRIP // 2, y0 + bar[1], x + mos.STRIP // 2, high), unit.nets["g"])
            via(x, track)

    # Run the tracks to their spines and rings
    rings = {"ptap": plan.ptap, "ntap": plan.ntap}
    for track in plan.tracks:
        xs = list(track.xs)
        if track.net in plan.spines:
            spine = plan.spines[track.net] + half
            via(spine, track)
            xs.append(spine)
        elif track.net in supplies:
            outer = rings[supplies[track.net]]
            middle = rules.ring_width // 2
            for x in (outer[0] + middle, outer[2] - middle):
                via(x, track)
                xs.append(x)
        low, high = min(xs) - cut // 2 - rules.via_end, max(xs) + cut // 2 + rules.via_end
        cell.add_shape("met2", (low, track.y, high, track.y + rules.track), track.net)
    for net, x in plan.spines.items():
        ys = [track.y for track in plan.tracks if track.net == net]
        cell.add_shape("met1", (x, min(ys) - rules.via_end, x + rules.track, max(ys) + rules.track + rules.via_end), net)

    # Cover each row with its implant
    for row in plan.rows:
        low = min(plan.origins[unit.name][0] for unit in row)
        high = max(plan.origins[unit.name][0] + unit_geometry(unit).extent for unit in row)
        bottom = min(plan.origins[unit.name][1] for unit in row)
        top = max(plan.origins[unit.name][1] + tech.nm(unit.width) for unit in row)
        implant, enclosure = ("psdm", "psd.5a") if row[0].kind == mos.PFET else ("nsdm", "nsd.5a")
        margin = _um(enclosure)
        cell.add_shape(implant, (low - margin, bottom - margin, high + margin, top + margin))

    # Run the tap bars across their rings, tied to them in li1
    # The tap stops short of the ring, so that the ring keeps one hole around every device.
    for kind, low in plan.bars:
        outer = rings[kind]
        inset = rules.ring_width + _um("difftap.3")
        bar = (outer[0] + inset, low, outer[2] - inset, low + rules.bar)
        implant, enclosure = ("psdm", "psd.5b") if kind == "ptap" else ("nsdm", "nsd.5b")
        net = next(name for name, ring_kind in supplies.items() if ring_kind == kind)
        cell.add_shape("tap", bar, net)
        cell.add_shape("li1", (outer[0], low, outer[2], low + rules.bar), net)
        cell.add_shape(implant, (outer[0], bar[1] - _um(enclosure), outer[2], bar[3] + _um(enclosure)))
        licon = (_um("licon.1"), _um("licon.2") + 30, _um("licon.7"))
        for cut in cuts(bar, *licon):
            cell.add_shape("licon", cut, net)

    # Draw the rings
    draw_rings(cell, rings, supplies, rules.ring_width)


def draw_rings(cell, rings, supplies, width):
    """Draw each ring of kind ptap or ntap on the supply that the supplies name for it."""
    for kind, outer in rings.items():
        if outer is None:
            continue
        net = next((name for name, ring_kind in supplies.items() if ring_kind == kind), None)
        if net is None:
            raise PatternError(f"no supply is named for the {kind} ring")
        draw = ring.ptap_ring if kind == "ptap" else ring.ntap_ring
        for layer, box in draw(outer, width):
            cell.add_shape(layer, box, net)


def tie_dummy(cell, unit, shape, origin, free_left):
    """Join a one-finger dummy's gate to its free column, which its own track ties to the shared net."""
    if unit.fingers != 1:
        raise PatternError(f"dummy {unit.name} has {unit.fingers} fingers; a dummy is one finger")
    x0, y0 = origin
    column = 0 if free_left else 1
    strip = shape.strip(column)
    bar = shape.gate_bar
    net = unit.nets["g"]
    cell.add_shape("met1", (x0 + strip[0], y0 + strip[3] - mos.STRIP, x0 + strip[2], y0 + bar[3]), net)
    cell.add_shape("met1", (x0 + min(strip[0], bar[0]), y0 + bar[1], x0 + max(strip[2], bar[2]), y0 + bar[3]), net)


def label_ports(cell, plan, ports, supplies):
    """Label each port on its spine, its first track or its ring."""
    rules = plan.rules
    rings = {"ptap": plan.ptap, "ntap": plan.ntap}
    for port in ports:
        if port in supplies:
            outer = rings[supplies[port]]
            middle = (outer[1] + outer[3]) // 2
            cell.add_label(port, "met1", (outer[0], middle - 250, outer[0] + rules.ring_width, middle + 250))
        elif port in plan.spines:
            x = plan.spines[port]
            y = min(track.y for track in plan.tracks if track.net == port)
            cell.add_label(port, "met1", (x, y, x + rules.track, y + rules.track))
        else:
            track = next((track for track in plan.tracks if track.net == port), None)
            if track is None:
                raise PatternError(f"port {port} is on no track")
            x = min(track.xs)
            cell.add_label(port, "met2", (x - rules.track // 2, track.y, x + rules.track // 2, track.y + rules.track))


def rows_from_pattern(pattern, templates):
    """Turn a checked MOS pattern into rows of units, bottom row first.

    templates maps each label to a MosUnit whose name is the stem of its devices' names. A dummy
    takes the size of its neighbour and has its drain, gate and source on the net of the
    diffusion that it shares, so that LVS drops it.
    """
    if pattern.kind != "mos":
        raise PatternError(f"a {pattern.kind} pattern cannot be placed as MOS rows")
    missing = sorted({label for row in pattern.rows for label in row if label != DUMMY} - set(templates))
    if missing:
        raise PatternError(f"labels {missing} have no device")
    counts, rows = {}, []
    for text_row in reversed(pattern.rows):
        row = []
        for position, label in enumerate(text_row):
            if label == DUMMY:
                row.append(None)
                continue
            template = templates[label]
            counts[label] = counts.get(label, 0) + 1
            row.append(MosUnit(f"{template.name}{counts[label]}", template.kind, template.width, template.length,
                               template.fingers, dict(template.nets)))
        rows.append(row)

    # Give each dummy the net and size of the units beside it
    dummies = 0
    for index, row in enumerate(rows):
        text = pattern.row_text(pattern.height - 1 - index)
        for position, unit in enumerate(row):
            if unit is not None:
                continue
            sides = []
            if position > 0 and row[position - 1] is not None:
                sides.append((row[position - 1], column_nets(row[position - 1])[-1]))
            if position + 1 < len(row) and row[position + 1] is not None:
                sides.append((row[position + 1], column_nets(row[position + 1])[0]))
            if not sides:
                raise PatternError(f"{text}: dummy {position + 1} has no unit beside it")
            nets = {net for _, net in sides}
            if len(nets) > 1:
                raise PatternError(f"{text}: dummy {position + 1} sits between the nets {sorted(nets)}")
            neighbour, net = sides[0]
            dummies += 1
            row[position] = MosUnit(f"MD{dummies}", neighbour.kind, neighbour.width, neighbour.length, 1,
                                    {"d": net, "g": net, "s": net, "b": neighbour.nets["b"]}, dummy=True)
    return rows
