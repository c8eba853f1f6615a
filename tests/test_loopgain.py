# Loop gain bench of the 2-C stage

import concurrent.futures
import importlib.util
import math
import os
import pathlib
import subprocess
import sys

import pytest

from akims import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "loopgain.py"
SMALL = CASES / "loop_stage.spice"
FLAT = CASES / "loop_stage_flat.spice"
STAGE = ROOT / "build" / "spice" / "dac_stage.spice"
# The output, the bottom plates that the feedback switches join to it, and the refresh capacitor's bottom
# plate that the CMFB's output switch joins to it
OUTPUT_NETS = ("OUTP", "B1P", "B2P", "XOTA_CSPB")
SUPPLY = 1.8

# Ideal elements of the small stage in tests/cases
SMALL_DRAIN_OHM = 20e3
SMALL_GM = 20e-6
SMALL_OUTPUT_OHM = 50e6

# The kit's MIM density and edge growth at tt
MIM_F_PER_UM2 = 2e-15
MIM_GROWTH_UM = 0.15

spec = importlib.util.spec_from_file_location("loopgain", SCRIPT)
loopgain = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loopgain)


@pytest.fixture(scope="module")
def header(tmp_path_factory):
    path = tmp_path_factory.mktemp("loopgain_header") / "tt.spice"
    path.write_text(f'* tt\n.lib "{measure.model_library()}" tt\n.temp 27\n.param vdd={SUPPLY}\n')
    return path


def run_command(netlist, header, folder):
    """Run the bench as signoff does, and return the finished process."""
    environment = {**os.environ, "SIGNOFF_VDD": str(SUPPLY), "SIGNOFF_CORNER": "tt"}
    result = subprocess.run([sys.executable, str(SCRIPT), "--netlist", str(netlist), "--header", str(header),
                             "--dir", str(folder)], cwd=ROOT, capture_output=True, text=True, env=environment)
    print(result.stdout + result.stderr, end="", flush=True)
    return result


def capacitance(element):
    width, length = (float(value) for value in loopgain.mim_size(element))
    return MIM_F_PER_UM2 * (width + MIM_GROWTH_UM) * (length + MIM_GROWTH_UM)


def operating_point(netlist, header, folder, output_nets=()):
    """Return the summed gm, gds and cgg of the gates moved off TOPP, and the MOS capacitance on output_nets."""
    lines, moved = loopgain.bench_lines(netlist, header, folder / "dac_stage_loop.spice", SUPPLY, "tt")
    _, elements = loopgain.flatten(loopgain.read_netlist(netlist), netlist)
    models = {element.name: element.model for element in elements}
    control, names = [".control", "set num_threads=1", "op"], []

    def read(device, parameter):
        kind = "pfet" if models[device] == loopgain.PFET else "nfet"
        name = f"{device.lower()}_{parameter}"
        names.append(name)
        control.extend([f"let {name} = @m.{device.lower()}.msky130_fd_pr__{kind}_01v8[{parameter}]", f"print {name}"])
        return name

    for device in moved["TOPP"]:
        for parameter in ("gm", "gds", "cgg"):
            read(device, parameter)

    # Junction and gate overlap capacitance of every MOS terminal on the output nets
    output_terms = []
    for element in elements:
        if element.model not in (loopgain.NFET, loopgain.PFET):
            continue
        drain, _, source, _ = (node.upper() for node in element.nodes)
        if drain in output_nets:
            output_terms += [read(element.name, "capbd"), read(element.name, "cgd")]
        if source in output_nets:
            output_terms += [read(element.name, "capbs"), read(element.name, "cgs")]
    control += [".endc", ".end", ""]
    figures = measure.read_figures(measure.run_ngspice("\n".join(lines + control), folder, "operating_point"), names)
    point = {parameter: sum(figures[f"{device.lower()}_{parameter}"] for device in moved["TOPP"])
             for parameter in ("gm", "gds", "cgg")}
    point["output_cap"] = sum(abs(figures[name]) for name in output_terms)
    return point, elements


def measure_both(netlist, header, folder, output_nets=()):
    """Run the command and the operating point side by side, one ngspice thread each."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        command = pool.submit(run_command, netlist, header, folder / "command")
        point = pool.submit(operating_point, netlist, header, folder / "op", output_nets)
        result = command.result()
        assert result.returncode == 0, f"the bench failed on {netlist}"
        figures = measure.read_figures(result.stdout, loopgain.FIGURES)
        return figures, *point.result()


def feedback(elements, cgg):
    """Return C1 + C2 on TOPP and the feedback factor with the pair's gate capacitance."""
    array = sum(capacitance(element) for element in elements
                if element.model == loopgain.MIM and element.nodes[0].upper() == "TOPP")
    beta = array / (array + cgg)
    print(f"C1 + C2 {array * 1e15:.1f} fF, C_in (cgg) {cgg * 1e15:.2f} fF, beta {beta:.3f}")
    return array, beta


# Netlist edit

def moved_gates(netlist):
    """Return the devices whose gates the edit moved, failing on any other change."""
    original = loopgain.flattened_lines(netlist)
    edited = loopgain.edited_lines(netlist)
    print(f"{len(original)} flat lines from {netlist.name}")
    assert len(edited) == len(original)
    moved = []
    for before, after in zip(original, edited):
        if before == after:
            continue
        old, new = before.split(), after.split()
        changed = [index for index, (a, b) in enumerate(zip(old, new)) if a != b]
        print(f"  {before}\n  -> {after}")
        assert len(old) == len(new) and changed == [2], "only the gate terminal may change"
        assert old[5] in (loopgain.NFET, loopgain.PFET)
        assert (old[2].upper(), new[2]) in (("TOPP", "TOPP_G"), ("TOPN", "TOPN_G"))
        moved.append(old[0])

    # Check that no gate stays on a summing net
    assert not [line for line in edited if line.split()[2].upper() in ("TOPP", "TOPN") and
                line.split()[5] in (loopgain.NFET, loopgain.PFET)]
    return edited, sorted(moved)


def test_edit_of_hierarchical_netlist():
    edited, moved = moved_gates(SMALL)
    assert moved == ["XOTA_XPAIR_XMP1", "XOTA_XPAIR_XMP2"]
    assert "XOTA_XPAIR_XMP2 XOTA_DP TOPP_G XOTA_TAIL VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2" in edited
    assert "RXOTA_RVB1 VDD XOTA_VBP 100k" in edited
    assert "XSTOPP TOPP PS VCMI VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15" in edited


def test_edit_of_extracted_netlist():
    edited, moved = moved_gates(FLAT)
    assert moved == ["X5", "X6"]
    assert "X7 topp PS VCMI VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15" in edited
    assert "Cw0 topp OUTN 0.4f" in edited


@pytest.mark.parametrize("netlist, says", [
    ("loop_no_gate.spice", "no transistor gate is on TOPP"),
    ("loop_absent.spice", "is missing"),
    ("loop_garbled.spice", "has no .ends"),
    ("loop_no_stage.spice", "has no subcircuit dac_stage"),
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


def test_figures_read():
    good = "outp_v = 0.9\noutn_v = 0.9\nloop_db = 70.1\nunity_mhz = 90.5\nphase_margin_deg = 87.2\n"
    print(loopgain.read_loop_figures(good))
    with pytest.raises(measure.MeasureError, match="unity_mhz"):
        loopgain.read_loop_figures(good.replace("unity_mhz = 90.5\n", ""))
    with pytest.raises(loopgain.LoopGainError, match="not a number"):
        loopgain.read_loop_figures(good.replace("87.2", "nan"))
    with pytest.raises(loopgain.LoopGainError, match="aborted"):
        loopgain.read_loop_figures("op simulation(s) aborted\n" + good)


@pytest.mark.parametrize("name", ["outp_v", "outn_v"])
@pytest.mark.parametrize("offset", [0.051, -0.051])
def test_output_level_limit(name, offset):
    figures = "loop_db = 70.1\nunity_mhz = 90.5\nphase_margin_deg = 87.2\n"
    inside = {"outp_v": 0.9, "outn_v": 0.9, name: 0.9 + offset * 0.96}
    outside = {**inside, name: 0.9 + offset}
    text = "".join(f"{key} = {value}\n" for key, value in inside.items()) + figures
    loopgain.read_loop_figures(text)
    text = "".join(f"{key} = {value}\n" for key, value in outside.items()) + figures
    with pytest.raises(loopgain.LoopGainError, match="working point"):
        loopgain.read_loop_figures(text)
    print(f"{name} at {inside[name]:.4f} V read, at {outside[name]:.4f} V refused")


@pytest.mark.parametrize("sizes", [("7.1", "6.5"), ("6.5", "7.1")])
def test_load_unit_of_unequal_sizes(sizes):
    elements = [loopgain.Element(f"XC{index}", ["TOPP", f"B{index}"], [loopgain.MIM, f"w={size}", f"l={size}"])
                for index, size in enumerate(sizes)]
    with pytest.raises(loopgain.LoopGainError, match="ambiguous"):
        loopgain.load_unit(elements, "sizes")
    print(f"refused units of {sizes[0]} um and {sizes[1]} um on TOPP")
    assert loopgain.load_unit(elements[:1], "sizes") == (sizes[0], sizes[0])


# Figures against hand calculations

def test_small_stage_against_hand_calculation(header, tmp_path):
    figures, point, elements = measure_both(SMALL, header, tmp_path)
    array, beta = feedback(elements, point["cgg"])

    # The ideal second stage takes the difference of both drains, so each side sees twice the pair's gain
    first = point["gm"] / (1 / SMALL_DRAIN_OHM + point["gds"])
    transconductance = 2 * first * SMALL_GM
    loop_db = 20 * math.log10(beta * transconductance * SMALL_OUTPUT_OHM)
    unit = capacitance(next(element for element in elements if element.model == loopgain.MIM))
    load = unit + (1 - beta) * array
    unity_mhz = beta * transconductance / (2 * math.pi * load) / 1e6
    print(f"gm {point['gm'] * 1e6:.1f} uS, gds {point['gds'] * 1e6:.3f} uS, first stage {first:.3f}, "
          f"load {unit * 1e15:.1f} fF + {(1 - beta) * array * 1e15:.1f} fF")
    print(f"loop_db {figures['loop_db']:.2f} against {loop_db:.2f}, "
          f"unity_mhz {figures['unity_mhz']:.1f} against {unity_mhz:.1f}")
    assert abs(figures["loop_db"] - loop_db) < 1.0
    assert abs(figures["unity_mhz"] / unity_mhz - 1) < 0.3


def test_stage_against_hand_calculation(header, tmp_path):
    assert STAGE.is_file(), f"{STAGE} is missing, so run make before the tests"
    figures, point, elements = measure_both(STAGE, header, tmp_path, OUTPUT_NETS)
    array, beta = feedback(elements, point["cgg"])

    # Load each output with the next stage's unit, the CMFB capacitors, the loop's own network and the
    # MOS capacitance on the output and on the bottom plates that the feedback switches join to it
    # The refresh capacitor is counted with the averaging one, because the CMFB shares it on PRD.
    def mim(top, bottom):
        found = [element for element in elements if element.model == loopgain.MIM and
                 [node.upper() for node in element.nodes] == [top, bottom]]
        assert len(found) == 1, f"expected one MIM capacitor from {top} to {bottom}"
        return capacitance(found[0])

    unit = capacitance(next(element for element in elements if element.model == loopgain.MIM and
                            element.nodes[0].upper() == "TOPP"))
    averaging, refresh = mim("CMC", "OUTP"), mim("XOTA_CSPT", "XOTA_CSPB")
    network = (1 - beta) * array
    load = unit + averaging + refresh + network + point["output_cap"]
    unity_mhz = beta * point["gm"] / (2 * math.pi * load) / 1e6
    print(f"gm {point['gm'] * 1e6:.1f} uS; load {unit * 1e15:.1f} fF next stage + {averaging * 1e15:.1f} fF "
          f"averaging + {refresh * 1e15:.1f} fF refresh + {network * 1e15:.1f} fF network + "
          f"{point['output_cap'] * 1e15:.1f} fF of MOS terminals = {load * 1e15:.1f} fF")
    print(f"unity_mhz {figures['unity_mhz']:.1f} against {unity_mhz:.1f}; loop_db {figures['loop_db']:.2f}, "
          f"phase_margin_deg {figures['phase_margin_deg']:.1f}")
    assert abs(figures["unity_mhz"] / unity_mhz - 1) < 0.3


def test_extracted_form_gives_the_same_figures(header, tmp_path):
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs = {netlist: pool.submit(run_command, netlist, header, tmp_path / netlist.stem)
                for netlist in (SMALL, FLAT)}
        figures = {}
        for netlist, run in runs.items():
            result = run.result()
            assert result.returncode == 0, f"the bench failed on {netlist}"
            figures[netlist] = measure.read_figures(result.stdout, loopgain.FIGURES)
    for name in loopgain.FIGURES:
        print(f"{name}: {figures[SMALL][name]:.3f} hierarchical, {figures[FLAT][name]:.3f} extracted form")
    assert abs(figures[SMALL]["loop_db"] - figures[FLAT]["loop_db"]) < 0.5
    assert abs(figures[FLAT]["unity_mhz"] / figures[SMALL]["unity_mhz"] - 1) < 0.1
    assert abs(figures[SMALL]["phase_margin_deg"] - figures[FLAT]["phase_margin_deg"]) < 5
