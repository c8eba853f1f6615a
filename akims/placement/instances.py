# Instance placement and the wires above instances, in nm

from dataclasses import dataclass, field

from akims import tech
from akims.layout import mim
from akims.tiler import PatternError

ROUTING = ("met2", "met3", "met4")
MIM = "sky130_fd_pr__cap_mim_m3_1"


def _um(rule):
    return tech.nm(tech.RULES[rule])


# Width and spacing of each routing layer
WIDTH = {"met2": _um("m2.1"), "met3": _um("m3.1"), "met4": _um("m4.1")}
SPACE = {"met2": _um("m2.2"), "met3": _um("m3.2"), "met4": _um("m4.2")}

# Cuts, and the pads around them on the layers they join
CUTS = {
    "via1": ("met1", "met2", _um("via.1a")),
    "via2": ("met2", "met3", _um("via2.1a")),
    "via3": ("met3", "met4", _um("via3.1")),
}
PAD = 400
TRACK = 400                 # width of a routed wire
PITCH = 700                 # between routed wires of different nets
JOG = 8000                  # how far a short met2 track may run out to a free column
BELOW = {"met2": "met1", "met3": "met2", "met4": "met3"}
VIA_UP = {"met1": "via1", "met2": "via2", "met3": "via3"}


def snap(value):
    return value // tech.GRID_NM * tech.GRID_NM


def outline(cell):
    """Return the box around every shape of a cell and of the cells placed in it."""
    boxes = [shape.box for shape in cell.shapes]
    for instance in cell.instances:
        boxes.append(Placed(instance.name, instance.cell, instance.origin, instance.mirror).outline())
    if not boxes:
        raise PatternError(f"cell {cell.name} draws nothing")
    return (min(box[0] for box in boxes), min(box[1] for box in boxes),
            max(box[2] for box in boxes), max(box[3] for box in boxes))


def gap(a, b):
    """Return the distance between two boxes, 0 where they touch or overlap."""
    dx = max(a[0] - b[2], b[0] - a[2], 0)
    dy = max(a[1] - b[3], b[1] - a[3], 0)
    return max(dx, dy) if not (dx and dy) else int((dx * dx + dy * dy) ** 0.5)


@dataclass
class Placed:
    name: str
    cell: object
    origin: tuple
    mirror: bool = False

    def point(self, x, y):
        return (self.origin[0] - x if self.mirror else self.origin[0] + x, self.origin[1] + y)

    def box(self, box):
        (x0, y0), (x1, y1) = self.point(box[0], box[1]), self.point(box[2], box[3])
        return (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))

    def outline(self):
        return self.box(outline(self.cell))

    def label(self, port):
        """Return the box of a port's label, in the frame above."""
        boxes = [label for label in self.cell.labels if label.net == port]
        if not boxes:
            raise PatternError(f"instance {self.name} of {self.cell.name} has no label for {port}")
        return boxes[0].layer, self.box(boxes[0].box)

    def metal(self, port, layer):
        """Return the boxes of a port's own net on one layer, in the frame above."""
        return [self.box(shape.box) for shape in self.cell.shapes if shape.net == port and shape.layer == layer]

    def shapes(self, nets, layers):
        """Yield (layer, box, net) of every shape on the layers, here and below, with nets named above."""
        def walk(cell, place, mapping):
            for shape in cell.shapes:
                if shape.layer in layers:
                    net = mapping.get(shape.net) if shape.net else None
                    yield shape.layer, place.box(shape.box), net or f"{place.name}/{shape.net or '?'}"
            for device in cell.devices:
                if device.kind == MIM and ("met3" in layers or "met4" in layers):
                    width, height, enclosure = mim.unit_edges(device.params["w"], device.params["l"])
                    plate = place.box((device.origin[0], device.origin[1], device.origin[0] + width,
                                       device.origin[1] + height))
                    owner = f"{place.name}/{device.name}"
                    # Keep unrelated met3 off the top plate by the MIM rule less the spacing checked later
                    margin = _um("capm.11") - SPACE["met3"]
                    yield "met3", (plate[0] - margin, plate[1] - margin, plate[2] + margin, plate[3] + margin), owner
                    yield "met4", plate, owner
            for instance in cell.instances:
                inner = Placed(f"{place.name}/{instance.name}", instance.cell, place.point(*instance.origin),
                               instance.mirror != place.mirror)
                inner_mapping = {port: mapping.get(net, f"{place.name}/{net}") for port, net in instance.nets.items()}
                yield from walk(instance.cell, inner, inner_mapping)
        yield from walk(self.cell, self, dict(nets))


@dataclass
class Wiring:
    """Wires and vias drawn above placed instances, refused where they come too close to another net.

    apart holds pairs of net groups that must keep a distance on every routing layer, such as
    summing nodes and clock lines.
    """
    cell: object
    taken: dict = field(default_factory=lambda: {layer: [] for layer in ROUTING})
    apart: list = field(default_factory=list)
    fixed: dict = field(default_factory=dict)

    def keep_apart(self, first, second, distance, routed_only=False):
        """Keep two groups of nets apart on every routing layer; with routed_only, only the wires drawn here."""
        self.apart.append((set(first), set(second), distance, routed_only))

    def crowds(self, box, net):
        """Return a shape of a group kept apart from the net's group that lies nearer than their distance."""
        for first, second, distance, routed_only in self.apart:
            others = second if net in first else first if net in second else None
            if others is None:
                continue
            for layer in ROUTING:
                for index, (other, owner) in enumerate(self.taken[layer]):
                    if routed_only and index < self.fixed.get(layer, 0):
                        continue
                    if owner in others and gap(box, other) < distance:
                        return other, owner
        return None

    def block(self, placed, nets):
        """Take the routing metal of a placed instance as obstacles, ahead of every wire drawn here."""
        for layer, box, net in placed.shapes(nets, ROUTING):
            self.taken[layer].append((box, net))
        self.fixed = {layer: len(shapes) for layer, shapes in self.taken.items()}

    def clash(self, layer, box, net):
        """Return a shape too near the box: of another net within spacing, or of the same net in a notch.

        A notch to a shape of the same net is allowed when the box joins that net's metal elsewhere.
        """
        near, joined = None, False
        for other, owner in self.taken.get(layer, []):
            distance = gap(box, other)
            if owner != net and distance < SPACE[layer]:
                return other, owner
            if owner == net:
                joined = joined or distance == 0
                if 0 < distance < SPACE[layer]:
                    near = near or (other, owner)
        return None if joined else near

    def add(self, layer, box, net):
        box = tuple(box)
        if box[2] - box[0] < WIDTH.get(layer, 0) or box[3] - box[1] < WIDTH.get(layer, 0):
            raise PatternError(f"{net} on {layer} at {box} is narrower than {WIDTH[layer]} nm")
        if layer in self.taken:
            found = self.clash(layer, box, net) or self.crowds(box, net)
            if found:
                raise PatternError(f"{net} on {layer} at {box} comes within {SPACE[layer]} nm of {found[1]} at {found[0]}")
            self.taken[layer].append((box, net))
        self.cell.add_shape(layer, box, net)

    def free(self, layer, box, net):
        return layer not in self.taken or (self.clash(layer, box, net) is None and self.crowds(box, net) is None)

    def via(self, cut, x, y, net, pads=True):
        """Draw one cut centred at (x, y) with a square pad on each layer it joins."""
        lower, upper, size = CUTS[cut]
        half = size // 2
        box = (x - half, y - half, x + half, y + half)

        # Leave out a cut that would overlap or crowd a cut already joining the same metal
        cuts = self.taken.setdefault(cut, [])
        if any(gap(box, other) < size for other, owner in cuts if owner == net):
            return
        cuts.append((box, net))
        self.cell.add_shape(cut, box, net)
        if pads:
            for layer in (lower, upper):
                if layer != "met1":
                    self.add(layer, (x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2), net)

    def stack(self, x, y, net, low, high, pads=True):
        """Join layer low to layer high at (x, y) through every cut between."""
        order = ["met1", "met2", "met3", "met4"]
        for layer in order[order.index(low):order.index(high)]:
            self.via(VIA_UP[layer], x, y, net, pads)

    def wire(self, layer, start, end, net, width=None):
        """Draw a straight wire between two points, centred on them, with square ends past each point."""
        width = width or max(WIDTH[layer], PAD if layer != "met2" else WIDTH[layer])
        half = width // 2
        (x0, y0), (x1, y1) = start, end
        if x0 != x1 and y0 != y1:
            raise PatternError(f"{net} on {layer} from {start} to {end} is not straight")
        box = (min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)
        self.add(layer, box, net)
        return box


def pack_tracks(spans, pitch, base):
    """Give each (net, low, high) span the first track whose spans leave a pitch beside it; return net -> y."""
    tracks, placed = [], {}
    for net, low, high in sorted(spans, key=lambda span: (span[1], span[2], span[0])):
        for index, occupants in enumerate(tracks):
            if all(high + pitch <= other_low or other_high + pitch <= low for other_low, other_high in occupants):
                occupants.append((low, high))
                placed[net] = base + index * pitch
                break
        else:
            tracks.append([(low, high)])
            placed[net] = base + (len(tracks) - 1) * pitch
    return placed, len(tracks)


class Router:
    """Joins the ports of placed instances with met3 columns and met4 runs, through a Wiring."""

    def __init__(self, cell, wiring, parts, instances, ports, outer):
        self.cell, self.wiring, self.parts, self.instances = cell, wiring, parts, instances
        self.ports, self.outer = ports, outer

    def accesses(self, name, port):
        part = self.parts[name]
        layer, label = part.label(port)
        if layer == "met3":
            # Join a port labelled on met3 at its label
            return [(snap((label[0] + label[2]) // 2), snap((label[1] + label[3]) // 2), label + ("met3",))]
        boxes = [(box, "met2") for box in part.metal(port, "met2")]
        if not boxes:
            # Land on the top side of a supply ring, which no track crosses
            rings = [box for box in part.metal(port, "met1") if box[2] - box[0] > 4 * PAD and box[3] - box[1] >= PAD]
            boxes = [(max(rings, key=lambda box: box[3]), "met1")] if rings else []
        if not boxes:
            raise PatternError(f"port {port} of {name} has no met2 or ring to land on")
        points = []
        for box, layer in sorted(boxes, key=lambda item: (item[0][1], item[0][0])):
            if layer == "met1":
                box = (box[0], box[1] + (box[3] - box[1] - PAD) // 2, box[2], box[1] + (box[3] - box[1] + PAD) // 2)
                box = box + ("met1",)
            middle = snap((box[1] + box[3]) // 2)
            centre = snap((box[0] + box[2]) // 2)
            reach = max(0, (box[2] - box[0]) // 2 - PAD // 2) + (JOG if layer == "met2" else 0)
            steps = sorted({centre + sign * offset for offset in range(0, reach + 1, 100) for sign in (-1, 1)},
                           key=lambda x: abs(x - centre))
            points += [(x, middle, box) for x in steps]
        return points

    def land(self, x, y, box, net):
        """Drop from met3 to a met2 track at (x, y), widening the track under the cut, or to a met1 ring."""
        if box[4:] == ("met3",):
            self.wiring.add("met3", (x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2), net)
            return
        if len(box) > 4:
            self.wiring.via("via1", x, y, net, pads=False)
        self.wiring.add("met2", self.strip(x, box), net)
        self.wiring.via("via2", x, y, net, pads=False)
        self.wiring.add("met3", (x - PAD // 2, y - PAD // 2 - PITCH // 2, x + PAD // 2, y + PAD // 2 + PITCH // 2), net)

    @staticmethod
    def strip(x, box):
        """Return the met2 under a cut at x: a pad, or the track run out to the cut."""
        if len(box) > 4:
            return (x - PAD // 2, box[1], x + PAD // 2, box[3])
        return (min(x - PAD // 2, box[2] - PAD // 2), box[1], max(x + PAD // 2, box[0] + PAD // 2), box[3])

    def column_free(self, x, y0, y1, net, box):
        low, high = min(y0, y1), max(y0, y1)
        if box[4:] == ("met3",):
            return self.wiring.free("met3", (x - PAD // 2, low - PAD // 2, x + PAD // 2, high + PAD // 2), net)
        return (self.wiring.free("met3", (x - PAD // 2, low - PAD // 2 - PITCH // 2, x + PAD // 2,
                                          high + PAD // 2 + PITCH // 2), net)
                and self.wiring.free("met2", self.strip(x, box), net))

    def drop(self, name, port, net, y_to):
        """Run met3 from a port to the height y_to at the first free access point; return its x."""
        for x, y, box in self.accesses(name, port):
            if self.column_free(x, y, y_to, net, box):
                self.land(x, y, box, net)
                low, high = sorted((y, y_to))
                self.wiring.add("met3", (x - TRACK // 2, low - TRACK // 2, x + TRACK // 2, high + TRACK // 2), net)
                return x

        # Step aside in met4 at the port's height where no column runs straight
        for x, y, box in self.accesses(name, port):
            if not self.column_free(x, y, y, net, box):
                continue
            for offset in range(PITCH, JOG + 1, 100):
                for side in (-1, 1):
                    aside = x + side * offset
                    span = (min(x, aside) - PAD // 2, y - TRACK // 2, max(x, aside) + PAD // 2, y + TRACK // 2)
                    low, high = sorted((y, y_to))
                    column = (aside - TRACK // 2, low - TRACK // 2, aside + TRACK // 2, high + TRACK // 2)
                    if self.wiring.free("met4", span, net) and self.wiring.free("met3", column, net):
                        self.land(x, y, box, net)
                        self.wiring.via("via3", x, y, net)
                        self.wiring.add("met4", span, net)
                        self.wiring.via("via3", aside, y, net)
                        self.wiring.add("met3", column, net)
                        return aside
        raise PatternError(f"no free column from {name}.{port} ({net}) to y = {y_to}")

    def reach(self, name, port, net, x_to):
        """Land on a port at the first free access point and run met4 across to the column at x_to."""
        for x, y, box in self.accesses(name, port):
            low, high = sorted((x, x_to))
            span = (low - PAD // 2, y - TRACK // 2, high + PAD // 2, y + TRACK // 2)
            if self.column_free(x, y, y, net, box) and self.wiring.free("met4", span, net):
                self.land(x, y, box, net)
                self.wiring.via("via3", x, y, net)
                self.wiring.via("via3", x_to, y, net)
                self.wiring.add("met4", span, net)
                return y
        raise PatternError(f"no free way from {name}.{port} ({net}) across to x = {x_to}")

    def strap_end(self, array, port, layer, side):
        """Return the middle of a strap's end outside the array."""
        boxes = [box for box in array.metal(port, layer)]
        end = min(boxes, key=lambda box: box[0]) if side < 0 else max(boxes, key=lambda box: box[2])
        x = end[0] + PAD // 2 if side < 0 else end[2] - PAD // 2
        return snap(x), snap((end[1] + end[3]) // 2)

