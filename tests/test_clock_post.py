# Clock generator post script

import pathlib

import pytest

from post_scripts import NS, VDD, figures, post, write_waveforms

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "clock_post.py"
COLUMNS = ["time", "clk", "p1", "p2", "p1d", "p2d", "vdd"]
FIGURES = ["nonoverlap_ns", "delay_ns", "edge_ns"]
OUTPUTS = ["p1", "p2", "p1d", "p2d"]

EDGES = ["rise", "fall"]

# Nominal timing in ns
# The CLK edges are slower than every output edge, to show that edge_ns leaves the input out.
NOMINAL = {"gap_rise": 1.5, "gap_fall": 1.5, "p1d_level": 1.0,
           **{f"delay_{phase}_{edge}": 1.0 for phase in ("p1", "p2") for edge in EDGES},
           **{f"edge_{output}_{edge}": 0.2 for output in OUTPUTS for edge in EDGES}}
CLK_EDGE = 0.5


def ramp(points, middle, edge, start, end):
    """Add a linear edge centred on middle, with a 10 % to 90 % time of edge, to a list of points."""
    half = edge / 0.8 / 2
    points += [((middle - half) * NS, start), ((middle + half) * NS, end)]


def write_clock(path, periods, names=COLUMNS):
    """Write the clock bench's columns for a list of per-period timings, the first of them the warm-up.

    Each timing sets the 10 % gaps between the early phases after each CLK edge, the delays of the
    delayed phases at 50 %, and the 10 % to 90 % time of every output edge.
    """
    signals = {"clk": [(0.0, 0.0)], "p1": [(0.0, 0.0)], "p2": [(0.0, VDD)], "p1d": [(0.0, 0.0)],
               "p2d": [(0.0, VDD)], "vdd": [(0.0, VDD)]}
    for number, timing in enumerate(periods):
        start = number * 100
        edge = {(output, rising): timing[f"edge_{output}_{'rise' if rising else 'fall'}"]
                for output in OUTPUTS for rising in (True, False)}
        p1d = timing["p1d_level"] * VDD

        # Set P2 off and P1 on after CLK rises
        ramp(signals["clk"], start + CLK_EDGE / 1.6, CLK_EDGE, 0.0, VDD)
        p2_fall = start + 1.0
        p1_rise = p2_fall + timing["gap_rise"] + (edge["p2", False] + edge["p1", True]) / 2
        ramp(signals["p2"], p2_fall, edge["p2", False], VDD, 0.0)
        ramp(signals["p1"], p1_rise, edge["p1", True], 0.0, VDD)
        ramp(signals["p2d"], p2_fall + timing["delay_p2_fall"], edge["p2d", False], VDD, 0.0)
        ramp(signals["p1d"], p1_rise + timing["delay_p1_rise"], edge["p1d", True], 0.0, p1d)

        # Set P1 off and P2 on after CLK falls
        ramp(signals["clk"], start + 50 + CLK_EDGE / 1.6, CLK_EDGE, VDD, 0.0)
        p1_fall = start + 51.0
        p2_rise = p1_fall + timing["gap_fall"] + (edge["p1", False] + edge["p2", True]) / 2
        ramp(signals["p1"], p1_fall, edge["p1", False], VDD, 0.0)
        ramp(signals["p2"], p2_rise, edge["p2", True], 0.0, VDD)
        ramp(signals["p1d"], p1_fall + timing["delay_p1_fall"], edge["p1d", False], p1d, 0.0)
        ramp(signals["p2d"], p2_rise + timing["delay_p2_rise"], edge["p2d", True], 0.0, VDD)
    return write_waveforms(path, names, signals, len(periods) * 100 * NS)


def timings(measured=4, every=None, first=None, last=None, period=None):
    """Return the warm-up and measured timings, with changes to every measured period, the first, the last or one."""
    periods = [dict(NOMINAL) for _ in range(measured + 1)]
    for timing in periods[1:]:
        timing.update(every or {})
    periods[1].update(first or {})
    periods[-1].update(last or {})
    if period:
        number, changes = period
        periods[number - 1].update(changes)
    return periods


def clock_figures(path):
    code, text = post(SCRIPT, path)
    print(text.strip())
    assert code == 0, text
    return figures(text, FIGURES)


# Non-overlap of the early phases
def test_known_nonoverlap(tmp_path):
    found = clock_figures(write_clock(tmp_path / "clock.dat", timings(every={"gap_rise": 1.2, "gap_fall": 1.2})))
    print(f"1.20 ns written, nonoverlap_ns {found['nonoverlap_ns']}")
    assert abs(found["nonoverlap_ns"] - 1.20) <= 0.010


@pytest.mark.parametrize("gap", [-0.02, -0.40])
def test_overlap_reads_negative(tmp_path, gap):
    found = clock_figures(write_clock(tmp_path / "clock.dat", timings(period=(3, {"gap_fall": gap}))))
    print(f"P2 on {-gap:g} ns before P1 is off in period 3: nonoverlap_ns {found['nonoverlap_ns']}")
    assert found["nonoverlap_ns"] < 0
    assert abs(found["nonoverlap_ns"] - gap) <= 0.010


@pytest.mark.parametrize("changes", [
    {"every": {"gap_rise": 0.9, "gap_fall": 1.1}},
    {"every": {"gap_rise": 1.1, "gap_fall": 0.9}},
    {"first": {"gap_rise": 0.9}, "last": {"gap_fall": 1.1}},
    {"first": {"gap_fall": 1.1}, "last": {"gap_rise": 0.9}},
])
def test_least_nonoverlap_is_reported(tmp_path, changes):
    found = clock_figures(write_clock(tmp_path / "clock.dat", timings(**changes)))
    print(f"{changes}: nonoverlap_ns {found['nonoverlap_ns']}")
    assert abs(found["nonoverlap_ns"] - 0.9) <= 0.010


# Delay of the delayed phases
def test_known_delay(tmp_path):
    delays = {f"delay_{phase}_{edge}": 0.8 for phase in ("p1", "p2") for edge in EDGES}
    found = clock_figures(write_clock(tmp_path / "clock.dat", timings(every=delays)))
    print(f"0.80 ns written, delay_ns {found['delay_ns']}")
    assert abs(found["delay_ns"] - 0.80) <= 0.010


@pytest.mark.parametrize("name, delay", [("delay_p1_rise", -0.02), ("delay_p2_fall", -0.30)])
def test_leading_delayed_phase_reads_negative(tmp_path, name, delay):
    found = clock_figures(write_clock(tmp_path / "clock.dat", timings(period=(4, {name: delay}))))
    print(f"{name} {delay:g} ns in period 4: delay_ns {found['delay_ns']}")
    assert found["delay_ns"] < 0
    assert abs(found["delay_ns"] - delay) <= 0.010


@pytest.mark.parametrize("changes", [
    {"every": {"delay_p1_rise": 0.6, "delay_p1_fall": 0.7}},
    {"every": {"delay_p1_rise": 0.7, "delay_p1_fall": 0.6}},
    {"every": {"delay_p2_rise": 0.6, "delay_p2_fall": 0.7}},
    {"every": {"delay_p2_rise": 0.7, "delay_p2_fall": 0.6}},
    {"first": {"delay_p2_rise": 0.6}, "last": {"delay_p1_fall": 0.7}},
    {"first": {"delay_p2_rise": 0.7}, "last": {"delay_p1_fall": 0.6}},
])
def test_least_delay_is_reported(tmp_path, changes):
    found = clock_figures(write_clock(tmp_path / "clock.dat", timings(**changes)))
    print(f"{changes}: delay_ns {found['delay_ns']}")
    assert abs(found["delay_ns"] - 0.6) <= 0.010


# Edge times of the four outputs
def test_known_edge(tmp_path):
    edges = {f"edge_{output}_{edge}": 0.3 for output in OUTPUTS for edge in EDGES}
    found = clock_figures(write_clock(tmp_path / "clock.dat", timings(every=edges)))
    print(f"0.30 ns written, CLK at {CLK_EDGE} ns: edge_ns {found['edge_ns']}")
    assert abs(found["edge_ns"] - 0.30) <= 0.010


@pytest.mark.parametrize("changes", [
    {"every": {"edge_p1_rise": 0.45, "edge_p1_fall": 0.35}},
    {"every": {"edge_p1_rise": 0.35, "edge_p1_fall": 0.45}},
    {"every": {"edge_p2d_rise": 0.45, "edge_p2d_fall": 0.35}},
    {"every": {"edge_p2d_rise": 0.35, "edge_p2d_fall": 0.45}},
    {"first": {"edge_p2_fall": 0.45}, "last": {"edge_p1d_rise": 0.35}},
    {"first": {"edge_p2_fall": 0.35}, "last": {"edge_p1d_rise": 0.45}},
])
def test_largest_edge_is_reported(tmp_path, changes):
    found = clock_figures(write_clock(tmp_path / "clock.dat", timings(**changes)))
    print(f"{changes}: edge_ns {found['edge_ns']}")
    assert abs(found["edge_ns"] - 0.45) <= 0.010


# Period count at its limit
def test_period_count_at_its_limit(tmp_path):
    found = clock_figures(write_clock(tmp_path / "clock.dat", timings(measured=4)))
    print(f"a warm-up and 4 measured periods pass: {found}")

    code, text = post(SCRIPT, write_clock(tmp_path / "clock.dat", timings(measured=3)))
    print(text.strip())
    assert code != 0 and "3 periods after the warm-up of 100 ns hold both transitions" in text


# Inputs that must fail
def test_missing_file_fails(tmp_path):
    code, text = post(SCRIPT, signoff_dir=tmp_path)
    print(text.strip())
    assert code != 0 and "clock.dat is missing" in text

    code, text = post(SCRIPT)
    print(text.strip())
    assert code != 0 and "SIGNOFF_DIR is not set" in text


def test_missing_column_fails(tmp_path):
    names = [name for name in COLUMNS if name != "p2d"]
    code, text = post(SCRIPT, write_clock(tmp_path / "clock.dat", timings(), names=names))
    print(text.strip())
    assert code != 0 and "no column p2d" in text


def test_garbled_value_fails(tmp_path):
    path = write_clock(tmp_path / "clock.dat", timings())
    lines = path.read_text().splitlines()
    fields = lines[60].split()
    fields[2] = "1.8e+0O"
    lines[60] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    code, text = post(SCRIPT, path)
    print(text.strip())
    assert code != 0 and "line 61" in text and "column p1 is not a number" in text


def test_short_row_fails(tmp_path):
    path = write_clock(tmp_path / "clock.dat", timings())
    lines = path.read_text().splitlines()
    lines[80] = " ".join(lines[80].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    code, text = post(SCRIPT, path)
    print(text.strip())
    assert code != 0 and "line 81 has 6 fields" in text


def test_missing_edge_fails(tmp_path):
    code, text = post(SCRIPT, write_clock(tmp_path / "clock.dat", timings(period=(3, {"p1d_level": 0.45}))))
    print(text.strip())
    assert code != 0 and "P1D does not rise through 50% of VDD" in text and "period 3" in text


def test_phase_one_on_clk_low_fails(tmp_path):
    path = write_clock(tmp_path / "clock.dat", timings())
    lines = path.read_text().splitlines()
    swapped = {"p1": "p2", "p2": "p1", "p1d": "p2d", "p2d": "p1d"}
    lines[0] = " ".join(swapped.get(name, name) for name in lines[0].split())
    path.write_text("\n".join(lines) + "\n")
    code, text = post(SCRIPT, path)
    print(text.strip())
    assert code != 0 and "does not" in text and "of VDD between" in text
