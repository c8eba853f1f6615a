# Boxes and via arrays in nm


def grow(box, amount):
    return (box[0] - amount, box[1] - amount, box[2] + amount, box[3] + amount)


def centred(cx, cy, width, height):
    return (cx - width // 2, cy - height // 2, cx - width // 2 + width, cy - height // 2 + height)


def cuts(box, size, space, margin):
    """Return the cuts of a via array centred in a box, keeping margin to its edges."""
    inner_width = box[2] - box[0] - 2 * margin
    inner_height = box[3] - box[1] - 2 * margin
    if inner_width < size or inner_height < size:
        raise ValueError(f"box {box} is too small for a {size} nm cut with {margin} nm margin")
    pitch = size + space
    across = (inner_width - size) // pitch + 1
    up = (inner_height - size) // pitch + 1
    x0 = box[0] + margin + (inner_width - (across - 1) * pitch - size) // 2
    y0 = box[1] + margin + (inner_height - (up - 1) * pitch - size) // 2
    x0 -= x0 % 5
    y0 -= y0 % 5
    return [(x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)
            for j in range(up) for i in range(across)]
