from dataclasses import dataclass, replace

from .errors import ObcellError
from .netlist import SUPPLIES


class PlaceError(ObcellError):
    pass


@dataclass(frozen=True)
class Gate:
    """One gate column: an NMOS and a PMOS on one poly line, or on a line cut in the channel."""
    nmos: object
    pmos: object

    @property
    def split(self):
        return self.nmos.gate != self.pmos.gate


@dataclass(frozen=True)
class Contact:
    """One diffusion contact column: the net of the NMOS side and of the PMOS side."""
    nmos: str
    pmos: str


@dataclass
class Placement:
    columns: list

    def gates(self):
        return [column for column in self.columns if isinstance(column, Gate)]

    def key(self):
        return tuple((c.nmos, c.pmos) if isinstance(c, Contact) else (c.nmos.gate, c.pmos.gate) for c in self.columns)


# FOLDING

def fold(device, fingers, grid):
    """A device as equal fingers in parallel, each on the grid; their widths add up to the device's."""
    base = device.width // fingers
    base -= base % grid
    widths = [base] * fingers
    rest = device.width - base * fingers
    for index in range(rest // grid):
        widths[index % fingers] += grid
    if sum(widths) != device.width or len(set(widths)) > 2:
        raise PlaceError(f"{device.name} of {device.width} nm does not fold into {fingers} fingers on the grid")
    return [replace(device, name=f"{device.name}_{index}" if fingers > 1 else device.name, width=width)
            for index, width in enumerate(widths)]


def folded(netlist, nmos_max, pmos_max, grid):
    """Every device no wider than its finger limit; an NMOS and a PMOS on one gate fold alike."""
    nmos = sorted((d for d in netlist.transistors if d.kind == "n"), key=lambda d: d.name)
    pmos = sorted((d for d in netlist.transistors if d.kind == "p"), key=lambda d: d.name)
    result = []
    for device in pmos:
        partner = next((n for n in nmos if n.gate == device.gate), None)
        count = -(-device.width // pmos_max)
        if partner is not None:
            nmos.remove(partner)
            count = max(count, -(-partner.width // nmos_max))
            result += fold(partner, count, grid)
        result += fold(device, count, grid)
    for device in nmos:
        result += fold(device, -(-device.width // nmos_max), grid)
    return result


# PAIRS

def pair(netlist, devices=None):
    """Each PMOS with an NMOS on its gate net; the rest pair up as split gates."""
    devices = netlist.transistors if devices is None else devices
    nmos = sorted((d for d in devices if d.kind == "n"), key=lambda d: d.name)
    pmos = sorted((d for d in devices if d.kind == "p"), key=lambda d: d.name)
    if len(nmos) != len(pmos):
        raise PlaceError(f"{netlist.name}: {len(nmos)} NMOS and {len(pmos)} PMOS; every column holds one of each")
    pairs, left = [], list(nmos)
    unpaired = []
    for device in pmos:
        match = next((n for n in left if n.gate == device.gate), None)
        if match is None:
            unpaired.append(device)
        else:
            left.remove(match)
            pairs.append(Gate(match, device))
    pairs.extend(Gate(n, p) for n, p in zip(left, unpaired))
    return pairs


# EULER PATHS

def _ends(device, flipped):
    return (device.drain, device.source) if flipped else (device.source, device.drain)


def orders(netlist, template=None, limit=2000):
    """Column orders in which every neighbour shares diffusion, best first. The search stops after limit candidates."""
    devices = None
    if template is not None:
        devices = folded(netlist, template.nmos_max, template.pmos_max, template.grid)
    pairs = pair(netlist, devices)
    if not pairs:
        return [Placement([])]
    found, visited = [], [0]

    def walk(sequence, remaining):
        if visited[0] >= limit:
            return
        visited[0] += 1
        if not remaining:
            found.append(list(sequence))
            return
        tried = set()
        for index, gate in enumerate(remaining):
            for flip_n in (False, True):
                for flip_p in (False, True):
                    left_n, _ = _ends(gate.nmos, flip_n)
                    left_p, _ = _ends(gate.pmos, flip_p)
                    if sequence:
                        last_gate, last_n, last_p = sequence[-1]
                        if _ends(last_gate.nmos, last_n)[1] != left_n or _ends(last_gate.pmos, last_p)[1] != left_p:
                            continue
                    signature = (gate.nmos.gate, gate.pmos.gate, gate.nmos.width, gate.pmos.width,
                                 _ends(gate.nmos, flip_n), _ends(gate.pmos, flip_p))
                    if signature in tried:
                        continue
                    tried.add(signature)
                    sequence.append((gate, flip_n, flip_p))
                    walk(sequence, remaining[:index] + remaining[index + 1:])
                    sequence.pop()

    walk([], pairs)
    if not found:
        raise PlaceError(f"{netlist.name}: no column order shares diffusion throughout "
                         f"within {limit} candidates; diffusion breaks are not drawn yet")
    placements = []
    for sequence in found:
        columns = []
        for gate, flip_n, flip_p in sequence:
            left_n, right_n = _ends(gate.nmos, flip_n)
            left_p, right_p = _ends(gate.pmos, flip_p)
            if not columns:
                columns.append(Contact(left_n, left_p))
            columns.append(gate)
            columns.append(Contact(right_n, right_p))
        placements.append(Placement(columns))
    unique = {}
    for placement in placements:
        unique.setdefault(placement.key(), placement)
    return sorted(unique.values(), key=_score)


def _score(placement):
    """Fewer signal contacts at the strip ends first, then fewer signal columns, then net names."""
    contacts = [c for c in placement.columns if isinstance(c, Contact)]
    ends = [contacts[0], contacts[-1]]
    signal_ends = sum(net not in SUPPLIES for c in ends for net in (c.nmos, c.pmos))
    signal = sum(net not in SUPPLIES for c in contacts for net in (c.nmos, c.pmos))
    return signal_ends, signal, placement.key()
