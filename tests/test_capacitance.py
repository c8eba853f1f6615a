# Capacitor values from ngspice against the kit's area formula

import pytest

from akims import measure
from akims.build import CELLS
from akims.circuit import netlist

# 2 fF/um2 x (7.1 um + 0.15 um)^2, the kit's area formula for one 7.1 um unit
UNIT_FF = 105.125

UNITS = {
    "cap_array": {"C1P": 1, "C2P": 1, "C1N": 1, "C2N": 1, "TOPP": 2, "TOPN": 2},
    "cap_array_hold": {"CSP_BOTTOM": 2, "CSN_BOTTOM": 2, "CAP_BOTTOM": 1, "CAN_BOTTOM": 1,
                       "CBP_BOTTOM": 1, "CBN_BOTTOM": 1, "CSP_TOP": 2, "CSN_TOP": 2, "CAP_TOP": 1,
                       "CAN_TOP": 1, "CBP_TOP": 1, "CBN_TOP": 1},
}


def test_unit_formula_by_arithmetic():
    assert 2.0 * 7.25 * 7.25 == UNIT_FF


@pytest.mark.parametrize("name", sorted(UNITS))
def test_capacitors_match_area_formula(name, tmp_path):
    cell = CELLS[name]()
    path = tmp_path / f"{name}.spice"
    path.write_text(netlist(cell))
    values = measure.capacitances(path, name, cell.ports, list(UNITS[name]), tmp_path / "run")
    for port, units in UNITS[name].items():
        expected = UNIT_FF * units
        print(f"{name} {port}: {values[port]:.3f} fF, expected {expected:.3f} fF")
        assert abs(values[port] - expected) <= 0.01 * expected


def test_figures_garbled_or_missing_fail():
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.read_figures("c_a = 1.0e2\nc_b = nan(x)\n", ["c_a", "c_b"])
    with pytest.raises(measure.MeasureError, match="no figure"):
        measure.read_figures("c_a = 1.0e2\n", ["c_a", "c_b"])
    print("garbled and missing figures are refused")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.capacitances(tmp_path / "none.spice", "cap_array", ["A"], ["A"], tmp_path)


def test_ngspice_error_fails(tmp_path):
    path = tmp_path / "broken.spice"
    path.write_text("* broken\n.subckt broken A B\nX1 A B nokit_cap w=1 l=1\n.ends broken\n")
    with pytest.raises(measure.MeasureError) as caught:
        measure.capacitances(path, "broken", ["A", "B"], ["A"], tmp_path / "run")
    print(f"refused: {caught.value}")
