# Implant enclosure rule

import argparse
import pathlib
import sys

import klayout.db as db

from akims.checks.guard_ring import Finding

# Layer numbers and the enclosure are kept here rather than taken from akims.tech, because a rule that shares the writer's table would share its mistakes
LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}
ENCLOSURE_UM = 0.125
OPPOSITE = {"psdm": "nsdm", "nsdm": "psdm"}

# Rule, active layer, implant and what the active layer is called
RULES = [
    ("psd.5a", "diff", "psdm", "diffusion"),
    ("psd.5b", "tap", "psdm", "tap"),
    ("nsd.5a", "diff", "nsdm", "diffusion"),
    ("nsd.5b", "tap", "nsdm", "tap"),
]
SHOWN = 3


def read_layers(layout, top):
    layers = {}
    for name, pair in LAYERS.items():
        index = layout.find_layer(*pair)
        layers[name] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()
    return layers


def places(boxes, dbu):
    """Return the centres of boxes in um, sorted, the first few written out."""
    centres = sorted((round(box.center().x * dbu, 3), round(box.center().y * dbu, 3)) for box in boxes)
    text = ", ".join(f"({x:g}, {y:g})" for x, y in centres[:SHOWN])
    if len(centres) > SHOWN:
        text += f" and {len(centres) - SHOWN} more"
    return text


def short_edges(layers, active_layer, implant, dbu):
    """Return the boxes of the edge pairs where the implant encloses its active area by less than the rule.

    An edge of the active area that butts active area of the other implant needs no enclosure.
    """
    active = layers[active_layer] & layers[implant]
    opposite = (layers["diff"] + layers["tap"]) & layers[OPPOSITE[implant]]
    butting = active.edges() & opposite.edges()
    pairs = layers[implant].enclosing_check(active, round(ENCLOSURE_UM / dbu), db.Metrics.Euclidian)
    short = []
    for pair in pairs.each():
        if (db.Edges([pair.second]) - butting).is_empty():
            continue
        short.append(pair.bbox())
    return short


def judge(layout, top, name):
    layers = read_layers(layout, top)
    dbu = layout.dbu
    active = layers["diff"] + layers["tap"]
    if active.is_empty():
        return [Finding(name, False, "holds no diffusion or tap, so the rule has nothing to judge")]
    findings = []

    # Require an implant over every diffusion and tap
    bare = (active - layers["psdm"] - layers["nsdm"]).merged()
    if not bare.is_empty():
        boxes = [polygon.bbox() for polygon in bare.each()]
        findings.append(Finding(f"{name}/psd.9, nsd.9", False,
                                f"{len(boxes)} area{'s' if len(boxes) > 1 else ''} of diffusion or tap under "
                                f"neither psdm nor nsdm at {places(boxes, dbu)}"))

    # Check the enclosure of each active layer by each implant
    for rule, active_layer, implant, what in RULES:
        short = short_edges(layers, active_layer, implant, dbu)
        if short:
            findings.append(Finding(f"{name}/{rule}", False,
                                    f"{len(short)} edge{'s' if len(short) > 1 else ''} of {what} enclosed by "
                                    f"{implant} by less than {ENCLOSURE_UM} um at {places(short, dbu)}"))
    if not findings:
        counts = {what: ((layers[layer] & layers["psdm"]) + (layers[layer] & layers["nsdm"])).count()
                  for layer, what in (("diff", "diffusion"), ("tap", "tap"))}
        findings.append(Finding(name, True, f"{counts['diffusion']} diffusion and {counts['tap']} tap areas, "
                                            f"each enclosed by its implant by {ENCLOSURE_UM} um or more"))
    return findings


def check_gds(path, name):
    """Check the implant enclosure of every diffusion and tap below cell name of a GDS file."""
    path = pathlib.Path(path)
    if not path.is_file():
        return [Finding(name, False, f"{path} is missing")]
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        return [Finding(name, False, f"{path} is unreadable ({error})")]
    top = layout.cell(name)
    if top is None:
        return [Finding(name, False, f"{path} holds no cell {name}")]
    return judge(layout, top, name)


def check_cell(name, build="build"):
    return check_gds(pathlib.Path(build) / "gds" / f"{name}.gds", name)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check that psdm and nsdm enclose every diffusion and tap "
                                                 "by 0.125 um (psd.5a, psd.5b, nsd.5a, nsd.5b).")
    parser.add_argument("--build", default="build", help="build folder holding gds/CELL.gds")
    parser.add_argument("cells", nargs="+", help="cells to check")
    args = parser.parse_args(argv)
    failed = 0
    for name in args.cells:
        findings = check_cell(name, args.build)
        for finding in findings:
            print(finding.line(), flush=True)
        failed += not all(finding.passed for finding in findings)
    print(f"implants: {len(args.cells)} cells checked, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
