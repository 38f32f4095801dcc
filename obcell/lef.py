from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .errors import ObcellError
from .netlist import SUPPLIES
from .units import microns

HEADER = 'VERSION 5.8 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n\n'


class LefError(ObcellError):
    pass


# The figure each signal pin must carry, by direction
NEEDED = {"INPUT": "ANTENNAGATEAREA", "OUTPUT": "ANTENNADIFFAREA"}


def _rects(region):
    boxes = region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
    for polygon in sorted(boxes.each(), key=lambda p: (p.bbox().bottom, p.bbox().left)):
        if not polygon.is_box():
            raise LefError(f"a metal shape at {polygon.bbox()} is not rectilinear")
        box = polygon.bbox()
        yield f"RECT {microns(box.left)} {microns(box.bottom)} {microns(box.right)} {microns(box.top)} ;"


def _um2(area):
    return f"{area / 1e6:.6f}".rstrip("0").rstrip(".")


# ANTENNA AREAS

def antenna_areas(layout, cell, rules, points):
    """(gate area, diffusion area) in nm2 of the net under each named point on Metal1.

    The net runs through Metal1, Via1 and Metal2, and through contacts to poly and to the
    source and drain diffusion, which is Activ not under GatPoly. Its gate area is its poly over Activ."""
    net_list = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def layer(name):
        return net_list.make_layer(layout.layer(*rules.layer(name)), name)

    metal, via, second, contact, poly, active = (layer(name) for name in ("Metal1", "Via1", "Metal2", "Cont", "GatPoly", "Activ"))
    diffusion = active - poly
    net_list.register(diffusion, "diffusion")
    for conductor in (metal, via, second, contact, poly, diffusion):
        net_list.connect(conductor)
    for lower, upper in ((metal, via), (via, second), (contact, metal), (contact, poly), (contact, diffusion)):
        net_list.connect(lower, upper)
    net_list.extract_netlist()

    areas = {}
    for name, point in points.items():
        net = net_list.probe_net(metal, point)
        if net is None:
            raise LefError(f"{cell.name}: no net under the label {name}")
        gate = net_list.shapes_of_net(net, poly, True) & active
        areas[name] = (gate.area(), net_list.shapes_of_net(net, diffusion, True).area())
    return areas


def antenna_lines(cell_name, pin, direction, gate, diffusion):
    """The pin's antenna statements, in the place and order of the kit's LEF."""
    figures = {"ANTENNAGATEAREA": gate, "ANTENNADIFFAREA": diffusion}
    if not figures[NEEDED[direction]]:
        raise LefError(f"{cell_name}: {direction.lower()} pin {pin} reaches no "
                       f"{'gate' if direction == 'INPUT' else 'diffusion'}")
    lines = []
    if diffusion:
        lines.append(f"    ANTENNADIFFAREA {_um2(diffusion)} LAYER Metal1 ;")
    if gate:
        lines += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {_um2(gate)} LAYER Metal1 ;"]
    return lines


def write_site(template, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(HEADER + f"SITE {template.site_name}\n  CLASS CORE ;\n  SYMMETRY Y ;\n"
                    f"  SIZE {microns(template.site)} BY {microns(template.height)} ;\nEND {template.site_name}\n\n"
                    "END LIBRARY\n")


def read_gds(gds, name, template):
    """The built layout and its cell, which must be one row of the template high."""
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as problem:
        raise LefError(f"cannot read {gds}: {problem}") from problem
    cell = layout.cell(name)
    if cell is None:
        raise LefError(f"{gds} holds no cell {name}")
    boundary = db.Region(cell.begin_shapes_rec(layout.layer(*template.rules.layer("prBoundary")))).bbox()
    if boundary.height() != template.height:
        raise LefError(f"{gds} is {microns(boundary.height())} um high, but the template's row is "
                       f"{microns(template.height)} um; draw the cells again with this template")
    return layout, cell


def write_lef(gds, info, template, path):
    rules = template.rules
    layout, cell = read_gds(gds, info.name, template)

    def region(name):
        return db.Region(cell.begin_shapes_rec(layout.layer(*rules.layer(name)))).merged()

    boundary = region("prBoundary").bbox()
    metal, pins = region("Metal1"), region("Metal1.pin")
    labels = {}
    for shape in cell.shapes(layout.layer(*rules.layer("Metal1.pin.text"))).each():
        labels[shape.text.string] = db.Point(shape.text.x, shape.text.y)

    kind = "CORE WELLTAP" if info.is_tap else "CORE SPACER" if not info.pins else "CORE"
    lines = [f"MACRO {info.name}", f"  CLASS {kind} ;", "  ORIGIN 0 0 ;", f"  FOREIGN {info.name} 0 0 ;",
             f"  SIZE {microns(boundary.width())} BY {microns(boundary.height())} ;", "  SYMMETRY X Y ;",
             f"  SITE {template.site_name} ;"]
    areas = antenna_areas(layout, cell, rules, {name: labels[name] for name in info.pins if name in labels})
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
            direction = info.pins[name].upper()
            lines += [f"    DIRECTION {direction} ;", "    USE SIGNAL ;", *antenna_lines(info.name, name, direction, *areas[name])]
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


# READING

@dataclass
class Pin:
    name: str
    direction: str = ""
    use: str = ""
    figures: dict = field(default_factory=dict)
    rects: list = field(default_factory=list)


@dataclass
class Macro:
    name: str
    width: int = 0
    height: int = 0
    pins: dict = field(default_factory=dict)
    obstructions: list = field(default_factory=list)


# Statements read and not kept, by the block they stand in
IGNORED = {"top": ("VERSION", "BUSBITCHARS", "DIVIDERCHAR"), "site": ("CLASS", "SYMMETRY", "SIZE"),
           "macro": ("CLASS", "ORIGIN", "FOREIGN", "SYMMETRY", "SITE"), "pin": ("SHAPE", "ANTENNAMODEL"),
           "port": (), "obs": ()}


def read_lef(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as problem:
        raise LefError(f"cannot read {path}: {problem.strerror}") from problem
    return parse_lef(text, str(path))


def parse_lef(text, where):
    """Macros of a LEF text as obcell writes it: pins with their figures and rectangles in nm, and obstructions.

    A statement that this reader does not know is an error, so that nothing in the file goes unread."""
    macros, block, macro, pin, layer, ended = {}, "top", None, None, None, False
    number = 0

    def fail(reason):
        raise LefError(f"{where}:{number}: {reason}")

    def numbers(keyword, texts):
        try:
            return [float(text) for text in texts]
        except ValueError:
            fail(f"{keyword} has a value that is not a number")

    def nanometres(keyword, texts):
        return [round(value * 1000) for value in numbers(keyword, texts)]

    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if ended:
            fail("text after END LIBRARY")
        keyword = words[0]
        if keyword in IGNORED[block]:
            if words[-1] != ";":
                fail(f"{keyword} has no closing ';'")
        elif keyword == "END":
            name = words[1] if len(words) == 2 else None
            if block == "top" and name == "LIBRARY":
                ended = True
            elif block in ("site", "macro", "pin") and name == (pin.name if block == "pin" else macro.name):
                block = {"site": "top", "macro": "top", "pin": "macro"}[block]
            elif block in ("port", "obs") and len(words) == 1:
                block, layer = ("pin" if block == "port" else "macro"), None
            else:
                fail(f"{line.strip()!r} does not close the {block} block")
        elif block == "top" and keyword in ("SITE", "MACRO") and len(words) == 2:
            macro = Macro(words[1])
            if keyword == "MACRO":
                macros[macro.name] = macro
            block = keyword.lower()
        elif block == "macro" and keyword == "SIZE":
            if len(words) != 5 or words[2] != "BY" or words[4] != ";":
                fail("SIZE is not 'SIZE width BY height ;'")
            macro.width, macro.height = nanometres(keyword, (words[1], words[3]))
        elif block == "macro" and keyword == "PIN" and len(words) == 2:
            pin = macro.pins[words[1]] = Pin(words[1])
            block = "pin"
        elif block == "macro" and line.strip() == "OBS":
            block = "obs"
        elif block == "pin" and keyword in ("DIRECTION", "USE") and len(words) == 3 and words[2] == ";":
            setattr(pin, keyword.lower(), words[1])
        elif block == "pin" and keyword in ("ANTENNAGATEAREA", "ANTENNADIFFAREA"):
            if len(words) != 5 or words[2] != "LAYER" or words[4] != ";":
                fail(f"{keyword} is not '{keyword} area LAYER name ;'")
            pin.figures[keyword] = numbers(keyword, words[1:2])[0]
        elif block == "pin" and line.strip() == "PORT":
            block = "port"
        elif block in ("port", "obs") and keyword == "LAYER" and len(words) == 3 and words[2] == ";":
            layer = words[1]
        elif block in ("port", "obs") and keyword == "RECT":
            if layer is None:
                fail("RECT before any LAYER")
            if len(words) != 6 or words[5] != ";":
                fail("RECT takes 4 values and a closing ';'")
            box = tuple(nanometres(keyword, words[1:5]))
            if box[0] >= box[2] or box[1] >= box[3]:
                fail("RECT has no area")
            (pin.rects if block == "port" else macro.obstructions).append((layer, box))
        else:
            fail(f"cannot read {line.strip()!r} in the {block} block")
    if not ended:
        raise LefError(f"{where} ends without END LIBRARY")
    return macros


def lacking_antenna(text, where="LEF"):
    """'MACRO PIN' of each signal pin without the antenna figure that its direction needs."""
    return [f"{macro.name} {pin.name}" for macro in parse_lef(text, where).values() for pin in macro.pins.values()
            if pin.use == "SIGNAL" and not pin.figures.get(NEEDED.get(pin.direction))]
