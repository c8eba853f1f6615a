# The 2-C stage's schematic

import importlib.util
import pathlib

import pytest

from akims import measure
from akims.blocks import stage
from akims.blocks.ota import ota_fc
from akims.circuit import netlist
from akims.primitives.cap_array import cap_array

ROOT = pathlib.Path(__file__).resolve().parent.parent

NODES = ["inp", "inn", "outp", "outn", "up", "dn", "p1", "p1d", "p2d", "vrefp", "vrefn", "vcm", "vcmi", "ibias",
         "vdd", "0"]
LEAST_JOIN_UA = 1.0


def test_netlist_matches_golden(cases):
    text = netlist(stage.dac_stage())
    print(f"dac_stage: {len(text.splitlines())} lines against tests/cases/dac_stage.spice")
    assert text == (cases / "dac_stage.spice").read_text(), \
        "after an intended change, write the golden again with: python3 -m tests.test_stage"


def test_every_complement_is_made_inside():
    cell = stage.dac_stage()
    driven = {instance.nets["Y"] for instance in cell.instances if "Y" in instance.nets}
    for instance in cell.instances:
        if "ENB" in instance.nets:
            print(f"{instance.name}: EN {instance.nets['EN']}, ENB {instance.nets['ENB']}")
            assert instance.nets["ENB"] in driven
            assert instance.nets["ENB"] not in stage.PORTS


def reference_currents(cases, folder, up, dn):
    path = folder / "dac_stage.spice"
    path.write_text(netlist(stage.dac_stage()))
    lines = measure.testbench(path, "dac_stage", stage.PORTS, NODES, "reference currents of dac_stage")
    lines += [f".param up={up} dn={dn}", (cases / "stage_codes.sp").read_text()]
    text = measure.run_ngspice("\n".join(lines), folder, f"codes_{up}_{dn}")
    return measure.read_figures(text, ["refp_peak_ua", "refn_peak_ua"])


def test_both_codes_high_join_no_references(cases, tmp_path):
    found = reference_currents(cases, tmp_path, 1.8, 1.8)
    print(f"UP and DN high: VREFP peak {found['refp_peak_ua']:.4f} uA, VREFN peak {found['refn_peak_ua']:.4f} uA")
    assert found["refp_peak_ua"] < LEAST_JOIN_UA
    assert found["refn_peak_ua"] < LEAST_JOIN_UA


@pytest.mark.parametrize("up, dn", [(1.8, 0), (0, 1.8)])
def test_one_code_high_draws_reference_current(cases, tmp_path, up, dn):
    found = reference_currents(cases, tmp_path, up, dn)
    print(f"UP {up} V, DN {dn} V: VREFP peak {found['refp_peak_ua']:.2f} uA, VREFN peak {found['refn_peak_ua']:.2f} uA")
    assert found["refp_peak_ua"] > LEAST_JOIN_UA
    assert found["refn_peak_ua"] > LEAST_JOIN_UA


# Bench runs at tt with the schematic netlists, outside signoff
SUPPLY = 1.8
CLOCK_HZ = 10e6
MIM_F_PER_UM2 = 2e-15
GATE_F_PER_UM2 = 8.4e-15            # thin-oxide gate, 4.1 nm
OVERLAP_F_PER_UM = 0.25e-15         # each side of a gate
FULL_SCALE = 0.8
RANGE_MARGIN = 0.3
SUPPLY_MARGIN = 0.2


def run_bench(deck, folder, name, cells, extra=()):
    """Run a bench deck at tt with the netlists of cells, and with lines added after its first op."""
    folder.mkdir(parents=True, exist_ok=True)
    includes = []
    for cell in cells:
        path = folder / f"{cell.name}.spice"
        path.write_text(netlist(cell))
        includes.append(f'.include "{path}"')
    text = deck.read_text()
    if extra:
        text = text.replace("\nop\n", "\nop\n" + "\n".join(extra) + "\n", 1)
    lines = [f"* {name} at tt", f'.lib "{measure.model_library()}" tt', *includes, f".param vdd={SUPPLY}",
             ".temp 27", text]
    return measure.run_ngspice("\n".join(lines), folder, name)


def load_post(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def settle_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("settle")
    print("running the settle bench at tt on the schematic")
    text = run_bench(ROOT / "benches" / "settle.sp", folder, "settle", [stage.dac_stage()])
    post = load_post("settle_post")
    periods = post.settle_periods(post.Waveforms(folder / "settle.dat", post.COLUMNS), 4)
    return measure.read_figures(text, ["supply_ua"]), periods


@pytest.fixture(scope="module")
def ota_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ota")
    print("running the ota bench at tt on the schematic")
    pair = [f"@m.xdut.x{unit}.msky130_fd_pr__pfet_01v8[cgg]" for unit in ("minn1", "minn2")]
    text = run_bench(ROOT / "benches" / "ota.sp", folder, "ota", [ota_fc()],
                     extra=[f"let input_cap = abs({pair[0]}) + abs({pair[1]})", "print input_cap"])
    return measure.read_figures(text, ["gain_db", "gain_swing_db", "supply_ua", "input_cap"])


def mim_capacitance(cell, label):
    device = next(device for device in cell.devices if device.name == label)
    return MIM_F_PER_UM2 * device.params["w"] * device.params["l"]


def test_gain_error_against_loop_gain(settle_run, ota_run):
    _, periods = settle_run
    positive = [period.vout for period in periods if period.ideal == pytest.approx(FULL_SCALE)]
    negative = [period.vout for period in periods if period.ideal == pytest.approx(-FULL_SCALE)]
    assert positive and negative, "the settle pattern has no full-scale output of one sign"
    measured = -((sum(positive) / len(positive) - sum(negative) / len(negative)) / (2 * FULL_SCALE) - 1)

    array = cap_array()
    feedback = sum(mim_capacitance(array, label) for label in ("C1P", "C2P"))
    beta = feedback / (feedback + ota_run["input_cap"])
    bounds = sorted(1 / (1 + 10 ** (ota_run[figure] / 20) * beta) for figure in ("gain_db", "gain_swing_db"))
    print(f"C1 + C2 {feedback * 1e15:.1f} fF, input pair {ota_run['input_cap'] * 1e15:.1f} fF, beta {beta:.4f}")
    print(f"A from {ota_run['gain_swing_db']:.2f} dB to {ota_run['gain_db']:.2f} dB: 1/(1 + A beta) from "
          f"{bounds[0]:.3e} to {bounds[1]:.3e}; measured gain error -{measured:.3e}")
    assert (1 - RANGE_MARGIN) * bounds[0] <= measured <= (1 + RANGE_MARGIN) * bounds[1]


def switched_capacitance(cell):
    """Return the gate capacitance that the stage's own gates charge and discharge once a period.

    PSDB and PRDB toggle every period, and of the three code selects only the one that the code
    picks, so the selects count by their mean.
    """
    gates = {}
    for instance in cell.instances:
        for device in instance.cell.devices:
            if "g" not in device.nets:
                continue
            gate = instance.nets.get(device.nets["g"], "")
            width, length = device.params["w"], device.params["l"]
            gates[gate] = gates.get(gate, 0.0) + GATE_F_PER_UM2 * width * length + 2 * OVERLAP_F_PER_UM * width
    selects = [gates.get(net, 0.0) + gates.get(f"{net}B", 0.0) for net in ("SPOS", "SNEG", "SZERO")]
    return gates["PSDB"] + gates["PRDB"] + sum(selects) / len(selects)


def test_supply_against_static_current(settle_run, ota_run):
    figures, _ = settle_run
    capacitance = switched_capacitance(stage.dac_stage())
    dynamic = capacitance * SUPPLY * CLOCK_HZ * 1e6
    expected = ota_run["supply_ua"] + dynamic
    print(f"OTA with its bias {ota_run['supply_ua']:.2f} uA, {capacitance * 1e15:.1f} fF switched at 10 MHz "
          f"{dynamic:.2f} uA, expected {expected:.2f} uA, settle bench {figures['supply_ua']:.2f} uA")
    assert abs(figures["supply_ua"] - expected) <= SUPPLY_MARGIN * expected


if __name__ == "__main__":
    (ROOT / "tests" / "cases" / "dac_stage.spice").write_text(netlist(stage.dac_stage()))
