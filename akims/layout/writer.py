# GDS writer

import klayout.db as db

from akims import tech
from akims.layout import mim


def device_cell(layout, device, cache):
    if device.kind != "sky130_fd_pr__cap_mim_m3_1":
        raise NotImplementedError(f"no layout generator for {device.kind} (device {device.name})")
    key = (device.kind, device.params["w"], device.params["l"])
    if key not in cache:
        cell = layout.create_cell(mim.unit_name(device.params["w"], device.params["l"]))
        for layer, box in mim.unit_shapes(device.params["w"], device.params["l"]):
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
        target.insert(db.CellInstArray(child.cell_index(), db.Trans(*instance.origin)))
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
