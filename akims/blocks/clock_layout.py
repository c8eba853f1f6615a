# Floorplan and wiring of the clock generator, in nm

from akims.blocks import stage_layout
from akims.layout import ring
from akims.placement.instances import PAD, PITCH, TRACK, Placed, Router, Wiring, outline, pack_tracks, snap
from akims.tiler import PatternError

OVERLAP = stage_layout.OVERLAP
RING_WIDTH = stage_layout.RING_WIDTH
RING_GAP = stage_layout.RING_GAP
RAILS = ["VSS", "VDD"]
OUTPUTS = ["P1", "P1D", "P2", "P2D"]


def rows(names):
    """Split the gates into a row for each phase, the input inverter with phase 1."""
    first = [name for name in names if name == "ICLK" or next(char for char in name if char.isdigit()) == "1"]
    second = [name for name in names if name not in first]
    return first, second


def place(found, tracks):
    """Return the origin of every gate: phase 1 in the lower row, phase 2 above a channel of tracks."""
    boxes = {name: outline(cell) for name, cell, _ in found}
    lower, upper = rows([name for name, _, _ in found])
    places = {}
    y = 0
    for row in (lower, upper):
        x = 0
        for name in row:
            box = boxes[name]
            places[name] = ((x - box[0], y - box[1]), False)
            x += box[2] - box[0] - OVERLAP
        top = max(boxes[name][3] - boxes[name][1] for name in row)
        y += top + (tracks + 1) * PITCH
    return places


def channel_of(cell):
    lower, _ = rows([instance.name for instance in cell.instances])
    parts = {instance.name: Placed(instance.name, instance.cell, instance.origin) for instance in cell.instances}
    return max(parts[name].outline()[3] for name in lower)


def route(cell):
    """Draw the outer ring and wire the gates through the channel between the rows."""
    instances = {instance.name: instance for instance in cell.instances}
    parts = {name: Placed(name, instance.cell, instance.origin, instance.mirror) for name, instance in instances.items()}
    wiring = Wiring(cell)
    for name, part in parts.items():
        wiring.block(part, instances[name].nets)

    boxes = [part.outline() for part in parts.values()]
    outer = tuple(snap(value) for value in (min(box[0] for box in boxes) - RING_GAP - RING_WIDTH,
                                            min(box[1] for box in boxes) - RING_GAP - RING_WIDTH,
                                            max(box[2] for box in boxes) + RING_GAP + RING_WIDTH,
                                            max(box[3] for box in boxes) + RING_GAP + RING_WIDTH))
    for layer, box in ring.ptap_ring(outer, RING_WIDTH):
        cell.add_shape(layer, box, "VSS")

    ports = {}
    for name, instance in instances.items():
        for port, net in instance.nets.items():
            ports.setdefault(net, []).append((name, port))
    ClockRouter(cell, wiring, parts, instances, ports, outer).run()
    return outer


def spans_of(parts, ports, left, right):
    """Return the span of every net along the channel, from its ports and the edges it must reach."""
    spans = {}
    for net, members in ports.items():
        xs = [snap(sum(parts[name].label(port)[1][0::2]) // 2) for name, port in members]
        low, high = min(xs), max(xs)
        if net in RAILS or net == "CLK":
            low = left
        if net in RAILS or net in OUTPUTS:
            high = right
        spans[net] = (low, high)
    return spans


def track_count(found):
    """Return how many channel tracks the gates need, from a first placement of the rows."""
    places = place(found, 0)
    parts = {name: Placed(name, cell, *places[name]) for name, cell, _ in found}
    ports = {}
    for name, _, nets in found:
        for port, net in nets.items():
            ports.setdefault(net, []).append((name, port))
    boxes = [part.outline() for part in parts.values()]
    spans = spans_of(parts, ports, min(box[0] for box in boxes), max(box[2] for box in boxes))
    _, count = pack_tracks([(net, low - PITCH, high + PITCH) for net, (low, high) in spans.items()], PITCH, 0)
    return count


class ClockRouter(Router):
    def run(self):
        base = channel_of(self.cell) + PITCH
        spans = spans_of(self.parts, self.ports, self.outer[0], self.outer[2])
        packed, count = pack_tracks([(net, low - PITCH, high + PITCH) for net, (low, high) in spans.items()], PITCH, base)
        top = min(part.outline()[1] for name, part in self.parts.items()
                  if part.outline()[1] > base)
        if base + (count - 1) * PITCH + TRACK // 2 + PITCH > top:
            raise PatternError(f"the clock's channel needs {count} tracks and has room for fewer")

        # Drop every port to its net's track, the ports with the fewest access points first
        drops = [(name, port, net) for net in spans for name, port in self.ports[net]]
        drops.sort(key=lambda item: (len(self.accesses(item[0], item[1])), item[2], item[0], item[1]))
        columns = {}
        for name, port, net in drops:
            columns.setdefault(net, []).append(self.drop(name, port, net, packed[net]))
        for net, (low, high) in spans.items():
            y = packed[net]
            xs = columns[net]
            for x in xs:
                self.wiring.via("via3", x, y, net)
            left = self.outer[0] if low == self.outer[0] else min(xs) - PAD // 2
            right = self.outer[2] if high == self.outer[2] else max(xs) + PAD // 2
            self.wiring.add("met4", (left, y - TRACK // 2, right, y + TRACK // 2), net)
            if net in self.cell.ports:
                at = (self.outer[2] - RING_WIDTH, self.outer[2]) if net in OUTPUTS else \
                    (self.outer[0], self.outer[0] + RING_WIDTH)
                self.cell.add_label(net, "met4", (at[0], y - TRACK // 2, at[1], y + TRACK // 2))
