# Banded MOS placement of the OTAs, and the strap lanes of their CMFB arrays

import itertools

import pytest

from akims import tiler
from akims.blocks import ota
from akims.circuit import netlist
from akims.layout.mos import NFET, PFET
from akims.placement import mos_bands, straps
from akims.placement.mos_rows import MosUnit
from akims.primitives.cap_array import array

CELLS = ["ota_fc", "ota_hold"]
MATCHED = [("INN", "INP"), ("FOLDP", "FOLDN"), ("SRCP", "SRCN"), ("OUTP", "OUTN"), ("CSPB", "CSNB"),
           ("CSPT", "CSNT")]


def plan_of(cell):
    return ota.layout_plan(cell, ota.load_design(cell))


@pytest.mark.parametrize("cell", CELLS)
def test_devices_keep_the_netlist_order(cell):
    rows, _, _, plan = plan_of(cell)
    drawn = [unit.name for segment in plan.rows for unit in segment]
    ordered = [unit.name for row in rows for unit in row]
    print(f"{cell}: {len(drawn)} units in {len(plan.rows)} segments and {len(plan.bands)} bands")
    assert drawn == ordered


@pytest.mark.parametrize("cell", CELLS)
def test_tracks_that_share_a_height_keep_apart(cell):
    _, _, _, plan = plan_of(cell)
    rules = plan.rules
    reach = rules.via // 2 + rules.via_end
    shared = 0
    for first, second in itertools.combinations(plan.tracks, 2):
        if first.y != second.y:
            continue
        shared += 1
        low, high = first.span()
        other_low, other_high = second.span()
        gap = max(other_low - high, low - other_high) - 2 * reach
        assert gap >= rules.pitch - rules.track, (first.net, second.net, first.y)
    print(f"{cell}: {shared} pairs of tracks share a height, each at least {rules.pitch - rules.track} nm apart")


@pytest.mark.parametrize("cell", CELLS)
def test_spines_in_one_column_keep_apart(cell):
    _, _, _, plan = plan_of(cell)
    met3 = [spine for spine in plan.spines if spine.inner]
    for first, second in itertools.combinations(met3, 2):
        if abs(first.x - second.x) >= plan.rules.inner_pitch:
            continue
        assert first.x == second.x, (first.net, second.net)
        assert first.y1 < second.y0 or second.y1 < first.y0, (first.net, second.net)
    print(f"{cell}: {len(met3)} met3 spines, none touching another")


@pytest.mark.parametrize("cell", CELLS)
def test_matched_nets_are_wired_alike(cell):
    _, _, _, plan = plan_of(cell)
    for left, right in MATCHED:
        first = [spine for spine in plan.spines if spine.net == left]
        second = [spine for spine in plan.spines if spine.net == right]
        assert len(first) == len(second) == 1, (left, right)
        a, b = first[0], second[0]
        width = plan.rules.inner_track
        print(f"{cell}: {left} spine at x {a.x} nm, {right} at {b.x} nm, both from {a.y0} to {a.y1} nm")
        assert a.x + width <= 0 <= b.x, f"{left} must run left of the middle and {right} right of it"
        assert a.x + width == -b.x
        assert (a.y0, a.y1) == (b.y0, b.y1)


@pytest.mark.parametrize("cell", CELLS)
def test_inputs_reach_the_bottom_edge(cell):
    _, _, _, plan = plan_of(cell)
    for net in ("INP", "INN"):
        spine = next(spine for spine in plan.spines if spine.net == net)
        assert spine.y0 == plan.ptap[1]
    pair = [plan.origins[name][1] for name in ("MINP1", "MINN1")]
    print(f"{cell}: inputs run to y = {plan.ptap[1]} nm, the pair's lower row sits at y = {pair[0]} nm")
    assert pair[0] == min(y for _, y in plan.origins.values())


@pytest.mark.parametrize("cell", CELLS)
def test_no_track_crosses_the_hole(cell):
    _, _, _, plan = plan_of(cell)
    holed = [number for number, band in enumerate(plan.bands) if mos_bands.HOLE in band]
    for track in plan.tracks:
        if track.band not in holed or track.side == "gap":
            continue
        low, high = track.span()
        if track.part == 0:
            assert high <= plan.hole[0], (track.net, track.band)
        else:
            assert low >= plan.hole[2], (track.net, track.band)
    reserved = plan.reserved
    assert plan.hole[0] < reserved[0] and reserved[2] < plan.hole[2]
    print(f"{cell}: the tracks of bands {[number + 1 for number in holed]} stay beside the hole {plan.hole}")


def small_rows():
    """A PMOS row and two NMOS halves, for the refusals."""
    pair = [MosUnit("MA", PFET, 1.0, 0.5, 2, {"d": "A", "g": "GA", "s": "S", "b": "VDD"}),
            MosUnit("MB", PFET, 1.0, 0.5, 2, {"d": "B", "g": "GB", "s": "S", "b": "VDD"})]
    left = [MosUnit("MC", NFET, 1.0, 0.5, 2, {"d": "A", "g": "G", "s": "VSS", "b": "VSS"})]
    right = [MosUnit("MD", NFET, 1.0, 0.5, 2, {"d": "B", "g": "G", "s": "VSS", "b": "VSS"})]
    return [pair, left, right]


def test_banded_plan_of_a_small_block():
    rows = small_rows()
    spines = {"left": ["A", "G"], "right": ["B", "G"]}
    plan = mos_bands.plan_bands(rows, [[0], [1, mos_bands.HOLE, 2]], {"VSS": "ptap", "VDD": "ntap"}, spines,
                                reserve=(4000, 3000), bridges={"G": "gap"})
    left = plan.origins["MC"][0]
    right = plan.origins["MD"][0]
    print(f"halves at {left} and {right} nm about the hole {plan.hole}, n-tap ring {plan.ntap}")
    assert left < plan.hole[0] and right >= plan.hole[2]
    assert plan.ntap[3] < plan.reserved[1]


def test_banded_refusals():
    rows = small_rows()
    supplies = {"VSS": "ptap", "VDD": "ntap"}
    spines = {"left": ["A", "G"], "right": ["B", "G"]}
    with pytest.raises(tiler.PatternError, match="mixes"):
        mos_bands.plan_bands(rows, [[0, 1], [2]], supplies, spines)
    with pytest.raises(tiler.PatternError, match="place every segment once"):
        mos_bands.plan_bands(rows, [[0], [1]], supplies, spines)
    with pytest.raises(tiler.PatternError, match="must be the top bands"):
        mos_bands.plan_bands(rows, [[1, mos_bands.HOLE, 2], [0]], supplies, spines, reserve=(4000, 3000))
    with pytest.raises(tiler.PatternError, match=r"nets \['G'\] need a spine"):
        mos_bands.plan_bands(rows, [[0], [1, mos_bands.HOLE, 2]], supplies, {"left": ["A"], "right": ["B"]},
                             reserve=(4000, 3000))
    with pytest.raises(tiler.PatternError, match="no track in a band without a hole to join them"):
        mos_bands.plan_bands(rows, [[0], [1, mos_bands.HOLE, 2]], supplies, spines, reserve=(4000, 3000),
                             leaving=["G"])
    print("mixed kinds, a segment left out, a hole below a band, a net with no spine and an unjoined net refused")


def cmfb_pattern():
    return tiler.parse(ota.CMFB_PATTERN, ota.CMFB_GROUPS, ota.CMFB_RATIO)


def test_shield_lane_separates_cmc_from_the_refresh_plates():
    plan = straps.plan(cmfb_pattern(), straps.Unit(4000, 4000, 140), ota.CMFB_NETS, lanes=ota.CMFB_LANES)
    lanes = {}
    for strap in plan.straps + plan.shields:
        lanes.setdefault(strap.lane, []).append((strap.plate, strap.net))
    print("lanes from the lower row up:", [lanes[index] for index in sorted(lanes)])
    cmc = next(strap.lane for strap in plan.straps if strap.net == "CMC")
    for neighbour in (cmc - 1, cmc + 1):
        tops = [net for plate, net in lanes.get(neighbour, []) if plate == "top"]
        assert tops in ([], ["VSS"]), f"CMC's strap runs beside {tops}"
    shield = next(strap for strap in plan.shields if strap.net == "VSS")
    assert (shield.x0, shield.x1) == (min(strap.x0 for strap in plan.straps), max(strap.x1 for strap in plan.straps))


def test_default_lanes_unchanged():
    pattern = cmfb_pattern()
    unit = straps.Unit(4000, 4000, 140)
    packed = straps.plan(pattern, unit, ota.CMFB_NETS)
    assert not packed.shields and not [strap for strap in packed.straps if strap.side == "both"]
    with pytest.raises(tiler.PatternError, match="leave out the straps"):
        straps.plan(pattern, unit, ota.CMFB_NETS, lanes=ota.CMFB_LANES[:-1])
    with pytest.raises(tiler.PatternError, match="which no unit has"):
        straps.plan(pattern, unit, ota.CMFB_NETS, lanes=ota.CMFB_LANES + [[("bottom", "VSS")]])
    print("without lanes no shield is drawn; lanes that leave out a strap or name a missing one are refused")


def test_shielded_array_keeps_its_netlist():
    pattern = cmfb_pattern()
    plain = array("cmfb", pattern, ota.CMFB_NETS, ota.CMFB_PORTS, w_um=4.0, l_um=4.0)
    shielded = array("cmfb", pattern, ota.CMFB_NETS, ota.CMFB_PORTS, w_um=4.0, l_um=4.0, lanes=ota.CMFB_LANES)
    assert netlist(plain) == netlist(shielded)
    ties = [shape for shape in shielded.shapes if shape.layer == "via1" and shape.net == "VSS"]
    print(f"the shield adds {len(shielded.shapes) - len(plain.shapes)} shapes and ties to the ring with "
          f"{len(ties) - len([s for s in plain.shapes if s.layer == 'via1' and s.net == 'VSS'])} via1")


def gate_pair(name, left_gate, right_gate):
    """Two PMOS units side by side, the left one gated by left_gate."""
    return [MosUnit(f"{name}A", PFET, 1.0, 0.5, 2, {"d": f"{name}D", "g": left_gate, "s": "VDD", "b": "VDD"}),
            MosUnit(f"{name}B", PFET, 1.0, 0.5, 2, {"d": f"{name}D", "g": right_gate, "s": "VDD", "b": "VDD"})]


@pytest.mark.parametrize("crossing_first", [True, False])
def test_matched_tracks_that_cross_balance_in_either_band_order(crossing_first):
    # GP's spine is left of the middle and GN's right, so GP crosses GN where GN's gate is on the left
    crossed, straight = gate_pair("MX", "GN", "GP"), gate_pair("MY", "GP", "GN")
    rows = [crossed, straight] if crossing_first else [straight, crossed]
    plan = mos_bands.plan_bands(rows, [[0], [1]], {"VDD": "ntap"}, {}, middle=[("GP", "GN")], pairs=[("GP", "GN")])
    slots = {(track.band, track.net): track.slot for track in plan.tracks if track.side == "above"}
    order = [slots[(band, "GP")] - slots[(band, "GN")] for band in (0, 1)]
    print(f"crossing band first: {crossing_first}, GP less GN in heights per band: {order}")
    assert sorted(order) == [-1, 1], "each net must lie nearer the devices in one band"
    spines = {spine.net: spine for spine in plan.spines}
    assert (spines["GP"].y0, spines["GP"].y1) == (spines["GN"].y0, spines["GN"].y1)


@pytest.mark.parametrize("near_first", [True, False])
def test_join_takes_the_track_nearest_the_middle_in_either_order(near_first):
    near = [MosUnit("MN", PFET, 1.0, 0.5, 2, {"d": "DN", "g": "J", "s": "VDD", "b": "VDD"})]
    far = [MosUnit("MF", PFET, 1.0, 0.5, 2, {"d": "DF", "g": "K", "s": "VDD", "b": "VDD"}),
           MosUnit("MG", PFET, 1.0, 0.5, 2, {"d": "DF", "g": "J", "s": "VDD", "b": "VDD"})]
    rows = [near, far] if near_first else [far, near]
    plan = mos_bands.plan_bands(rows, [[0], [1]], {"VDD": "ntap"}, {"left": ["J"], "right": ["J", "K"]})
    joined = [track for track in plan.tracks if track.join]
    print(f"near band first: {near_first}, joined in band {[track.band + 1 for track in joined]}")
    assert len(joined) == 1 and joined[0].vias == [x for track in plan.tracks for x in track.vias
                                                   if track.net == "J" and track.band == (0 if near_first else 1)]


def test_garbled_spines_and_bridges_refused():
    rows = small_rows()
    supplies = {"VSS": "ptap", "VDD": "ntap"}
    spines = {"left": ["A", "G"], "right": ["B", "G"]}
    with pytest.raises(tiler.PatternError, match="must come first"):
        mos_bands.plan_bands(rows, [[0], [1, mos_bands.HOLE, 2]], supplies, {"left": ["G"], "right": ["G"]},
                             middle=[("A", "B"), "S"], reserve=(4000, 3000), bridges={"G": "gap"})
    with pytest.raises(tiler.PatternError, match="which has a hole"):
        mos_bands.plan_bands(rows, [[0], [1, mos_bands.HOLE, 2]], supplies, spines, reserve=(4000, 3000),
                             bridges={"G": 1})
    with pytest.raises(tiler.PatternError, match="no track carries them"):
        mos_bands.plan_bands(rows, [[0], [1, mos_bands.HOLE, 2]], supplies, spines, reserve=(4000, 3000),
                             bridges={"G": "gap"}, leaving=["NOWHERE"])
    print("a middle net after a pair, a bridge in a holed band and a leaving net with no track refused")
