#!/usr/bin/env python3
# Hold error of the Nicollini hold behind stage 8

import argparse
import sys
from dataclasses import dataclass

from settle_post import LSB, PostError, Waveforms, data_path, settle_periods

COLUMNS = ["time", "vin8", "v8", "vout", "vref", "up", "dn", "ps", "psd", "ptd", "psd8", "prd8", "vdd"]
COVERAGE_LSB = 2.0
MISSED_LSB = 99.0


@dataclass
class HoldPeriod:
    number: int
    vin: float
    vref: float
    transfer: float
    held: float

    @property
    def transfer_error(self):
        return abs(self.transfer - self.vin) / LSB

    @property
    def held_error(self):
        return abs(self.held - self.vin) / LSB

    @property
    def error(self):
        return max(self.transfer_error, self.held_error)


def first_after(phases, instant):
    return next((phase for phase in phases if phase.rise > instant), None)


def hold_periods(waves, warmup):
    """Return the input and both output readings of every hold period after the warm-up.

    A period runs from a sampling phase through the transfer phase after it to the end of the
    next sampling phase. Periods that the run cuts short at its end are left out.
    """
    samplings = waves.phases("ps")
    if not samplings:
        raise PostError(f"PS never rises and falls in {waves.path}, so there is no sampling phase")
    transfers = waves.phases("ptd")
    holds = waves.phases("psd")
    periods = []
    for number, phase in enumerate(samplings, start=1):
        if number <= warmup:
            continue
        following = samplings[number] if number < len(samplings) else None

        # Find the transfer phase and the sampling phase that follow this one
        opened = waves.fall(phase, 0.5)
        transfer = first_after(transfers, opened)
        if transfer is None:
            break
        if following is not None and transfer.rise > following.rise:
            raise PostError(f"sampling phase {number} (PS falls at {opened * 1e9:.3f} ns) has no transfer phase "
                            f"before the next sampling phase")
        hold = first_after(holds, waves.fall(transfer, 0.5))
        if hold is None:
            break
        if following is not None and hold.rise > waves.fall(following, 0.5):
            raise PostError(f"transfer phase after sampling phase {number} (PTD rises at {transfer.rise * 1e9:.3f} ns) "
                            f"has no PSD phase after it within the next sampling phase")

        periods.append(HoldPeriod(number, waves.at("v8", opened), waves.at("vref", opened),
                                  waves.at("vout", waves.end(transfer)), waves.at("vout", waves.end(hold))))
    return periods


def coverage_misses(periods):
    """Return a sentence for each pattern level that no sampled input came within COVERAGE_LSB of."""
    misses = []
    for name, sign in (("+full scale", 1), ("-full scale", -1), ("zero", 0)):
        gaps = [abs(period.vin - sign * period.vref) / LSB for period in periods]
        if min(gaps) > COVERAGE_LSB:
            closest = periods[gaps.index(min(gaps))]
            misses.append(f"no sampled V(in) came within {COVERAGE_LSB:g} LSB of {name} (closest {closest.vin:+.6f} V "
                          f"in period {closest.number}, {min(gaps):.2f} LSB away)")
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the hold error and stage 8's settling error from the hold bench's data.")
    parser.add_argument("data", nargs="?", help="wrdata file (default: $SIGNOFF_DIR/hold.dat)")
    parser.add_argument("--warmup", type=int, default=4, help="sampling phases left out at the start")
    parser.add_argument("--periods", type=int, default=8, help="fewest measured periods")
    options = parser.parse_args(argv)

    try:
        waves = Waveforms(data_path(options.data, "hold.dat"), COLUMNS)
        periods = hold_periods(waves, options.warmup)
        if len(periods) < options.periods:
            raise PostError(f"{len(periods)} hold periods were measured after {options.warmup} warm-up phases, "
                            f"and at least {options.periods} are needed")
        stage = settle_periods(waves, options.warmup, vin="vin8", vout="v8", psd="psd8", prd="prd8")
        if not stage:
            raise PostError(f"stage 8 has no redistribution phase after {options.warmup} warm-up phases")
    except PostError as error:
        print(f"hold_post: {error}", file=sys.stderr)
        return 1

    # List every period on stderr, in a form that holds no figure
    print("period  sampled vin (V)  transfer (V)  held (V)   transfer (LSB)  held (LSB)", file=sys.stderr)
    for period in periods:
        print(f"{period.number:6d}  {period.vin:+.6f}        {period.transfer:+.6f}     {period.held:+.6f}  "
              f"{period.transfer_error:14.4f}  {period.held_error:10.4f}", file=sys.stderr)
    print("stage 8 period  vin (V)    D   vout (V)   ideal (V)  error (LSB)", file=sys.stderr)
    for period in stage:
        print(f"{period.number:14d}  {period.vin:+.6f}  {period.code:+d}  {period.vout:+.6f}  "
              f"{period.ideal:+.6f}  {period.error:.4f}", file=sys.stderr)

    # Refuse a run whose sampled inputs miss a full-scale or the zero level
    # A stage 8 on the odd phases is held at zero by its reset switch while the hold samples, and
    # the hold then copies zero well, so the run must fail here rather than pass on a small error.
    worst = max(periods, key=lambda period: period.error)
    error = worst.error
    misses = coverage_misses(periods)
    for miss in misses:
        print(f"hold_post: {miss}, so error_lsb is set to {MISSED_LSB:g}", file=sys.stderr)
    if misses:
        error = MISSED_LSB

    print(f"error_lsb = {error:.5f}")
    print(f"worst_period = {worst.number}")
    print(f"stage8_error_lsb = {max(period.error for period in stage):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
