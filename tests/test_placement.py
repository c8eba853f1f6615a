# MIM placement and strap routing, and spines of MOS rows

import pytest

from akims import tiler
from akims.placement import mos_rows, straps
from akims.layout.mos import NFET
from akims.primitives.cap_array import (HOLD_GROUPS, HOLD_NETS, HOLD_PATTERN, HOLD_RATIO, STAGE_GROUPS,
                                        STAGE_NETS, STAGE_PATTERN, STAGE_RATIO)


def test_router_refuses_deep_core():
    text = "D D D D\nD A B D\nD B A D\nD A B D\nD B A D\nD D D D"
    pattern = tiler.parse(text, {"A": ("A",), "B": ("B",)}, {"A": 1, "B": 1})
    with pytest.raises(tiler.PatternError) as caught:
        straps.plan(pattern, straps.Unit(7100, 7100, 140), {"A": ("TA", "BA"), "B": ("TB", "BB")})
    print(f"refused: {caught.value}")
    assert "one or two rows, not 4" in str(caught.value)


def test_router_refuses_mos_pattern():
    pattern = tiler.parse_mos("D A B B A D", {"A": ("A",), "B": ("B",)}, {"A": 1, "B": 1})
    with pytest.raises(tiler.PatternError) as caught:
        straps.plan(pattern, straps.Unit(7100, 7100, 140), {"A": ("TA", "BA"), "B": ("TB", "BB")})
    print(f"refused: {caught.value}")
    assert "not a mos pattern" in str(caught.value)


def test_several_units_per_label_share_one_strap():
    text = "D D D D D D\nD A B B A D\nD B A A B D\nD D D D D D"
    pattern = tiler.parse(text, {"A": ("A",), "B": ("B",)}, {"A": 1, "B": 1})
    plan = straps.plan(pattern, straps.Unit(7100, 7100, 140), {"A": ("TA", "BA"), "B": ("TB", "BB")})
    for strap in plan.straps:
        print(f"strap {strap.net} ({strap.plate}) lane {strap.lane} with {len(strap.tabs)} tabs")
        assert len(strap.tabs) == 4
    assert len(plan.straps) == 4


def stage_plan():
    pattern = tiler.parse(STAGE_PATTERN, STAGE_GROUPS, STAGE_RATIO)
    return straps.plan(pattern, straps.Unit(7100, 7100, 140), STAGE_NETS)


def hold_plan():
    pattern = tiler.parse(HOLD_PATTERN, HOLD_GROUPS, HOLD_RATIO)
    return straps.plan(pattern, straps.Unit(7100, 7100, 140), HOLD_NETS)


def test_matched_pairs_get_mirrored_straps():
    plan = stage_plan()
    low, high = plan.channel
    straps = {(strap.net, strap.plate): strap for strap in plan.straps}
    for upper, lower in (("C1P", "C2P"), ("C2N", "C1N")):
        above, below = straps[(upper, "bottom")], straps[(lower, "bottom")]
        print(f"{upper} strap {high - above.y - plan.rules.track} nm below the upper row, "
              f"{lower} strap {below.y - low} nm above the lower row")
        assert high - (above.y + plan.rules.track) == below.y - low
        assert (above.x0, above.x1) == (below.x0, below.x1)
        assert above.tabs[0][1].x == below.tabs[0][1].x


@pytest.mark.parametrize("make", [stage_plan, hold_plan])
def test_tabs_and_straps_never_touch_another_net(make):
    plan = make()
    rules = plan.rules
    tabs = [(strap.net, strap.plate, tab) for strap in plan.straps for _, tab in strap.tabs]
    for net, plate, tab in tabs:
        for other_net, other_plate, other in tabs:
            if other_net == net or other.x != tab.x:
                continue
            lo, hi = sorted((tab.y0, tab.y1))
            other_lo, other_hi = sorted((other.y0, other.y1))
            assert hi + rules.track <= other_lo or other_hi + rules.track <= lo, (net, other_net)
    for strap in plan.straps:
        for other in plan.straps:
            if other is not strap and other.lane == strap.lane:
                assert strap.x1 + rules.track <= other.x0 or other.x1 + rules.track <= strap.x0
    print(f"{len(plan.straps)} straps in {1 + max(strap.lane for strap in plan.straps)} lanes, no contact")


def leaving_rows():
    units = [mos_rows.MosUnit("MA", NFET, 1.0, 0.15, 1, {"d": "X", "g": "G", "s": "Y", "b": "VSS"}),
             mos_rows.MosUnit("MB", NFET, 1.0, 0.15, 1, {"d": "Z", "g": "G", "s": "Y", "b": "VSS"})]
    return [units]


def test_leaving_net_gets_a_spine_with_one_track():
    plain = mos_rows.plan_rows(leaving_rows(), {"VSS": "ptap"})
    assert "X" not in plain.spines
    leaving = mos_rows.plan_rows(leaving_rows(), {"VSS": "ptap"}, leaving=["X"])
    print(f"spines without leaving nets: {sorted(plain.spines)}, with X leaving: {sorted(leaving.spines)}")
    assert "X" in leaving.spines and set(leaving.spines) - {"X"} == set(plain.spines)


def test_leaving_net_without_a_track_is_refused():
    with pytest.raises(tiler.PatternError, match="no track carries them"):
        mos_rows.plan_rows(leaving_rows(), {"VSS": "ptap"}, leaving=["NOWHERE"])
    print("a leaving net that no row carries is refused")
