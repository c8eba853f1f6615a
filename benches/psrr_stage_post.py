#!/usr/bin/env python3
# Supply rejection of the 2-C stage

import argparse
import math
import sys

from settle_post import PostError, Waveforms, data_path

COLUMNS = ["time", "vout", "vocm", "cmc", "vdd", "ps_next"]
SAMPLED = ["vout", "vocm", "cmc", "vdd"]
LEVELS = ["pos", "neg", "zero"]

# Allow for rounding at the end of the last whole period and in the fit
WHOLE_PERIOD_SLACK = 1e-9
SINGULAR = 1e-9

# Take a supply tone under a microvolt as no ripple at all
RIPPLE_FLOOR = 1e-6


def sample_instants(waves, frequency, warmup, least_periods):
    """Return the instants at which the next stage's top plates open over the whole ripple periods after the warm-up."""
    period = 1 / frequency
    whole = math.floor((waves.time[-1] - warmup) / period + WHOLE_PERIOD_SLACK)
    if whole < least_periods:
        raise PostError(f"{waves.path} ends at {waves.time[-1] * 1e9:.3f} ns, which covers {max(whole, 0)} whole "
                        f"ripple periods of {period * 1e9:g} ns after the warm-up of {warmup * 1e9:g} ns, "
                        f"and at least {least_periods} are needed")
    if waves.time[0] > warmup:
        raise PostError(f"{waves.path} starts at {waves.time[0] * 1e9:.3f} ns, after the warm-up ends")

    # Read just before the next stage's top plates open, 0.1 ns before its PS falls through 90 %
    # The switch's own kick moves the output by about 0.3 mV for 0.1 ns during the edge, which a
    # reading at the 50 % point would mix into the tone.
    stop = warmup + whole * period
    instants = [waves.end(phase) for phase in waves.phases("ps_next")]
    instants = [instant for instant in instants if warmup <= instant < stop]

    # Require the same number of samples in every ripple period. Two samples a period cannot tell the
    # sine from the cosine, so at least three are needed.
    counts = [0] * whole
    for instant in instants:
        counts[min(int((instant - warmup) / period), whole - 1)] += 1
    if min(counts) < 3 or min(counts) != max(counts):
        raise PostError(f"{waves.path} holds {', '.join(map(str, counts))} falls of the next stage's PS in its "
                        f"whole ripple periods after the warm-up, and needs the same number, at least 3, in each")
    return instants


def solve(matrix, vector):
    """Solve a small linear system by Gaussian elimination with partial pivoting."""
    size = len(vector)
    scale = max(abs(matrix[row][row]) for row in range(size))
    rows = [list(matrix[row]) + [vector[row]] for row in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) <= SINGULAR * scale:
            raise PostError("the samples do not determine the tone, since the fit is singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for place in range(column, size + 1):
                rows[row][place] -= factor * rows[column][place]
    solution = [0.0] * size
    for row in reversed(range(size)):
        known = sum(rows[row][place] * solution[place] for place in range(row + 1, size))
        solution[row] = (rows[row][size] - known) / rows[row][row]
    return solution


def tone(instants, values, frequency):
    """Return the amplitude of the tone at the frequency, fitted with a constant and a linear drift."""
    middle = (instants[0] + instants[-1]) / 2
    span = max(instants[-1] - instants[0], 1e-30)
    basis = [[1.0, (instant - middle) / span, math.sin(2 * math.pi * frequency * instant),
              math.cos(2 * math.pi * frequency * instant)] for instant in instants]

    # Fit by the normal equations
    matrix = [[sum(row[i] * row[j] for row in basis) for j in range(4)] for i in range(4)]
    vector = [sum(row[i] * value for row, value in zip(basis, values)) for i in range(4)]
    _, _, sine, cosine = solve(matrix, vector)
    return math.hypot(sine, cosine)


def level_figures(name, waves, frequency, warmup, least_periods):
    """Return the 1 MHz amplitudes of the supply, output, output common mode and CMC at one level."""
    instants = sample_instants(waves, frequency, warmup, least_periods)
    samples = {column: [waves.at(column, instant) for instant in instants] for column in SAMPLED}

    # List every sample on stderr, in a form that holds no figure
    print(f"level {name}: time (ns)  vout (uV)  vocm (mV)  cmc (mV)  vdd (mV)", file=sys.stderr)
    for index, instant in enumerate(instants):
        print(f"  {instant * 1e9:10.3f}  {samples['vout'][index] * 1e6:+12.3f}  {samples['vocm'][index] * 1e3:9.4f}  "
              f"{samples['cmc'][index] * 1e3:9.4f}  {samples['vdd'][index] * 1e3:9.4f}", file=sys.stderr)

    # Fit the tone of each column
    found = {column: tone(instants, values, frequency) for column, values in samples.items()}
    if found["vdd"] < RIPPLE_FLOOR:
        raise PostError(f"{waves.path} holds a supply tone of {found['vdd'] * 1e6:.3g} uV at {frequency:g} Hz, "
                        f"which is no ripple to reject")
    if found["vout"] == 0:
        raise PostError(f"{waves.path} holds no output tone at all, so its rejection has no finite value")
    found["psrr_db"] = 20 * math.log10(found["vdd"] / found["vout"])
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the stage's supply rejection at the ripple frequency from the psrr bench's data.")
    for name, level in zip(LEVELS, ["D = +1", "D = -1", "D = 0"]):
        parser.add_argument(f"--{name}", help=f"wrdata file of the {level} level (default: $SIGNOFF_DIR/psrr_{name}.dat)")
    parser.add_argument("--frequency", type=float, default=1e6, help="ripple frequency in Hz")
    parser.add_argument("--warmup", type=float, default=1e-6, help="time left out at the start, in s")
    parser.add_argument("--periods", type=int, default=2, help="fewest whole ripple periods after the warm-up")
    options = parser.parse_args(argv)

    # Check the options and read the three levels
    try:
        if options.frequency <= 0 or options.warmup < 0 or options.periods < 1:
            raise PostError("the frequency must be positive, the warm-up not negative, and the periods at least 1")
        levels = {}
        for name in LEVELS:
            path = data_path(getattr(options, name), f"psrr_{name}.dat")
            levels[name] = level_figures(name, Waveforms(path, COLUMNS), options.frequency, options.warmup,
                                         options.periods)
    except PostError as error:
        print(f"psrr_stage_post: {error}", file=sys.stderr)
        return 1

    # Report the level with the least rejection
    worst = min(LEVELS, key=lambda name: levels[name]["psrr_db"])
    print(f"psrr_db = {levels[worst]['psrr_db']:.3f}")
    for name in LEVELS:
        print(f"psrr_{name}_db = {levels[name]['psrr_db']:.3f}")
    print(f"output_tone_uv = {levels[worst]['vout'] * 1e6:.4f}")
    print(f"cm_ripple_mv = {max(levels[name]['vocm'] for name in LEVELS) * 1e3:.4f}")
    print(f"cmc_ripple_mv = {max(levels[name]['cmc'] for name in LEVELS) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
