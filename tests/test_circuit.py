# Cell model and netlister

import pytest

from akims.circuit import Cell, CircuitError, netlist

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"


def small_cell():
    pair = Cell("unit_pair", ["TOP", "A", "B"])
    pair.add_device("CA", MIM, {"c0": "TOP", "c1": "A"}, w=2.0, l=2.0)
    pair.add_device("CB", MIM, {"c0": "TOP", "c1": "B"}, w=2.0, l=2.0)
    cell = Cell("small_cell", ["IN", "OUT", "TOP", "VDD", "VSS"])
    cell.add_device("MN", NFET, {"d": "OUT", "g": "IN", "s": "VSS", "b": "VSS"}, w=0.42, l=0.15)
    cell.add_device("MP", PFET, {"d": "OUT", "g": "IN", "s": "VDD", "b": "VDD"}, w=0.84, l=0.15)
    cell.add_instance("PAIR", pair, {"TOP": "TOP", "A": "OUT", "B": "VSS"})
    return cell


def test_netlist_matches_golden(cases):
    print("writing the netlist of small_cell")
    text = netlist(small_cell())
    golden = (cases / "small_cell.spice").read_text()
    assert text == golden


def refusal(build, words):
    with pytest.raises(CircuitError) as caught:
        build()
    print(f"refused: {caught.value}")
    assert words in str(caught.value)


def test_refuses_another_device():
    cell = Cell("bad", ["A", "B"])
    refusal(lambda: cell.add_device("R1", "sky130_fd_pr__res_generic_m1", {"r0": "A", "r1": "B"}, w=1.0, l=1.0),
            "not one of")


def test_refuses_another_kit():
    cell = Cell("bad", ["A", "B"])
    refusal(lambda: cell.add_device("M1", "nokit_fd_pr__nfet_01v8", {"d": "A", "g": "B", "s": "A", "b": "A"},
                                    w=1.0, l=0.15),
            "from the kit nokit")


def test_refuses_size_off_grid():
    cell = Cell("bad", ["A", "B"])
    refusal(lambda: cell.add_device("M1", NFET, {"d": "A", "g": "B", "s": "A", "b": "A"}, w=0.423, l=0.15),
            "w = 0.423 um, off the 5 nm grid")


def test_refuses_size_under_minimum():
    cell = Cell("bad", ["A", "B"])
    refusal(lambda: cell.add_device("C1", MIM, {"c0": "A", "c1": "B"}, w=0.995, l=2.0),
            "w = 0.995 um, under the kit's least 1.0 um")
    refusal(lambda: cell.add_device("M1", PFET, {"d": "A", "g": "B", "s": "A", "b": "A"}, w=0.42, l=0.145),
            "l = 0.145 um, under the kit's least 0.15 um")


def test_accepts_least_size():
    cell = Cell("least", ["A", "B"])
    cell.add_device("C1", MIM, {"c0": "A", "c1": "B"}, w=1.0, l=1.0)
    cell.add_device("M1", NFET, {"d": "A", "g": "B", "s": "A", "b": "A"}, w=0.42, l=0.15)
    print(netlist(cell))


def test_refuses_duplicate_instance():
    cell = Cell("bad", ["A", "B"])
    cell.add_device("C1", MIM, {"c0": "A", "c1": "B"}, w=2.0, l=2.0)
    refusal(lambda: cell.add_device("C1", MIM, {"c0": "B", "c1": "A"}, w=2.0, l=2.0), "C1 is used twice")
    refusal(lambda: cell.add_instance("C1", small_cell(), {}), "C1 is used twice")


def test_refuses_open_port():
    cell = Cell("bad", ["A", "B", "C"])
    cell.add_device("C1", MIM, {"c0": "A", "c1": "B"}, w=2.0, l=2.0)
    refusal(lambda: netlist(cell), "port C is connected to nothing")


def test_refuses_wrong_terminals():
    cell = Cell("bad", ["A", "B"])
    refusal(lambda: cell.add_device("C1", MIM, {"top": "A", "bottom": "B"}, w=2.0, l=2.0), "a sky130_fd_pr__cap_mim_m3_1 has")


def test_refuses_missing_size():
    cell = Cell("bad", ["A", "B"])
    refusal(lambda: cell.add_device("C1", MIM, {"c0": "A", "c1": "B"}, w=2.0), "has no l")
