# Tiler patterns and refusals

from fractions import Fraction

import pytest

from akims import tiler
from akims.primitives.cap_array import HOLD_GROUPS, HOLD_PATTERN, HOLD_RATIO, STAGE_GROUPS, STAGE_PATTERN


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


# MOS rows

PAIR = {"A": ("A",), "B": ("B",)}
EVEN = {"A": 1, "B": 1}


def mos_refusal(text, groups, ratio, words, limit=0):
    with pytest.raises(tiler.PatternError) as caught:
        tiler.parse_mos(text, groups, ratio, limit)
    print(f"refused: {caught.value}")
    assert words in str(caught.value)


def test_mos_accepts_matched_rows():
    for text, limit in (("D A B A B D", Fraction(1, 2)), ("D A B B A D", 0), ("D A B D\nD B A D", 0),
                        ("D A B D B A D", 0)):
        pattern = tiler.parse_mos(text, PAIR, EVEN, limit)
        print(f"accepted {text!r} at limit {limit}: {tiler.centroid_errors(pattern)}")
        assert pattern.kind == "mos"
    mirror = tiler.parse_mos("D O2 IN O1 O2 O2 O1 IN O2 D", {"IN": ("IN",), "OUT1": ("O1",), "OUT2": ("O2",)},
                             {"IN": 1, "OUT1": 1, "OUT2": 2})
    print(f"mirror: {tiler.centroid_errors(mirror)}")
    assert set(tiler.centroid_errors(mirror).values()) == {0}
    assert tiler.parse(STAGE_PATTERN, STAGE_GROUPS, {"C1": 1, "C2": 1}).kind == "mim"


def test_mos_refuses_open_row_ends():
    mos_refusal("D A B D\nB A D D", PAIR, EVEN, "row 2 (B A D D): no dummy at the left end")
    mos_refusal("D A B A B", PAIR, EVEN, "row 1 (D A B A B): no dummy at the right end")
    mos_refusal("A B B A", PAIR, EVEN, "row 1 (A B B A): no dummy at the left and right ends")
    mos_refusal("D D\nD D", PAIR, EVEN, "a row of 2 sites has no room")


def test_mos_refuses_unequal_rows():
    mos_refusal("D A B D\nD B A B A D", PAIR, EVEN, "row 2 (D B A B A D) has 6 sites and row 1 has 4")


def test_mos_refuses_wrong_count():
    mos_refusal("D A B A D", PAIR, EVEN, "row 1 (D A B A D): group B has 1 units and A has 2")
    mos_refusal("D A B B A D", PAIR, {"A": 1, "B": 2}, "group B has 2 units and A has 2, against the ratio 2:1")


def test_mos_refuses_off_centre_group():
    mos_refusal("D A B A B D", PAIR, EVEN, "row 1 (D A B A B D): group B is 0.5 pitch off the common centroid")
    mos_refusal("D A A D\nD B B D", PAIR, EVEN, "group B is 0.5 pitch off")


def test_mos_refuses_missing_and_garbled_description():
    mos_refusal(None, PAIR, EVEN, "the pattern is empty")
    mos_refusal(" \n\t", PAIR, EVEN, "the pattern is empty")
    mos_refusal("D A B-1 B A D", PAIR, EVEN, "row 1 (D A B-1 B A D): 'B-1' is not a label")
    mos_refusal("D A B B A D", {}, {}, "names no group")
    mos_refusal("D A B C A D", PAIR, EVEN, "row 1 (D A B C A D): label C is in no group")
    mos_refusal("D A B B A D", PAIR, {"A": 1}, "the ratio names ['A'] and the groups are ['A', 'B']")
    mos_refusal("D A B B A D", PAIR, EVEN, "is not a number", limit="half")


def test_mos_centroid_limit_edges():
    # Rows are one pitch apart, so each group is half a pitch off
    text = "D A A D\nD B B D"
    pattern = tiler.parse_mos(text, PAIR, EVEN, Fraction(1, 2))
    print(f"passes exactly on the limit: {tiler.centroid_errors(pattern)}")
    mos_refusal(text, PAIR, EVEN, "group B is 0.5 pitch off", limit="0.499999")


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_mos_centroid_reports_worse_group(order):
    row = "D A B A B B D"
    groups = {name: (name,) for name in order}
    errors = tiler.centroid_errors(tiler.parse_mos(row, groups, {"A": 2, "B": 3}, 1))
    print(f"centroid errors: {errors}")
    assert errors == {"A": Fraction(1), "B": Fraction(2, 3)}
    mos_refusal(row, groups, {"A": 2, "B": 3}, "group A is 1 pitch off", limit=Fraction(1, 2))
    swapped = row.replace("A", "x").replace("B", "A").replace("x", "B")
    mos_refusal(swapped, groups, {"A": 3, "B": 2}, "group B is 1 pitch off", limit=Fraction(1, 2))
