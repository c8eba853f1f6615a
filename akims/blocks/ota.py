# Folded-cascode OTAs with switched-capacitor CMFB

import pathlib
import tomllib

from akims import tech, tiler
from akims.circuit import Cell
from akims.layout import mim
from akims.placement import mos_bands, mos_rows, straps
from akims.placement.mos_rows import MosUnit
from akims.primitives.cap_array import array

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
DESIGNS = pathlib.Path(__file__).resolve().parent / "designs"

PORTS = ["INP", "INN", "OUTP", "OUTN", "CMC", "VCM", "IBIAS", "P1", "P2", "VDD", "VSS"]

# Devices of the core and bias: kind, drain, gate, source, body
DEVICES = {
    "MINP": (PFET, "FOLDN", "INP", "TAIL", "VDD"),
    "MINN": (PFET, "FOLDP", "INN", "TAIL", "VDD"),
    "MTAIL": (PFET, "TAIL", "VBP", "VDD", "VDD"),
    "MSINKP": (NFET, "FOLDP", "CMC", "VSS", "VSS"),
    "MSINKN": (NFET, "FOLDN", "CMC", "VSS", "VSS"),
    "MCASNP": (NFET, "OUTP", "VBNC", "FOLDP", "VSS"),
    "MCASNN": (NFET, "OUTN", "VBNC", "FOLDN", "VSS"),
    "MCASPP": (PFET, "OUTP", "VBPC", "SRCP", "VDD"),
    "MCASPN": (PFET, "OUTN", "VBPC", "SRCN", "VDD"),
    "MSRCP": (PFET, "SRCP", "VBP", "VDD", "VDD"),
    "MSRCN": (PFET, "SRCN", "VBP", "VDD", "VDD"),
    "MBN": (NFET, "IBIAS", "IBIAS", "VSS", "VSS"),
    "MBPSINK": (NFET, "VBP", "IBIAS", "VSS", "VSS"),
    "MBP": (PFET, "VBP", "VBP", "VDD", "VDD"),
    "MBPCSINK": (NFET, "VBPC", "IBIAS", "VSS", "VSS"),
    "MBPC": (PFET, "VBPC", "VBPC", "VDD", "VDD"),
    "MBNCSRC": (PFET, "VBNC", "VBP", "VDD", "VDD"),
    "MBNC": (NFET, "VBNC", "VBNC", "VSS", "VSS"),
}

# Drawn units of each device; the input pair is split for its common centroid
UNITS = {name: ((f"{name}1", f"{name}2") if name in ("MINP", "MINN") else (name,)) for name in DEVICES}

# CMFB capacitors in a common-centroid array, top plate first
CMFB_PATTERN = """
D D   D   D
D CCP CSN D
D CSP CCN D
D D   D   D
"""
CMFB_GROUPS = {"CC": ("CCP", "CCN"), "CS": ("CSP", "CSN")}
CMFB_RATIO = {"CC": 1, "CS": 1}
CMFB_NETS = {"CCP": ("CMC", "OUTP"), "CCN": ("CMC", "OUTN"), "CSP": ("CSPT", "CSPB"), "CSN": ("CSNT", "CSNB")}
CMFB_PORTS = ["CMC", "OUTP", "OUTN", "CSPT", "CSPB", "CSNT", "CSNB", "VSS"]
# Strap lanes from the lower row up: a VSS shield between CMC and CSPT, and CSNT above the OUTP and
# CSNB lane, so that no refresh capacitor's top plate runs beside CMC's strap
CMFB_RULES = straps.Rules(ring_gap=1000, exit=800)
CMFB_LANES = [[("bottom", "CSPB"), ("bottom", "OUTN")], [("top", "CSPT")], [("top", "VSS")], [("top", "CMC")],
              [("bottom", "OUTP"), ("bottom", "CSNB")], [("top", "CSNT")]]

# CMFB switches (A, B, clock, role), P side first, in their order along the switch rows
# The refresh capacitors store the sinks' bias level (the IBIAS diode) less VCM while P1 is high.
SWITCHES = {
    "MSOP": ("CSPB", "OUTP", "P2", "output"),
    "MSCP": ("CSPT", "CMC", "P2", "control"),
    "MSMP": ("CSPB", "VCM", "P1", "common"),
    "MSBP": ("CSPT", "IBIAS", "P1", "bias"),
    "MSBN": ("CSNT", "IBIAS", "P1", "bias"),
    "MSMN": ("CSNB", "VCM", "P1", "common"),
    "MSCN": ("CSNT", "CMC", "P2", "control"),
    "MSON": ("CSNB", "OUTN", "P2", "output"),
}
SWITCH_ROLES = ("output", "control", "common", "bias")
SWITCH_KEYS = ("n_width", "n_fingers", "p_width", "p_fingers")
INVERTERS = {"MINV1": ("P1", "P1B"), "MINV2": ("P2", "P2B")}
SWITCH_LENGTH = 0.15
MIN_WIDTH = 0.42

# Spines, all on met3 over the bands, so that none widens the cell. From the edges of the hole
# outward run the CMFB nets (CMC nearest the capacitors), the outputs, the fold nodes, the PMOS
# sources and the bias nets, each net of a matched pair on its own half: INN's pair device drains
# into FOLDP, so the P nets are on the left. The clocks and VCM, which both halves of the switch
# rows use, run over the outer ends of the bands on both sides, clear of the sinks and of CMC.
# About the middle run the tail and the inputs, INN left of INP, down to the bottom edge for the
# stage's capacitors below the OTA.
SHARED = ["VCM", "P1", "P2", "P1B", "P2B"]
INNER = {"left": ["CMC", "OUTP", "CSPB", "CSPT", "FOLDP", "SRCP", "VBP", "VBNC", "IBIAS"],
         "right": ["CMC", "OUTN", "CSNB", "CSNT", "FOLDN", "SRCN", "VBPC", "VBNC", "IBIAS"]}
EDGE = {"left": list(reversed(SHARED)), "right": list(reversed(SHARED))}
MIDDLE = ["TAIL", ("INN", "INP")]
DOWN = ["INP", "INN"]
PAIRS = [("INN", "INP"), ("FOLDP", "FOLDN"), ("SRCP", "SRCN"), ("OUTP", "OUTN"), ("CSPB", "CSNB"), ("CSPT", "CSNT")]
ORDER = ["CMC", "VSS"]              # in each band, CMC takes the height nearest the devices, then VSS
BRIDGES = {"IBIAS": "gap", "VBNC": "gap"}   # both halves of a holed band use them; joined below the sinks
RINGS = {"VSS": "ptap", "VDD": "ntap"}
STACK_PAD = 500             # met2 and met3 landing of a via stack, nm
SHARED_DUMMY_L = 0.3        # um


class DesignError(ValueError):
    pass


def load_design(name, folder=DESIGNS):
    path = pathlib.Path(folder) / f"{name}.toml"
    if not path.is_file():
        raise DesignError(f"design {path} is missing; python3 -m akims.sizing.ota writes it")
    text = path.read_text()
    if not text.startswith("# generated by akims.sizing.ota"):
        raise DesignError(f"design {path} does not name its generator on its first line")
    try:
        design = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"design {path} is garbled: {error}") from None
    for key in ("devices", "capacitors", "switches", "inverters"):
        if key not in design:
            raise DesignError(f"design {path} has no [{key}] table")
    missing = [device for device in DEVICES if device not in design["devices"]]
    missing += [cap for cap in ("averaging", "refresh") if cap not in design["capacitors"]]
    missing += [f"the {role} switch" for role in SWITCH_ROLES if role not in design["switches"]]
    if missing:
        raise DesignError(f"design {path} gives no size for {missing}")
    return design


def unit(name, design, nets):
    size = design["devices"][name]
    try:
        width, length, count = float(size["w"]), float(size["l"]), int(size["nf"])
    except (KeyError, TypeError, ValueError) as error:
        raise DesignError(f"device {name} has a garbled size {size}") from error
    kind, *_ = DEVICES[name]
    return MosUnit(name, kind, round(width / count, 3), length, count, nets)


def core(name, design):
    return unit(name, design, dict(zip("dgsb", DEVICES[name][1:])))


def dummy(name, neighbour, net):
    # A one-finger gate under 0.27 um needs a bar wider than itself, which leaves no poly.2 to a
    # shared neighbour, so such a dummy is drawn at the shortest length that shares.
    length = neighbour.length if neighbour.length >= SHARED_DUMMY_L else SHARED_DUMMY_L
    return MosUnit(name, neighbour.kind, neighbour.width, length, 1,
                   {"d": net, "g": net, "s": net, "b": neighbour.nets["b"]}, dummy=True)


def ended(row, start):
    """Put a one-finger dummy at each end of a row, on the net of the column it meets."""
    first, last = row[0], row[-1]
    left = mos_rows.column_nets(first)[0]
    right = mos_rows.column_nets(last)[-1]
    return [dummy(f"MD{start}", first, left)] + row + [dummy(f"MD{start + 1}", last, right)]


def switch_size(design, role):
    """Return the nfet and pfet widths and finger counts of one switch role; a width of 0 leaves a device out."""
    size = design["switches"][role] if role != "inverter" else design["inverters"]
    try:
        n_width, p_width = float(size["n_width"]), float(size["p_width"])
        n_fingers, p_fingers = int(size["n_fingers"]), int(size["p_fingers"])
    except (KeyError, TypeError, ValueError) as error:
        raise DesignError(f"the {role} switch has a garbled size {size}") from error
    if n_width <= 0 or p_width < 0 or n_fingers < 1 or p_fingers < 1:
        raise DesignError(f"the {role} switch needs an nfet and whole fingers, and has {size}")
    return n_width, n_fingers, p_width, p_fingers


def inverted(clock):
    return next(inverse for on, inverse in INVERTERS.values() if on == clock)


def needs_inverter(design, clock):
    """Return whether a phase drives a pfet or a control switch's charge-return nfet, which need its complement."""
    return any(switch_size(design, role)[2] > 0 or role == "control"
               for _, _, on, role in SWITCHES.values() if on == clock)


def switch_rows(design):
    """Return the nfet and pfet rows of the CMFB switches, with an inverter for each phase that drives a pfet."""
    nmos, pmos = [], []
    names = list(SWITCHES)
    half = len(names) // 2
    order = names[:half] + list(INVERTERS) + names[half:]
    for name in order:
        if name in INVERTERS:
            clock, inverse = INVERTERS[name]
            if not needs_inverter(design, clock):
                continue
            a, b, gate, role = inverse, "VSS", clock, "inverter"
            n_width, n_fingers, p_width, p_fingers = switch_size(design, "inverter")
            p_nets = {"d": inverse, "g": clock, "s": "VDD", "b": "VDD"}
        else:
            a, b, gate, role = SWITCHES[name]
            n_width, n_fingers, p_width, p_fingers = switch_size(design, role)
            p_nets = {"d": a, "g": inverted(gate), "s": b, "b": "VDD"}
        nmos.append(MosUnit(f"{name}N", NFET, round(n_width / n_fingers, 3), SWITCH_LENGTH, n_fingers,
                            {"d": a, "g": gate, "s": b, "b": "VSS"}))

        # Take back the channel charge that the control switch leaves on CMC as P2 falls
        # The nfet of half the width turns on from P2B just after, and returns the charge when P2 rises
        # again, so the settled level is not moved.
        if role == "control":
            nmos.append(MosUnit(f"{name}D", NFET, max(MIN_WIDTH, round(n_width / n_fingers / 2, 3)), SWITCH_LENGTH,
                                n_fingers, {"d": b, "g": inverted(gate), "s": b, "b": "VSS"}))
        if p_width:
            pmos.append(MosUnit(f"{name}P", PFET, round(p_width / p_fingers, 3), SWITCH_LENGTH, p_fingers, p_nets))
    return nmos, pmos


def rows_of(design):
    """Return the MOS rows of an OTA, bottom first: NMOS rows, then the PMOS rows in one n-well."""
    switches_n, switches_p = switch_rows(design)
    pair = {}
    for name in ("MINP", "MINN"):
        count = int(design["devices"][name]["nf"])
        if count % 4:
            raise DesignError(f"{name} has {count} fingers, and the input pair needs a multiple of 4 "
                              f"to split into two units of an even count")
        for index in (1, 2):
            half = core(name, design)
            half.name, half.fingers = f"{name}{index}", count // 2
            pair[half.name] = half
    rows = [
        ended([core("MSINKP", design), core("MBN", design), core("MBPSINK", design), core("MBPCSINK", design),
               core("MSINKN", design)], 1),
        ended([core("MCASNP", design), core("MBNC", design), core("MCASNN", design)], 3),
        switches_n,
        switches_p,
        ended([pair["MINP1"], pair["MINN1"]], 5),
        ended([pair["MINN2"], pair["MINP2"]], 7),
        ended([core("MBP", design), core("MTAIL", design), core("MBNCSRC", design)], 9),
        ended([core("MSRCP", design), core("MBPC", design), core("MSRCN", design)], 11),
        ended([core("MCASPP", design), core("MCASPN", design)], 13),
    ]
    return rows


def cmfb_array(name, design):
    """Return the CMFB capacitor cell and its placement plan, in the cell's own frame."""
    sides = {float(design["capacitors"][kind]) for kind in ("averaging", "refresh")}
    if len(sides) != 1:
        raise DesignError(f"{name}: the averaging and refresh capacitors share one unit, and the design "
                          f"gives them sides of {sorted(sides)} um")
    side = sides.pop()
    pattern = tiler.parse(CMFB_PATTERN, CMFB_GROUPS, CMFB_RATIO)
    cell = array(f"{name}_cmfb", pattern, CMFB_NETS, CMFB_PORTS, w_um=side, l_um=side, rules=CMFB_RULES,
                 lanes=CMFB_LANES)
    width, height, enclosure = mim.unit_edges(side, side)
    plan = straps.plan(pattern, straps.Unit(width, height, enclosure), CMFB_NETS, rules=CMFB_RULES, lanes=CMFB_LANES)
    return cell, plan


def segments_of(rows, floor, anchors=None):
    """Split the rows into the segments that a floor plan names, in netlist order, and number its bands.

    floor lists the bands bottom first, each a list of segments (tuples of unit names) and HOLE.
    A segment must be a run of neighbouring units of one row, so that the devices keep their
    netlist order whatever band they are placed in.
    """
    order = [unit.name for row in rows for unit in row]
    units = {unit.name: unit for row in rows for unit in row}
    where = {name: index for index, name in enumerate(order)}
    pieces = sorted((segment for band in floor for segment in band if segment != mos_bands.HOLE),
                    key=lambda segment: where[segment[0]])
    flat = [name for segment in pieces for name in segment]
    if flat != order:
        raise DesignError(f"the floor plan places {flat}, and the netlist orders {order}")
    for segment in pieces:
        rows_of_segment = {index for index, row in enumerate(rows) for unit in row if unit.name in segment}
        if len(rows_of_segment) != 1:
            raise DesignError(f"segment {segment} spans rows {sorted(rows_of_segment)}")
    index = {segment: number for number, segment in enumerate(pieces)}
    bands = [[mos_bands.HOLE if segment == mos_bands.HOLE else index[segment] for segment in band] for band in floor]
    anchored = {band: index[segment] for band, segment in (anchors or {}).items()}
    return [[units[name] for name in segment] for segment in pieces], bands, anchored


def floor_plan(rows):
    """Return the bands of an OTA, bottom first, as segments of unit names, and the segment that
    each band centres where it is not centred as a whole.

    The PMOS bands sit at the bottom in one n-well: the input pair's two rows in the middle of the
    two lowest bands, between the PMOS sources and the PMOS bias devices (first band) and between
    the PMOS cascodes (second), and the tail between the halves of the CMFB switch pfets (third).
    Above them the sinks, and beside the hole in which the CMFB capacitors sit, the NMOS cascodes,
    the CMFB switch nfets (the control switches nearest the hole) and the NMOS bias devices. The P
    half of each matched pair is on the left, and the N half is its mirror image on the right.
    """
    names = {unit.name for row in rows for unit in row}

    def run(row, first, last):
        row_names = [unit.name for unit in rows[row]]
        return tuple(row_names[row_names.index(first):row_names.index(last) + 1])

    def single(*wanted):
        return [(name,) for name in wanted if name in names]

    sink, casn, switch_n, switch_p, pair_a, pair_b, tail, source, casp = range(9)
    ends = {index: (rows[index][0].name, rows[index][-1].name) for index in range(9)}
    left_n = single("MINV1N", "MSBPN", "MSMPN", "MSOPN", "MSCPN", "MSCPD")
    right_n = single("MSCND", "MSCNN", "MSONN", "MSMNN", "MSBNN", "MINV2N")
    left_p = single("MINV1P", "MSMPP", "MSOPP")
    right_p = single("MSONP", "MSMNP", "MINV2P")
    floor = [
        [run(source, ends[source][0], "MSRCP"), run(tail, ends[tail][0], "MBP"), run(pair_a, *ends[pair_a]),
         run(tail, "MBNCSRC", ends[tail][1]), run(source, "MSRCN", ends[source][1]), ("MBPC",)],
        [run(casp, ends[casp][0], "MCASPP"), run(pair_b, *ends[pair_b]), run(casp, "MCASPN", ends[casp][1])],
        left_p + [("MTAIL",)] + right_p,
        [run(sink, ends[sink][0], "MSINKP"), run(sink, "MSINKN", ends[sink][1])],
        [run(casn, ends[casn][0], "MCASNP"), mos_bands.HOLE, run(casn, "MCASNN", ends[casn][1])],
        left_n + [mos_bands.HOLE] + right_n,
        [run(sink, "MBN", "MBPSINK"), mos_bands.HOLE, ("MBPCSINK",), ("MBNC",)],
    ]
    anchors = {0: run(pair_a, *ends[pair_a])}
    return floor, anchors


def layout_plan(name, design):
    """Return the rows, the CMFB array and its plan, and the banded plan of an OTA."""
    rows = rows_of(design)
    caps, caps_plan = cmfb_array(name, design)
    left = min(strap.x0 for strap in caps_plan.straps)
    right = max(strap.x1 for strap in caps_plan.straps)
    bottom, top = caps_plan.ring[1], caps_plan.ring[3]
    segments, bands, anchors = segments_of(rows, *floor_plan(rows))
    leaving = sorted({strap.net for strap in caps_plan.straps} - set(RINGS))
    plan = mos_bands.plan_bands(segments, bands, RINGS, {}, inner=INNER, middle=MIDDLE, edge=EDGE,
                                reserve=(right - left, top - bottom), leaving=leaving, down=DOWN, order=ORDER,
                                anchors=anchors, bridges=BRIDGES, pairs=PAIRS)
    return rows, caps, caps_plan, plan


def jumper(cell, strap, origin, track, spine, rules):
    """Run a CMFB strap from the array's edge to its met3 spine on met4, with via3 at the spine."""
    cut = tech.nm(tech.RULES["via3.1"])
    y0 = origin[1] + strap.y
    y = y0 + track // 2
    end = origin[0] + (strap.x0 if strap.side == "left" else strap.x1)
    middle = spine.x + rules.inner_track // 2
    pad = STACK_PAD // 2
    if strap.plate == "bottom":
        # Step the met2 strap up to met4 just inside its end
        step = end + pad if strap.side == "left" else end - pad
        cell.add_shape("via2", (step - cut // 2, y - cut // 2, step + cut // 2, y + cut // 2), strap.net)
        cell.add_shape("met3", (step - pad, y - pad, step + pad, y + pad), strap.net)
        cell.add_shape("via3", (step - cut // 2, y - cut // 2, step + cut // 2, y + cut // 2), strap.net)
        end = step + (pad if strap.side == "left" else -pad)
    low, high = sorted((end, middle + (-rules.inner_track // 2 if strap.side == "left" else rules.inner_track // 2)))
    cell.add_shape("met4", (low, y0, high, y0 + track), strap.net)
    cell.add_shape("via3", (middle - cut // 2, y - cut // 2, middle + cut // 2, y + cut // 2), strap.net)

    # Run the spine to the jumper
    reach = (y - rules.inner_track // 2, y + rules.inner_track // 2)
    if reach[0] < spine.y0 or reach[1] > spine.y1:
        cell.add_shape("met3", (spine.x, min(reach[0], spine.y0), spine.x + rules.inner_track,
                                max(reach[1], spine.y1)), strap.net)


def ota(name, design):
    """Build a folded-cascode OTA cell, both views, from a sized design."""
    rows, caps, caps_plan, plan = layout_plan(name, design)
    track = caps_plan.rules.track
    left = min(strap.x0 for strap in caps_plan.straps)
    bottom = caps_plan.ring[1]
    cell = Cell(name, PORTS, role="ota")
    mos_bands.draw_bands(cell, plan, RINGS)

    # Place the CMFB capacitors in the hole, and join each strap to its spine at the hole's edge
    origin = (plan.reserved[0] - left, plan.reserved[1] - bottom)
    cell.add_instance("XCMFB", caps, {port: port for port in CMFB_PORTS}, origin=origin)
    for strap in caps_plan.straps:
        if strap.net in RINGS:
            continue
        spine = plan.spine(strap.net, strap.side, inner=True)
        if spine is None:
            raise DesignError(f"{name}: CMFB net {strap.net} has no spine at the {strap.side} edge of the hole")
        jumper(cell, strap, origin, track, spine, plan.rules)

    # Tie the capacitor array's ring to the p-tap ring above it
    top = origin[1] + caps_plan.ring[3]
    cell.add_shape("met1", (-250, top - caps_plan.rules.ring_width, 250, plan.ptap[3]), "VSS")
    mos_bands.label_ports(cell, plan, PORTS, RINGS, down=DOWN)
    return cell


def ota_fc():
    return ota("ota_fc", load_design("ota_fc"))


def ota_hold():
    return ota("ota_hold", load_design("ota_hold"))

