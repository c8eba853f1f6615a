# Logic gates and the switch

import itertools
import pathlib

import pytest

from akims import measure
from akims.circuit import CircuitError, netlist
from akims.layout.mos import PFET
from akims.layout.writer import write_gds
from akims.primitives import gates, mos_cells

# Regenerate the goldens after an intended change with: python3 -m tests.test_gates
GOLDENS = {
    "inv": gates.inv,
    "nand2": gates.nand2,
    "nor2": gates.nor2,
    "switch": mos_cells.switch,
}

TRUTH = {
    "inv": lambda a: not a,
    "nand2": lambda a, b: not (a and b),
    "nor2": lambda a, b: not (a or b),
}
MAKERS = {"inv": gates.inv, "nand2": gates.nand2, "nor2": gates.nor2, "switch": mos_cells.switch}
MARGIN = 0.10


def write(cell, folder):
    path = folder / f"{cell.name}.spice"
    path.write_text(netlist(cell))
    return path


@pytest.mark.parametrize("name", sorted(GOLDENS))
def test_netlist_matches_golden(name, cases):
    text = netlist(GOLDENS[name]())
    print(f"{name}: {len(text.splitlines())} lines against tests/cases/{name}.spice")
    assert text == (cases / f"{name}.spice").read_text()


@pytest.mark.parametrize("name", sorted(GOLDENS))
def test_two_layouts_are_identical(name, tmp_path):
    for folder in ("first", "second"):
        (tmp_path / folder).mkdir()
        write_gds(GOLDENS[name](), tmp_path / folder / f"{name}.gds")
    first = (tmp_path / "first" / f"{name}.gds").read_bytes()
    second = (tmp_path / "second" / f"{name}.gds").read_bytes()
    print(f"{name}.gds: {len(first)} bytes, twice")
    assert first == second


def truth_table(cell, folder):
    """Return the output voltage at each input combination, from one DC operating point each."""
    inputs = [port for port in cell.ports if port not in ("Y", "VDD", "VSS")]
    nodes = {"Y": "y", "VDD": "vdd", "VSS": "0", **{port: port.lower() for port in inputs}}
    lines = measure.testbench(write(cell, folder), cell.name, cell.ports, [nodes[port] for port in cell.ports],
                              f"truth table of {cell.name}")
    lines += [f"V{port} {port.lower()} 0 0" for port in inputs]
    lines += [".control", "set num_threads=1"]

    # Set each combination and print the output
    combinations = list(itertools.product((0, 1), repeat=len(inputs)))
    for levels in combinations:
        for port, level in zip(inputs, levels):
            lines.append(f"alter v{port.lower()} dc = {level * measure.SUPPLY:g}")
        tag = "".join(str(level) for level in levels)
        lines += ["op", f"let y_{tag} = v(y)", f"print y_{tag}"]
    lines += [".endc", ".end", ""]
    names = ["y_" + "".join(str(level) for level in levels) for levels in combinations]
    figures = measure.read_figures(measure.run_ngspice("\n".join(lines), folder, f"{cell.name}_truth"), names)
    return {levels: figures[name] for levels, name in zip(combinations, names)}


@pytest.mark.parametrize("name", sorted(TRUTH))
def test_truth_table(name, tmp_path):
    table = truth_table(MAKERS[name](), tmp_path)
    wrong = []
    for levels, voltage in table.items():
        high = TRUTH[name](*levels)
        target = measure.SUPPLY if high else 0.0
        print(f"{name} inputs {levels}: Y = {voltage:.4f} V, expected {'high' if high else 'low'}")
        if abs(voltage - target) > MARGIN * measure.SUPPLY:
            wrong.append(levels)
    assert not wrong, f"{name} misses the rail by over {MARGIN:.0%} at {wrong}"


def rings(cell):
    return {shape.net for shape in cell.shapes if shape.layer == "tap"}


def test_nfet_switch_has_no_pfet():
    cell = mos_cells.switch(p_width=0)
    kinds = {device.kind for device in cell.devices}
    layers = {shape.layer for shape in cell.shapes}
    print(f"nfet-only switch: ports {cell.ports}, devices {sorted(kinds)}")
    assert cell.ports == ["A", "B", "EN", "VSS"]
    assert PFET not in kinds
    assert "nwell" not in layers
    assert "pfet" not in netlist(cell)
    assert rings(cell) == {"VSS"}


def test_switch_with_pfet_keeps_both_rings():
    cell = mos_cells.switch()
    layers = {shape.layer for shape in cell.shapes}
    print(f"switch: ports {cell.ports}, devices {[device.name for device in cell.devices]}, rings on {rings(cell)}")
    assert cell.ports == ["A", "B", "EN", "ENB", "VDD", "VSS"]
    assert "nwell" in layers
    assert rings(cell) == {"VDD", "VSS"}


def refused(make, words):
    with pytest.raises(CircuitError) as caught:
        make()
    print(f"refused: {caught.value}")
    assert words in str(caught.value)


@pytest.mark.parametrize("name", sorted(MAKERS))
def test_refuses_bad_sizes(name):
    make = MAKERS[name]
    refused(lambda: make(n_width=1.003), "n_width = 1.003 um is off the 5 nm grid")
    refused(lambda: make(n_width=0.415), "n_width = 0.415 um is under the kit's least 0.42 um")
    refused(lambda: make(p_width=0.415), "p_width = 0.415 um is under the kit's least 0.42 um")
    refused(lambda: make(length=0.145), "length = 0.145 um is under the kit's least 0.15 um")
    refused(lambda: make(n_width="wide"), "n_width = 'wide' is not a length in um")
    cell = make(n_width=0.42, p_width=0.84 if name == "switch" else 0.42)
    print(f"{name}: least widths accepted, {[device.params['w'] for device in cell.devices]}")


@pytest.mark.parametrize("width, fingers, finger", [
    (4.0, 1, 4.0),
    (4.005, 3, 1.335),
    (8.0, 2, 4.0),
    (10.0, 4, 2.5),
])
def test_gate_splits_wide_devices(width, fingers, finger):
    cell = gates.inv(n_width=width, p_width=2 * width)
    nfet = next(device for device in cell.devices if device.kind != PFET)
    print(f"inverter nfet of {width} um: {nfet.params['nf']} fingers")
    assert nfet.params["nf"] == fingers
    assert nfet.params["w"] == pytest.approx(width)
    assert mos_cells.split("inv", "n_width", width) == (finger, fingers)


def test_refuses_width_with_no_split():
    refused(lambda: mos_cells.split("inv", "n_width", 4.015), "no split into fingers of at most 4 um")


def test_switch_refuses_wide_or_bad_fingers():
    refused(lambda: mos_cells.switch(n_width=4.005), "fingers of 4.005 um, over 4 um")
    refused(lambda: mos_cells.switch(p_width=8.01), "fingers of 4.005 um, over 4 um")
    refused(lambda: mos_cells.switch(n_width=1.0, n_fingers=3), "off the 5 nm grid")
    refused(lambda: mos_cells.switch(p_fingers=0), "p_width needs a whole number of fingers, not 0")
    refused(lambda: mos_cells.switch(p_width=0.8, p_fingers=2), "under the kit's least 0.42 um")
    cell = mos_cells.switch(n_width=4.0, p_width=8.0)
    print(f"switch of 4 um and 8 um: {[(device.name, device.params['nf']) for device in cell.devices]}")


def write_goldens():
    cases = pathlib.Path(__file__).resolve().parent / "cases"
    for name, make in sorted(GOLDENS.items()):
        (cases / f"{name}.spice").write_text(netlist(make()))
        print(f"wrote tests/cases/{name}.spice")


if __name__ == "__main__":
    write_goldens()
