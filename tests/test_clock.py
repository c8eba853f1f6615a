# The clock generator's schematic and its supply current

import pathlib
import re

import pytest

from akims import measure
from akims.blocks import clock
from akims.circuit import netlist

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "clock.sp"
OXIDE_FF_PER_UM2 = 8.4
TOLERANCE = 0.3


def test_netlist_matches_golden(cases):
    text = netlist(clock.dac_clock())
    print(f"dac_clock: {len(text.splitlines())} lines against tests/cases/dac_clock.spice")
    assert text == (cases / "dac_clock.spice").read_text(), \
        "after an intended change, write the golden again with: python3 -m tests.test_clock"


def test_delay_tap_and_line_are_even():
    print(f"{clock.DELAY_STAGES} inverters in each delay line, the delayed phase tapped after {clock.DELAY_TAP}")
    assert clock.DELAY_STAGES % 2 == 0 and clock.DELAY_TAP % 2 == 0
    assert 0 < clock.DELAY_TAP < clock.DELAY_STAGES


def gate_capacitance_ff():
    """Return the gate capacitance of every transistor in the generator, from W L and the oxide."""
    total = 0.0
    for line in netlist(clock.dac_clock()).splitlines():
        match = re.search(r"sky130_fd_pr__[np]fet_01v8 w=([\d.]+) l=([\d.]+)", line)
        if match:
            total += float(match.group(1)) * float(match.group(2)) * OXIDE_FF_PER_UM2
    return total


def bench_loads_pf():
    params = re.search(r"\.param (.*)", BENCH.read_text()).group(1)
    return {name: float(value.rstrip("p")) for name, value in (item.split("=") for item in params.split())}


def test_supply_against_c_v_f(tmp_path):
    spice = tmp_path / "dac_clock.spice"
    spice.write_text(netlist(clock.dac_clock()))
    body = BENCH.read_text().split("\n", 1)[1].replace("wrdata clock.dat", "* wrdata clock.dat")
    deck = "\n".join([f"* clock bench at tt against C V f",
                      f'.lib "{measure.model_library()}" tt',
                      ".temp 27",
                      f".param vdd={measure.SUPPLY}",
                      f'.include "{spice}"']) + "\n" + body
    figures = measure.read_figures(measure.run_ngspice(deck, tmp_path, "clock"), ["supply_ua"])
    loads = sum(bench_loads_pf().values())
    own = gate_capacitance_ff() / 1000
    expected = (loads + own) * 1e-12 * measure.SUPPLY * 10e6 * 1e6
    print(f"supply {figures['supply_ua']:.1f} uA against C V f of {loads:.2f} pF of loads and {own:.3f} pF of "
          f"the generator's gates: {expected:.1f} uA")
    assert figures["supply_ua"] == pytest.approx(expected, rel=TOLERANCE)


if __name__ == "__main__":
    (ROOT / "tests" / "cases" / "dac_clock.spice").write_text(netlist(clock.dac_clock()))
