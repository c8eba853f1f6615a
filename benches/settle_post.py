#!/usr/bin/env python3
# Settling error of the 2-C stage

import argparse
import bisect
import math
import os
import pathlib
import sys
from dataclasses import dataclass

COLUMNS = ["time", "vin", "vout", "vref", "up", "dn", "psd", "prd", "vdd"]
LSB = 6.25e-3
BEFORE_EDGE = 0.1e-9


class PostError(RuntimeError):
    pass


@dataclass
class Phase:
    name: str
    first: int
    last: int
    level: float
    rise: float


class Waveforms:
    """Columns of an ngspice wrdata file, read with a header line of vector names."""

    def __init__(self, path, columns):
        path = pathlib.Path(path)
        if not path.is_file():
            raise PostError(f"data file {path} is missing")
        lines = path.read_text().splitlines()
        if not lines or not lines[0].split():
            raise PostError(f"data file {path} has no header line of vector names")
        names = lines[0].split()
        missing = [column for column in columns if column not in names]
        if missing:
            raise PostError(f"data file {path} has no column {', '.join(missing)} (its header reads: {' '.join(names)})")
        places = {column: names.index(column) for column in columns}
        self.path = path
        self.columns = {column: [] for column in columns}

        # Read every row, refusing a short row or a field that is not a finite number
        for number, line in enumerate(lines[1:], start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(names):
                raise PostError(f"{path} line {number} has {len(fields)} fields, and the header names {len(names)}")
            for column, place in places.items():
                try:
                    value = float(fields[place])
                except ValueError:
                    value = math.nan
                if not math.isfinite(value):
                    raise PostError(f"{path} line {number}: {fields[place]!r} in column {column} is not a number")
                self.columns[column].append(value)

        self.time = self.columns["time"]
        if len(self.time) < 2:
            raise PostError(f"data file {path} holds {len(self.time)} rows, too few for a waveform")
        for index in range(1, len(self.time)):
            if self.time[index] < self.time[index - 1]:
                raise PostError(f"{path} line {index + 2}: time {self.time[index]:g} s runs backwards")

    def at(self, column, instant):
        """Return a column's value at an instant, interpolated linearly between rows."""
        if not self.time[0] <= instant <= self.time[-1]:
            raise PostError(f"{self.path} holds no row around {instant:g} s")
        values = self.columns[column]
        index = bisect.bisect_right(self.time, instant)
        if index == len(self.time):
            return values[-1]
        start, stop = self.time[index - 1], self.time[index]
        if stop == start:
            return values[index]
        return values[index - 1] + (values[index] - values[index - 1]) * (instant - start) / (stop - start)

    def phases(self, column):
        """Return the complete high intervals of a phase column, each ending with a fall."""
        values = self.columns[column]
        threshold = max(values) / 2
        if threshold <= 0:
            return []
        found = []
        first = None
        for index, value in enumerate(values):
            if value > threshold and first is None:
                first = index
            elif value <= threshold and first is not None:
                found.append(self._phase(column, first, index - 1, threshold))
                first = None
        return found

    def _phase(self, column, first, last, threshold):
        values = self.columns[column]
        rise = self.time[first]
        if first > 0:
            low, high = values[first - 1], values[first]
            rise = self.time[first - 1] + (self.time[first] - self.time[first - 1]) * (threshold - low) / (high - low)
        return Phase(column, first, last, max(values[first:last + 1]), rise)

    def fall(self, phase, fraction):
        """Return the instant at which a phase falls through the given fraction of its high level."""
        values = self.columns[phase.name]
        target = fraction * phase.level
        index = phase.last

        # Walk to the last row at or above the target, forward or back from the last high row
        if values[index] >= target:
            while index + 1 < len(values) and values[index + 1] >= target:
                index += 1
            if index + 1 == len(values):
                raise PostError(f"{phase.name} never falls below {target:g} V after {self.time[phase.last]:g} s")
        else:
            while values[index] < target:
                index -= 1
        start, stop = values[index], values[index + 1]
        return self.time[index] + (self.time[index + 1] - self.time[index]) * (start - target) / (start - stop)

    def end(self, phase):
        """Return the instant just before a phase falls, at 90 % of its high level less 0.1 ns."""
        return self.fall(phase, 0.9) - BEFORE_EDGE


@dataclass
class Period:
    number: int
    vin: float
    code: int
    vout: float
    ideal: float
    error: float


def held_code(up, dn, vdd):
    return int(up > vdd / 2) - int(dn > vdd / 2)


def settle_periods(waves, warmup, vin="vin", vout="vout", psd="psd", prd="prd"):
    """Return the settling error of every redistribution phase after the warm-up.

    The keyword arguments name the columns of the stage's input, output and phases, for a bench
    that writes more than one stage.
    """
    redistributions = waves.phases(prd)
    if not redistributions:
        raise PostError(f"{prd.upper()} never rises and falls in {waves.path}, so there is no redistribution phase")
    samples = [waves.fall(phase, 0.5) for phase in waves.phases(psd)]
    periods = []
    previous = -math.inf
    for number, phase in enumerate(redistributions, start=1):
        # Take the last PSD fall after the previous redistribution phase and before this one
        # An even stage redistributes before it first samples, so a warm-up phase may have none.
        held = [instant for instant in samples if previous < instant < phase.rise]
        previous = waves.fall(phase, 0.9)
        if number <= warmup:
            continue
        if not held:
            raise PostError(f"redistribution phase {number} ({prd.upper()} rises at {phase.rise * 1e9:.3f} ns) "
                            f"has no sampling phase before it")
        instant = held[-1]
        level = waves.at(vin, instant)
        code = held_code(waves.at("up", instant), waves.at("dn", instant), waves.at("vdd", instant))
        ideal = (level + code * waves.at("vref", instant)) / 2
        output = waves.at(vout, waves.end(phase))
        periods.append(Period(number, level, code, output, ideal, abs(output - ideal) / LSB))
    return periods


def data_path(given, name):
    """Return the data file named on the command line, or else the bench's file in SIGNOFF_DIR."""
    if given is not None:
        return given
    if not os.environ.get("SIGNOFF_DIR"):
        raise PostError("no data file was given and SIGNOFF_DIR is not set")
    return pathlib.Path(os.environ["SIGNOFF_DIR"]) / name


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the settling error of the 2-C stage from the settle bench's data.")
    parser.add_argument("data", nargs="?", help="wrdata file (default: $SIGNOFF_DIR/settle.dat)")
    parser.add_argument("--warmup", type=int, default=4, help="redistribution phases left out at the start")
    parser.add_argument("--periods", type=int, default=8, help="fewest measured periods")
    options = parser.parse_args(argv)

    try:
        periods = settle_periods(Waveforms(data_path(options.data, "settle.dat"), COLUMNS), options.warmup)
        if len(periods) < options.periods:
            raise PostError(f"{len(periods)} periods were measured after {options.warmup} warm-up phases, "
                            f"and at least {options.periods} are needed")
    except PostError as error:
        print(f"settle_post: {error}", file=sys.stderr)
        return 1

    # List every period on stderr, in a form that holds no figure
    print("period  vin (V)    D   vout (V)   ideal (V)  error (LSB)", file=sys.stderr)
    for period in periods:
        print(f"{period.number:6d}  {period.vin:+.6f}  {period.code:+d}  {period.vout:+.6f}  "
              f"{period.ideal:+.6f}  {period.error:.4f}", file=sys.stderr)

    worst = max(periods, key=lambda period: period.error)
    print(f"error_lsb = {worst.error:.5f}")
    print(f"worst_period = {worst.number}")
    print(f"worst_output_v = {worst.ideal:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
