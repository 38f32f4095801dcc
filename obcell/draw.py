from pathlib import Path

import klayout.db as db

from .netlist import SUPPLIES
from .template import region


def to_layout(cell, rules):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell.name)

    def layer(name):
        return layout.layer(*rules.layer(name))

    # DRAWN LAYERS
    names = sorted({shape.layer for shape in cell.shapes})
    for name in names:
        if name == "Metal1":
            nets = sorted({shape.net for shape in cell.shapes if shape.layer == name})
            for net in nets:
                top.shapes(layer(name)).insert(region(cell.boxes(name, net)))
        else:
            top.shapes(layer(name)).insert(region(cell.boxes(name)))

    # PINS AND LABELS
    pin, text = layer("Metal1.pin"), layer("Metal1.pin.text")
    for net, (x, y) in sorted(cell.labels.items()):
        if net in SUPPLIES:
            rail = next(box for box in cell.boxes("Metal1", net) if box[0] == 0 and box[2] == cell.width
                        and box[1] <= y <= box[3] and box[3] - box[1] < cell.width)
            top.shapes(pin).insert(db.Box(*rail))
        else:
            top.shapes(pin).insert(region(cell.boxes("Metal1", net)))
        top.shapes(text).insert(db.Text(net, db.Trans(db.Point(x, y))))
    return layout


def write_gds(layout, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
