import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .errors import ObcellError
from .units import microns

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
    path: str = ""

    def nets(self):
        found = set(self.ports)
        for device in self.transistors:
            found.update((device.drain, device.gate, device.source))
        return found

    def check_widths(self, least, narrowest):
        """Every device at least Act.a wide, and wide enough for the contact that obcell draws in a straight
        strip of diffusion."""
        for device in self.transistors:
            if device.width < least:
                raise NetlistError(f"{device.where}: {device.name} has w = {microns(device.width)} um, under the kit's "
                                   f"Act.a of {microns(least)} um")
            if device.width < narrowest:
                raise NetlistError(f"{device.where}: {device.name} has w = {microns(device.width)} um; obcell draws "
                                   f"diffusion straight, so a device needs {microns(narrowest)} um for one contact")

    def check_kind(self, info):
        """A latch or flip-flop holds a storage loop and a combinational cell holds none."""
        loop = self.storage_loop([pin for pin, direction in info.pins.items() if direction == "input"])
        if info.sequential and not loop:
            raise NetlistError(f"{self.path or self.name}: {self.name} is of kind {info.kind} in cells.toml, but no "
                               "stage of its netlist feeds back to its own input, so it stores nothing")
        if info.kind == "combinational" and loop:
            raise NetlistError(f"{self.path or self.name}: {self.name} is of kind combinational in cells.toml, but its "
                               f"netlist holds a storage loop through {', '.join(loop)}")

    def storage_loop(self, inputs):
        """Nets of one loop of stages, or an empty list. A stage is the nets that channels join, supplies and
        inputs apart, and each gate drives the stages of its devices."""
        fixed = set(SUPPLIES) | set(inputs)
        parent = {}

        def root(net):
            parent.setdefault(net, net)
            while parent[net] != net:
                net = parent[net]
            return net

        for device in self.transistors:
            ends = [net for net in (device.drain, device.source) if net not in fixed]
            for net in ends:
                root(net)
            if len(ends) == 2:
                parent[root(ends[1])] = root(ends[0])
        drives = {}
        for device in self.transistors:
            if device.gate in fixed:
                continue
            for net in (device.drain, device.source):
                if net not in fixed:
                    drives.setdefault(root(device.gate), set()).add(root(net))

        # Depth-first search for a back edge
        state, path = {}, []

        def visit(stage):
            state[stage] = "open"
            path.append(stage)
            for after in sorted(drives.get(stage, ())):
                if state.get(after) == "open":
                    return path[path.index(after):]
                if after not in state:
                    found = visit(after)
                    if found:
                        return found
            state[stage] = "done"
            path.pop()
            return []

        for stage in sorted(drives):
            if stage not in state:
                found = visit(stage)
                if found:
                    return sorted(found)
        return []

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
    netlist = Netlist(name, header_ports, devices, str(path))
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
    # A latch's or flip-flop's state, as Liberty's latch and ff groups name its pins
    latch: dict = None
    ff: dict = None

    @property
    def ports(self):
        return [*self.pins, *SUPPLIES]

    @property
    def is_tap(self):
        return self.kind == "tap"

    @property
    def sequential(self):
        return self.kind in ("latch", "flip-flop")


# Kind of a sequential cell, the key of its state table in cells.toml and that table's keys
STATES = {"latch": ("latch", "a latch table", ["enable", "data_in"]),
          "flip-flop": ("ff", "an ff table", ["clocked_on", "next_state"])}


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
        if not isinstance(entry, dict):
            raise NetlistError(f"{path}: {name} = {entry!r} is not a cell; each cell is a table [{name}]")
        try:
            pins, functions = dict(entry["pins"]), dict(entry["functions"])
            kind, clock, block_gate = entry["kind"], entry.get("clock", False), entry.get("block_gate", False)
            cells[name] = CellInfo(name, kind, entry["kit"], entry.get("drive", 0), pins, functions, clock, block_gate,
                                   entry.get("latch"), entry.get("ff"))
        except KeyError as problem:
            raise NetlistError(f"{path}: cell {name} lacks {problem}") from problem
        except (TypeError, ValueError):
            raise NetlistError(f"{path}: the pins and functions of {name} must be tables") from None
        if kind not in KINDS:
            raise NetlistError(f"{path}: cell {name} has the kind {kind!r}; use one of {', '.join(KINDS)}")
        for state_kind, (key, phrase, roles) in STATES.items():
            state = entry.get(key)
            if (kind == state_kind) != (state is not None):
                raise NetlistError(f"{path}: cell {name} of kind {kind} {'lacks' if state is None else 'has'} "
                                   f"{phrase}")
            if state is None:
                continue
            if not isinstance(state, dict) or sorted(state) != sorted(roles):
                held = ", ".join(sorted(state)) if isinstance(state, dict) else repr(state)
                raise NetlistError(f"{path}: the {key} table of {name} holds {held}; it needs {' and '.join(roles)}")
            for role, pin in state.items():
                if pins.get(pin) != "input":
                    raise NetlistError(f"{path}: the {key} {role} of {name} is {pin!r}, which is not an input pin")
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
