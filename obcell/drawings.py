import json
import re
import tomllib
from dataclasses import dataclass, field

from .errors import ObcellError
from .place import Break, Contact, Gate, Placement, contacts, folded, internal_nets

ROUTERS = ("pathfinder", "exact")
STACKS = ("full", "short")
KEYS = {"sites": int, "placement": str, "stacks": str, "spread": int, "start": int, "router": str}

HEADER = ("# Each cell's chosen drawing, which `obcell cells` draws before it searches. The command in the comment\n"
          "# above an entry wrote it; run that command again rather than editing the entry.\n")


class DrawingsError(ObcellError):
    """A drawings file that cannot be read: missing, not TOML, or an entry with a missing key, a wrong type or an
    unknown value."""


class DrawingError(ObcellError):
    """A chosen drawing that no longer fits the cell's netlist or the template."""


@dataclass(frozen=True)
class Drawing:
    cell: str
    sites: int
    placement: str
    stacks: str
    spread: int
    start: int
    router: str
    comment: str = field(default="", compare=False)
    source: str = field(default="", compare=False)

    @property
    def full(self):
        return self.stacks == "full"


# READING AND WRITING

def read_drawings(path):
    """Every entry of a drawings file by cell, with the comment line that names the command that wrote it."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DrawingsError(f"{path}: no such file; `obcell route-proof CELL ... --choose` writes it") from None
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as problem:
        raise DrawingsError(f"{path}: not valid TOML ({problem})") from None
    comments = _comments(text)
    found = {}
    for cell, entry in table.items():
        if not isinstance(entry, dict):
            raise DrawingsError(f"{path}: {cell} is not a table")
        for key, kind in KEYS.items():
            if key not in entry:
                raise DrawingsError(f"{path}: {cell} has no {key}")
            value = entry[key]
            if not isinstance(value, kind) or isinstance(value, bool):
                raise DrawingsError(f"{path}: {cell}.{key} must be {'a whole number' if kind is int else 'a string'}")
        unknown = sorted(set(entry) - set(KEYS))
        if unknown:
            raise DrawingsError(f"{path}: {cell}.{unknown[0]} is not a key of a drawing; the keys are "
                                f"{', '.join(KEYS)}")
        if entry["router"] not in ROUTERS:
            raise DrawingsError(f"{path}: {cell}.router {entry['router']!r} is not a router; the routers are "
                                f"{' and '.join(ROUTERS)}")
        if entry["stacks"] not in STACKS:
            raise DrawingsError(f"{path}: {cell}.stacks {entry['stacks']!r} is neither {' nor '.join(STACKS)}")
        if entry["sites"] < 1 or entry["spread"] < 0:
            raise DrawingsError(f"{path}: {cell} needs at least one site and a spread of at least 0 nm")
        if cell not in comments:
            raise DrawingsError(f"{path}: {cell} has no comment line above it naming the command that wrote it")
        found[cell] = Drawing(cell, **{key: entry[key] for key in KEYS}, comment=comments[cell], source=str(path))
    return found


def _comments(text):
    """The comment line directly above each table header."""
    lines = text.splitlines()
    found = {}
    for index, line in enumerate(lines):
        header = re.fullmatch(r"\s*\[\s*([^\]\s]+)\s*\]\s*(#.*)?", line)
        if header and index > 0 and lines[index - 1].startswith("#"):
            found[header.group(1).strip('"')] = lines[index - 1]
    return found


def write_drawings(path, drawings, order):
    """All entries, those of order first in its order and then the rest by name."""
    names = [name for name in order if name in drawings] + sorted(set(drawings) - set(order))
    parts = [HEADER]
    for name in names:
        drawing = drawings[name]
        parts.append(f"{drawing.comment}\n[{name}]\n" + "".join(
            f"{key} = {_value(getattr(drawing, key))}\n" for key in KEYS))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(parts))


def _value(value):
    return json.dumps(value)


# PLACEMENT STRINGS

def placement_text(placement):
    """Gate columns by their folded devices, contact columns by their nets, breaks as |."""
    words = []
    for column in placement.columns:
        if isinstance(column, Gate):
            words.append("/".join(device.name if device is not None else "-" for device in (column.nmos, column.pmos)))
        elif isinstance(column, Contact):
            words.append("/".join(net if net is not None else "-" for net in (column.nmos, column.pmos)))
        else:
            words.append("|")
    return " ".join(words)


def rebuilt(netlist, template, text):
    """The placement that a placement string names, from the cell's own folded devices, with its uncontacted
    columns and internal nets found as the placer finds them."""
    name = netlist.name
    devices = folded(netlist, template.nmos_max, template.pmos_max, template.grid, template.finger_min)
    by_name = {device.name: device for device in devices}
    words = text.split()
    if not words:
        raise DrawingError(f"{name}: the chosen placement is empty")
    columns, used = [], set()
    for index, word in enumerate(words):
        previous = columns[-1] if columns else None
        if word == "|":
            if not isinstance(previous, Contact):
                raise DrawingError(f"{name}: column {index} of the chosen placement is a break with no contact column "
                                   f"before it")
            columns.append(Break())
            continue
        halves = word.split("/")
        if len(halves) != 2 or not all(halves):
            raise DrawingError(f"{name}: column {index} of the chosen placement, {word}, is not two names joined by /")
        nmos, pmos = (None if half == "-" else half for half in halves)
        if not isinstance(previous, Contact):
            columns.append(Contact(nmos, pmos))
            continue
        gate = []
        for half, kind, row in ((nmos, "n", "NMOS"), (pmos, "p", "PMOS")):
            if half is None:
                gate.append(None)
                continue
            device = by_name.get(half)
            if device is None:
                raise DrawingError(f"{name}: the chosen placement names {half}, which the netlist's folded devices lack")
            if device.kind != kind:
                raise DrawingError(f"{name}: the chosen placement puts {half} in the {row} row")
            if half in used:
                raise DrawingError(f"{name}: the chosen placement names {half} twice")
            used.add(half)
            gate.append(device)
        if gate == [None, None]:
            raise DrawingError(f"{name}: gate column {index} of the chosen placement holds no device")
        columns.append(Gate(*gate))
    if not isinstance(columns[-1], Contact):
        raise DrawingError(f"{name}: the chosen placement ends on a gate or a break, not on a contact column")
    missing = sorted(set(by_name) - used)
    if missing:
        raise DrawingError(f"{name}: the chosen placement leaves out {', '.join(missing)}")
    _check_ends(name, columns, template)
    internal = frozenset(internal_nets(netlist, devices))
    return Placement(contacts(columns, internal), internal=internal)


def _check_ends(name, columns, template):
    """Each device between its own drain and source, each contact net beside a device of its row, and each split
    column within the template's limit."""
    for index, column in enumerate(columns):
        if isinstance(column, Gate):
            left, right = columns[index - 1], columns[index + 1]
            for row, device in (("nmos", column.nmos), ("pmos", column.pmos)):
                if device is None:
                    continue
                beside = (getattr(left, row), getattr(right, row))
                if beside not in ((device.source, device.drain), (device.drain, device.source)):
                    raise DrawingError(f"{name}: {device.name} joins {device.drain} and {device.source}, but the chosen "
                                       f"placement puts {' and '.join(net or '-' for net in beside)} beside it")
            if column.split and column.nmos.width + column.pmos.width > template.split_max:
                raise DrawingError(f"{name}: the split column of {column.nmos.name} and {column.pmos.name} holds "
                                   f"{column.nmos.width + column.pmos.width} nm of NMOS plus PMOS, over the template's "
                                   f"limit of {template.split_max} nm")
        elif isinstance(column, Contact):
            around = [columns[i] for i in (index - 1, index + 1) if 0 <= i < len(columns) and isinstance(columns[i], Gate)]
            for row, net in (("nmos", column.nmos), ("pmos", column.pmos)):
                if net is not None and not any(getattr(gate, row) is not None for gate in around):
                    raise DrawingError(f"{name}: contact column {index} of the chosen placement holds {net} in the "
                                       f"{row.upper()} row with no device beside it")
