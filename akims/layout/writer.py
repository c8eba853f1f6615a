# GDS writer

import klayout.db as db

from akims import tech
from akims.layout import mim, mos


def draw_mim(params):
    return mim.unit_name(params["w"], params["l"]), mim.unit_shapes(params["w"], params["l"])


def draw_mos(kind):
    def drawer(params):
        fingers = params.get("nf", 1)
        size = (kind, params["w"] / fingers, params["l"], fingers)
        return mos.cell_name(*size), mos.device_shapes(*size)
    return drawer


DRAWERS = {
    "sky130_fd_pr__cap_mim_m3_1": draw_mim,
    mos.NFET: draw_mos(mos.NFET),
    mos.PFET: draw_mos(mos.PFET),
}


def device_cell(layout, device, cache):
    if device.kind not in DRAWERS:
        raise NotImplementedError(f"no layout generator for {device.kind} (device {device.name})")
    key = (device.kind, tuple(sorted(device.params.items())))
    if key not in cache:
        name, shapes = DRAWERS[device.kind](device.params)
        cell = layout.create_cell(name)
        for layer, box in shapes:
            cell.shapes(layer_index(layout, tech.LAYERS[layer])).insert(db.Box(*box))
        cache[key] = cell
    return cache[key]


def layer_index(layout, pair):
    return layout.layer(db.LayerInfo(*pair))


def draw(layout, cell, cache):
    if cell.name in cache:
        return cache[cell.name]
    target = layout.create_cell(cell.name)
    cache[cell.name] = target
    for device in cell.devices:
        unit = device_cell(layout, device, cache)
        target.insert(db.CellInstArray(unit.cell_index(), db.Trans(*device.origin)))
    for instance in cell.instances:
        child = draw(layout, instance.cell, cache)
        rotation = db.Trans.M90 if instance.mirror else db.Trans.R0
        target.insert(db.CellInstArray(child.cell_index(), db.Trans(rotation, *instance.origin)))
    for shape in cell.shapes:
        target.shapes(layer_index(layout, tech.LAYERS[shape.layer])).insert(db.Box(*shape.box))

    # Label every port on its metal with a pin box and a text
    for label in cell.labels:
        text_layer, pin_layer = tech.LABEL_LAYERS[label.layer]
        box = db.Box(*label.box)
        target.shapes(layer_index(layout, pin_layer)).insert(box)
        target.shapes(layer_index(layout, text_layer)).insert(db.Text(label.net, db.Trans(box.center().x, box.center().y)))
    return target


def write_gds(cell, path):
    layout = db.Layout()
    layout.dbu = tech.DBU_UM
    draw(layout, cell, {})
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
