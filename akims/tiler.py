# Unit patterns and their checks

import re
from dataclasses import dataclass
from fractions import Fraction

DUMMY = "D"
LABEL = re.compile(r"[A-Za-z][A-Za-z0-9_]*$")


class PatternError(ValueError):
    pass


@dataclass
class Pattern:
    rows: list                      # labels of each row, top row first as written
    groups: dict                    # group name -> labels whose units count together
    ratio: dict                     # group name -> units per group, up to a common factor
    centroid_limit: Fraction = Fraction(0)
    kind: str = "mim"               # "mim" inside a dummy ring, "mos" with a dummy at each row end

    @property
    def height(self):
        return len(self.rows)

    @property
    def width(self):
        return len(self.rows[0])

    def row_text(self, index):
        return f"row {index + 1} ({' '.join(self.rows[index])})"

    def sites(self):
        """Yield (label, column, row) with row 0 at the bottom."""
        for index, row in enumerate(self.rows):
            for column, label in enumerate(row):
                yield label, column, self.height - 1 - index

    def rows_holding(self, labels):
        return [self.row_text(index) for index, row in enumerate(self.rows)
                if any(label in labels for label in row)]


def parse(text, groups, ratio, centroid_limit=0):
    """Read a MIM pattern from text, one row a line, and check it."""
    pattern = read_pattern(text, groups, ratio, centroid_limit, "mim")
    check(pattern)
    return pattern


def parse_mos(text, groups, ratio, centroid_limit=0):
    """Read a MOS pattern from text, one row of units a line, and check it.

    A unit is one or more fingers of one device. Every row must begin and end with a
    dummy, dummies may also sit between units, and all rows must have the same length.
    Rows are one site pitch apart for the centroid check. Note that an interdigitated
    pair (D A B A B D) is half a pitch off the common centroid, so it needs
    centroid_limit=0.5, while D A B B A D passes at zero.
    """
    pattern = read_pattern(text, groups, ratio, centroid_limit, "mos")
    check(pattern)
    return pattern


def read_pattern(text, groups, ratio, centroid_limit, kind):
    if text is None or not str(text).strip():
        raise PatternError("the pattern is empty")
    if not groups:
        raise PatternError("the pattern names no group of labels to match")
    rows = [line.split() for line in str(text).strip().splitlines()]
    for index, row in enumerate(rows):
        if not row:
            raise PatternError(f"row {index + 1} is empty")
        for label in row:
            if not LABEL.match(label):
                raise PatternError(f"row {index + 1} ({' '.join(row)}): {label!r} is not a label")
        if len(row) != len(rows[0]):
            raise PatternError(
                f"row {index + 1} ({' '.join(row)}) has {len(row)} sites and row 1 has {len(rows[0])}")
    try:
        limit = Fraction(str(centroid_limit))
    except (ValueError, ZeroDivisionError):
        raise PatternError(f"the centroid limit {centroid_limit!r} is not a number") from None
    if limit < 0:
        raise PatternError(f"the centroid limit {centroid_limit} is negative")
    return Pattern(rows, {name: tuple(labels) for name, labels in groups.items()}, dict(ratio), limit, kind)


def check(pattern):
    if pattern.kind == "mim":
        check_ring(pattern)
    elif pattern.kind == "mos":
        check_ends(pattern)
    else:
        raise PatternError(f"a pattern of kind {pattern.kind!r} cannot be checked")
    check_groups(pattern)
    check_counts(pattern)
    check_centroid(pattern)


def check_ring(pattern):
    if pattern.height < 3 or pattern.width < 3:
        raise PatternError(f"a pattern of {pattern.height} x {pattern.width} sites has no room for a dummy ring")
    last = pattern.height - 1
    for index, row in enumerate(pattern.rows):
        edge = row if index in (0, last) else [row[0], row[-1]]
        if any(label != DUMMY for label in edge):
            raise PatternError(f"{pattern.row_text(index)}: the dummy ring is not closed")


def check_ends(pattern):
    if pattern.width < 3:
        raise PatternError(f"a row of {pattern.width} sites has no room for a unit between its end dummies")
    for index, row in enumerate(pattern.rows):
        open_ends = [end for end, label in (("left", row[0]), ("right", row[-1])) if label != DUMMY]
        if open_ends:
            ends = " and ".join(open_ends)
            noun = "end" if len(open_ends) == 1 else "ends"
            raise PatternError(f"{pattern.row_text(index)}: no dummy at the {ends} {noun}")


def check_groups(pattern):
    placed = {label for label, _, _ in pattern.sites() if label != DUMMY}
    owner = {}
    for name, labels in pattern.groups.items():
        if not labels:
            raise PatternError(f"group {name} holds no label")
        for label in labels:
            if label == DUMMY:
                raise PatternError(f"group {name} holds the dummy label {DUMMY}")
            if label in owner:
                raise PatternError(f"label {label} is in groups {owner[label]} and {name}")
            if label not in placed:
                raise PatternError(f"label {label} of group {name} has no site in the pattern")
            owner[label] = name
    for label in sorted(placed - set(owner)):
        rows = ", ".join(pattern.rows_holding({label}))
        raise PatternError(f"{rows}: label {label} is in no group")
    if set(pattern.ratio) != set(pattern.groups):
        raise PatternError(
            f"the ratio names {sorted(pattern.ratio)} and the groups are {sorted(pattern.groups)}")
    for name, share in pattern.ratio.items():
        if not isinstance(share, int) or share < 1:
            raise PatternError(f"group {name} has a ratio of {share!r}, not a whole number of units")


def counts(pattern):
    tally = {}
    for label, _, _ in pattern.sites():
        tally[label] = tally.get(label, 0) + 1
    return tally


def check_counts(pattern):
    tally = counts(pattern)
    for name, labels in pattern.groups.items():
        first = tally[labels[0]]
        for label in labels[1:]:
            if tally[label] != first:
                rows = ", ".join(pattern.rows_holding(set(labels)))
                raise PatternError(
                    f"{rows}: group {name} holds {first} x {labels[0]} and {tally[label]} x {label}")
    names = list(pattern.groups)
    reference = names[0]
    reference_units = sum(tally[label] for label in pattern.groups[reference])
    for name in names[1:]:
        units = sum(tally[label] for label in pattern.groups[name])
        if units * pattern.ratio[reference] != reference_units * pattern.ratio[name]:
            rows = ", ".join(pattern.rows_holding(set(pattern.groups[name])))
            raise PatternError(
                f"{rows}: group {name} has {units} units and {reference} has {reference_units}, "
                f"against the ratio {pattern.ratio[name]}:{pattern.ratio[reference]}")


def centroid(pattern, labels):
    points = [(column, row) for label, column, row in pattern.sites() if label in labels]
    return (Fraction(sum(point[0] for point in points), len(points)),
            Fraction(sum(point[1] for point in points), len(points)))


def centroid_errors(pattern):
    """Return each group's offset from the centroid of all active units, in sites."""
    active = {label for labels in pattern.groups.values() for label in labels}
    middle = centroid(pattern, active)
    errors = {}
    for name, labels in pattern.groups.items():
        x, y = centroid(pattern, set(labels))
        errors[name] = max(abs(x - middle[0]), abs(y - middle[1]))
    return errors


def check_centroid(pattern):
    errors = centroid_errors(pattern)
    worst = max(errors, key=lambda name: (errors[name], name))
    if errors[worst] > pattern.centroid_limit:
        rows = ", ".join(pattern.rows_holding(set(pattern.groups[worst])))
        raise PatternError(
            f"{rows}: group {worst} is {float(errors[worst]):g} pitch off the common centroid, "
            f"over the limit of {float(pattern.centroid_limit):g} pitch")
    return worst, errors[worst]
