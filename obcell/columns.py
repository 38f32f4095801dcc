from dataclasses import dataclass, field

from .errors import ObcellError
from .netlist import SUPPLIES
from .place import Break, Contact, Gate
from .shapes import Cell
from .template import stack_place


class ColumnError(ObcellError):
    pass


@dataclass(frozen=True)
class Strip:
    """Metal1 over the contact stack of one signal net in one row of a contact column."""
    net: str
    side: str
    column: int
    box: tuple


@dataclass(frozen=True)
class Line:
    """Gate poly of one gate column, or of one half of a split or lone column, as drawn before routing."""
    net: str
    column: int
    half: str
    box: tuple

    @property
    def x(self):
        return (self.box[0] + self.box[2]) // 2


@dataclass
class Devices:
    """A cell's frame and device columns: the fixed shapes that the router connects."""
    cell: Cell
    placement: object
    positions: list
    strips: list = field(default_factory=list)
    lines: list = field(default_factory=list)

    def centre(self, index):
        left, right = self.positions[index]
        return (left + right) // 2

    def contact_centres(self):
        return [self.centre(i) for i, column in enumerate(self.placement.columns)
                if isinstance(column, Contact) and column.contacted]

    def gate_centres(self):
        return [self.centre(i) for i, column in enumerate(self.placement.columns) if isinstance(column, Gate)]


# FRAME

def frame(cell, template):
    """Boundary, rails, well and implant bands: what every cell of the row holds."""
    t, width = template, cell.width
    cell.add("prBoundary", None, (0, 0, width, t.height))
    for net, box in zip(("VSS", "VDD"), t.rail_boxes(width)):
        cell.add("Metal1", net, box)
        cell.labels[net] = ((box[0] + box[2]) // 2, (box[1] + box[3]) // 2)
    cell.add("NWell", None, (-t.nwell_side, t.nwell_bottom, width + t.nwell_side, t.nwell_top))
    cell.add("pSD", None, (-t.psd_side, t.psd_bottom, width + t.psd_side, t.psd_top))


def ties(cell, template):
    """Tie lines under both rails, with one contact on the centre of each site, and the substrate tie's implant."""
    for net, box in template.tie_lines(cell.width):
        cell.add("Activ", net, box)
    for net, box in template.tie_contacts(cell.width):
        cell.add("Cont", net, box)
    cell.add("pSD", None, template.tie_implant(cell.width))


def spread_columns(placement):
    """Contacted columns between two gates, which a spread strip widens."""
    columns = placement.columns
    return [index for index, column in enumerate(columns)
            if isinstance(column, Contact) and column.contacted and 0 < index < len(columns) - 1
            and isinstance(columns[index - 1], Gate) and isinstance(columns[index + 1], Gate)]


def strip_length(template, placement, spread=0):
    return placement.length(template) + 2 * spread * len(spread_columns(placement))


def strip_starts(cell, template, placement, spread=0):
    """Left edges for the diffusion strip: centred, then flush with each side margin."""
    strip = strip_length(template, placement, spread)
    low, high = template.margin, cell.width - template.margin - strip
    if high < low:
        raise ColumnError(f"{cell.name}: the diffusion strip of {strip} nm does not fit {cell.width} nm with its side margins")
    centre = (low + high) // 2
    centre -= centre % template.grid
    return sorted({centre, low, high - high % template.grid}, key=lambda x: (abs(x - centre), x))


# CONTACT STACKS

def contact_stack(rules, low, high, left, count=None, bottom=None, toward_top=True):
    """Contacts of a column in the diffusion from low to high: as many as fit, or count, from bottom or packed
    to one end."""
    size, space, enclosure = rules.nm("Cnt_a"), rules.nm("Cnt_b"), rules.nm("Cnt_c")
    most = (high - low - 2 * enclosure + space) // (size + space)
    if most < 1:
        raise ColumnError(f"diffusion {high - low} nm high holds no contact")
    count = most if count is None else count
    length = count * size + (count - 1) * space
    if bottom is None:
        bottom = high - enclosure - length if toward_top else low + enclosure
    return [(left, bottom + index * (size + space), left + size, bottom + index * (size + space) + size)
            for index in range(count)]


# DEVICE COLUMNS

def place_columns(cell, template, placement, start, full=True, spread=0):
    """Diffusion, contacts, gate poly and the Metal1 over each contact column, drawn into the cell; full chooses
    full contact stacks or stacks that free rows."""
    t, rules = template, template.rules
    contact, enclosure, to_gate = rules.nm("Cnt_a"), rules.nm("Cnt_c"), rules.nm("Cnt_f")
    columns = placement.columns

    for column in placement.gates():
        for device, most in ((column.nmos, t.nmos_max), (column.pmos, t.pmos_max)):
            if device is not None and device.width > most:
                raise ColumnError(f"{cell.name}: finger {device.name} is wider than the template allows")

    # COLUMN POSITIONS
    x = start + enclosure
    positions = []
    widened = set(spread_columns(placement)) if spread else set()
    for index, column in enumerate(columns):
        if isinstance(column, Break):
            positions.append((x, x))
            x += 2 * enclosure + rules.nm("Act_b")
        elif isinstance(column, Gate):
            positions.append((x, x + t.length))
            x += t.length
        elif column.contacted:
            if index > 0 and isinstance(columns[index - 1], Gate):
                x += to_gate + spread * (index in widened)
            positions.append((x, x + contact))
            x += contact
            if index + 1 < len(columns) and isinstance(columns[index + 1], Gate):
                x += to_gate + spread * (index in widened)
        else:
            positions.append((x, x + rules.nm("Gat_b")))
            x += rules.nm("Gat_b")
    devices = Devices(cell, placement, positions)

    # GATES
    for index, column in enumerate(columns):
        if not isinstance(column, Gate):
            continue
        left, right = positions[index]
        spans = {}
        for side, device in (("n", column.nmos), ("p", column.pmos)):
            if device is not None:
                spans[side] = _span(t, side, device.width)
                cell.add("Activ", None, (left, *spans[side][:1], right, spans[side][1]))
        cap = rules.nm("Gat_c")
        if not column.split and not column.lone:
            box = (left, spans["n"][0] - cap, right, spans["p"][1] + cap)
            devices.lines.append(Line(column.nmos.gate, index, "both", box))
        else:
            for side, device in (("n", column.nmos), ("p", column.pmos)):
                if device is not None:
                    box = (left, spans[side][0] - cap, right, spans[side][1] + cap)
                    devices.lines.append(Line(device.gate, index, side, box))
    for line in devices.lines:
        cell.add("GatPoly", line.net, line.box)

    # CONTACT COLUMNS
    for index, column in enumerate(columns):
        if not isinstance(column, Contact):
            continue
        left, right = positions[index]
        around = [(i, columns[i]) for i in (index - 1, index + 1) if 0 <= i < len(columns) and isinstance(columns[i], Gate)]
        for side, net in (("n", column.nmos), ("p", column.pmos)):
            if net is None:
                continue
            widths = [(getattr(gate, "nmos" if side == "n" else "pmos").width, i) for i, gate in around
                      if getattr(gate, "nmos" if side == "n" else "pmos") is not None]
            if not widths:
                raise ColumnError(f"{cell.name}: contact column {index} holds {net} with no device beside it")
            narrow, wide = min(widths), max(widths)
            if not column.contacted:
                if wide[0] != narrow[0]:
                    raise ColumnError(f"{cell.name}: the series pair at column {index} joins fingers of "
                                      f"{narrow[0]} and {wide[0]} nm; an uncontacted pitch needs equal widths")
                cell.add("Activ", None, (left, *_span(t, side, narrow[0])[:1], right, _span(t, side, narrow[0])[1]))
                continue
            gate_left, gate_right = (any(i == index + step for i, _ in around) for step in (-1, 1))
            outer_left = positions[index - 1][1] if gate_left else left - enclosure
            outer_right = positions[index + 1][0] if gate_right else right + enclosure
            low, high = _span(t, side, narrow[0])
            cell.add("Activ", None, (outer_left, low, outer_right, high))
            if wide[0] > narrow[0]:
                # The wider gate's diffusion steps back Gat.d from the narrower gate's poly; contacts stay in the narrow part.
                step_left = outer_left + rules.nm("Gat_d") if narrow[1] < index else outer_left
                step_right = outer_right - rules.nm("Gat_d") if narrow[1] > index else outer_right
                wide_low, wide_high = _span(t, side, wide[0])
                cell.add("Activ", None, (step_left, wide_low, step_right, wide_high))
            if net in placement.internal:
                continue
            supply = net in SUPPLIES
            count, bottom = stack_place(t, low, high, side, supply, full)
            stack = contact_stack(rules, low, high, left, count, bottom)
            for box in stack:
                cell.add("Cont", net, box)
            cap = rules.nm("M1_c1")
            strip_low, strip_high = stack[0][1] - cap, stack[-1][3] + cap
            if supply:
                if net == "VSS":
                    strip_low = 0
                else:
                    strip_high = t.height
                cell.add("Metal1", net, (left, strip_low, right, strip_high))
            else:
                box = (left, strip_low, right, strip_high)
                cell.add("Metal1", net, box)
                devices.strips.append(Strip(net, side, index, box))
    return devices


def _span(template, side, width):
    """Diffusion of a finger, from its rail-side edge."""
    if side == "n":
        return template.nmos_bottom, template.nmos_bottom + width
    return template.pmos_top - width, template.pmos_top
