#!/usr/bin/env python3
# Phase timing of the clock generator

import argparse
import bisect
import math
import sys
from dataclasses import dataclass

from settle_post import PostError, Waveforms, data_path

COLUMNS = ["time", "clk", "p1", "p2", "p1d", "p2d", "vdd"]
DELAYED = {"p1": "p1d", "p2": "p2d"}

# Edges that follow each CLK edge, as (column, rising)
AFTER_RISE = [("p2", False), ("p1", True), ("p2d", False), ("p1d", True)]
AFTER_FALL = [("p1", False), ("p2", True), ("p1d", False), ("p2d", True)]


@dataclass
class Edge:
    """Instants at which an edge passes 10 %, 50 % and 90 % of VDD."""

    low: float
    middle: float
    high: float

    @property
    def duration(self):
        return abs(self.high - self.low)


@dataclass
class Period:
    number: int
    start: float
    edges: dict

    def gap(self, falling, rising):
        return self.edges[rising, True].low - self.edges[falling, False].low

    @property
    def nonoverlaps(self):
        return [self.gap("p2", "p1"), self.gap("p1", "p2")]

    @property
    def delays(self):
        return [self.edges[DELAYED[phase], rising].middle - self.edges[phase, rising].middle
                for phase in DELAYED for rising in (True, False)]

    @property
    def slowest(self):
        return max(edge.duration for edge in self.edges.values())


def crossings(waves, column, level, rising, start=-math.inf, stop=math.inf):
    """Yield the instants from start to stop at which a column crosses a level in one direction."""
    time, values = waves.time, waves.columns[column]
    first = max(bisect.bisect_right(time, start) - 1, 0)
    for index in range(first, len(time) - 1):
        if time[index] >= stop:
            return
        before, after = values[index], values[index + 1]
        if (before < level <= after) if rising else (before >= level > after):
            instant = time[index] + (time[index + 1] - time[index]) * (level - before) / (after - before)
            if instant >= stop:
                return
            if instant >= start:
                yield instant


def mean(waves, column, start, stop):
    """Return the time average of a column from start to stop."""
    instants = [start] + [instant for instant in waves.time if start < instant < stop] + [stop]
    values = [waves.at(column, instant) for instant in instants]
    area = sum((later - earlier) * (first + second) / 2
               for earlier, later, first, second in zip(instants, instants[1:], values, values[1:]))
    return area / (stop - start)


def find_edge(waves, column, rising, start, stop, vdd, number):
    """Return the first edge of a column after start through 10 %, 50 % and 90 % of VDD."""
    fractions = [0.1, 0.5, 0.9] if rising else [0.9, 0.5, 0.1]
    instants = []
    instant = start
    for fraction in fractions:
        instant = next(crossings(waves, column, fraction * vdd, rising, instant, stop), None)
        if instant is None:
            end = f"{stop * 1e9:.3f} ns" if stop < math.inf else "the end of the data"
            raise PostError(f"{column.upper()} does not {'rise' if rising else 'fall'} through {fraction:.0%} of VDD "
                            f"between {start * 1e9:.3f} ns and {end} in period {number}")
        instants.append(instant)
    if not rising:
        instants.reverse()
    return Edge(*instants)


def clock_periods(waves, warmup):
    """Return the supply level and every CLK period after the warm-up in which CLK both rises and falls."""
    end = waves.time[-1]
    if end <= warmup:
        raise PostError(f"{waves.path} ends at {end * 1e9:.3f} ns, within the warm-up of {warmup * 1e9:g} ns")

    # Find the CLK edges at half the supply after the warm-up
    supply = mean(waves, "vdd", warmup, end)
    if supply <= 0:
        raise PostError(f"the vdd column of {waves.path} averages {supply:g} V after the warm-up")
    rises = list(crossings(waves, "clk", supply / 2, True))
    falls = list(crossings(waves, "clk", supply / 2, False))
    spans = []
    for number, rise in enumerate(rises, start=1):
        following = [fall for fall in falls if fall > rise]
        if rise < warmup or not following:
            continue
        stop = rises[number] if number < len(rises) else math.inf
        spans.append((number, rise, following[0], stop))
    if not spans:
        return supply, []

    # Take VDD over the measured periods only
    vdd = mean(waves, "vdd", spans[0][1], min(spans[-1][3], end))
    if vdd <= 0:
        raise PostError(f"the vdd column of {waves.path} averages {vdd:g} V over the measured periods")

    # Find the eight phase edges of every period
    periods = []
    for number, rise, fall, stop in spans:
        edges = {}
        for column, rising in AFTER_RISE:
            edges[column, rising] = find_edge(waves, column, rising, rise, fall, vdd, number)
        for column, rising in AFTER_FALL:
            edges[column, rising] = find_edge(waves, column, rising, fall, stop, vdd, number)
        periods.append(Period(number, rise, edges))
    return vdd, periods


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the non-overlap, delay and edge times of the clock "
                                                 "generator's phases from the clock bench's data.")
    parser.add_argument("data", nargs="?", help="wrdata file (default: $SIGNOFF_DIR/clock.dat)")
    parser.add_argument("--warmup", type=float, default=100e-9, help="time left out at the start, in s")
    parser.add_argument("--periods", type=int, default=4, help="fewest measured periods")
    options = parser.parse_args(argv)

    try:
        if options.warmup < 0 or options.periods < 1:
            raise PostError("the warm-up must not be negative, and the periods must be at least 1")
        vdd, periods = clock_periods(Waveforms(data_path(options.data, "clock.dat"), COLUMNS), options.warmup)
        if len(periods) < options.periods:
            raise PostError(f"{len(periods)} periods after the warm-up of {options.warmup * 1e9:g} ns hold both "
                            f"transitions, and at least {options.periods} are needed")
    except PostError as error:
        print(f"clock_post: {error}", file=sys.stderr)
        return 1

    # List every period on stderr, in a form that holds no figure
    print(f"VDD {vdd:.4f} V, times in ns", file=sys.stderr)
    print("period  CLK rise  P2 off to P1 on  P1 off to P2 on  least delay  slowest edge", file=sys.stderr)
    for period in periods:
        print(f"{period.number:6d}  {period.start * 1e9:8.3f}  {period.nonoverlaps[0] * 1e9:15.4f}  "
              f"{period.nonoverlaps[1] * 1e9:15.4f}  {min(period.delays) * 1e9:11.4f}  "
              f"{period.slowest * 1e9:12.4f}", file=sys.stderr)

    print(f"nonoverlap_ns = {min(min(period.nonoverlaps) for period in periods) * 1e9:.4f}")
    print(f"delay_ns = {min(min(period.delays) for period in periods) * 1e9:.4f}")
    print(f"edge_ns = {max(period.slowest for period in periods) * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
