# Substrate and well guard rings

from akims import tech
from akims.layout.shapes import cuts, grow

R = tech.RULES


def ring_sides(outer, width):
    inner = grow(outer, -width)
    return [
        (outer[0], outer[1], outer[2], inner[1]),
        (outer[0], inner[3], outer[2], outer[3]),
        (outer[0], inner[1], inner[0], inner[3]),
        (inner[2], inner[1], outer[2], inner[3]),
    ]


def tap_ring(outer, width, implant, enclosure):
    """Return the layers of a closed tap ring with li1 and met1 over it."""
    sides = ring_sides(outer, width)
    shapes = []
    for side in sides:
        shapes += [("tap", side), ("li1", side), ("met1", side)]
    shapes += [(implant, grow(side, tech.nm(enclosure))) for side in sides]

    # Contact the tap and li1 along every side, corners once
    licon = (tech.nm(R["licon.1"]), tech.nm(R["licon.2"]) + 30, tech.nm(R["licon.7"]))
    mcon = (tech.nm(R["ct.1"]), tech.nm(R["ct.2"]) + 30, 2 * tech.nm(R["m1.5"]))
    for side in sides:
        shapes += [("licon", cut) for cut in cuts(side, *licon)]
        shapes += [("mcon", cut) for cut in cuts(side, *mcon)]
    return shapes


def ptap_ring(outer, width):
    """Return a closed p-tap ring in the substrate."""
    return tap_ring(outer, width, "psdm", R["psd.5b"])


def ntap_ring(outer, width):
    """Return a closed n-tap ring with the n-well that it ties, covering everything inside it."""
    shapes = tap_ring(outer, width, "nsdm", R["nsd.5b"])
    shapes.append(("nwell", grow(outer, tech.nm(R["difftap.10"]))))
    return shapes
