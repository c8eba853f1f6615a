# Guard rings of the 2-C stage

import pytest

import ring_cells
from akims import build
from akims.blocks import stage as stage_cells
from akims.blocks.ota import ota_fc
from akims.checks import guard_ring
from akims.circuit import Cell
from akims.layout.writer import write_gds
from akims.primitives.cap_array import cap_array

GAP = 5000
WIDTH = 1000


def stand_in_stage(name="stage_stand_in"):
    """Return a small stage with the array as CAP, the OTA as OTA, one switch and one gate in one p-tap ring."""
    cell = Cell(name, stage_cells.PORTS, role="stage")
    cell.add_instance("CAP", cap_array(), {"TOPP": "TOPP", "TOPN": "TOPN", "C1P": "B1P", "C2P": "B2P",
                                           "C1N": "B1N", "C2N": "B2N", "VSS": "VSS"})
    nets = {"INP": "TOPN", "INN": "TOPP", "OUTP": "OUTP", "OUTN": "OUTN", "CMC": "CMC", "VCM": "VCM",
            "IBIAS": "IBIAS", "P1": "PSD", "P2": "PRD", "VDD": "VDD", "VSS": "VSS"}
    others = [
        ("OTA", ota_fc(), nets),
        ("SINP", stage_cells.subcell("sw_in"), {"A": "B1P", "B": "INP", "EN": "PSD", "ENB": "PSDB",
                                                "VDD": "VDD", "VSS": "VSS"}),
        ("IUP", stage_cells.subcell("inv_code"), {"A": "UP", "Y": "UPB", "VDD": "VDD", "VSS": "VSS"}),
    ]

    # Place the others in a row right of the array
    x = ring_cells.extent(cell.instances[0].cell)[2] + GAP
    for instance, sub_cell, sub_nets in others:
        box = ring_cells.extent(sub_cell)
        cell.add_instance(instance, sub_cell, sub_nets, origin=(x - box[0], 0))
        x += box[2] - box[0] + GAP

    # Tie the array's and the OTA's rings to VSS and close a p-tap ring around the stage
    for instance in cell.instances[:2]:
        ring_cells.label_ring(cell, *ring_cells.outer_ring(instance.cell), instance.origin)
    ring_cells.enclose(cell, ring_cells.extent(cell), GAP, WIDTH)
    return cell


@pytest.fixture(autouse=True)
def stand_in(monkeypatch):
    """Take dac_stage from the stand-in until the stage has a layout."""
    monkeypatch.setitem(build.CELLS, "dac_stage", stand_in_stage)


def check(stage, tmp_path, bare=None):
    """Write the stage, with one instance's cell stripped of its own p-tap ring, and check its rings."""
    if bare:
        instance = next(item for item in stage.instances if item.name == bare)
        instance.cell = ring_cells.without_ring(instance.cell)
    path = tmp_path / f"{stage.name}.gds"
    write_gds(stage, path)
    findings = guard_ring.check_gds(path, stage)
    for finding in findings:
        print(finding.line())
    return findings


def finding_of(findings, stage, name):
    """Return the one finding of the region placed as instance name."""
    cell = next(item.cell for item in stage.instances if item.name == name)
    found = [finding for finding in findings if finding.place.startswith(f"{stage.name}/{cell.name} at ")]
    assert len(found) == 1, f"{name} ({cell.name}) has {len(found)} findings"
    return found[0]


def test_stage_as_built_passes(tmp_path):
    stage = build.CELLS["dac_stage"]()
    findings = check(stage, tmp_path)
    assert finding_of(findings, stage, "CAP").passed
    assert finding_of(findings, stage, "OTA").passed
    assert all(finding.passed for finding in findings)


def test_stage_without_array_ring_fails(tmp_path):
    stage = build.CELLS["dac_stage"]()
    finding = finding_of(check(stage, tmp_path, bare="CAP"), stage, "CAP")
    assert not finding.passed
    assert finding.text.startswith(guard_ring.OPEN_RING)


def test_stage_without_ota_ring_fails(tmp_path):
    stage = build.CELLS["dac_stage"]()
    finding = finding_of(check(stage, tmp_path, bare="OTA"), stage, "OTA")
    assert not finding.passed
    assert finding.text.startswith(guard_ring.OPEN_RING)
