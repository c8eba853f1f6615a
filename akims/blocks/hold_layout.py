# Floorplan and wiring of the Nicollini hold, in nm

import functools

from akims.blocks import stage_layout
from akims.layout import ring
from akims.placement.instances import PAD, PITCH, TRACK, Placed, Wiring, outline, pack_tracks, snap
from akims.tiler import PatternError

OVERLAP = stage_layout.OVERLAP
RING_WIDTH = stage_layout.RING_WIDTH
RING_GAP = stage_layout.RING_GAP
CORRIDOR = stage_layout.CORRIDOR

# Phase inverters in a row at the bottom, under the channel
INVERTERS = ["IPSD", "IPTD"]

# P-half switches beside the array, from the array outward, bottom row first; the N half mirrors them
# A number leaves that much room (nm) for columns between neighbours.
SWITCH_ROWS = [
    ["SSUMP", "SCBP", 5000, "STOPP", "SBIASP", 5000, "SFBP"],
    ["SINP"],
]
# Cells that take VSS through the ring they share with the cell beside them
SHARED_RING = {"SCBP", "SBIASP", "SCBN", "SBIASN"}
MIRRORED = {"STOPP": "STOPN", "SSUMP": "SSUMN", "SFBP": "SFBN", "SBIASP": "SBIASN", "SCBP": "SCBN",
            "SINP": "SINN"}

# The array's top plates per half and its straps, P half on the left
TOP_PLATES = {"SUMP": ("CSPT", "CBPT"), "SUMN": ("CSNT", "CBNT")}
SUMMING = {"SUMP", "SUMN"}
CLOCKS = {"PS", "PSD", "PT", "PTD", "PSDB", "PTDB"}
TOPS = ({"CSPT", "CBPT"}, {"CSNT", "CBNT"})
# Nets that each top plate keeps off: every output and input, but for CB's own bottom plate
KEPT_OFF = {"CSPT": {"OUTP", "OUTN", "INP", "INN"}, "CSNT": {"OUTP", "OUTN", "INP", "INN"},
            "CBPT": {"OUTP", "INP", "INN"}, "CBNT": {"OUTN", "INP", "INN"}}
KEEP_TOPS = 1000
OUTPUT_STEP = 500           # an output strap's rise, from the array's edge
KEEP_OFF = stage_layout.KEEP_OFF

# Nets at the hold's left edge, where the last stage's right edge abuts, and its own outputs
FROM_STAGE = {"VSS": "VSS", "VDD": "VDD", "OUTP": "INP", "OUTN": "INN", "VCMI": "VCMI", "VCM": "VCM"}
RAILS = ["VSS", "VDD", "VCMI", "VCM"]
BOTTOM_PINS = ["PS", "PSD", "PT", "PTD"]
RIGHT_PINS = ["OUTP", "OUTN"]


@functools.cache
def stage_edge():
    """Return the height of every net at the stage's right edge, and the stage's lowest ring edge."""
    from akims.blocks.stage import dac_stage

    cell = dac_stage()
    rings = [shape.box for shape in cell.shapes if shape.layer == "met1" and shape.net == "VSS"]
    right = max(box[2] for box in rings)
    tracks = {shape.net: (shape.box[1] + shape.box[3]) // 2 for shape in cell.shapes
              if shape.layer == "met4" and shape.box[2] == right}
    heights = {FROM_STAGE[net]: y for net, y in tracks.items() if net in FROM_STAGE}
    missing = sorted(set(FROM_STAGE.values()) - set(heights))
    if missing:
        raise PatternError(f"the stage's right edge carries no track for {missing}")
    return heights, min(box[1] for box in rings)


def place(found):
    """Return the origin and mirror of every instance, the OTA above a channel at the stage's heights."""
    cells = {name: cell for name, cell, _ in found}
    boxes = {name: outline(cell) for name, cell in cells.items()}
    places = {}

    # Row the inverters on the axis, bottoms level with the stage's gates
    widths = [boxes[name][2] - boxes[name][0] for name in INVERTERS]
    x = snap(-(sum(widths) - OVERLAP * (len(widths) - 1)) // 2)
    for name, width in zip(INVERTERS, widths):
        places[name] = ((x - boxes[name][0], -boxes[name][1]), False)
        x += width - OVERLAP
    heights, _ = stage_edge()
    band = max(heights["INP"], heights["INN"]) + PITCH

    # Put the array on the axis above the channel, and the switches beside it
    array = boxes["CAP"]
    array_x = snap(-(array[0] + array[2]) // 2)
    places["CAP"] = ((array_x, band - array[1]), False)
    array_left = array_x + array[0]
    y = band
    for row in SWITCH_ROWS:
        x = array_left - CORRIDOR
        for name in row:
            if isinstance(name, int):
                x -= name + OVERLAP
                continue
            box = boxes[name]
            places[name] = ((x + box[0], y - box[1]), True)
            places[MIRRORED[name]] = ((-x - box[0], y - box[1]), False)
            x -= box[2] - box[0] - OVERLAP
        y += max(boxes[name][3] - boxes[name][1] for name in row if not isinstance(name, int)) - OVERLAP
    top = max(y, band + array[3] - array[1])
    if top + PITCH > heights["VCMI"] - TRACK:
        raise PatternError(f"the hold's middle band reaches {top} nm, into the stage's VCMI track")

    # Put the OTA on the axis above the channel of VCMI and VCM
    ota = boxes["OTA"]
    base = heights["VCMI"] - PITCH
    places["OTA"] = ((snap(-(ota[0] + ota[2]) // 2), base - PITCH + stage_layout.UNDER_OTA - ota[1]), False)
    return places


def route(cell, places):
    """Draw the outer ring, the channels and every wire between the instances."""
    instances = {instance.name: instance for instance in cell.instances}
    parts = {instance.name: Placed(instance.name, instance.cell, *places[instance.name])
             for instance in cell.instances}
    wiring = Wiring(cell)
    for name, part in parts.items():
        wiring.block(part, instances[name].nets)
    wiring.keep_apart(SUMMING, CLOCKS, KEEP_OFF)

    # Keep each half's top-plate wiring well off the outputs and the inputs
    # A top plate of CS that couples to an output carries that output's old level into the transfer, as
    # an unmatched CA would: 3.2 fF from CSPT to OUTP read 3.3 LSB to 4.2 LSB of error after extraction.
    for top, others in KEPT_OFF.items():
        wiring.keep_apart({top}, others, KEEP_TOPS, routed_only=True)

    # Keep the supplies' and references' columns from running beside a summing node on one side only
    wiring.keep_apart(SUMMING, {"VDD", "VSS", "IBIAS"}, KEEP_OFF, routed_only=True)

    # Draw the outer p-tap ring, its bottom level with the stage's
    _, bottom = stage_edge()
    boxes = [part.outline() for part in parts.values()]
    outer = (min(box[0] for box in boxes) - RING_GAP - RING_WIDTH, bottom,
             max(box[2] for box in boxes) + RING_GAP + RING_WIDTH,
             max(box[3] for box in boxes) + RING_GAP + RING_WIDTH)
    outer = tuple(snap(value) for value in outer)
    if min(box[1] for box in boxes) < bottom + RING_WIDTH + RING_GAP:
        raise PatternError("the hold's parts reach below the stage's outer ring")
    for layer, box in ring.ptap_ring(outer, RING_WIDTH):
        cell.add_shape(layer, box, "VSS")

    ports = {}
    for name, instance in instances.items():
        for port, net in instance.nets.items():
            ports.setdefault(net, []).append((name, port))
    HoldRouter(cell, wiring, parts, instances, ports, outer).run()
    return outer


class HoldRouter(stage_layout.Router):
    def __init__(self, cell, wiring, parts, instances, ports, outer):
        super(stage_layout.Router, self).__init__(cell, wiring, parts, instances, ports, outer)
        self.channel = (outer[1] + RING_WIDTH + RING_GAP // 2, parts["CAP"].outline()[1])

    def run(self):
        self.columns, self.joined, self.rises = {}, set(), {}
        self.plan_channel()
        self.join_array()

        # Drop the ports with the fewest access points first
        # The small top-plate switches take VSS through the rings they share with their neighbours
        drops = [(name, port, net) for net in self.tracks for name, port in self.ports[net]
                 if (name != "CAP" or port == "VSS") and (name, port) not in self.joined
                 and not (port == "VSS" and name in SHARED_RING)]
        drops.sort(key=lambda item: (len(self.accesses(item[0], item[1])), item[2], item[0], item[1]))
        for name, port, net in drops:
            if name == "OTA" and net in RIGHT_PINS:
                x = self.drop_around(name, port, net, self.tracks[net], -1 if net == "OUTP" else 1)
            else:
                x = self.drop(name, port, net, self.tracks[net])
            self.columns.setdefault(net, []).append(x)
        for net in self.tracks:
            self.join_channel(net)
        self.join_top()

    def drop_around(self, name, port, net, y_to, side):
        """Take the OTA's output along its own detour, which also joins the rises from both straps."""
        self.detour = self.detours[net]
        x = super().drop_around(name, port, net, y_to, side)
        first = self.rises.get(net, [])
        self.wiring.add("met4", (min(first + [x]) - PAD // 2, self.detour - TRACK // 2,
                                 max(first + [x]) + PAD // 2, self.detour + TRACK // 2), net)
        return x

    def plan_channel(self):
        heights, _ = stage_edge()
        skip = set(TOP_PLATES) | {net for plates in TOP_PLATES.values() for net in plates} | \
            {"CSPB", "CSNB", "CMC", "IBIAS"}
        spans = {}
        for net, members in self.ports.items():
            if net in skip:
                continue
            xs = [snap(sum(self.parts[name].label(port)[1][0::2]) // 2) for name, port in members]
            spans[net] = [min(xs), max(xs)]
        for net in FROM_STAGE.values():
            spans[net][0] = self.outer[0]
        for net in RAILS + RIGHT_PINS:
            spans[net][1] = self.outer[2]

        # Take the stage's heights for the nets that abut it, and pack the rest under them
        self.tracks = {net: heights[net] for net in FROM_STAGE.values()}
        self.summing = {net: heights["VCMI"] - PITCH for net in TOP_PLATES}
        self.detours = {"OUTP": heights["VCM"] + PITCH, "OUTN": heights["VCM"] + 2 * PITCH}
        lowest = min(heights[net] for net in ("VSS", "VDD", "INP", "INN")) - PITCH
        rest = [(net, low - PITCH, high + PITCH) for net, (low, high) in spans.items() if net not in self.tracks]
        packed, count = pack_tracks(rest, PITCH, 0)
        for net, y in packed.items():
            self.tracks[net] = lowest - y
        bottom = lowest - (count - 1) * PITCH
        if bottom - TRACK // 2 < self.channel[0]:
            raise PatternError(f"the hold's channel needs {count} more tracks, and {bottom} nm lies under its "
                               f"floor {self.channel[0]} nm")

    def join_channel(self, net):
        y = self.tracks[net]
        xs = list(self.columns.get(net, []))
        for x in xs:
            self.wiring.via("via3", x, y, net)
        low, high = (min(xs), max(xs)) if xs else (self.outer[0], self.outer[2])
        if net in FROM_STAGE.values():
            low = self.outer[0]
        if net in RAILS + RIGHT_PINS:
            high = self.outer[2]
        if net in BOTTOM_PINS:
            x = self.pin_column(net, y)
            low, high = min(low, x), max(high, x)
        self.wiring.add("met4", (low - (PAD // 2 if low != self.outer[0] else 0), y - TRACK // 2,
                                 high + (PAD // 2 if high != self.outer[2] else 0), y + TRACK // 2), net)
        if net in self.cell.ports and net in FROM_STAGE.values():
            self.cell.add_label(net, "met4", (self.outer[0], y - TRACK // 2, self.outer[0] + RING_WIDTH, y + TRACK // 2))
        elif net in RIGHT_PINS:
            self.cell.add_label(net, "met4", (self.outer[2] - RING_WIDTH, y - TRACK // 2, self.outer[2], y + TRACK // 2))

    def join_array(self):
        """Run each strap of the array to its switches, and each summing node up a corridor to the OTA."""
        array = self.parts["CAP"]
        nets = self.instances["CAP"].nets
        straps = []
        for side, summing in ((-1, "SUMP"), (1, "SUMN")):
            edge = array.outline()[0 if side < 0 else 2]
            for port in nets:
                for layer in ("met2", "met4"):
                    boxes = array.metal(port, layer) if port != "VSS" else []
                    if boxes and (min(box[0] for box in boxes) == edge if side < 0
                                  else max(box[2] for box in boxes) == edge):
                        straps.append((side, summing, edge, port, layer))

        # Land on every strap end before any wire runs past them
        ends = {}
        for side, summing, edge, port, layer in straps:
            net = nets[port]
            end, y = self.strap_end(array, port, layer, side)
            ends[(side, port)] = (end, y)
            if layer == "met2":
                # Stretch the met3 landing of the stack to the layer's least area
                self.wiring.add("met2", (end - PAD // 2, y - TRACK // 2, end + PAD // 2, y + TRACK // 2), net)
                self.wiring.stack(end, y, net, "met2", "met4")
                self.wiring.add("met3", (end - PAD // 2, y - PITCH // 2, end + PAD // 2, y + PITCH // 2), net)

        # Count the landings as part of the array's straps, whose lanes sit closer than the keep-apart distance
        self.wiring.fixed = {layer: len(shapes) for layer, shapes in self.wiring.taken.items()}

        # Run each strap to its switches, the summing nodes first
        straps.sort(key=lambda item: nets[item[3]] != item[1])
        for side, summing, edge, port, layer in straps:
            net = nets[port]
            end, y = ends[(side, port)]
            if net == summing:
                self.join_summing(net, end, y, edge, side)
                continue
            # The outputs reach their switches through the channel, so no output runs over the top-plate switches
            users = [(name, user) for name, user in self.ports[net] if name not in ("CAP", "OTA")
                     and (self.parts[name].outline()[0] < edge) == (side < 0) and net not in ("OUTP", "OUTN")]
            xs = [end]
            for name, user in users:
                self.joined.add((name, user))
                x = self.drop(name, user, net, y)
                self.wiring.via("via3", x, y, net)
                xs.append(x)
            if net in ("OUTP", "OUTN"):
                # Take an output strap beside the array away from the top plates' straps: up to the output's
                # detour under the OTA from above them, down to its channel track from below them
                x = snap(edge + side * OUTPUT_STEP)
                tops = [ends[(side, other)][1] for other in nets if nets[other] in TOPS[side > 0] | {summing}
                        and (side, other) in ends]
                self.wiring.via("via3", x, y, net)
                xs.append(x)
                if y < max(tops):
                    level = self.tracks[net]
                    self.wiring.add("met3", (x - TRACK // 2, level - TRACK // 2, x + TRACK // 2, y + TRACK // 2), net)
                    self.columns.setdefault(net, []).append(x)
                    self.wiring.add("met4", (min(xs) - PAD // 2, y - TRACK // 2, max(xs) + PAD // 2, y + TRACK // 2), net)
                    continue

                # Step out past the summing node's corridor before rising, so the output never runs beside it
                step = y + PITCH
                outside = snap(edge + side * (stage_layout.SUMMING_OFFSET + KEEP_OFF + PITCH))
                level = self.detours[net]
                self.wiring.add("met3", (x - TRACK // 2, y - TRACK // 2, x + TRACK // 2, step + TRACK // 2), net)
                self.wiring.via("via3", x, step, net)
                self.wiring.add("met4", (min(x, outside) - PAD // 2, step - TRACK // 2, max(x, outside) + PAD // 2,
                                         step + TRACK // 2), net)
                self.wiring.via("via3", outside, step, net)
                self.wiring.add("met3", (outside - TRACK // 2, step - TRACK // 2, outside + TRACK // 2,
                                         level + TRACK // 2), net)
                self.wiring.via("via3", outside, level, net)
                self.rises.setdefault(net, []).append(outside)
            self.wiring.add("met4", (min(xs) - PAD // 2, y - TRACK // 2, max(xs) + PAD // 2, y + TRACK // 2), net)

    def column_out(self, net, end, y, side):
        """Run met3 from a strap's bus down to the output's channel track, just outside the corridor."""
        start = snap(end + side * (CORRIDOR + 2 * PITCH))
        y_to = self.tracks[net]
        for x in range(start, start + side * 40000, side * 100):
            column = (x - TRACK // 2, y_to - TRACK // 2, x + TRACK // 2, y + TRACK // 2)
            bus = (min(end, x) - PAD // 2, y - TRACK // 2, max(end, x) + PAD // 2, y + TRACK // 2)
            if self.wiring.free("met3", column, net) and self.wiring.free("met4", bus, net):
                self.wiring.via("via3", x, y, net)
                self.wiring.add("met3", column, net)
                self.columns.setdefault(net, []).append(x)
                return x
        raise PatternError(f"no column from the {net} strap down to its track")

    def join_summing(self, net, end, y, edge, side):
        """Take a summing node up a shielded corridor to the OTA, joining its two switches on the way."""
        corridor = snap(edge + side * stage_layout.SUMMING_OFFSET)
        level = self.summing[net]

        # Reach the two summing-node switches across from the corridor at their own height
        self.wiring.add("met4", (min(end, corridor) - PAD // 2, y - TRACK // 2, max(end, corridor) + PAD // 2,
                                 y + TRACK // 2), net)
        self.wiring.via("via3", corridor, y, net)
        ys = [self.reach(name, port, net, corridor) for name, port in self.ports[net] if name not in ("CAP", "OTA")]
        low = min([y] + ys)
        self.wiring.add("met3", (corridor - TRACK // 2, low - TRACK // 2, corridor + TRACK // 2, level + TRACK // 2), net)
        self.wiring.via("via3", corridor, level, net)
        port = next(port for name, port in self.ports[net] if name == "OTA")
        x = self.drop("OTA", port, net, level)
        self.wiring.via("via3", x, level, net)
        self.wiring.add("met4", (min(corridor, x) - PAD // 2, level - TRACK // 2, max(corridor, x) + PAD // 2,
                                 level + TRACK // 2), net)
