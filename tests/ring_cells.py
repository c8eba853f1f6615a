# Guard-ring helpers for the tests

import copy

from akims.layout.ring import ptap_ring
from akims.layout.shapes import grow

LABEL = 500


def extent(cell, origin=(0, 0)):
    """Return the box around every shape of a cell and its sub-cells, in nm."""
    boxes = [shape.box for shape in cell.shapes]
    boxes += [extent(instance.cell, instance.origin) for instance in cell.instances]
    boxes = [box for box in boxes if box]
    if not boxes:
        return None
    return (min(box[0] for box in boxes) + origin[0], min(box[1] for box in boxes) + origin[1],
            max(box[2] for box in boxes) + origin[0], max(box[3] for box in boxes) + origin[1])


def outer_ring(cell):
    """Return the outer box and the width of the tap ring around all of a cell's own taps."""
    taps = [shape.box for shape in cell.shapes if shape.layer == "tap"]
    assert taps, f"{cell.name} draws no tap"
    outer = (min(box[0] for box in taps), min(box[1] for box in taps),
             max(box[2] for box in taps), max(box[3] for box in taps))
    bottom = [box for box in taps if box[:3] == outer[:3]]
    assert bottom, f"{cell.name} has no tap ring along its outer edge"
    return outer, bottom[0][3] - outer[1]


def without_ring(cell):
    """Return a copy of a cell with its outer p-tap ring left out, every layer of it."""
    outer, width = outer_ring(cell)
    ring = set(ptap_ring(outer, width))
    kept = [shape for shape in cell.shapes if (shape.layer, shape.box) not in ring]
    dropped = {(shape.layer, shape.box) for shape in cell.shapes} - {(shape.layer, shape.box) for shape in kept}
    assert dropped == ring, f"{cell.name}: the p-tap ring at {outer} is not drawn as ptap_ring draws it"
    stripped = copy.copy(cell)
    stripped.shapes = kept
    print(f"{cell.name}: left out {len(cell.shapes) - len(kept)} shapes of the p-tap ring at {outer}")
    return stripped


def label_ring(cell, outer, width, origin=(0, 0)):
    """Label VSS in a cell on the bottom side of a ring placed at origin."""
    middle = (outer[0] + outer[2]) // 2 + origin[0]
    bottom = outer[1] + origin[1]
    cell.add_label("VSS", "met1", (middle - LABEL // 2, bottom, middle + LABEL // 2, bottom + width))


def enclose(cell, inner, margin, width):
    """Draw a p-tap ring tied to VSS around a box, and label VSS on it."""
    outer = grow(inner, margin)
    for layer, box in ptap_ring(outer, width):
        cell.add_shape(layer, box, "VSS")
    label_ring(cell, outer, width)
    return outer
