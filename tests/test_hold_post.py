# Hold post script

import pathlib

import pytest

from post_scripts import NS, VDD, figures, post, pulses, steps, write_waveforms

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "hold_post.py"
COLUMNS = ["time", "vin8", "v8", "vout", "vref", "up", "dn", "ps", "psd", "ptd", "psd8", "prd8", "vdd"]
FIGURES = ["error_lsb", "worst_period", "stage8_error_lsb"]
LSB = 6.25e-3
VREF = 0.8
STOP = 1452 * NS

# Stage 8's input and code per period, as in the bench: 4 warm-up and 10 measured hold periods follow
PATTERN = [(0.0, 0), (0.4, 0), (-0.8, -1), (0.8, 1), (-0.8, -1), (0.8, 1), (0.8, -1), (0.0, 1), (-0.8, -1),
           (-0.8, 1), (0.0, -1), (0.0, 0), (0.4, 1), (-0.4, 0)]
MEASURED = range(5, 15)


def stage_output(period, pattern=PATTERN):
    """Return stage 8's ideal output during the redistribution of a period, the hold's V(in)."""
    if period == 0:
        return 0.0
    vin, code = pattern[period - 1]
    return (vin + code * VREF) / 2


def write_hold(path, pattern=PATTERN, stage_error=None, transfer_error=None, droop=None, names=COLUMNS,
               skip_transfer=(), stop=STOP):
    """Write hold bench data for an ideal stage 8 and hold, with errors in volts per hold period.

    Hold period n is the period with index n - 1. Its V(in) is taken as PS falls at 49 ns, its
    transfer output holds from 53 ns, and the droop falls linearly from 102 ns to 148 ns.
    """
    count = len(pattern) + 1
    stage_error = stage_error or {}
    transfer_error = transfer_error or {}
    droop = droop or {}
    v8 = [(0.0, 0.0)]
    vout = [(0.0, 0.0)]
    for period in range(count):
        start = period * 100 * NS
        level = stage_output(period, pattern) + stage_error.get(period + 1, 0.0)
        v8 += [(start + 1.5 * NS, 0.0), (start + 2.5 * NS, level), (start + 50.5 * NS, level), (start + 51.5 * NS, 0.0)]
        held = level + transfer_error.get(period + 1, 0.0)
        vout += [(start + 52 * NS, vout[-1][1]), (start + 53 * NS, held),
                 (start + 102 * NS, held), (start + 148 * NS, held - droop.get(period + 1, 0.0))]
    signals = {
        "vin8": steps([vin for vin, _ in pattern] + [0.0], 125 * NS, 0.1 * NS),
        "up": steps([VDD * (code > 0) for _, code in pattern] + [0.0], 125 * NS, 0.1 * NS),
        "dn": steps([VDD * (code < 0) for _, code in pattern] + [0.0], 125 * NS, 0.1 * NS),
        "v8": v8,
        "vout": vout,
        "vref": [(0.0, VREF)],
        "vdd": [(0.0, VDD)],
        "ps": pulses(count, 1 * NS, 49 * NS),
        "psd": pulses(count, 2 * NS, 50 * NS),
        "ptd": pulses(count, 52 * NS, 100 * NS, skip_transfer),
    }
    signals["psd8"] = signals["ptd"]
    signals["prd8"] = signals["psd"]
    return write_waveforms(path, names, signals, stop)


def run(path):
    code, text = post(SCRIPT, path)
    assert code == 0, text
    return figures(text, FIGURES), text


# Error arithmetic on an ideal hold
@pytest.mark.parametrize("offset, droop, expected", [(3e-3, 0.0, 0.48), (0.0, 3.2e-3, 0.512)])
def test_offset_and_droop_read_in_lsb(tmp_path, offset, droop, expected):
    path = write_hold(tmp_path / "hold.dat", transfer_error={n: offset for n in range(1, 16)},
                      droop={n: droop for n in range(1, 16)})
    found, text = run(path)
    print(text)
    print(f"offset {offset * 1e3:g} mV and droop {droop * 1e3:g} mV read {found['error_lsb']:.5f} LSB, "
          f"expected {expected}")
    assert abs(found["error_lsb"] - expected) <= 1e-4
    assert found["stage8_error_lsb"] <= 1e-4


def test_ideal_hold_lists_every_period(tmp_path):
    found, text = run(write_hold(tmp_path / "hold.dat"))
    print(text)
    assert found["error_lsb"] <= 1e-4
    for number in MEASURED:
        line = next(line for line in text.splitlines() if line.split()[:1] == [str(number)])
        sampled = float(line.split()[1])
        assert abs(sampled - stage_output(number - 1)) <= 1e-9, line


# Worst period first and last, in the transfer and in the held reading
@pytest.mark.parametrize("reading, worst", [("transfer", 5), ("transfer", 14), ("droop", 5), ("droop", 14)])
def test_worst_period_is_reported(tmp_path, reading, worst):
    errors = [0.1, 0.25, 0.05, 0.2, 0.1, 0.05, 0.1, 0.15, 0.2, 0.28]
    if worst == 14:
        errors.reverse()
    errors[list(MEASURED).index(worst)] = 0.31
    by_period = {number: (-1) ** number * error * LSB for number, error in zip(MEASURED, errors)}
    if reading == "transfer":
        path = write_hold(tmp_path / "hold.dat", transfer_error=by_period)
    else:
        path = write_hold(tmp_path / "hold.dat", droop=by_period)
    found, _ = run(path)
    print(f"{reading} error worst in period {worst}: error_lsb {found['error_lsb']:.5f} "
          f"in period {found['worst_period']:g}")
    assert found["worst_period"] == worst
    assert abs(found["error_lsb"] - 0.31) <= 1e-4


def test_stage_error_is_read_at_its_redistribution(tmp_path):
    path = write_hold(tmp_path / "hold.dat", stage_error={9: 0.7 * LSB, 12: -0.4 * LSB})
    found, _ = run(path)
    print(f"stage 8 off by 0.7 LSB in one period: stage8_error_lsb {found['stage8_error_lsb']:.5f}, "
          f"error_lsb {found['error_lsb']:.5f}")
    assert abs(found["stage8_error_lsb"] - 0.7) <= 1e-4
    assert found["error_lsb"] <= 1e-4


# Coverage of both full-scale values and zero, just inside and just past 2 LSB
@pytest.mark.parametrize("target, shift_lsb, missed", [
    (VREF, -2.01, True), (VREF, -1.99, False), (VREF, 2.01, True),
    (-VREF, 2.01, True), (-VREF, 1.99, False),
    (0.0, 2.01, True), (0.0, -2.01, True), (0.0, -1.99, False),
])
def test_coverage_limit(tmp_path, target, shift_lsb, missed):
    shift = {number + 1: shift_lsb * LSB for number in range(len(PATTERN) + 1)
             if stage_output(number) == pytest.approx(target)}
    found, text = run(write_hold(tmp_path / "hold.dat", stage_error=shift))
    print(f"every {target:+.1f} V input off by {shift_lsb:+.2f} LSB: error_lsb {found['error_lsb']:g}")
    if missed:
        print([line for line in text.splitlines() if "no sampled V(in)" in line][0])
        assert found["error_lsb"] == 99
        assert "so error_lsb is set to 99" in text
    else:
        assert found["error_lsb"] <= 1e-4


def test_constant_input_misses_coverage(tmp_path):
    pattern = [(0.0, 0)] * len(PATTERN)
    found, text = run(write_hold(tmp_path / "hold.dat", pattern=pattern))
    misses = [line for line in text.splitlines() if "no sampled V(in)" in line]
    print("\n".join(misses))
    assert found["error_lsb"] == 99 and len(misses) == 2


# Inputs that must fail
def test_period_count_at_its_limit(tmp_path):
    found, _ = run(write_hold(tmp_path / "hold.dat", pattern=PATTERN[:12], stop=1252 * NS))
    print(f"4 warm-up and 8 measured periods pass: {found}")

    code, text = post(SCRIPT, write_hold(tmp_path / "hold.dat", pattern=PATTERN[:11], stop=1152 * NS))
    print(text.strip())
    assert code != 0 and "7 hold periods were measured" in text


def test_missing_file_fails(tmp_path):
    code, text = post(SCRIPT, signoff_dir=tmp_path)
    print(text.strip())
    assert code != 0 and "hold.dat is missing" in text

    code, text = post(SCRIPT)
    print(text.strip())
    assert code != 0 and "SIGNOFF_DIR is not set" in text


def test_missing_column_fails(tmp_path):
    names = [name for name in COLUMNS if name != "ptd"]
    code, text = post(SCRIPT, write_hold(tmp_path / "hold.dat", names=names))
    print(text.strip())
    assert code != 0 and "no column ptd" in text


def test_garbled_number_fails(tmp_path):
    path = write_hold(tmp_path / "hold.dat")
    lines = path.read_text().splitlines()
    fields = lines[60].split()
    fields[COLUMNS.index("vout")] = "-7.9e-0l"
    lines[60] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    code, text = post(SCRIPT, path)
    print(text.strip())
    assert code != 0 and "line 61" in text and "column vout is not a number" in text


def test_cut_file_fails(tmp_path):
    path = write_hold(tmp_path / "hold.dat")
    lines = path.read_text().splitlines()
    lines[-1] = " ".join(lines[-1].split()[:5])
    path.write_text("\n".join(lines) + "\n")
    code, text = post(SCRIPT, path)
    print(text.strip())
    assert code != 0 and f"line {len(lines)} has 5 fields" in text


def test_missing_transfer_fails(tmp_path):
    code, text = post(SCRIPT, write_hold(tmp_path / "hold.dat", skip_transfer=[7]))
    print(text.strip())
    assert code != 0 and "sampling phase 8" in text and "no transfer phase" in text
