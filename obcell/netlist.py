import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .errors import ObcellError

DEVICES = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
SUPPLIES = ("VDD", "VSS")
KINDS = ("combinational", "tie", "tap", "filler", "latch", "flip-flop")


class NetlistError(ObcellError):
    pass


@dataclass(frozen=True)
class Transistor:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str
    width: int
    length: int
    where: str = field(default="", compare=False)


@dataclass
class Netlist:
    name: str
    ports: list
    transistors: list

    def nets(self):
        found = set(self.ports)
        for device in self.transistors:
            found.update((device.drain, device.gate, device.source))
        return found

    def check_length(self, length):
        """Every device at the one channel length that the template draws."""
        for device in self.transistors:
            if device.length != length:
                raise NetlistError(f"{device.where}: {device.name} has l = {device.length} nm, "
                                   f"but the template draws every gate at {length} nm")


def _length_nm(text, where):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([unp]?)", text.strip().lower())
    if not match:
        raise NetlistError(f"{where}: cannot read the length {text!r}")
    scale = {"u": 1e3, "n": 1.0, "p": 1e-3, "": 1e9}[match.group(2)]
    value = float(match.group(1)) * scale
    if abs(value - round(value)) > 1e-6:
        raise NetlistError(f"{where}: {text} is not a whole number of nanometres")
    return round(value)


def read_cdl(path, cell=None, ports=None):
    """The one subcircuit of a cell's CDL. ports, when given, must be the header's ports in any order."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as problem:
        raise NetlistError(f"cannot read {path}: {problem.strerror}") from problem
    lines, header, devices, ended = [], None, [], False
    for number, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:])
        else:
            lines.append((number, raw))
    names = {}
    for number, line in lines:
        where = f"{path}:{number}"
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].upper()
        if keyword == ".SUBCKT":
            if header is not None:
                raise NetlistError(f"{where}: a second subcircuit; each CDL holds one cell")
            if len(words) < 2:
                raise NetlistError(f"{where}: .SUBCKT without a name")
            header = (words[1], words[2:])
        elif keyword == ".ENDS":
            ended = True
        elif keyword.startswith("M"):
            if header is None or ended:
                raise NetlistError(f"{where}: a device outside the subcircuit")
            device = _transistor(words, where)
            if device.name.upper() in names:
                raise NetlistError(f"{where}: the instance {device.name} is already on line {names[device.name.upper()]}")
            names[device.name.upper()] = number
            devices.append(device)
        else:
            raise NetlistError(f"{where}: cannot read {line.strip()!r}; only MOS devices are allowed")
    if header is None or not ended:
        raise NetlistError(f"{path}: no complete .SUBCKT ... .ENDS")
    name, header_ports = header
    if cell is not None and name != cell:
        raise NetlistError(f"{path}: the subcircuit is {name}, not {cell}")
    if len(set(header_ports)) != len(header_ports):
        raise NetlistError(f"{path}: a port is named twice")
    if ports is not None:
        missing = sorted(set(ports) - set(header_ports))
        extra = sorted(set(header_ports) - set(ports))
        if missing:
            raise NetlistError(f"{path}: port {', '.join(missing)} of cells.toml is missing from .SUBCKT {name}")
        if extra:
            raise NetlistError(f"{path}: port {', '.join(extra)} of .SUBCKT {name} is not in cells.toml")
    netlist = Netlist(name, header_ports, devices)
    for device in devices:
        body = "VSS" if device.kind == "n" else "VDD"
        if device.body != body:
            raise NetlistError(f"{device.where}: {device.name} has its body on {device.body}, not {body}")
    _check_connections(netlist, path)
    return netlist


def _check_connections(netlist, path):
    """Ports that no device touches, and nets that reach one terminal or only gates, are netlist errors."""
    terminals = {}
    for device in netlist.transistors:
        for role in ("drain", "gate", "source"):
            terminals.setdefault(getattr(device, role), []).append((device, role))
        terminals.setdefault(device.body, [])
    for port in netlist.ports:
        if port in SUPPLIES and not netlist.transistors:
            continue
        if port not in terminals:
            raise NetlistError(f"{path}: port {port} of .SUBCKT {netlist.name} reaches no device")
    for net, touched in sorted(terminals.items()):
        if net in netlist.ports:
            continue
        if len(touched) == 1:
            device, role = touched[0]
            raise NetlistError(f"{device.where}: net {net} reaches only the {role} of {device.name}")
        if all(role == "gate" for _, role in touched):
            device = touched[0][0]
            raise NetlistError(f"{device.where}: net {net} reaches only gates, so nothing drives it")


def _transistor(words, where):
    if len(words) < 6 or any("=" in word for word in words[1:6]):
        raise NetlistError(f"{where}: the MOS line has too few terminals; it needs drain, gate, source and body "
                           "before the model")
    name, drain, gate, source, body, model = words[:6]
    if model not in DEVICES:
        raise NetlistError(f"{where}: unknown device {model}; use one of {', '.join(DEVICES)}")
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"{where}: cannot read the parameter {word!r}")
        key, value = word.split("=", 1)
        if key.lower() in parameters:
            raise NetlistError(f"{where}: {name} gives {key.lower()}= twice")
        parameters[key.lower()] = value
    if "m" in parameters:
        raise NetlistError(f"{where}: {name} carries m=; repeat the instance instead")
    for key in ("w", "l", "ng"):
        if key not in parameters:
            raise NetlistError(f"{where}: {name} has no {key}=")
    unknown = sorted(set(parameters) - {"w", "l", "ng"})
    if unknown:
        raise NetlistError(f"{where}: {name} has the parameter {', '.join(unknown)}, which obcell does not draw")
    if parameters["ng"] != "1":
        raise NetlistError(f"{where}: {name} has ng={parameters['ng']}; obcell draws one gate a device")
    return Transistor(name, DEVICES[model], drain, gate, source, body,
                      _length_nm(parameters["w"], where), _length_nm(parameters["l"], where), where)


# CELL LIST

@dataclass
class CellInfo:
    name: str
    kind: str
    kit: str
    drive: int
    pins: dict
    functions: dict
    clock: bool = False
    block_gate: bool = False
    # A latch's state: its enable pin and the pin it stores, as Liberty's latch group names them
    latch: dict = None

    @property
    def ports(self):
        return [*self.pins, *SUPPLIES]

    @property
    def is_tap(self):
        return self.kind == "tap"

    @property
    def sequential(self):
        return self.kind in ("latch", "flip-flop")


def read_cells(path):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except OSError as problem:
        raise NetlistError(f"cannot read {path}: {problem.strerror}") from problem
    except tomllib.TOMLDecodeError as problem:
        raise NetlistError(f"{path} is garbled: {problem}") from problem
    cells = {}
    for name, entry in table.items():
        try:
            pins, functions = dict(entry["pins"]), dict(entry["functions"])
            kind, clock, block_gate = entry["kind"], entry.get("clock", False), entry.get("block_gate", False)
            latch = entry.get("latch")
            cells[name] = CellInfo(name, kind, entry["kit"], entry.get("drive", 0), pins, functions, clock, block_gate,
                                   latch)
        except (KeyError, TypeError) as problem:
            raise NetlistError(f"{path}: cell {name} lacks {problem}") from problem
        if (kind == "latch") != (latch is not None):
            raise NetlistError(f"{path}: cell {name} of kind {kind} {'lacks' if latch is None else 'has'} a latch table")
        if latch is not None:
            if not isinstance(latch, dict) or sorted(latch) != ["data_in", "enable"]:
                held = ", ".join(sorted(latch)) if isinstance(latch, dict) else repr(latch)
                raise NetlistError(f"{path}: the latch table of {name} holds {held}; it needs enable and data_in")
            for role, pin in latch.items():
                if pins.get(pin) != "input":
                    raise NetlistError(f"{path}: the latch {role} of {name} is {pin!r}, which is not an input pin")
        if kind not in KINDS:
            raise NetlistError(f"{path}: cell {name} has the kind {kind!r}; use one of {', '.join(KINDS)}")
        for flag, value in (("clock", clock), ("block_gate", block_gate)):
            if not isinstance(value, bool):
                raise NetlistError(f"{path}: cell {name} gives {flag} = {value!r}; it must be true or false")
        if (kind in ("tap", "filler")) != (not pins):
            raise NetlistError(f"{path}: cell {name} of kind {kind} {'has' if pins else 'lacks'} signal pins")
        for pin, direction in pins.items():
            if direction not in ("input", "output"):
                raise NetlistError(f"{path}: pin {name}.{pin} has direction {direction!r}")
        for output in functions:
            if pins.get(output) != "output":
                raise NetlistError(f"{path}: {name} gives a function for {output}, which is not an output")
    return cells
