# Guard rings of the 2-C stage

import ring_cells
from akims import build
from akims.checks import guard_ring
from akims.layout.writer import write_gds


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
