# Floorplan and wiring of the 2-C stage, in nm

from akims import tech
from akims.layout import ring
from akims.placement.instances import PAD, PITCH, TRACK, Placed, Wiring, outline, pack_tracks, snap
from akims.placement.instances import Router as InstanceRouter
from akims.tiler import PatternError

# Neighbouring p-tap rings overlap by their implant margins, so that their taps abut
OVERLAP = 2 * tech.nm(tech.RULES["psd.5b"])
RING_WIDTH = 500
RING_GAP = 1000             # contents to the inner edge of the outer ring
CORRIDOR = 2000             # between the array and the switches, for the summing node
SUMMING_OFFSET = 1300       # summing node's column from the array's edge
PLATE_STEP = 700            # between the two plates' columns beside the array
SHIELD_INNER = 500          # VSS shield between the summing node and the array
UNDER_OTA = 5600            # channel between the switch band and the OTA, for the references

# Gates and the reset switch in one row, left to right
GATE_ROW = ["IPRD", "IUP", "NNEG", "ANEG", "INEG", "NZERO", "SRESET", "AZERO", "IZERO", "NPOS", "APOS",
            "IPOS", "IDN", "IPSD"]

# P-half switches beside the array, from the array outward, bottom row first; the N half mirrors them
SWITCH_ROWS = [
    ["SINP", "SFB1P"],
    ["SREFNP", "SREFPP", "SFB2P"],
    ["STOPP", "SCMP"],
]
MIRRORED = {"SINP": "SINN", "SFB1P": "SFB1N", "STOPP": "STOPN", "SREFNP": "SREFNN", "SREFPP": "SREFPN",
            "SFB2P": "SFB2N", "SCMP": "SCMN"}

# Nets that span the stage from edge to edge, so that stages abut into a pipeline row
RAILS = ["VSS", "VDD"]
REFERENCES = ["VCMI", "VREFN", "VCM", "VREFP"]
# Signal pins: inputs enter at the left edge, outputs leave at the right edge, clocks and codes at the bottom
LEFT_PINS = ["INP", "INN"]
RIGHT_PINS = ["OUTP", "OUTN"]
BOTTOM_PINS = ["UP", "DN", "PS", "PSD", "PRD"]
TOP_PINS = ["IBIAS"]

# Summing nodes keep this far from every clock and code line, on every routing layer
SUMMING = {"TOPP", "TOPN"}
CLOCKS_AND_CODES = {"PS", "PSD", "PRD", "PSDB", "PRDB", "SPOS", "SPOSB", "SNEG", "SNEGB", "SZERO", "SZEROB",
                    "UP", "DN", "UPB", "DNB", "DPOS", "DNEG", "DZERO"}
KEEP_OFF = 1000

# Each summing node also keeps off the outputs and the other half's plates, whose coupling would
# add to or subtract from its feedback capacitance
OTHER_HALF = {"TOPP": {"OUTP", "OUTN", "B1N", "B2N", "INP", "INN"},
              "TOPN": {"OUTP", "OUTN", "B1P", "B2P", "INP", "INN"}}


def place(found):
    """Return the origin and mirror of every instance."""
    cells = {name: cell for name, cell, _ in found}
    boxes = {name: outline(cell) for name, cell in cells.items()}
    places = {}

    # Row the gates and the reset switch, centred on the axis, bottoms level
    widths = [boxes[name][2] - boxes[name][0] for name in GATE_ROW]
    total = sum(widths) - OVERLAP * (len(widths) - 1)
    x = snap(-total // 2)
    for name, width in zip(GATE_ROW, widths):
        places[name] = ((x - boxes[name][0], -boxes[name][1]), False)
        x += width - OVERLAP
    band = max(boxes[name][3] - boxes[name][1] for name in GATE_ROW) - OVERLAP

    # Put the array on the axis above the gates
    array = boxes["CAP"]
    array_x = snap(-(array[0] + array[2]) // 2)
    places["CAP"] = ((array_x, band - array[1]), False)
    array_left = array_x + array[0]

    # Row the P-half switches outward from the array, mirrored, and the N half as their mirror image
    y = band
    for row in SWITCH_ROWS:
        x = array_left - CORRIDOR
        for name in row:
            box = boxes[name]
            places[name] = ((x + box[0], y - box[1]), True)
            places[MIRRORED[name]] = ((-x - box[0], y - box[1]), False)
            x -= box[2] - box[0] - OVERLAP
        y += max(boxes[name][3] - boxes[name][1] for name in row) - OVERLAP
    top = max(y, band + array[3] - array[1])

    # Put the OTA on the axis above a channel
    ota = boxes["OTA"]
    places["OTA"] = ((snap(-(ota[0] + ota[2]) // 2), top + UNDER_OTA - ota[1]), False)
    return places


def placed(cell, places):
    return {instance.name: Placed(instance.name, instance.cell, *places[instance.name]) for instance in cell.instances}


def route(cell, places):
    """Draw the outer ring, the channel and every wire between the instances."""
    instances = {instance.name: instance for instance in cell.instances}
    parts = placed(cell, places)
    wiring = Wiring(cell)
    for name, part in parts.items():
        wiring.block(part, instances[name].nets)
    wiring.keep_apart(SUMMING, CLOCKS_AND_CODES, KEEP_OFF)
    for summing, others in OTHER_HALF.items():
        wiring.keep_apart({summing}, others, KEEP_OFF)

    # Find the extent and draw the outer p-tap ring
    boxes = [part.outline() for part in parts.values()]
    inner = (min(box[0] for box in boxes) - RING_GAP, min(box[1] for box in boxes) - RING_GAP,
             max(box[2] for box in boxes) + RING_GAP, max(box[3] for box in boxes) + RING_GAP)
    outer = (inner[0] - RING_WIDTH, inner[1] - RING_WIDTH, inner[2] + RING_WIDTH, inner[3] + RING_WIDTH)
    outer = tuple(snap(value) for value in outer)
    for layer, box in ring.ptap_ring(outer, RING_WIDTH):
        cell.add_shape(layer, box, "VSS")

    # Gather the ports of every net
    ports = {}
    for name, instance in instances.items():
        for port, net in instance.nets.items():
            ports.setdefault(net, []).append((name, port))

    Router(cell, wiring, parts, instances, ports, outer).run()
    return outer


class Router(InstanceRouter):
    def __init__(self, cell, wiring, parts, instances, ports, outer):
        super().__init__(cell, wiring, parts, instances, ports, outer)
        gate_tops = [parts[name].outline()[3] for name in GATE_ROW]
        self.channel = (outer[1] + RING_WIDTH + RING_GAP // 2, max(gate_tops) - OVERLAP)

    def run(self):
        self.plan_channel()
        self.join_array()

        # Drop the ports with the fewest access points first
        drops = [(name, port, net) for net in self.tracks for name, port in self.ports[net]
                 if name != "CAP" or port == "VSS"]
        drops.sort(key=lambda item: (len(self.accesses(item[0], item[1])), item[2], item[0], item[1]))
        self.columns = {}
        for name, port, net in drops:
            if name == "OTA" and net in RIGHT_PINS:
                x = self.drop_around(name, port, net, self.tracks[net], -1 if net == "OUTP" else 1)
            else:
                x = self.drop(name, port, net, self.tracks[net])
            self.columns.setdefault(net, []).append(x)
        for net in self.tracks:
            self.join_channel(net)
        self.join_top()

    # Access to a port: a point on its own met2, landed with a via up to met3
    def drop_around(self, name, port, net, y_to, side):
        """Run from a port down to the detour track, out past the array on one side, and down to y_to."""
        y = self.detour
        first = self.drop(name, port, net, y)
        start = self.parts["CAP"].outline()[0 if side < 0 else 2] + side * (CORRIDOR + PITCH)
        for x in range(snap(start), snap(start) + side * 30000, side * 100):
            column = (x - TRACK // 2, min(y, y_to) - TRACK // 2, x + TRACK // 2, max(y, y_to) + TRACK // 2)
            span = (min(first, x) - PAD // 2, y - TRACK // 2, max(first, x) + PAD // 2, y + TRACK // 2)
            if self.wiring.free("met3", column, net) and self.wiring.free("met4", span, net):
                self.wiring.via("via3", first, y, net)
                self.wiring.add("met4", span, net)
                self.wiring.via("via3", x, y, net)
                self.wiring.add("met3", column, net)
                return x
        raise PatternError(f"no way around the array from {name}.{port} ({net})")

    # Channel over the gates
    def plan_channel(self):
        skip = {"B1P", "B2P", "B1N", "B2N", "TOPP", "TOPN", "CMC", "IBIAS"}
        spans = {}
        for net, members in self.ports.items():
            if net in skip:
                continue
            xs = [self.parts[name].box(self.parts[name].cell.labels[0].box)[0] for name, _ in members]
            xs = [snap(sum(self.parts[name].label(port)[1][0::2]) // 2) for name, port in members]
            spans[net] = [min(xs), max(xs)]
        left, right = self.outer[0], self.outer[2]
        for net in RAILS + REFERENCES + LEFT_PINS:
            spans[net][0] = left
        for net in RAILS + REFERENCES + RIGHT_PINS:
            spans[net][1] = right

        # Run the references above the summing nodes under the OTA
        base = self.parts["OTA"].outline()[1] - UNDER_OTA + PITCH
        self.summing = {"TOPP": base, "TOPN": base}
        self.tracks = {net: base + (index + 1) * PITCH for index, net in enumerate(REFERENCES)}
        self.detour = base + (len(REFERENCES) + 1) * PITCH

        # Stack the signals and the rails at the top of the channel, clocks and codes below
        # Each output leaves on the track by which the next stage's input enters, so OUTP and INN
        # gather their columns on a track of their own and step onto the edge track beyond them.
        fixed = ["INP", "OUTN", "OUTP", "INN"] + list(reversed(RAILS))
        top = self.channel[1] - PITCH
        self.tracks.update({net: top - index * PITCH for index, net in enumerate(fixed)})
        self.through = {"OUTP": self.tracks["INP"], "INN": self.tracks["OUTN"]}
        rest = [(net, low - PITCH, high + PITCH) for net, (low, high) in spans.items() if net not in self.tracks]
        packed, count = pack_tracks(rest, PITCH, 0)
        lowest = top - len(fixed) * PITCH
        for net, y in packed.items():
            self.tracks[net] = lowest - y
        bottom = lowest - (count - 1) * PITCH
        if bottom - TRACK // 2 < self.channel[0]:
            raise PatternError(f"the channel needs {count + len(fixed)} tracks, and {bottom} nm lies under its floor "
                               f"{self.channel[0]} nm")
        self.spans = spans

    def join_channel(self, net):
        y = self.tracks[net]
        xs = list(self.columns[net])
        for x in xs:
            self.wiring.via("via3", x, y, net)
        low, high = min(xs), max(xs)
        if net in RAILS + REFERENCES + ["INP"]:
            low = self.outer[0]
        if net in RAILS + REFERENCES + ["OUTN"]:
            high = self.outer[2]
        if net in BOTTOM_PINS:
            x = self.pin_column(net, y)
            xs.append(x)
            low, high = min(low, x), max(high, x)
        if net in self.through:
            low, high = self.step(net, y, low, high)
        self.wiring.add("met4", (low - (PAD // 2 if low != self.outer[0] else 0), y - TRACK // 2,
                                 high + (PAD // 2 if high != self.outer[2] else 0), y + TRACK // 2), net)
        y = self.through.get(net, y)
        if net in RAILS + REFERENCES + LEFT_PINS:
            self.cell.add_label(net, "met4", (self.outer[0], y - TRACK // 2, self.outer[0] + RING_WIDTH, y + TRACK // 2))
        elif net in RIGHT_PINS:
            self.cell.add_label(net, "met4", (self.outer[2] - RING_WIDTH, y - TRACK // 2, self.outer[2], y + TRACK // 2))

    def step(self, net, y, low, high):
        """Step an output out to the right edge, or an input in from the left edge, on its edge track."""
        edge = self.through[net]
        if net in RIGHT_PINS:
            start = max(high, max(self.columns[LEFT_PINS[RIGHT_PINS.index(net)]]) + 2 * PITCH)
            candidates = range(start, self.outer[2], 100)
        else:
            start = min(low, min(self.columns[RIGHT_PINS[LEFT_PINS.index(net)]]) - 2 * PITCH)
            candidates = range(start, self.outer[0], -100)
        for x in candidates:
            column = (x - TRACK // 2, min(y, edge) - TRACK // 2, x + TRACK // 2, max(y, edge) + TRACK // 2)
            if self.wiring.free("met3", column, net):
                break
        else:
            raise PatternError(f"no free column to step {net} onto its edge track")
        self.wiring.add("met3", column, net)
        self.wiring.via("via3", x, y, net)
        self.wiring.via("via3", x, edge, net)
        if net in RIGHT_PINS:
            self.wiring.add("met4", (x - PAD // 2, edge - TRACK // 2, self.outer[2], edge + TRACK // 2), net)
            return low, x
        self.wiring.add("met4", (self.outer[0], edge - TRACK // 2, x + PAD // 2, edge + TRACK // 2), net)
        return x, high

    def pin_column(self, net, y):
        """Run a met3 pin from the bottom edge up to the net's track, as near its users as is free."""
        xs = [snap(sum(self.parts[name].label(port)[1][0::2]) // 2) for name, port in self.ports[net]]
        centre = snap(sum(xs) // len(xs))
        for offset in range(0, 40000, 100):
            for x in (centre - offset, centre + offset):
                box = (x - TRACK // 2, self.outer[1], x + TRACK // 2, y + PAD // 2)
                if self.wiring.free("met3", box, net):
                    self.wiring.add("met3", box, net)
                    self.wiring.via("via3", x, y, net)
                    self.cell.add_label(net, "met3", (x - TRACK // 2, self.outer[1], x + TRACK // 2,
                                                      self.outer[1] + RING_WIDTH))
                    return x
        raise PatternError(f"no free column for pin {net}")

    def join_array(self):
        """Run the plates from the array's strap ends to their switches, and the top plates on to the OTA."""
        array = self.parts["CAP"]
        for plates, top, side in ((("C1P", "C2P"), "TOPP", -1), (("C1N", "C2N"), "TOPN", 1)):
            boundary = min(self.parts[name].outline()[1] for name in SWITCH_ROWS[1]) + OVERLAP // 2
            for index, plate in enumerate(plates):
                net = self.instances["CAP"].nets[plate]
                end, y = self.strap_end(array, plate, "met2", side)

                # Step down beside the array to a bus on the row boundary, below the switches' upper row
                column = snap(end - side * index * PLATE_STEP)
                bus = boundary - (1 - index) * PITCH
                self.wiring.add("met2", (min(end, column) - PAD // 2, y - TRACK // 2, max(end, column) + PAD // 2,
                                         y + TRACK // 2), net)
                self.wiring.stack(column, y, net, "met2", "met3")
                self.wiring.add("met3", (column - TRACK // 2, bus - TRACK // 2, column + TRACK // 2, y + TRACK // 2), net)
                self.wiring.via("via3", column, bus, net)
                users = [name for name, port in self.ports[net] if name != "CAP"]
                xs = [self.drop(name, "A", net, bus) for name in users]
                for x in xs:
                    self.wiring.via("via3", x, bus, net)
                far = min(xs) if side < 0 else max(xs)
                self.wiring.add("met4", (min(column, far) - PAD // 2, bus - TRACK // 2, max(column, far) + PAD // 2,
                                         bus + TRACK // 2), net)

            # Take the top plate to its sampling switch and up the corridor to the OTA
            end, y = self.strap_end(array, top, "met4", side)
            edge = array.outline()[0 if side < 0 else 2]
            corridor = snap(edge + side * SUMMING_OFFSET)
            switch = next(name for name, port in self.ports[top] if name not in ("CAP", "OTA"))
            level = self.summing[top]
            self.wiring.add("met4", (min(end, corridor) - PAD // 2, y - TRACK // 2, max(end, corridor) + PAD // 2,
                                     y + TRACK // 2), top)
            self.wiring.via("via3", corridor, y, top)
            self.wiring.add("met3", (corridor - TRACK // 2, y - TRACK // 2, corridor + TRACK // 2, level + TRACK // 2), top)
            self.reach(switch, "A", top, corridor)
            self.wiring.via("via3", corridor, level, top)
            port = next(port for name, port in self.ports[top] if name == "OTA")
            x = self.drop("OTA", port, top, level)
            self.wiring.via("via3", x, level, top)
            low, high = sorted((corridor, x))
            self.wiring.add("met4", (low - PAD // 2, level - TRACK // 2, high + PAD // 2, level + TRACK // 2), top)
            self.shield(edge, side, y, level)

    def shield(self, edge, side, y, level):
        """Line the summing node's corridor with VSS on both sides, tied down to the switches' ring."""
        inner = snap(edge + side * SHIELD_INNER)
        outer = snap(edge + side * (CORRIDOR + RING_WIDTH // 2 + OVERLAP // 2))
        low = y - 2 * PITCH - PITCH // 2
        high = level - PITCH
        for x in (inner, outer):
            self.wiring.add("met3", (x - TRACK // 2, low - TRACK // 2, x + TRACK // 2, high), "VSS")
        self.wiring.add("met4", (min(inner, outer) - TRACK // 2, low - TRACK // 2, max(inner, outer) + TRACK // 2,
                                 low + TRACK // 2), "VSS")
        for x in (inner, outer):
            self.wiring.via("via3", x, low, "VSS")
        for level_y in (low, self.ring_top(side) - PAD):
            self.wiring.stack(outer, level_y, "VSS", "met1", "met3")

    def ring_top(self, side):
        """Return the top of the ring side that the switches next to the corridor share."""
        names = [row[0] if side < 0 else MIRRORED[row[0]] for row in SWITCH_ROWS]
        edges = [(self.parts[name].outline(), name) for name in names]
        reach = [box for box, _ in edges]
        top = reach[0][1]
        for box in reach:
            if box[1] <= top + OVERLAP:
                top = max(top, box[3])
        return top - RING_WIDTH

    def join_top(self):
        """Bring IBIAS out at the top edge, straight up from the OTA."""
        x = self.drop("OTA", "IBIAS", "IBIAS", self.outer[3] - TRACK // 2)
        self.wiring.add("met3", (x - TRACK // 2, self.outer[3] - RING_WIDTH, x + TRACK // 2, self.outer[3]), "IBIAS")
        self.cell.add_label("IBIAS", "met3", (x - TRACK // 2, self.outer[3] - RING_WIDTH, x + TRACK // 2, self.outer[3]))


def area_breakdown(cell):
    """Return the stage's area in um2, split into the array, the OTA, the switches and gates, and the rest."""
    rings = [shape.box for shape in cell.shapes if shape.layer == "tap" and shape.net == "VSS"]
    if not rings:
        raise PatternError(f"cell {cell.name} has no outer ring to measure")
    total = (max(box[2] for box in rings) - min(box[0] for box in rings)) * \
        (max(box[3] for box in rings) - min(box[1] for box in rings))
    parts = {"array": 0, "OTA": 0, "switches and gates": 0}
    for instance in cell.instances:
        box = Placed(instance.name, instance.cell, instance.origin, instance.mirror).outline()
        area = (box[2] - box[0]) * (box[3] - box[1])
        key = {"CAP": "array", "OTA": "OTA"}.get(instance.name, "switches and gates")
        parts[key] += area
    parts["routing and rings"] = total - sum(parts.values())
    parts["total"] = total
    return {name: value / 1e6 for name, value in parts.items()}
