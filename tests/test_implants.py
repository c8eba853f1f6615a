# Implant enclosure rule

import klayout.db as db
import pytest

from akims import build
from akims.checks import implants
from akims.layout.writer import write_gds

LAYERS = {"diff": (65, 20), "tap": (65, 44), "nsdm": (93, 44), "psdm": (94, 20), "met1": (68, 20)}
BAR = (0, 0, 2000, 410)


def write(path, shapes, name="block"):
    """Write one cell of boxes in nm, given as (layer, box), to a GDS file."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, box in shapes:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(*box))
    layout.write(str(path))
    return path


def grown(box, left=125, bottom=125, right=125, top=125):
    return (box[0] - left, box[1] - bottom, box[2] + right, box[3] + top)


def run(tmp_path, shapes, name="block"):
    findings = implants.check_gds(write(tmp_path / f"{name}.gds", shapes, name), name)
    for finding in findings:
        print(finding.line())
    return findings


def failed(findings):
    return sorted(finding.place.split("/", 1)[1] for finding in findings if not finding.passed)


RULES = [(rule, active, implant) for rule, active, implant, _ in implants.RULES]


@pytest.mark.parametrize("rule, active, implant", RULES)
def test_enclosure_at_the_rule_passes(tmp_path, rule, active, implant):
    findings = run(tmp_path, [(active, BAR), (implant, grown(BAR))])
    assert [finding.passed for finding in findings] == [True]


@pytest.mark.parametrize("rule, active, implant", RULES)
@pytest.mark.parametrize("side", ["left", "bottom", "right", "top"])
def test_enclosure_just_under_the_rule_fails(tmp_path, rule, active, implant, side):
    findings = run(tmp_path, [(active, BAR), (implant, grown(BAR, **{side: 120}))])
    assert failed(findings) == [rule]
    assert findings[0].text.startswith("1 edge of ")


@pytest.mark.parametrize("rule, active, implant", RULES)
def test_implant_ending_on_the_edge_fails(tmp_path, rule, active, implant):
    findings = run(tmp_path, [(active, BAR), (implant, grown(BAR, left=0))])
    assert failed(findings) == [rule]


def test_place_is_the_middle_of_the_short_edge(tmp_path):
    # A tap bar from 14.265 um with psdm ending on its left edge, 0.125 um over it above and below
    bar = (14265, 52075, 27605, 52485)
    findings = run(tmp_path, [("tap", bar), ("psdm", grown(bar, left=0))])
    assert failed(findings) == ["psd.5b"]
    assert findings[0].text.endswith("at (14.265, 52.28)")


def test_short_edges_are_counted_and_listed_in_order(tmp_path):
    bars = [(x, 0, x + 1000, 410) for x in (12000, 0, 8000, 4000)]
    shapes = [("tap", bar) for bar in bars] + [("psdm", grown(bar, right=0)) for bar in bars]
    findings = run(tmp_path, shapes)
    assert failed(findings) == ["psd.5b"]
    assert findings[0].text.startswith("4 edges of tap")
    assert findings[0].text.endswith("at (1, 0.205), (5, 0.205), (9, 0.205) and 1 more")


def test_butting_edge_needs_no_enclosure(tmp_path):
    # A p-tap butting an n-diffusion, each implant ending on the shared edge
    ptap, ndiff = (0, 0, 1000, 410), (1000, 0, 3000, 410)
    shapes = [("tap", ptap), ("diff", ndiff), ("psdm", grown(ptap, right=0)), ("nsdm", grown(ndiff, left=0))]
    findings = run(tmp_path, shapes)
    assert [finding.passed for finding in findings] == [True]


def test_edge_near_other_implant_that_does_not_butt_fails(tmp_path):
    # The same pair 0.27 um apart, so neither edge butts
    ptap, ndiff = (0, 0, 1000, 410), (1270, 0, 3270, 410)
    shapes = [("tap", ptap), ("diff", ndiff), ("psdm", grown(ptap, right=0)), ("nsdm", grown(ndiff, left=0))]
    findings = run(tmp_path, shapes)
    assert failed(findings) == ["nsd.5a", "psd.5b"]


def test_diffusion_under_neither_implant_fails(tmp_path):
    findings = run(tmp_path, [("tap", BAR), ("psdm", grown(BAR)), ("diff", (0, 2000, 1000, 2420))])
    assert failed(findings) == ["psd.9, nsd.9"]
    assert "1 area of diffusion or tap under neither psdm nor nsdm at (0.5, 2.21)" in findings[0].text


def test_layout_without_diffusion_or_tap_fails(tmp_path):
    findings = run(tmp_path, [("met1", BAR)])
    assert [finding.passed for finding in findings] == [False]
    assert "no diffusion or tap" in findings[0].text


def test_missing_gds_fails(tmp_path):
    findings = implants.check_gds(tmp_path / "absent.gds", "absent")
    assert [finding.passed for finding in findings] == [False]
    assert "is missing" in findings[0].text


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("this is not a GDS stream\n")
    findings = implants.check_gds(path, "garbled")
    assert [finding.passed for finding in findings] == [False]
    assert "unreadable" in findings[0].text


def test_gds_without_the_cell_fails(tmp_path):
    path = write(tmp_path / "other.gds", [("tap", BAR), ("psdm", grown(BAR))], name="other")
    findings = implants.check_gds(path, "block")
    assert [finding.passed for finding in findings] == [False]
    assert "holds no cell block" in findings[0].text


def test_command_exits_nonzero_on_a_failing_cell(tmp_path, capsys):
    (tmp_path / "gds").mkdir()
    write(tmp_path / "gds" / "good.gds", [("tap", BAR), ("psdm", grown(BAR))], name="good")
    write(tmp_path / "gds" / "short.gds", [("tap", BAR), ("psdm", grown(BAR, top=0))], name="short")
    assert implants.main(["--build", str(tmp_path), "good"]) == 0
    assert implants.main(["--build", str(tmp_path), "good", "short", "absent"]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "implants: 3 cells checked, 2 failed"


@pytest.mark.parametrize("name", ["ota_fc", "ota_hold", "dac_stage", "dac_hold"])
def test_banded_cells_enclose_their_split_tap_bars(tmp_path, name):
    path = tmp_path / f"{name}.gds"
    write_gds(build.CELLS[name](), path)
    findings = implants.check_gds(path, name)
    for finding in findings:
        print(finding.line())
    assert [finding.passed for finding in findings] == [True]
