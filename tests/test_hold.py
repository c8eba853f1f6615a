# The Nicollini hold's schematic

import pathlib

import pytest

from akims.blocks import hold
from akims.circuit import netlist
from akims.sizing import ota as sizing

ROOT = pathlib.Path(__file__).resolve().parent.parent
SUMMING = {"SUMP", "SUMN"}


def test_netlist_matches_golden(cases):
    text = netlist(hold.dac_hold())
    print(f"dac_hold: {len(text.splitlines())} lines against tests/cases/dac_hold.spice")
    assert text == (cases / "dac_hold.spice").read_text(), \
        "after an intended change, write the golden again with: python3 -m tests.test_hold"


def test_summing_node_switches_open_before_the_bottom_plates():
    cell = hold.dac_hold()
    for instance in cell.instances:
        nets = set(instance.nets.values())
        if instance.name.startswith("S") and nets & SUMMING:
            print(f"{instance.name}: joins {sorted(nets & SUMMING)} on {instance.nets['EN']}")
            assert instance.nets["EN"] == "PT"
        if instance.name.startswith("S") and {"OUTP", "OUTN"} & nets:
            print(f"{instance.name}: joins a plate to an output on {instance.nets['EN']}")
            assert instance.nets["EN"] == "PTD"


def test_each_half_feeds_back_through_its_own_and_the_opposite_output():
    array = next(instance for instance in hold.dac_hold().instances if instance.name == "CAP")
    assert (array.nets["CAP_TOP"], array.nets["CAP_BOTTOM"]) == ("SUMP", "OUTP")
    assert (array.nets["CBP_TOP"], array.nets["CBP_BOTTOM"]) == ("CBPT", "OUTN")
    assert (array.nets["CAN_TOP"], array.nets["CAN_BOTTOM"]) == ("SUMN", "OUTN")
    assert (array.nets["CBN_TOP"], array.nets["CBN_BOTTOM"]) == ("CBNT", "OUTP")


def test_every_complement_is_made_inside():
    cell = hold.dac_hold()
    driven = {instance.nets["Y"] for instance in cell.instances if "Y" in instance.nets}
    for instance in cell.instances:
        if "ENB" in instance.nets:
            print(f"{instance.name}: EN {instance.nets['EN']}, ENB {instance.nets['ENB']}")
            assert instance.nets["ENB"] in driven
            assert instance.nets["ENB"] not in hold.PORTS


@pytest.mark.parametrize("beta", [0.0, 1.0, -0.39])
def test_loop_factor_outside_zero_to_one_is_refused(beta):
    with pytest.raises(sizing.SizingError, match="between 0 and 1"):
        sizing.looped("ota_hold", beta)


def test_loop_factor_replaces_only_beta():
    target = sizing.looped("ota_hold", 0.39)
    kept = sizing.TARGETS["ota_hold"]
    print(f"ota_hold loop at beta {target.beta}, feedback {target.feedback_pf} pF, load {target.load_pf} pF")
    assert target.beta == 0.39
    assert (target.feedback_pf, target.load_pf) == (kept.feedback_pf, kept.load_pf)
    assert sizing.looped("ota_hold", None) is kept


if __name__ == "__main__":
    (ROOT / "tests" / "cases" / "dac_hold.spice").write_text(netlist(hold.dac_hold()))
