# Tiler patterns and refusals

from fractions import Fraction

import pytest

from akims import tiler
from akims.primitives.cap_array import (HOLD_GROUPS, HOLD_NETS, HOLD_PATTERN, HOLD_RATIO, STAGE_GROUPS,
                                        STAGE_NETS, STAGE_PATTERN, STAGE_RATIO)


def refusal(text, groups, ratio, words, limit=0):
    with pytest.raises(tiler.PatternError) as caught:
        tiler.parse(text, groups, ratio, limit)
    print(f"refused: {caught.value}")
    assert words in str(caught.value)


def test_stage_and_hold_patterns_pass():
    stage = tiler.parse(STAGE_PATTERN, STAGE_GROUPS, {"C1": 1, "C2": 1})
    print(f"stage: {stage.height} x {stage.width} sites")
    hold = tiler.parse(HOLD_PATTERN, HOLD_GROUPS, HOLD_RATIO)
    print(f"hold: {hold.height} x {hold.width} sites")
    assert stage.height * stage.width == 16
    assert hold.height * hold.width == 24
    assert set(tiler.centroid_errors(hold).values()) == {0}


def test_refuses_split_centroid():
    text = "D D D D\nD C1P C2N D\nD C1N C2P D\nD D D D"
    refusal(text, STAGE_GROUPS, {"C1": 1, "C2": 1}, "row 2 (D C1P C2N D), row 3 (D C1N C2P D): group C2 is 0.5 pitch off")


def test_refuses_open_ring():
    text = "D D D D\nD C1P C2N D\nD C2P C1N C1N\nD D D D"
    refusal(text, STAGE_GROUPS, {"C1": 1, "C2": 1}, "row 3 (D C2P C1N C1N): the dummy ring is not closed")
    text = "D D D D\nD C1P C2N D\nD C2P C1N D\nD D C1P D"
    refusal(text, STAGE_GROUPS, {"C1": 1, "C2": 1}, "row 4 (D D C1P D): the dummy ring is not closed")


def test_refuses_wrong_ratio():
    text = "D D D D D D\nD CSP CAP CBN CSN D\nD CSN CBP CAN CSP D\nD D D D D D"
    refusal(text, HOLD_GROUPS, {"CS": 1, "CA": 1, "CB": 1},
            "row 2 (D CSP CAP CBN CSN D), row 3 (D CSN CBP CAN CSP D): group CA has 2 units and CS has 4")


def test_refuses_unequal_halves():
    text = "D D D D D\nD AP BN BN D\nD BP AN AN D\nD D D D D"
    refusal(text, {"A": ("AP", "AN"), "B": ("BP", "BN")}, {"A": 1, "B": 1},
            "group A holds 1 x AP and 2 x AN")


def test_refuses_ungrouped_and_missing_labels():
    text = "D D D D\nD C1P C2N D\nD C2P C1N D\nD D D D"
    refusal(text, {"C1": ("C1P", "C1N")}, {"C1": 1}, "label C2N is in no group")
    refusal(text, {"C1": ("C1P", "C1N"), "C2": ("C2P", "C2X")}, {"C1": 1, "C2": 1}, "C2X of group C2 has no site")


def test_refuses_missing_and_garbled_description():
    refusal(None, STAGE_GROUPS, {"C1": 1, "C2": 1}, "the pattern is empty")
    refusal("  \n ", STAGE_GROUPS, {"C1": 1, "C2": 1}, "the pattern is empty")
    refusal("D D D D\nD C1P C2N\nD D D D", STAGE_GROUPS, {"C1": 1, "C2": 1}, "row 2 (D C1P C2N) has 3 sites")
    refusal("D D D D\nD C1P C2-N D\nD C2P C1N D\nD D D D", STAGE_GROUPS, {"C1": 1, "C2": 1}, "'C2-N' is not a label")
    refusal(STAGE_PATTERN, {}, {}, "names no group")
    refusal(STAGE_PATTERN, STAGE_GROUPS, {"C1": 1, "C2": 1}, "is not a number", limit="half")
    refusal(STAGE_PATTERN, STAGE_GROUPS, {"C1": 1, "C2": 0.5}, "not a whole number")


# A sits in columns 1 and 3, B in 2, 4 and 5, so A is 1 pitch off the centroid at 3 and B 2/3
UNEQUAL = "D D D D D D D\nD A B A B B D\nD D D D D D D"


def test_centroid_limit_edges():
    errors = tiler.centroid_errors(tiler.parse(UNEQUAL, {"A": ("A",), "B": ("B",)}, {"A": 2, "B": 3}, 1))
    print(f"centroid errors: {errors}")
    assert errors == {"A": Fraction(1), "B": Fraction(2, 3)}
    tiler.parse(UNEQUAL, {"A": ("A",), "B": ("B",)}, {"A": 2, "B": 3}, 1)
    refusal(UNEQUAL, {"A": ("A",), "B": ("B",)}, {"A": 2, "B": 3}, "group A is 1 pitch off", limit="0.999999")


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_centroid_reports_worse_group(order):
    groups = {name: (name,) for name in order}
    ratio = {"A": 2, "B": 3}
    refusal(UNEQUAL, groups, ratio, "group A is 1 pitch off", limit=Fraction(1, 2))
    swapped = UNEQUAL.replace("A", "x").replace("B", "A").replace("x", "B")
    refusal(swapped, groups, {"A": 3, "B": 2}, "group B is 1 pitch off", limit=Fraction(1, 2))


def test_router_refuses_deep_core():
    text = "D D D D\nD A B D\nD B A D\nD A B D\nD B A D\nD D D D"
    pattern = tiler.parse(text, {"A": ("A",), "B": ("B",)}, {"A": 1, "B": 1})
    with pytest.raises(tiler.PatternError) as caught:
        tiler.plan(pattern, tiler.Unit(7100, 7100, 140), {"A": ("TA", "BA"), "B": ("TB", "BB")})
    print(f"refused: {caught.value}")
    assert "one or two rows, not 4" in str(caught.value)


def test_several_units_per_label_share_one_strap():
    text = "D D D D D D\nD A B B A D\nD B A A B D\nD D D D D D"
    pattern = tiler.parse(text, {"A": ("A",), "B": ("B",)}, {"A": 1, "B": 1})
    plan = tiler.plan(pattern, tiler.Unit(7100, 7100, 140), {"A": ("TA", "BA"), "B": ("TB", "BB")})
    for strap in plan.straps:
        print(f"strap {strap.net} ({strap.plate}) lane {strap.lane} with {len(strap.tabs)} tabs")
        assert len(strap.tabs) == 4
    assert len(plan.straps) == 4


def stage_plan():
    pattern = tiler.parse(STAGE_PATTERN, STAGE_GROUPS, STAGE_RATIO)
    return tiler.plan(pattern, tiler.Unit(7100, 7100, 140), STAGE_NETS)


def hold_plan():
    pattern = tiler.parse(HOLD_PATTERN, HOLD_GROUPS, HOLD_RATIO)
    return tiler.plan(pattern, tiler.Unit(7100, 7100, 140), HOLD_NETS)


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
