#!/usr/bin/env python3
# Output common mode of the 2-C stage after power-up

import argparse
import sys

from settle_post import PostError, Waveforms, data_path

COLUMNS = ["time", "vocm", "vcm", "psd", "prd", "vdd"]


def common_mode_errors(waves, phases, ramp_end):
    """Return vocm - vcm at the end of every phase that ends after the ramp."""
    errors = []
    for phase in phases:
        instant = waves.end(phase)
        if instant > ramp_end:
            errors.append(waves.at("vocm", instant) - waves.at("vcm", instant))
    return errors


def settle_cycles(errors, band):
    """Return the first period from which every later error stays within the band, or the count + 1."""
    first = 1
    for number, error in enumerate(errors, start=1):
        if abs(error) > band:
            first = number + 1
    return first


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print how fast the stage's output common mode settles after power-up.")
    parser.add_argument("data", nargs="?", help="wrdata file (default: $SIGNOFF_DIR/startup.dat)")
    parser.add_argument("--ramp-end", type=float, default=1e-6, help="end of the VDD ramp in s")
    parser.add_argument("--band", type=float, default=0.01, help="largest |vocm - vcm| that counts as settled, in V")
    parser.add_argument("--periods", type=int, default=30, help="fewest periods after the ramp")
    options = parser.parse_args(argv)

    try:
        waves = Waveforms(data_path(options.data, "startup.dat"), COLUMNS)
        redistributions = common_mode_errors(waves, waves.phases("prd"), options.ramp_end)
        samplings = common_mode_errors(waves, waves.phases("psd"), options.ramp_end)
        if len(redistributions) < options.periods:
            raise PostError(f"{len(redistributions)} redistribution phases end after the ramp at "
                            f"{options.ramp_end:g} s, and at least {options.periods} are needed")
        if not samplings:
            raise PostError(f"no sampling phase ends after the ramp at {options.ramp_end:g} s")
    except PostError as error:
        print(f"startup_post: {error}", file=sys.stderr)
        return 1

    # List every period on stderr, in a form that holds no figure
    print("period  vocm - vcm at the end of redistribution (mV)", file=sys.stderr)
    for number, error in enumerate(redistributions, start=1):
        print(f"{number:6d}  {error * 1e3:+.3f}", file=sys.stderr)

    print(f"settle_cycles = {settle_cycles(redistributions, options.band)}")
    print(f"cm_error_mv = {redistributions[-1] * 1e3:.4f}")
    print(f"cm_error_sample_mv = {samplings[-1] * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
