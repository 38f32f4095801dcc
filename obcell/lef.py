from pathlib import Path

import klayout.db as db

from .errors import ObcellError
from .netlist import SUPPLIES

HEADER = 'VERSION 5.8 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n\n'


class LefError(ObcellError):
    pass


def _um(value):
    text = f"{value / 1000:.3f}".rstrip("0").rstrip(".")
    return text if text != "-0" else "0"


def _rects(region):
    boxes = region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
    for polygon in sorted(boxes.each(), key=lambda p: (p.bbox().bottom, p.bbox().left)):
        if not polygon.is_box():
            raise LefError(f"a metal shape at {polygon.bbox()} is not rectilinear")
        box = polygon.bbox()
        yield f"RECT {_um(box.left)} {_um(box.bottom)} {_um(box.right)} {_um(box.top)} ;"


def write_site(template, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(HEADER + f"SITE {template.site_name}\n  CLASS CORE ;\n  SYMMETRY Y ;\n"
                    f"  SIZE {_um(template.site)} BY {_um(template.height)} ;\nEND {template.site_name}\n\n"
                    "END LIBRARY\n")


def write_lef(gds, info, template, path):
    rules = template.rules
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as problem:
        raise LefError(f"cannot read {gds}: {problem}") from problem
    cell = layout.cell(info.name)
    if cell is None:
        raise LefError(f"{gds} holds no cell {info.name}")

    def region(name):
        return db.Region(cell.begin_shapes_rec(layout.layer(*rules.layer(name)))).merged()

    boundary = region("prBoundary").bbox()
    metal, pins = region("Metal1"), region("Metal1.pin")
    labels = {}
    for shape in cell.shapes(layout.layer(*rules.layer("Metal1.pin.text"))).each():
        labels[shape.text.string] = db.Point(shape.text.x, shape.text.y)

    kind = "CORE WELLTAP" if info.is_tap else "CORE SPACER" if not info.pins else "CORE"
    lines = [f"MACRO {info.name}", f"  CLASS {kind} ;", "  ORIGIN 0 0 ;", f"  FOREIGN {info.name} 0 0 ;",
             f"  SIZE {_um(boundary.width())} BY {_um(boundary.height())} ;", "  SYMMETRY X Y ;",
             f"  SITE {template.site_name} ;"]
    drawn = db.Region()
    for name in [*info.pins, *SUPPLIES]:
        if name not in labels:
            raise LefError(f"{gds} has no label {name}")
        point = labels[name]
        shapes = pins.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
        if shapes.is_empty():
            raise LefError(f"label {name} of {gds} is on no pin shape")
        drawn += shapes
        lines.append(f"  PIN {name}")
        if name in SUPPLIES:
            lines += ["    DIRECTION INOUT ;", f"    USE {'POWER' if name == 'VDD' else 'GROUND'} ;", "    SHAPE ABUTMENT ;"]
        else:
            lines += [f"    DIRECTION {info.pins[name].upper()} ;", "    USE SIGNAL ;"]
        lines += ["    PORT", "      LAYER Metal1 ;"] + [f"        {rect}" for rect in _rects(shapes)]
        lines += ["    END", f"  END {name}"]
    rest, second = metal - drawn, region("Metal2")
    if not rest.is_empty() or not second.is_empty():
        lines.append("  OBS")
        for name, shapes in (("Metal1", rest), ("Metal2", second)):
            if not shapes.is_empty():
                lines += [f"    LAYER {name} ;"] + [f"      {rect}" for rect in _rects(shapes)]
        lines.append("  END")
    lines.append(f"END {info.name}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(HEADER + "\n".join(lines) + "\n\nEND LIBRARY\n")
