# Capacitance balance bench of the 2-C stage

import concurrent.futures
import importlib.util
import os
import pathlib
import re
import subprocess
import sys

import pytest

from akims import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "stage_balance.py"
STAGE = ROOT / "build" / "spice" / "dac_stage.spice"
SMALL = CASES / "balance_stage.spice"
FLAT = CASES / "balance_stage_flat.spice"
SUPPLY = 1.8
EXTRA_FF = 2.0
PARALLEL = 3

# Each node of the small stage: its own capacitor, 1 fF from TOPP to OUTN, 10 fF to CMC in series
# with the 20 fF that CMC sees beside it, and the C1 of each input (31 fF on P, 28 fF on N)
SERIES_FF = 10 * 20 / (10 + 20)
SMALL_FF = {"topp_ff": 232.0, "topn_ff": 223.0, "outp_ff": 50.0 + SERIES_FF, "outn_ff": 54.0 + SERIES_FF,
            "inp_ff": 31.0, "inn_ff": 28.0}
KNOWN_TOLERANCE_FF = 0.05

# Node that takes the extra capacitor, the figure it moves and the sign of the move
SHIFTS = {
    "TOPP": ("summing_balance_ff", 1),
    "TOPN": ("summing_balance_ff", -1),
    "OUTP": ("output_balance_ff", 1),
    "OUTN": ("output_balance_ff", -1),
    "INP": ("input_balance_ff", 1),
    "INN": ("input_balance_ff", -1),
}
BALANCES = ["summing_balance_ff", "output_balance_ff", "input_balance_ff"]
NODES = ("topp", "topn", "outp", "outn", "inp", "inn")

spec = importlib.util.spec_from_file_location("stage_balance", SCRIPT)
balance = importlib.util.module_from_spec(spec)
spec.loader.exec_module(balance)
loopgain = balance.loopgain


@pytest.fixture(scope="module")
def header(tmp_path_factory):
    path = tmp_path_factory.mktemp("balance_header") / "tt.spice"
    path.write_text(f'* tt\n.lib "{measure.model_library()}" tt\n.temp 27\n.param vdd={SUPPLY}\n')
    return path


def run_command(netlist, header, folder):
    """Run the bench as signoff does, and return the finished process."""
    environment = {**os.environ, "SIGNOFF_VDD": str(SUPPLY), "SIGNOFF_CORNER": "tt"}
    result = subprocess.run([sys.executable, str(SCRIPT), "--netlist", str(netlist), "--header", str(header),
                             "--dir", str(folder)], cwd=ROOT, capture_output=True, text=True, env=environment)
    print(result.stdout + result.stderr, end="", flush=True)
    return result


def run_all(jobs, header, folder):
    """Run the bench on each netlist of jobs side by side, one ngspice thread each, and return its figures."""
    figures = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        runs = {name: pool.submit(run_command, netlist, header, folder / name) for name, netlist in jobs.items()}
        for name, run in runs.items():
            result = run.result()
            assert result.returncode == 0, f"the bench failed on {jobs[name]}"
            figures[name] = measure.read_figures(result.stdout, balance.FIGURES)
    return figures


def with_extra(netlist, net, path):
    """Write netlist with EXTRA_FF from net to VSS inside the stage."""
    text = netlist.read_text()
    ends = re.compile(r"^\.ends dac_stage$", re.MULTILINE | re.IGNORECASE)
    assert len(ends.findall(text)) == 1
    path.write_text(ends.sub(f"CEXTRA {net} VSS {EXTRA_FF:g}f\n.ends dac_stage", text))
    return path


# Netlist edit

def check_edit(netlist, folder):
    """Return the nets that the edit added, failing unless it added one line after the stage's header."""
    original = netlist.read_text().splitlines()
    text, nets = balance.edited_text(netlist)
    edited = text.splitlines()
    assert len(edited) == len(original) + 1
    index = next(index for index, (before, after) in enumerate(zip(original + [None], edited)) if before != after)
    print(f"{netlist.name}: line {index + 1} added after '{original[index - 1]}': '{edited[index]}'")
    assert edited[:index] + edited[index + 1:] == original
    assert edited[index] == "+ " + " ".join(nets)

    # Check that every subcircuit reads as before but for the stage's new ports
    path = folder / f"{netlist.stem}_edited.spice"
    path.write_text(text)
    before, after = loopgain.read_netlist(netlist), loopgain.read_netlist(path)
    assert sorted(before) == sorted(after)
    for name in before:
        assert after[name].elements == before[name].elements
        added = nets if name == "dac_stage" else []
        assert after[name].ports == before[name].ports + added
    return nets


def test_edit_of_schematic(tmp_path):
    assert STAGE.is_file(), f"{STAGE} is missing, so run make before the tests"
    assert check_edit(STAGE, tmp_path) == ["TOPP", "TOPN", "CMC"]


def test_edit_of_hierarchical_case(tmp_path):
    assert check_edit(SMALL, tmp_path) == ["TOPP", "TOPN", "CMC"]


@pytest.mark.parametrize("netlist", ["loop_stage_flat.spice", "balance_stage_flat.spice"])
def test_edit_of_extracted_form(netlist, tmp_path):
    assert check_edit(CASES / netlist, tmp_path) == ["topp", "topn", "cmc"]


def test_edit_after_split_header():
    text, _ = balance.edited_text(FLAT)
    lines = text.splitlines()
    at = lines.index("+ topp topn cmc")
    print(f"inserted after '{lines[at - 1]}'")
    assert lines[at - 1] == "+ VREFP VREFN VCM VCMI IBIAS VDD VSS"
    assert lines[at - 2] == "* supplies and references"


@pytest.mark.parametrize("netlist, says", [
    ("loop_no_stage.spice", "has no subcircuit dac_stage"),
    ("balance_no_topp.spice", "has no net TOPP"),
    ("loop_garbled.spice", "has no .ends"),
    ("balance_absent.spice", "is missing"),
])
def test_refused_netlist(netlist, says, header, tmp_path):
    print(f"{netlist}: expecting '{says}'")
    result = run_command(CASES / netlist, header, tmp_path)
    assert result.returncode != 0
    assert says in result.stderr
    assert " = " not in result.stdout


def test_failed_simulation(tmp_path):
    result = run_command(SMALL, CASES / "loop_header_nokit.spice", tmp_path)
    assert result.returncode != 0
    assert "ngspice" in result.stderr


# Figures of the ngspice output

def output_text(**changes):
    """Return ngspice output of both signs for the small stage, with name_sign entries changed."""
    base = {"outp_v": 0.9, "outn_v": 0.9, "cmc_v": 0.71, **SMALL_FF}
    lines = []
    for suffix, sign in balance.SIGNS.items():
        offsets = {name: sign * 100.0 for name in balance.OFFSETS}
        for name, value in {**base, **offsets}.items():
            lines.append(f"{name}_{suffix} = {changes.get(f'{name}_{suffix}', value)}")
    return "\n".join(lines) + "\n"


def test_figures_read():
    figures, runs = balance.read_balance(output_text())
    print(figures)
    assert figures["summing_balance_ff"] == pytest.approx(9.0)
    assert figures["output_balance_ff"] == pytest.approx(-4.0)
    assert figures["input_balance_ff"] == pytest.approx(3.0)
    assert figures["pipeline_balance_ff"] == pytest.approx(-1.0)
    assert sorted(runs) == sorted(balance.SIGNS)


@pytest.mark.parametrize("node", ["outp", "inn"])
def test_figures_averaged_over_both_signs(node):
    figures, _ = balance.read_balance(output_text(**{f"{node}_ff_pos": 60.0, f"{node}_ff_neg": 50.0}))
    print(f"{node}_ff of 60 and 50 fF reads {figures[f'{node}_ff']}")
    assert figures[f"{node}_ff"] == pytest.approx(55.0)


@pytest.mark.parametrize("larger", ["p", "n"])
def test_balance_sign_in_both_orders(larger):
    high, low = 230.0, 228.0
    values = {"p": high, "n": low} if larger == "p" else {"p": low, "n": high}
    changes = {f"{node}_ff_{suffix}": values[node[-1]] for node in NODES for suffix in balance.SIGNS}
    figures, _ = balance.read_balance(output_text(**changes))
    expected = values["p"] - values["n"]
    print(f"P at {values['p']} fF, N at {values['n']} fF: "
          + ", ".join(f"{name} {figures[name]:+g}" for name in balance.BALANCES))
    for name in BALANCES:
        assert figures[name] == pytest.approx(expected)
    assert figures["pipeline_balance_ff"] == pytest.approx(2 * expected)


@pytest.mark.parametrize("larger", ["p", "n"])
def test_input_balance_sign_in_both_orders(larger):
    high, low = 166.0, 165.0
    values = {"p": high, "n": low} if larger == "p" else {"p": low, "n": high}
    changes = {f"in{node}_ff_{suffix}": values[node] for node in values for suffix in balance.SIGNS}
    figures, _ = balance.read_balance(output_text(**changes))
    print(f"INP at {values['p']} fF, INN at {values['n']} fF: input_balance_ff {figures['input_balance_ff']:+g}, "
          f"pipeline_balance_ff {figures['pipeline_balance_ff']:+g}")
    assert figures["input_balance_ff"] == pytest.approx(values["p"] - values["n"])
    assert figures["pipeline_balance_ff"] == pytest.approx(figures["output_balance_ff"] + values["p"] - values["n"])
    assert figures["summing_balance_ff"] == pytest.approx(9.0)


@pytest.mark.parametrize("name", ["outp_v_pos", "outn_v_neg"])
@pytest.mark.parametrize("offset", [0.051, -0.051])
def test_output_level_limit(name, offset):
    inside = 0.9 + offset * 0.96
    balance.read_balance(output_text(**{name: inside}))
    with pytest.raises(balance.BalanceError, match="working point"):
        balance.read_balance(output_text(**{name: 0.9 + offset}))
    print(f"{name} at {inside:.4f} V read, at {0.9 + offset:.4f} V refused")


@pytest.mark.parametrize("name", ["output_offset_uv_pos", "topp_offset_uv_neg", "topn_offset_uv_pos"])
def test_push_must_set_the_sign(name):
    sign = balance.SIGNS[name.rsplit("_", 1)[1]]
    balance.read_balance(output_text(**{name: sign * 0.001}))
    for value in (0.0, -sign * 0.001):
        with pytest.raises(balance.BalanceError, match="drain side"):
            balance.read_balance(output_text(**{name: value}))
    print(f"{name} of {sign * 0.001:+g} uV read, 0 and {-sign * 0.001:+g} uV refused")


@pytest.mark.parametrize("name", ["topn_ff_neg", "inp_ff_pos", "inn_ff_neg"])
@pytest.mark.parametrize("value", ["0", "-0.001", "nan"])
def test_capacitance_limit(name, value):
    balance.read_balance(output_text(**{name: 0.001}))
    with pytest.raises(balance.BalanceError, match="passive load"):
        balance.read_balance(output_text(**{name: value}))
    print(f"{name} of 0.001 read, of {value} refused")


@pytest.mark.parametrize("name", ["outn_ff_pos", "inp_ff_neg", "inn_ff_pos"])
def test_garbled_figure(name):
    with pytest.raises(measure.MeasureError, match="not a number"):
        balance.read_balance(output_text(**{name: "7.2e+01x"}))
    print(f"{name} of 7.2e+01x refused")


def test_aborted_run():
    with pytest.raises(balance.BalanceError, match="aborted"):
        balance.read_balance("op simulation(s) aborted\n" + output_text())


# Figures against known capacitors

def test_small_stage_against_known_capacitors(header, tmp_path):
    figures = run_all({"hierarchical": SMALL, "flat": FLAT}, header, tmp_path)
    expected = {**SMALL_FF, "summing_balance_ff": SMALL_FF["topp_ff"] - SMALL_FF["topn_ff"],
                "output_balance_ff": SMALL_FF["outp_ff"] - SMALL_FF["outn_ff"],
                "input_balance_ff": SMALL_FF["inp_ff"] - SMALL_FF["inn_ff"]}
    expected["pipeline_balance_ff"] = expected["output_balance_ff"] + expected["input_balance_ff"]
    for form, read in figures.items():
        for name in balance.FIGURES:
            print(f"{form} {name}: {read[name]:.3f} against {expected[name]:.3f}")
            assert abs(read[name] - expected[name]) <= KNOWN_TOLERANCE_FF


# Extra capacitors on the schematic

@pytest.fixture(scope="module")
def stage_runs(header, tmp_path_factory):
    assert STAGE.is_file(), f"{STAGE} is missing, so run make before the tests"
    folder = tmp_path_factory.mktemp("stage_balance")
    jobs = {"baseline": STAGE}
    jobs.update((net, with_extra(STAGE, net, folder / f"dac_stage_{net.lower()}.spice")) for net in SHIFTS)
    return run_all(jobs, header, folder), folder


@pytest.mark.parametrize("net", sorted(SHIFTS))
def test_extra_capacitor_moves_its_balance(stage_runs, net):
    figures, _ = stage_runs
    moved, sign = SHIFTS[net]
    shifts = {name: figures[net][name] - figures["baseline"][name] for name in balance.BALANCES}
    print(f"{EXTRA_FF:g} fF on {net}: " + ", ".join(f"{name} {shift:+.4f} fF" for name, shift in shifts.items()))
    assert abs(shifts[moved] - sign * EXTRA_FF) <= 0.1 * EXTRA_FF
    for other in BALANCES:
        if other != moved:
            assert abs(shifts[other]) <= 0.1 * EXTRA_FF

    # Check that the pipeline balance follows the output and input balances alone
    expected = sign * EXTRA_FF if moved != "summing_balance_ff" else 0.0
    assert abs(shifts["pipeline_balance_ff"] - expected) <= 0.1 * EXTRA_FF


@pytest.mark.parametrize("name", ["outn_ff_neg", "inp_ff_pos", "inn_ff_neg"])
def test_missing_figure_fails(stage_runs, name):
    _, folder = stage_runs
    text = (folder / "baseline" / "stage_balance.log").read_text()
    balance.read_balance(text)
    text = "\n".join(line for line in text.splitlines() if not line.strip().startswith(name))
    with pytest.raises(measure.MeasureError, match="no figure"):
        balance.read_balance(text)
    print(f"a run without {name} is refused")
