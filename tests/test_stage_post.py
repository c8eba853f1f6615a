# Settle and startup post scripts of the 2-C stage

import pathlib
import re

import pytest

from akims import measure
from post_scripts import NS, VDD, figures, post, pulses, steps, write_waveforms

ROOT = pathlib.Path(__file__).resolve().parent.parent
SETTLE = ROOT / "benches" / "settle_post.py"
STARTUP = ROOT / "benches" / "startup_post.py"
DECK = ROOT / "tests" / "cases" / "settle_ideal.sp"
SETTLE_COLUMNS = ["time", "vin", "vout", "vref", "up", "dn", "psd", "prd", "vdd"]
STARTUP_COLUMNS = ["time", "vocm", "vcm", "psd", "prd", "vdd"]
LSB = 6.25e-3
VCM = 0.9
VREF = 0.8


# Settle data: each period is (vin, UP, DN, output error in LSB)
def write_settle(path, periods, names=SETTLE_COLUMNS, skip_sampling=()):
    count = len(periods)
    signals = {
        "vin": steps([vin for vin, _, _, _ in periods], 75 * NS, 1 * NS),
        "up": steps([VDD * up for _, up, _, _ in periods], 75 * NS, 0.1 * NS),
        "dn": steps([VDD * dn for _, _, dn, _ in periods], 75 * NS, 0.1 * NS),
        "vref": [(0.0, VREF)],
        "vdd": [(0.0, VDD)],
        "psd": pulses(count, 2 * NS, 50 * NS, skip_sampling),
        "prd": pulses(count, 52 * NS, 100 * NS),
    }
    vout = [(0.0, 0.0)]
    for period, (vin, up, dn, error) in enumerate(periods):
        start = period * 100 * NS
        output = (vin + (up - dn) * VREF) / 2 + error * LSB
        vout += [(start + 52 * NS, 0.0), (start + 53 * NS, output), (start + 100.1 * NS, output), (start + 101 * NS, 0.0)]
    signals["vout"] = vout
    return write_waveforms(path, names, signals, count * 100 * NS + 5 * NS)


def ideal_periods(count):
    """Return count periods of the bench's kind of pattern, every one settled exactly."""
    pattern = [(0.8, 0, 1), (-0.8, 1, 0), (0.8, 1, 0), (-0.8, 0, 1), (0.8, 0, 0), (-0.4, 1, 0),
               (0.4, 0, 1), (-0.8, 0, 0), (0.3, 1, 1), (0.5, 1, 0), (-0.6, 0, 1), (-0.8, 1, 1)]
    return [(*pattern[period % len(pattern)], 0.0) for period in range(count)]


# Settle arithmetic on the behavioural stage
@pytest.mark.parametrize("offset, expected", [(3e-3, 0.48), (3.2e-3, 0.512)])
def test_offset_reads_in_lsb(tmp_path, offset, expected):
    deck = DECK.read_text()
    assert deck.count(".param offset=0\n") == 1
    measure.run_ngspice(deck.replace(".param offset=0\n", f".param offset={offset:g}\n"), tmp_path, "settle_ideal")
    code, text = post(SETTLE, signoff_dir=tmp_path)
    print(text)
    assert code == 0
    found = figures(text, ["error_lsb", "worst_period", "worst_output_v"])
    print(f"offset {offset * 1e3:g} mV reads {found['error_lsb']:.5f} LSB, expected {expected}")
    assert abs(found["error_lsb"] - expected) <= 0.005
    assert 5 <= found["worst_period"] <= 16


# Worst period first and last, with unequal errors in both orders
@pytest.mark.parametrize("errors, worst", [
    ([-0.31, 0.1, 0.05, 0.2, 0.1, 0.05, 0.1, 0.25], 5),
    ([0.25, 0.1, 0.05, 0.2, 0.1, 0.05, 0.1, -0.31], 12),
])
def test_worst_period_is_reported(tmp_path, errors, worst):
    periods = ideal_periods(4) + [(vin, up, dn, error) for (vin, up, dn, _), error in zip(ideal_periods(8), errors)]
    path = write_settle(tmp_path / "settle.dat", periods)
    code, text = post(SETTLE, path)
    assert code == 0, text
    found = figures(text, ["error_lsb", "worst_period", "worst_output_v"])
    vin, up, dn, _ = periods[worst - 1]
    ideal = (vin + (up - dn) * VREF) / 2
    print(f"worst period {found['worst_period']:g} at {found['error_lsb']} LSB, output {found['worst_output_v']} V")
    assert found["worst_period"] == worst
    assert abs(found["error_lsb"] - 0.31) <= 1e-4
    assert abs(found["worst_output_v"] - ideal) <= 1e-6


def test_period_count_at_its_limit(tmp_path):
    path = write_settle(tmp_path / "settle.dat", ideal_periods(12))
    code, text = post(SETTLE, path)
    assert code == 0
    print(f"4 warm-up phases and 8 measured periods pass: {figures(text, ['error_lsb', 'worst_period', 'worst_output_v'])}")

    path = write_settle(tmp_path / "settle.dat", ideal_periods(11))
    code, text = post(SETTLE, path)
    print(text.strip())
    assert code != 0 and "7 periods were measured" in text


# Settle inputs that must fail
def test_settle_missing_file_fails(tmp_path):
    code, text = post(SETTLE, signoff_dir=tmp_path)
    print(text.strip())
    assert code != 0 and "settle.dat is missing" in text

    code, text = post(SETTLE)
    print(text.strip())
    assert code != 0 and "SIGNOFF_DIR is not set" in text


def test_settle_missing_column_fails(tmp_path):
    names = [name for name in SETTLE_COLUMNS if name != "dn"]
    path = write_settle(tmp_path / "settle.dat", ideal_periods(12), names=names)
    code, text = post(SETTLE, path)
    print(text.strip())
    assert code != 0 and "no column dn" in text


def test_settle_garbled_number_fails(tmp_path):
    path = write_settle(tmp_path / "settle.dat", ideal_periods(12))
    lines = path.read_text().splitlines()
    fields = lines[40].split()
    fields[2] = "4.1e-0x3"
    lines[40] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    code, text = post(SETTLE, path)
    print(text.strip())
    assert code != 0 and "line 41" in text and "column vout is not a number" in text


def test_settle_short_row_fails(tmp_path):
    path = write_settle(tmp_path / "settle.dat", ideal_periods(12))
    lines = path.read_text().splitlines()
    lines[100] = " ".join(lines[100].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    code, text = post(SETTLE, path)
    print(text.strip())
    assert code != 0 and "line 101 has 8 fields" in text


def test_redistribution_without_sampling_fails(tmp_path):
    path = write_settle(tmp_path / "settle.dat", ideal_periods(12), skip_sampling=[6])
    code, text = post(SETTLE, path)
    print(text.strip())
    assert code != 0 and "redistribution phase 7" in text and "no sampling phase" in text


# Startup data: ten periods of VDD ramp, then each period's error at the end of sampling and of redistribution
RAMP_PERIODS = 10


def write_startup(path, redistribution_mv, sampling_mv=None, names=STARTUP_COLUMNS):
    sampling_mv = sampling_mv or redistribution_mv
    count = RAMP_PERIODS + len(redistribution_mv)
    errors = [(-900.0, -900.0)] * RAMP_PERIODS + list(zip(sampling_mv, redistribution_mv))
    vocm = []
    for period, (sampling, redistribution) in enumerate(errors):
        start = period * 100 * NS
        vocm += [(start + 1 * NS, VCM + sampling * 1e-3), (start + 50.5 * NS, VCM + sampling * 1e-3),
                 (start + 51 * NS, VCM + redistribution * 1e-3), (start + 100.5 * NS, VCM + redistribution * 1e-3)]
    signals = {
        "vocm": vocm,
        "vcm": [(0.0, VCM)],
        "vdd": [(0.0, 0.0), (RAMP_PERIODS * 100 * NS, VDD)],
        "psd": pulses(count, 2 * NS, 50 * NS),
        "prd": pulses(count, 52 * NS, 100 * NS),
    }
    return write_waveforms(path, names, signals, count * 100 * NS + 5 * NS)


STARTUP_FIGURES = ["settle_cycles", "cm_error_mv", "cm_error_sample_mv"]


def startup_figures(path):
    code, text = post(STARTUP, path)
    assert code == 0, text
    return figures(text, STARTUP_FIGURES)


def test_enters_band_at_period_7(tmp_path):
    errors = [50, 40, 30, 20, 15, 11] + [5] * 24
    found = startup_figures(write_startup(tmp_path / "startup.dat", errors))
    print(f"in the band from period 7: settle_cycles {found['settle_cycles']:g}")
    assert found["settle_cycles"] == 7


def test_leaves_band_at_period_12(tmp_path):
    errors = [50, 40, 30, 20, 15, 11] + [5] * 24
    errors[11] = -20
    found = startup_figures(write_startup(tmp_path / "startup.dat", errors))
    print(f"out again at period 12 only: settle_cycles {found['settle_cycles']:g}")
    assert found["settle_cycles"] == 13


def test_never_in_band(tmp_path):
    found = startup_figures(write_startup(tmp_path / "startup.dat", [30] * 31))
    print(f"never in the band over 31 periods: settle_cycles {found['settle_cycles']:g}")
    assert found["settle_cycles"] == 32


@pytest.mark.parametrize("edge_mv, expected", [(10.1, 10), (9.9, 9), (-10.1, 10), (-9.9, 9)])
def test_band_edge(tmp_path, edge_mv, expected):
    errors = [30] * 8 + [edge_mv] + [1] * 21
    found = startup_figures(write_startup(tmp_path / "startup.dat", errors))
    print(f"{edge_mv:+g} mV at period 9: settle_cycles {found['settle_cycles']:g}")
    assert found["settle_cycles"] == expected


def test_last_errors_are_signed(tmp_path):
    redistribution = [5] * 29 + [2.5]
    sampling = [5] * 29 + [-4.0]
    found = startup_figures(write_startup(tmp_path / "startup.dat", redistribution, sampling))
    print(f"cm_error_mv {found['cm_error_mv']}, cm_error_sample_mv {found['cm_error_sample_mv']}")
    assert abs(found["cm_error_mv"] - 2.5) <= 1e-3
    assert abs(found["cm_error_sample_mv"] + 4.0) <= 1e-3


# Startup inputs that must fail
def test_startup_too_few_periods_fails(tmp_path):
    found = startup_figures(write_startup(tmp_path / "startup.dat", [1] * 30))
    print(f"30 periods after the ramp pass: settle_cycles {found['settle_cycles']:g}")

    code, text = post(STARTUP, write_startup(tmp_path / "startup.dat", [1] * 29))
    print(text.strip())
    assert code != 0 and "29 redistribution phases end after the ramp" in text


def test_startup_missing_file_fails(tmp_path):
    code, text = post(STARTUP, signoff_dir=tmp_path)
    print(text.strip())
    assert code != 0 and "startup.dat is missing" in text


def test_startup_missing_column_fails(tmp_path):
    names = [name for name in STARTUP_COLUMNS if name != "vcm"]
    code, text = post(STARTUP, write_startup(tmp_path / "startup.dat", [1] * 30, names=names))
    print(text.strip())
    assert code != 0 and "no column vcm" in text


def test_startup_garbled_number_fails(tmp_path):
    path = write_startup(tmp_path / "startup.dat", [1] * 30)
    lines = path.read_text().splitlines()
    fields = lines[500].split()
    fields[1] = "nan"
    lines[500] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    code, text = post(STARTUP, path)
    print(text.strip())
    assert code != 0 and "line 501" in text and "column vocm is not a number" in text
