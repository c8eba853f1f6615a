# Hold bench on the schematic at tt

import pathlib
import sys

import pytest

from akims import measure
from post_scripts import figures, post

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "hold.sp"
SCRIPT = ROOT / "benches" / "hold_post.py"
HOLD = ROOT / "build" / "spice" / "dac_hold.spice"
STAGE = ROOT / "build" / "spice" / "dac_stage.spice"
NO_CB = ROOT / "tests" / "cases" / "dac_hold_no_cb.spice"
FIGURES = ["error_lsb", "worst_period", "stage8_error_lsb"]
LSB = 6.25e-3
LIMIT_LSB = 0.5
EVEN_STAGE = "XSTAGE8 in8p in8n inp inn up dn p2 p2d p1d "
ODD_STAGE = "XSTAGE8 in8p in8n inp inn up dn p1 p1d p2d "
TRANSFER_SWITCHES = ["XSSUMP", "XSSUMN", "XSCBP", "XSCBN"]

sys.path.insert(0, str(ROOT / "benches"))
import hold_post  # noqa: E402


def read_netlist(path):
    if not path.is_file():
        raise measure.MeasureError(f"netlist {path} is missing, so run make before the tests")
    return path.read_text()


def run_bench(folder, hold_text, deck_text=None):
    """Run the hold bench at tt with a given dac_hold netlist, then its post script."""
    folder.mkdir(parents=True, exist_ok=True)
    hold = folder / "dac_hold.spice"
    hold.write_text(hold_text)
    lines = [f"* hold bench at tt in {folder.name}", f'.lib "{measure.model_library()}" tt',
             f'.include "{hold}"', f'.include "{STAGE.resolve()}"', ".param vdd=1.8", ".temp 27",
             deck_text or BENCH.read_text()]
    print(f"running the hold bench at tt in {folder.name}")
    text = measure.run_ngspice("\n".join(lines), folder, "hold")
    supply = measure.read_figures(text, ["supply_ua"])["supply_ua"]
    code, posted = post(SCRIPT, folder / "hold.dat")
    return supply, code, posted


def lag_errors(folder, array_text):
    """Return each period's transfer reading against V(n) = (CA V(n-1) + CS V(in))/(CA + CS), in LSB."""
    feedback, sampling = array_capacitance(array_text, "CAP"), array_capacitance(array_text, "CSP")
    print(f"CA {feedback:.2f} um2 of MIM, CS {sampling:.2f} um2, CS/(CA + CS) {sampling / (feedback + sampling):.4f}")
    waves = hold_post.Waveforms(folder / "hold.dat", hold_post.COLUMNS)
    periods = hold_post.hold_periods(waves, 3)
    found = []
    for previous, period in zip(periods, periods[1:]):
        expected = (feedback * previous.transfer + sampling * period.vin) / (feedback + sampling)
        found.append((period, expected, abs(period.transfer - expected) / LSB))
    return found


def array_capacitance(text, label):
    """Return the MIM area of one label's units in the cap_array_hold subcircuit of a netlist."""
    body = text.split(".subckt cap_array_hold", 1)[1].split(".ends", 1)[0]
    area = 0.0
    for line in body.splitlines():
        fields = line.split()
        if fields[1:3] == [f"{label}_TOP", f"{label}_BOTTOM"]:
            params = dict(field.split("=") for field in fields[4:])
            area += float(params["w"]) * float(params["l"])
    assert area > 0, f"cap_array_hold has no {label} unit"
    return area


@pytest.fixture(scope="module")
def design_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hold_design")
    return folder, run_bench(folder, read_netlist(HOLD))


@pytest.fixture(scope="module")
def no_cb_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hold_no_cb")
    return folder, run_bench(folder, NO_CB.read_text())


def test_no_cb_copy_follows_the_design():
    design = [line for line in read_netlist(HOLD).splitlines()[1:] if not line.startswith(("XCBN ", "XCBP "))]
    copy = NO_CB.read_text().splitlines()[1:]
    print(f"{NO_CB.name}: {len(copy)} lines, the design less XCBN and XCBP: {len(design)} lines")
    assert copy == design, ("write the copy again with: sed -e '1s/.*/* dac_hold with CB left out/' "
                            "-e '/^XCB[NP] /d' build/spice/dac_hold.spice > tests/cases/dac_hold_no_cb.spice")


# The charge equation with CB left out and with CB in place
def test_without_cb_the_output_lags(no_cb_run):
    folder, (supply, code, text) = no_cb_run
    assert code == 0, text
    print(f"no CB: {figures(text, FIGURES)}")
    for period, expected, error in lag_errors(folder, NO_CB.read_text()):
        print(f"period {period.number}: vin {period.vin:+.6f} V, transfer {period.transfer:+.6f} V, "
              f"lag formula {expected:+.6f} V, {error:.3f} LSB apart")
        assert error <= LIMIT_LSB


def test_with_cb_the_input_is_copied(design_run):
    folder, (supply, code, text) = design_run
    assert code == 0, text
    found = figures(text, FIGURES)
    print(f"design: supply_ua {supply:.2f}, {found}")
    largest = max(error for _, _, error in lag_errors(folder, read_netlist(HOLD)))
    print(f"design: error_lsb {found['error_lsb']:.4f}, the lag formula misses it by up to {largest:.2f} LSB")
    assert found["error_lsb"] <= LIMIT_LSB
    assert largest > 10 * LIMIT_LSB


# Copies that must read worse
def test_odd_stage_8_fails_coverage(tmp_path):
    deck = BENCH.read_text()
    assert deck.count(EVEN_STAGE) == 1
    supply, code, text = run_bench(tmp_path, read_netlist(HOLD), deck.replace(EVEN_STAGE, ODD_STAGE))
    assert code == 0, text
    found = figures(text, FIGURES)
    misses = [line for line in text.splitlines() if "no sampled V(in)" in line]
    print(f"stage 8 on odd phases: {found}")
    print("\n".join(misses))
    assert found["error_lsb"] == 99
    assert any("+full scale" in line for line in misses) and any("-full scale" in line for line in misses)


def test_late_transfer_switches_read_more_error(design_run, tmp_path):
    _, (_, code, text) = design_run
    assert code == 0, text
    design = figures(text, FIGURES)["error_lsb"]

    # Move the summing-node switches onto the delayed transfer phase
    lines = read_netlist(HOLD).splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0] in TRANSFER_SWITCHES:
            assert fields[3] == "PT", line
            fields[3] = "PTD"
            lines[index] = " ".join(fields)
    late = "\n".join(lines) + "\n"
    assert late.count(" PTD VSS sw_top") == len(TRANSFER_SWITCHES)

    _, code, text = run_bench(tmp_path, late)
    assert code == 0, text
    found = figures(text, FIGURES)
    print(f"error_lsb: design {design:.4f}, transfer switches on PTD {found['error_lsb']:.4f}")
    assert found["error_lsb"] > design
