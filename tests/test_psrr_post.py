# Supply rejection post script of the 2-C stage

import itertools
import math
import pathlib

import pytest

import post_scripts

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "psrr_stage_post.py"
FULL_DECK = ROOT / "benches" / "psrr_stage.sp"
HALF_DECK = ROOT / "benches" / "psrr_stage_half.sp"
COLUMNS = ["time", "vout", "vocm", "cmc", "vdd", "ps_next"]
FIGURES = ["psrr_db", "psrr_pos_db", "psrr_neg_db", "psrr_zero_db", "output_tone_uv", "cm_ripple_mv", "cmc_ripple_mv"]
LEVELS = {"pos": 0.8, "neg": -0.8, "zero": 0.0}
VDD = 1.8
VCM = 0.9
CMC = 0.71
RIPPLE = 0.02
MHZ = 1e6
NS = 1e-9
STOP = 3050 * NS


def post(*arguments, signoff_dir=None):
    return post_scripts.post(SCRIPT, *arguments, signoff_dir=signoff_dir)


def figures(text):
    return post_scripts.figures(text, FIGURES)


def ps_next(instant, skip=()):
    """Return the next stage's PS, high from 51 ns to 99 ns of every period with 0.1 ns edges."""
    period = int(instant / (100 * NS))
    if period in skip:
        return 0.0
    offset = instant - period * 100 * NS
    points = [(50.95 * NS, 0.0), (51.05 * NS, 1.0), (98.95 * NS, 1.0), (99.05 * NS, 0.0)]
    for (start, low), (stop, high) in zip(points, points[1:]):
        if start <= offset <= stop:
            return VDD * (low + (high - low) * (offset - start) / (stop - start))
    return 0.0


def tone(amplitude, frequency=MHZ, phase=0.0):
    return lambda instant: amplitude * math.sin(2 * math.pi * frequency * instant + phase)


def write_level(path, vout, vocm=None, cmc=None, stop=STOP, skip=(), names=COLUMNS, ripple=RIPPLE):
    """Write one level's waveforms in the form of the deck's wrdata, on an uneven time grid."""
    vocm = vocm or tone(15e-3, phase=0.4)
    cmc = cmc or tone(20e-3)
    signals = {
        "vout": vout,
        "vocm": lambda instant: VCM + vocm(instant),
        "cmc": lambda instant: CMC + cmc(instant),
        "vdd": lambda instant: VDD + tone(ripple)(instant),
        "ps_next": lambda instant: ps_next(instant, skip),
    }

    # Put rows on the PS edges and on a 0.7 ns grid between them
    grid = {0.0, stop}
    for period in range(int(stop / (100 * NS)) + 1):
        start = period * 100 * NS
        grid.update(start + edge * NS for edge in (50.95, 51.05, 98.95, 99.05) if start + edge * NS <= stop)
    step = 0.0
    while step < stop:
        grid.add(step)
        step += 0.7 * NS

    lines = ["".join(f" {name:<17}" for name in names)]
    for instant in sorted(grid):
        row = [instant] + [signals[name](instant) for name in names[1:]]
        lines.append(" ".join(f"{value: .10e}" for value in row) + " ")
    path.write_text("\n".join(lines) + "\n")
    return path


def write_levels(folder, tones_uv=(123.4, 123.4, 123.4), cm_mv=(15.0, 15.0, 15.0), cmc_mv=(20.0, 20.0, 20.0),
                 drift=0.0, **options):
    """Write the three levels, each a constant output with its tone and an optional drift in V/s."""
    paths = []
    for (name, level), tone_uv, common_mv, control_mv in zip(LEVELS.items(), tones_uv, cm_mv, cmc_mv):
        output = tone(tone_uv * 1e-6, phase=0.7)
        vout = lambda instant, level=level, output=output: level + drift * instant + output(instant)
        paths.append(write_level(folder / f"psrr_{name}.dat", vout, tone(common_mv * 1e-3, phase=0.4),
                                 tone(control_mv * 1e-3), **options))
    return paths


def level_options(paths):
    return [part for name, path in zip(LEVELS, paths) for part in (f"--{name}", path)]


def expected_db(tone_uv):
    return 20 * math.log10(RIPPLE / (tone_uv * 1e-6))


# Tone read-back
def test_tone_on_constant_level(tmp_path):
    write_levels(tmp_path)
    code, text = post(signoff_dir=tmp_path)
    assert code == 0, text
    found = figures(text)
    print(f"123.4 uV reads {found['output_tone_uv']} uV, {found['psrr_db']} dB against {expected_db(123.4):.3f} dB")
    assert abs(found["output_tone_uv"] / 123.4 - 1) <= 0.01
    assert abs(found["psrr_db"] - expected_db(123.4)) <= 0.09
    assert abs(found["cm_ripple_mv"] / 15.0 - 1) <= 0.01
    assert abs(found["cmc_ripple_mv"] / 20.0 - 1) <= 0.01


def test_tone_on_drifting_level(tmp_path):
    write_levels(tmp_path, drift=2e3)
    code, text = post(signoff_dir=tmp_path)
    assert code == 0, text
    found = figures(text)
    print(f"123.4 uV on a drift of 2 mV/us reads {found['output_tone_uv']} uV")
    assert abs(found["output_tone_uv"] / 123.4 - 1) <= 0.01


def test_kick_of_the_next_stage_is_left_out(tmp_path):
    # Kick the output by 3 mV, scaled by the rippled supply, once the next stage's PS has begun to fall
    output = tone(123.4e-6, phase=0.7)

    def vout(instant):
        offset = instant % (100 * NS)
        kick = 3e-3 * (1 + tone(RIPPLE)(instant) / VDD) if 98.97 * NS < offset < 99.2 * NS else 0.0
        return 0.8 + output(instant) + kick

    paths = write_levels(tmp_path)
    write_level(paths[0], vout)
    code, text = post(*level_options(paths))
    assert code == 0, text
    found = figures(text)
    print(f"a 3 mV kick riding the supply during the PS edge: output tone {found['output_tone_uv']} uV")
    assert abs(found["output_tone_uv"] / 123.4 - 1) <= 0.01


# Lowest rejection and largest ripples, unequal and in every order
@pytest.mark.parametrize("order", list(itertools.permutations(range(3))))
def test_worst_level_is_reported(tmp_path, order):
    tones_uv = [[60.0, 90.0, 140.0][place] for place in order]
    cm_mv = [[9.0, 12.0, 17.0][place] for place in order]
    cmc_mv = [[18.0, 21.0, 23.0][place] for place in order]
    write_levels(tmp_path, tones_uv, cm_mv, cmc_mv)
    code, text = post(signoff_dir=tmp_path)
    assert code == 0, text
    found = figures(text)
    print(f"tones {tones_uv} uV: psrr_db {found['psrr_db']}, output_tone_uv {found['output_tone_uv']}, "
          f"cm_ripple_mv {found['cm_ripple_mv']}, cmc_ripple_mv {found['cmc_ripple_mv']}")
    assert abs(found["psrr_db"] - expected_db(140.0)) <= 0.09
    assert abs(found["output_tone_uv"] / 140.0 - 1) <= 0.01
    for name, tone_uv in zip(LEVELS, tones_uv):
        assert abs(found[f"psrr_{name}_db"] - expected_db(tone_uv)) <= 0.09
    assert abs(found["cm_ripple_mv"] / 17.0 - 1) <= 0.01
    assert abs(found["cmc_ripple_mv"] / 23.0 - 1) <= 0.01


# Whole-period rule at its limits
@pytest.mark.parametrize("stop_ns, passes", [(2999.9, False), (3000.1, True)])
def test_record_end_limit(tmp_path, stop_ns, passes):
    paths = write_levels(tmp_path, stop=stop_ns * NS)
    code, text = post(*level_options(paths))
    if passes:
        assert code == 0, text
        found = figures(text)
        print(f"record to {stop_ns} ns passes, output tone {found['output_tone_uv']} uV")
        assert abs(found["output_tone_uv"] / 123.4 - 1) <= 0.01
    else:
        print(f"record to {stop_ns} ns: {text.strip().splitlines()[-1]}")
        assert code != 0
        assert "psrr_pos.dat ends at 2999.900 ns" in text and "covers 1 whole ripple periods" in text


@pytest.mark.parametrize("warmup_ns, clean", [(998.8, False), (998.9, True)])
def test_warmup_limit(tmp_path, warmup_ns, clean):
    # Disturb the output until just after the sample at 998.86 ns, 0.1 ns before PS falls through 90 %
    output = tone(123.4e-6, phase=0.7)
    vout = lambda instant: 0.8 + output(instant) + (2e-3 if instant < 999.5 * NS else 0.0)
    paths = write_levels(tmp_path)
    write_level(paths[0], vout)

    code, text = post(*level_options(paths), "--warmup", warmup_ns * NS)
    assert code == 0, text
    found = figures(text)
    print(f"warm-up to {warmup_ns} ns: output tone {found['output_tone_uv']} uV")
    assert (abs(found["output_tone_uv"] / 123.4 - 1) <= 0.01) == clean


@pytest.mark.parametrize("period_ns, passes", [(300, True), (200, False)])
def test_samples_per_period_limit(tmp_path, period_ns, passes):
    frequency = 1 / (period_ns * NS)
    paths = []
    for name, level in LEVELS.items():
        output = tone(123.4e-6, frequency, 0.7)
        paths.append(write_level(tmp_path / f"psrr_{name}.dat", lambda instant, level=level: level + output(instant)))
    code, text = post(*level_options(paths), "--frequency", frequency)
    if passes:
        assert code == 0, text
        found = figures(text)
        print(f"ripple period {period_ns} ns passes, output tone {found['output_tone_uv']} uV")
        assert abs(found["output_tone_uv"] / 123.4 - 1) <= 0.01
    else:
        print(f"ripple period {period_ns} ns: {text.strip().splitlines()[-1]}")
        assert code != 0 and "holds 2, 2, 2" in text and "at least 3" in text


# Inputs that must fail
def test_missing_sample_fails(tmp_path):
    paths = write_levels(tmp_path)
    write_level(paths[1], lambda instant: -0.8, skip=[25])
    code, text = post(*level_options(paths))
    print(text.strip().splitlines()[-1])
    assert code != 0 and "psrr_neg.dat holds 10, 9 falls" in text


def test_missing_level_file_fails(tmp_path):
    paths = write_levels(tmp_path)
    paths[2].unlink()
    code, text = post(signoff_dir=tmp_path)
    print(text.strip().splitlines()[-1])
    assert code != 0 and "psrr_zero.dat is missing" in text

    code, text = post("--pos", paths[0], "--neg", paths[1])
    print(text.strip().splitlines()[-1])
    assert code != 0 and "SIGNOFF_DIR is not set" in text


def test_missing_column_fails(tmp_path):
    paths = write_levels(tmp_path)
    write_level(paths[0], lambda instant: 0.8, names=[name for name in COLUMNS if name != "cmc"])
    code, text = post(*level_options(paths))
    print(text.strip().splitlines()[-1])
    assert code != 0 and "psrr_pos.dat has no column cmc" in text


@pytest.mark.parametrize("ripple_uv, passes", [(0.0, False), (0.9, False), (1.1, True)])
def test_supply_ripple_floor(tmp_path, ripple_uv, passes):
    paths = write_levels(tmp_path)
    write_level(paths[2], tone(123.4e-6), ripple=ripple_uv * 1e-6)
    code, text = post(*level_options(paths))
    if passes:
        assert code == 0, text
        found = figures(text)
        print(f"{ripple_uv} uV of ripple passes, psrr_zero_db {found['psrr_zero_db']}")
        assert abs(found["psrr_zero_db"] - 20 * math.log10(ripple_uv / 123.4)) <= 0.09
    else:
        print(f"{ripple_uv} uV of ripple: {text.strip().splitlines()[-1]}")
        assert code != 0 and "psrr_zero.dat holds a supply tone of" in text and "no ripple to reject" in text


def test_garbled_line_fails(tmp_path):
    paths = write_levels(tmp_path)
    lines = paths[1].read_text().splitlines()
    fields = lines[2000].split()
    fields[1] = "-8.0e-0.1"
    lines[2000] = " ".join(fields)
    paths[1].write_text("\n".join(lines) + "\n")
    code, text = post(*level_options(paths))
    print(text.strip().splitlines()[-1])
    assert code != 0 and "psrr_neg.dat line 2001" in text and "column vout is not a number" in text


# Half-ripple deck
def test_half_deck_differs_only_in_ripple():
    full = FULL_DECK.read_text().splitlines()
    half = HALF_DECK.read_text().splitlines()
    assert full[0] != half[0], "the half deck keeps the full deck's title"
    full_body = [line for line in full[1:] if not line.startswith("*")]
    half_body = [line for line in half[1:] if not line.startswith("*")]
    changed = [(before, after) for before, after in zip(full_body, half_body) if before != after]
    print(f"{len(full_body)} lines apart from comments, changed: {changed}")
    assert len(full_body) == len(half_body)
    assert changed == [(".param ripple=20m", ".param ripple=10m")]
