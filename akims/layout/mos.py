# MOS device with shared diffusion

from dataclasses import dataclass

from akims import tech
from akims.layout.shapes import cuts as array, grow

R = tech.RULES
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
KINDS = (NFET, PFET)


def _nm(rule):
    return tech.nm(R[rule])


CUT = _nm("licon.1")
CUT_SPACE = _nm("licon.2")
MCON = _nm("ct.1")
MCON_SPACE = _nm("ct.2")

# Source and drain columns: a licon with licon.5c to the diff edge and to the gate
SD = CUT + 2 * _nm("licon.5c")
STRIP = 260                     # wide enough for a via1 with via.4a on both sides

# Gate bar above the diffusion, its licons licon.14 clear of it
BAR_GAP = 200
BAR = CUT + 2 * _nm("licon.8a")
BAR_CUT = BAR_GAP + _nm("licon.8a")
NPC_LOW = BAR_CUT - _nm("licon.15")


@dataclass
class Geometry:
    """Where a device's terminals lie, in nm from the lower left corner of its diffusion."""
    kind: str
    width: int                      # per finger
    length: int
    fingers: int
    columns: list                   # x centre of each source or drain column, source first
    gate_bar: tuple                 # met1 box of the gate
    strip_y: tuple                  # low and high y of the source and drain met1 strips

    @property
    def pitch(self):
        return self.length + SD

    @property
    def extent(self):
        return self.fingers * self.pitch + SD

    def terminal(self, column):
        """Return 's' or 'd' for a source or drain column."""
        return "s" if column % 2 == 0 else "d"

    def strip(self, column):
        x = self.columns[column]
        return (x - STRIP // 2, self.strip_y[0], x + STRIP // 2, self.strip_y[1])


def geometry(kind, w_um, l_um, nf):
    if kind not in KINDS:
        raise ValueError(f"{kind} is not a MOS device")
    if nf < 1 or int(nf) != nf:
        raise ValueError(f"a device needs a whole number of fingers, not {nf}")
    width, length = tech.nm(w_um), tech.nm(l_um)
    columns = [index * (length + SD) + SD // 2 for index in range(nf + 1)]
    cuts = array((0, _nm("licon.5c"), SD, width - _nm("licon.5c")), CUT, CUT_SPACE, 0)
    low = min(0, cuts[0][1] - _nm("li.5"))
    high = max(width, cuts[-1][3] + _nm("li.5"))
    bar_low = width + BAR_CUT - _nm("m1.4")
    gate_low, gate_high = gate_span(width, length, nf)
    bar = gate_met1(gate_low, gate_high, bar_low)
    return Geometry(kind, width, length, nf, columns, bar, (low, high))


def gate_span(width, length, nf):
    """Return the x span of the poly bar that joins the gates, at least wide enough for a licon."""
    low, high = SD, SD + nf * length + (nf - 1) * SD
    least = CUT + 2 * _nm("licon.8")
    if high - low < least:
        grow_by = (least - (high - low) + 1) // 2
        grow_by += -grow_by % tech.GRID_NM
        low, high = low - grow_by, high + grow_by
    return low, high


def gate_cuts(gate_low, gate_high, y):
    return array((gate_low + _nm("licon.8"), y, gate_high - _nm("licon.8"), y + CUT), CUT, CUT_SPACE, 0)


def gate_met1(gate_low, gate_high, y):
    """Return the met1 box over the gate contacts, long enough for met1.6."""
    low, high = gate_low - 30, gate_high + 30
    least = int(R["m1.6"] * 1e6) // (MCON + 2 * _nm("m1.4")) + 1
    if high - low < least:
        grow_by = (least - (high - low) + 1) // 2
        grow_by += -grow_by % tech.GRID_NM
        low, high = low - grow_by, high + grow_by
    return (low, y, high, y + MCON + 2 * _nm("m1.4"))


def device_shapes(kind, w_um, l_um, nf):
    """Return the layers of one device, with the lower left corner of its diffusion at the origin."""
    shape = geometry(kind, w_um, l_um, nf)
    width, length, extent = shape.width, shape.length, shape.extent
    shapes = [("diff", (0, 0, extent, width))]
    if kind == PFET:
        shapes.append(("psdm", grow((0, 0, extent, width), _nm("psd.5a"))))
        shapes.append(("nwell", grow((0, 0, extent, width), _nm("difftap.8"))))
    else:
        shapes.append(("nsdm", grow((0, 0, extent, width), _nm("nsd.5a"))))

    # Contact every source and drain column up to met1
    for column, x in enumerate(shape.columns):
        left = x - SD // 2
        cuts = array((left, _nm("licon.5c"), left + SD, width - _nm("licon.5c")), CUT, CUT_SPACE, 0)
        shapes += [("licon", cut) for cut in cuts]
        li = (x - CUT // 2, shape.strip_y[0], x + CUT // 2, shape.strip_y[1])
        shapes.append(("li1", li))
        mcons = array((li[0], li[1] + 60, li[2], li[3] - 60), MCON, MCON_SPACE, 0)
        shapes += [("mcon", cut) for cut in mcons]
        shapes.append(("met1", shape.strip(column)))

    # Draw the gates and join them in a contacted poly bar above the diffusion
    bar_y = width + BAR_GAP
    gate_low, gate_high = gate_span(width, length, nf)
    for finger in range(nf):
        x = SD + finger * (length + SD)
        shapes.append(("poly", (x, -_nm("poly.8"), x + length, bar_y)))
    shapes.append(("poly", (gate_low, bar_y, gate_high, bar_y + BAR)))
    cuts = gate_cuts(gate_low, gate_high, width + BAR_CUT)
    shapes += [("licon", cut) for cut in cuts]
    li_bar = (gate_low - 30, cuts[0][1], gate_high + 30, cuts[0][3])
    shapes.append(("li1", li_bar))
    mcons = array((gate_low + 30, li_bar[1], gate_high - 30, li_bar[3]), MCON, MCON_SPACE, 0)
    shapes += [("mcon", cut) for cut in mcons]
    shapes.append(("met1", shape.gate_bar))

    # Cover the poly contacts with npc across the whole device, so neighbours merge
    npc_low = width + NPC_LOW
    npc_high = width + BAR_CUT + CUT + _nm("licon.15")
    shapes.append(("npc", (min(0, gate_low - 50), npc_low, max(extent, gate_high + 50), npc_high)))
    return shapes


def cell_name(kind, w_um, l_um, nf):
    flavour = "nfet" if kind == NFET else "pfet"
    size = f"{tech.format_um(w_um)}x{tech.format_um(l_um)}".replace(".", "p")
    return f"{flavour}_{size}_nf{nf}"
