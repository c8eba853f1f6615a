# Reproducible views and port labels

import klayout.db as db

from akims import build, tech


def test_two_builds_are_identical(tmp_path):
    for folder in ("first", "second"):
        build.main(["--out", str(tmp_path / folder)])
    for name in sorted(build.CELLS):
        for view in (f"spice/{name}.spice", f"gds/{name}.gds"):
            first = (tmp_path / "first" / view).read_bytes()
            second = (tmp_path / "second" / view).read_bytes()
            print(f"{view}: {len(first)} bytes")
            assert first == second


def test_every_port_labelled_on_metal(tmp_path):
    build.main(["--out", str(tmp_path)])
    for name, make in sorted(build.CELLS.items()):
        cell = make()
        layout = db.Layout()
        layout.read(str(tmp_path / "gds" / f"{name}.gds"))
        top = layout.top_cell()
        assert top.name == name
        labelled = {}
        for metal, (text_layer, _) in tech.LABEL_LAYERS.items():
            drawn = db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS[metal])))
            for shape in top.shapes(layout.layer(*text_layer)).each():
                point = shape.text.trans.disp
                if drawn.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))).count():
                    labelled[shape.text.string] = metal
        print(f"{name}: {labelled}")
        assert sorted(labelled) == sorted(cell.ports)
