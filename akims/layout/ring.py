# Substrate guard ring

from akims import tech
from akims.layout.shapes import cuts, grow

R = tech.RULES


def ptap_ring(outer, width):
    """Return the layers of a closed p-tap ring with li1 and met1 over it."""
    inner = grow(outer, -width)
    sides = [
        (outer[0], outer[1], outer[2], inner[1]),
        (outer[0], inner[3], outer[2], outer[3]),
        (outer[0], inner[1], inner[0], inner[3]),
        (inner[2], inner[1], outer[2], inner[3]),
    ]
    shapes = []
    for side in sides:
        shapes += [("tap", side), ("li1", side), ("met1", side)]
    implant = tech.nm(R["psd.5b"])
    shapes += [("psdm", grow(side, implant)) for side in sides]

    # Contact the tap and li1 along every side, corners once
    licon = (tech.nm(R["licon.1"]), tech.nm(R["licon.2"]) + 30, tech.nm(R["licon.7"]))
    mcon = (tech.nm(R["ct.1"]), tech.nm(R["ct.2"]) + 30, 2 * tech.nm(R["m1.5"]))
    for side in sides:
        shapes += [("licon", cut) for cut in cuts(side, *licon)]
        shapes += [("mcon", cut) for cut in cuts(side, *mcon)]
    return shapes
