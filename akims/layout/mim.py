# MIM unit capacitor

from akims import tech
from akims.layout.shapes import cuts, grow

R = tech.RULES


def unit_edges(w_um, l_um):
    """Return the top plate size and the bottom plate enclosure, in nm."""
    return tech.nm(w_um), tech.nm(l_um), tech.nm(R["capm.3"])


def unit_shapes(w_um, l_um):
    """Return the layers of one unit, with the top plate's lower left corner at the origin."""
    width, height, enclosure = unit_edges(w_um, l_um)
    top = (0, 0, width, height)
    shapes = [("capm", top), ("met3", grow(top, enclosure)), ("met4", top)]

    # Contact the top plate through a via3 array up to its met4 strap
    size, space, margin = tech.nm(R["via3.1"]), tech.nm(R["via3.2"]), tech.nm(R["capm.4"])
    shapes += [("via3", cut) for cut in cuts(top, size, space, margin)]
    return shapes


def unit_name(w_um, l_um):
    return f"mim_unit_{tech.format_um(w_um).replace('.', 'p')}x{tech.format_um(l_um).replace('.', 'p')}"
