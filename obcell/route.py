from dataclasses import dataclass, field

import klayout.db as db

from .errors import ObcellError
from .netlist import SUPPLIES
from .pins import windows
from .place import Break, Contact, Gate, orders
from .template import region


class RouteError(ObcellError):
    pass


@dataclass(frozen=True)
class Shape:
    layer: str
    net: str
    box: tuple


@dataclass
class Cell:
    name: str
    width: int
    shapes: list = field(default_factory=list)
    labels: dict = field(default_factory=dict)

    def add(self, layer, net, box):
        self.shapes.append(Shape(layer, net, tuple(int(v) for v in box)))

    def boxes(self, layer, net=None, other=False):
        for shape in self.shapes:
            if shape.layer != layer:
                continue
            if net is None or (shape.net == net) != other:
                yield shape.box


# COMMON LAYERS

def frame(cell, template):
    """Boundary, rails, well and implant bands: what every cell of the row holds."""
    t, width = template, cell.width
    cell.add("prBoundary", None, (0, 0, width, t.height))
    for net, box in zip(("VSS", "VDD"), t.rail_boxes(width)):
        cell.add("Metal1", net, box)
        cell.labels[net] = ((box[0] + box[2]) // 2, (box[1] + box[3]) // 2)
    cell.add("NWell", None, (-t.nwell_side, t.nwell_bottom, width + t.nwell_side, t.nwell_top))
    cell.add("pSD", None, (-t.psd_side, t.psd_bottom, width + t.psd_side, t.psd_top))


def contact_stack(rules, low, high, left, toward_top):
    """Contacts of a column between low and high, packed toward one end."""
    size, space, enclosure = rules.nm("Cnt_a"), rules.nm("Cnt_b"), rules.nm("Cnt_c")
    room = high - low - 2 * enclosure
    count = (room + space) // (size + space)
    if count < 1:
        raise RouteError(f"diffusion {high - low} nm high holds no contact")
    boxes = []
    for index in range(count):
        if toward_top:
            top = high - enclosure - index * (size + space)
            boxes.append((left, top - size, left + size, top))
        else:
            bottom = low + enclosure + index * (size + space)
            boxes.append((left, bottom, left + size, bottom + size))
    return sorted(boxes, key=lambda b: b[1])


def ties(cell, template):
    """Tie lines under both rails, with one contact on the centre of each site, and the substrate tie's implant."""
    for net, box in template.tie_lines(cell.width):
        cell.add("Activ", net, box)
    for net, box in template.tie_contacts(cell.width):
        cell.add("Cont", net, box)
    cell.add("pSD", None, template.tie_implant(cell.width))


# DEVICE COLUMNS

def strip_starts(cell, template, placement, step=40):
    """Left edges for the diffusion strip: centred first, then stepping out to the side margins."""
    strip = placement.length(template)
    low, high = template.margin, cell.width - template.margin - strip
    if high < low:
        raise RouteError(f"{cell.name}: the diffusion strip of {strip} nm does not fit {cell.width} nm with its side margins")
    centre = (low + high) // 2
    centre -= centre % template.grid
    starts = {centre}
    for offset in range(step, high - low + step, step):
        starts.update(x for x in (centre - offset, centre + offset) if low <= x <= high)
    return sorted(starts, key=lambda x: (abs(x - centre), x))


def columns(cell, template, placement, start):
    """Diffusion, contacts, gate lines and the Metal1 over each contact column; returns the router's terminals."""
    t, rules = template, template.rules
    contact, gate_length, to_gate, enclosure = rules.nm("Cnt_a"), t.length, rules.nm("Cnt_f"), rules.nm("Cnt_c")

    for column in placement.columns:
        if (isinstance(column, Gate) and column.lone) or (isinstance(column, Contact) and not column.contacted):
            raise RouteError(f"{cell.name}: the channel router draws no lone device and no uncontacted series pitch")

    x = start + enclosure
    positions = []
    for column in placement.columns:
        if isinstance(column, Break):
            positions.append((x, x))
            x += 2 * enclosure + rules.nm("Act_b")
            continue
        size = contact if isinstance(column, Contact) else gate_length
        if isinstance(column, Gate):
            x += to_gate
        positions.append((x, x + size))
        x += size
        if isinstance(column, Gate):
            x += to_gate

    for column in placement.gates():
        if column.nmos.width > t.nmos_max or column.pmos.width > t.pmos_max:
            raise RouteError(f"{cell.name}: a finger is wider than the template allows")

    terminals = []
    for index, (column, (left, right)) in enumerate(zip(placement.columns, positions)):
        if isinstance(column, Break):
            continue
        if isinstance(column, Gate):
            n_low, n_high = t.nmos_bottom, t.nmos_bottom + column.nmos.width
            p_low, p_high = t.pmos_top - column.pmos.width, t.pmos_top
            cell.add("Activ", None, (left, n_low, right, n_high))
            cell.add("Activ", None, (left, p_low, right, p_high))
            bottom, top = n_low - rules.nm("Gat_c"), p_high + rules.nm("Gat_c")
            if column.split:
                cell.add("GatPoly", column.nmos.gate, (left, bottom, right, t.row_low + gate_length // 2))
                cell.add("GatPoly", column.pmos.gate, (left, t.row_high - gate_length // 2, right, top))
            else:
                cell.add("GatPoly", column.nmos.gate, (left, bottom, right, top))
            continue
        around = [(i, placement.columns[i]) for i in (index - 1, index + 1)
                  if 0 <= i < len(placement.columns) and isinstance(placement.columns[i], Gate)]
        for side, net in (("n", column.nmos), ("p", column.pmos)):
            widths = [(getattr(gate, "nmos" if side == "n" else "pmos").width, i) for i, gate in around]
            narrow, wide = min(widths), max(widths)
            gate_left, gate_right = (any(i == index + step for i, _ in around) for step in (-1, 1))
            outer_left = positions[index - 1][1] if gate_left else left - enclosure
            outer_right = positions[index + 1][0] if gate_right else right + enclosure
            low, high = _span(t, side, narrow[0])
            cell.add("Activ", None, (outer_left, low, outer_right, high))
            if wide[0] > narrow[0]:
                # The wider gate's diffusion steps back Gat.d from the narrower gate's poly; contacts stay in the narrow part.
                step_left = outer_left + rules.nm("Gat_d") if narrow[1] < index else outer_left
                step_right = outer_right - rules.nm("Gat_d") if narrow[1] > index else outer_right
                cell.add("Activ", None, (step_left, *_span(t, side, wide[0])[:1], step_right, _span(t, side, wide[0])[1]))
            if net in placement.internal:
                continue
            supply = net in SUPPLIES
            toward_top = (side == "n") != supply
            stack = contact_stack(rules, low, high, left, toward_top)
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
                terminals.append((net, side, (left, strip_low, right, strip_high)))
    return positions, terminals


def _span(template, side, width):
    """Diffusion of a finger, from its rail-side edge."""
    if side == "n":
        return template.nmos_bottom, template.nmos_bottom + width
    return template.pmos_top - width, template.pmos_top


# CHANNEL ROUTER

class Router:
    """Channel router: each signal net takes one channel row, on Metal1 or a Metal2 bridge, by negotiation."""

    def __init__(self, cell, template, placement, positions, terminals, pins, limit=40000, landings=None):
        self.cell, self.t, self.rules = cell, template, template.rules
        self.landings_per_contact = landings
        self.placement, self.positions, self.terminals, self.pins = placement, positions, terminals, pins
        self.limit, self.tried = limit, 0
        r = self.rules
        self.m1_space, self.m1_width, self.m1_area = r.nm("M1_b"), r.nm("M1_a"), r["M1_d"] * 1e6
        self.poly_space, self.poly_width = r.nm("Gat_b"), r.nm("Gat_a")
        self.contact, self.contact_space = r.nm("Cnt_a"), r.nm("Cnt_b")
        self.cap, self.poly_cover = r.nm("M1_c1"), r.nm("Cnt_d")
        self.bridge, self.double, self.cache, self.clashes, self.generation = False, False, {}, {}, 0
        self.commit_strips()

    def commit_strips(self):
        """Every signal strip as drawn so far; a net on both sides of one column crosses the channel."""
        by_column = {}
        for net, side, box in self.terminals:
            by_column.setdefault((net, box[0]), []).append(box)
        for (net, _), boxes in sorted(by_column.items()):
            if len(boxes) == 2:
                boxes = [(boxes[0][0], min(b[1] for b in boxes), boxes[0][2], max(b[3] for b in boxes))]
            for box in boxes:
                self.cell.add("Metal1", net, box)

    def groups(self):
        """Gate contacts to make: (net, row, gate indices)."""
        found = []
        for half in ("nmos", "pmos", "both"):
            current = None
            for index, column in enumerate(self.placement.columns):
                if not isinstance(column, Gate):
                    continue
                if half == "both" and not column.split:
                    net = column.nmos.gate
                elif half != "both" and column.split:
                    net = getattr(column, half).gate
                else:
                    current = None
                    continue
                row = {"nmos": "low", "pmos": "high", "both": None}[half]
                if current and current[0] == net and current[1] == row:
                    current[2].append(index)
                else:
                    current = [net, row, [index]]
                    found.append(current)
        return [(net, row, tuple(indices)) for net, row, indices in found]

    def route(self, passes=8, candidates=24):
        """Negotiated rip-up and reroute over each net's candidate routes, in a fixed net order.

        Each pass routes every net, in name order, on the candidate of least cost: its rank, the
        conflicts with the other nets' present choices weighted by the pass, and the history of
        conflicts that it met in earlier passes. The first pass without a conflict is kept. Returns the
        pins whose landing covers two tracks."""
        nets = sorted({term[0] for term in self.terminals} | {g[0] for g in self.groups()} | set(self.pins))
        for net in nets:
            if net in SUPPLIES:
                raise RouteError(f"{self.cell.name}: a gate on the supply {net}; the TIE pattern gives constants")
        options = {net: self.choices(net, candidates) for net in nets}
        for net, found in options.items():
            if not found:
                raise RouteError(f"{self.cell.name}: net {net} found no legal route after {self.tried} candidates")

        # Landings across two pin tracks rank first wherever they settle. Their search has a budget of its
        # own, and when no set of them settles the single landings are negotiated alone, as before.
        spent, self.tried = self.tried, 0
        doubles = {net: self.choices(net, candidates, double=True) if net in self.pins else [] for net in nets}
        wider = {net: doubles[net] + found for net, found in options.items()}
        self.tried = spent
        for trial in (wider, options):
            self.clashes = {}
            chosen = negotiate(nets, {net: len(found) for net, found in trial.items()},
                               lambda net, index, other, other_index: self.clash(net, index, other, other_index, trial),
                               passes)
            if not isinstance(chosen, set):
                options = trial
                break
        if isinstance(chosen, set):
            raise RouteError(f"{self.cell.name}: nets {', '.join(sorted(chosen))} still clash after {passes} passes")
        for net in nets:
            shapes, label = options[net][chosen[net]]
            for shape in shapes:
                self.cell.add(*shape)
            if label:
                self.cell.labels[net] = label
        self.generation += 1
        return {net for net in self.pins if options is wider and chosen[net] < len(doubles[net])}

    def choices(self, net, count, double=False):
        """Up to count distinct legal routes of one net against the fixed shapes only: Metal1 first, then bridges.
        With double, only routes whose pin landing covers two pin tracks."""
        groups = [g for g in self.groups() if g[0] == net]
        rows = {g[1] for g in groups if g[1]}
        if len(rows) > 1:
            raise RouteError(f"{self.cell.name}: net {net} gates both split halves; one channel row a net")
        found, seen = [], set()
        self.double = double
        for self.bridge in (False, True):
            streams = [self.try_row(net, row, groups) for row in (sorted(rows) if rows else ["low", "high"])]
            while streams and len(found) < count:
                for stream in list(streams):
                    whole = next(stream, None)
                    if whole is None:
                        streams.remove(stream)
                        continue
                    key = self.signature(net, whole)
                    if key not in seen:
                        seen.add(key)
                        found.append((whole, self.cell.labels.get(net)))
                    if len(found) >= count:
                        break
        self.bridge = self.double = False
        return found

    def signature(self, net, whole):
        """Routes that differ by less than a quarter of the site are the same choice."""
        step = self.t.site // 4
        return tuple(sorted((layer, tuple(v // step for v in box)) for layer, name, box in whole
                            if name == net and layer in ("Cont", "Metal1", "Metal2")))

    def clash(self, net, index, other, other_index, options):
        key = (net, index, other, other_index) if net < other else (other, other_index, net, index)
        if key not in self.clashes:
            (mine, my_label), (theirs, their_label) = options[net][index], options[other][other_index]
            self.clashes[key] = not (self.legal(net, mine + theirs) and self.legal(other, theirs + mine)
                                     and self.reachable(my_label, mine, theirs) and self.reachable(their_label, theirs, mine))
        return self.clashes[key]

    def reachable(self, label, mine, shapes):
        """The block's router lands a Via1 on the pin with a Metal2 pad along its track. On every track that
        the landing covers, some place must keep that pad clear of every other net's Metal2."""
        wires = region([box for layer, _, box in shapes if layer == "Metal2"])
        if label is None or wires.is_empty():
            return True
        landing = region([next(box for layer, _, box in mine if layer == "Metal1"
                               and ((box[0] + box[2]) // 2, (box[1] + box[3]) // 2) == label)])
        tracks = [x for x in self.t.pin_tracks(self.cell.width) if windows(landing, db.Region(), x, self.t)]
        return all(windows(landing, wires, x, self.t) for x in tracks)

    def row_y(self, row):
        return self.t.row_low if row == "low" else self.t.row_high

    def try_row(self, net, row, groups):
        y = self.row_y(row)
        half = self.contact // 2
        fixed = []
        for name, side, (left, low, right, high) in self.terminals:
            if name != net:
                continue
            if side == "n":
                high = max(high, y + half)
            else:
                low = min(low, y - half)
            fixed.append(("Metal1", net, (left, low, right, high)))
        return self.search(net, y, groups, fixed)

    def search(self, net, y, groups, placed):
        """Depth first over the gate contacts, then the pin: every whole legal route, in order."""
        if groups:
            for shapes in self.contacts(net, y, groups[0], placed):
                yield from self.search(net, y, groups[1:], shapes)
            return
        if net in self.pins:
            found = 0
            for shapes in self.landings(net, y, placed):
                whole = self.with_bar(net, y, shapes)
                if self.legal(net, whole, final=True):
                    yield whole
                    found += 1
                    if found == self.landings_per_contact:
                        return
            return
        whole = self.with_bar(net, y, placed)
        if self.legal(net, whole, final=True):
            yield whole

    def with_bar(self, net, y, shapes):
        """The net's Metal1 bar along its row, from its leftmost to its rightmost point there, or its Metal2 bridge."""
        half = self.contact // 2
        points = [box for layer, name, box in shapes if layer == "Metal1" and name == net and box[1] <= y - half and box[3] >= y + half]
        if len(points) < 2:
            return shapes
        if self.bridge:
            return shapes + self.bridge_shapes(net, y, points, [b for l, n, b in shapes if l == "Metal1" and n == net])
        left, right = min(b[0] for b in points), max(b[2] for b in points)
        return shapes + [("Metal1", net, (left, y - half, right, y + half))]

    def bridge_shapes(self, net, y, points, metal):
        """A Via1 on each separate piece of the net in the row, joined by one Metal2 bar."""
        r = self.rules
        pieces = []
        for left, _, right, _ in sorted(points):
            if pieces and left <= pieces[-1][1]:
                pieces[-1][1] = max(pieces[-1][1], right)
            else:
                pieces.append([left, right])
        via, across, along = r.nm("V1_a"), r.nm("V1_c"), r.nm("V1_c1")
        shapes, centres = [], []
        for left, right in pieces:
            x = (left + right) // 2
            x -= x % self.t.grid
            centres.append(x)
            shapes.append(("Via1", net, (x - via // 2, y - via // 2, x + via // 2, y + via // 2)))
            pad = (x - via // 2 - across, y - via // 2 - along, x + via // 2 + across, y + via // 2 + along)
            # A gate contact's island alone falls short of M1.d, so its pad grows along the row.
            island = region(metal + [pad]).interacting(region([pad]))
            short = self.m1_area - island.area()
            if short > 0:
                grow = -(-int(short) // (2 * (pad[3] - pad[1])))
                grow += -grow % self.t.grid
                pad = (pad[0] - grow, pad[1], pad[2] + grow, pad[3])
            shapes.append(("Metal1", net, pad))
        height = max(r.nm("Mn_a"), via + 2 * r.nm("Mn_c"))
        cap = via // 2 + r.nm("Mn_c1")
        shapes.append(("Metal2", net, (min(centres) - cap, y - height // 2, max(centres) + cap, y + height // 2)))
        return shapes

    def candidates(self, centre, low, high):
        step = self.t.grid
        xs = range(low - low % step, high + 1, step)
        return sorted(xs, key=lambda x: (abs(x - centre), x))

    def contacts(self, net, y, group, placed):
        _, _, indices = group
        spans = [self.positions[i] for i in indices]
        first, last = spans[0][0], spans[-1][1]
        centre = (first + last) // 2
        pitch = self.contact + 2 * self.rules.nm("Cnt_f") + self.t.length
        half, pad = self.contact // 2, self.contact // 2 + self.poly_cover
        bar = self.poly_width // 2
        for x in self.candidates(centre, first - 2 * pitch, last + 2 * pitch):
            if x - pad < self.poly_space // 2 or x + pad > self.cell.width - self.poly_space // 2:
                continue
            for across, along in ((half + self.cap, half), (half, half + self.cap)):
                self.tried += 1
                if self.tried > self.limit:
                    raise RouteError(f"{self.cell.name}: no route within {self.limit} candidates")
                poly = [("GatPoly", net, (x - pad, y - pad, x + pad, y + pad)),
                        ("GatPoly", net, (min(first, x), y - bar, max(last, x), y + bar))]
                shapes = placed + poly + [("Cont", net, (x - half, y - half, x + half, y + half)),
                                          ("Metal1", net, (x - across, y - along, x + across, y + along))]
                if self.legal(net, self.with_bar(net, y, shapes)):
                    yield shapes

    def landings(self, net, y, placed):
        across, along = self.t.via_landing()
        points = [box for layer, name, box in placed if layer == "Metal1" and name == net]
        centre = (min(b[0] for b in points) + max(b[2] for b in points)) // 2 if points else self.cell.width // 2
        # A landing centred on its row reaches within M1.b of the other row's bars, so one flush
        # with the row's outer edge follows, leaving the other row free above or below it.
        half = self.contact // 2
        outward = -1 if y == self.t.row_low else 1
        tracks = self.t.pin_tracks(self.cell.width)
        if self.double:
            spans = [(x, x + self.t.pin_pitch) for x in tracks if x + self.t.pin_pitch in tracks]
            lengths = [0]
        else:
            spans = [(x, x) for x in tracks]
            # A pin of little metal otherwise falls short of M1.d, so longer landings follow the plain ones.
            lengths = [0, 2 * self.t.grid * 4, 2 * self.t.grid * 8, 2 * self.t.grid * 12]
        for first, last in sorted(spans, key=lambda span: (abs(span[0] + span[1] - 2 * centre), span)):
            for extra in lengths:
                for wide, tall in ((across, along + extra), (along + extra, across)):
                    for middle in (y, y + outward * (tall // 2 - half)):
                        self.tried += 1
                        box = (first - wide // 2, middle - tall // 2, last + wide // 2, middle + tall // 2)
                        self.cell.labels[net] = ((box[0] + box[2]) // 2, middle)
                        yield placed + [("Metal1", net, box)]

    # LEGALITY

    def committed(self, layer, net=None, other=False):
        """Merged shapes already in the cell, kept until the cell gains more."""
        key = (layer, net, other, self.generation)
        if key not in self.cache:
            self.cache[key] = region(list(self.cell.boxes(layer, net, other)))
        return self.cache[key]

    def legal(self, net, shapes, final=False):
        own = {layer: [box for l, n, box in shapes if l == layer and n == net] for layer in ("Metal1", "GatPoly", "Cont")}
        width = self.cell.width
        metal = region(own["Metal1"])
        foreign = [box for l, n, box in shapes if l == "Metal1" and n != net]
        others = self.committed("Metal1", net, True) + region(foreign) if foreign else self.committed("Metal1", net, True)
        if not self._apart(metal, others, self.m1_space, self.m1_width):
            return False
        edge = self.m1_space // 2
        if metal.bbox().left < edge or metal.bbox().right > width - edge:
            return False
        if own["GatPoly"]:
            poly = (region(own["GatPoly"]) + self.committed("GatPoly", net)).merged()
            other_poly = self.committed("GatPoly", net, True)
            if not self._apart(poly, other_poly, self.poly_space, self.poly_width):
                return False
            active = self.committed("Activ")
            extra = region(own["GatPoly"])
            if extra.interacting(active).count() or extra.separation_check(active, self.rules.nm("Gat_d")).count():
                return False
            contacts = region(own["Cont"])
            all_contacts = self.committed("Cont")
            if contacts.separation_check(active, self.rules.nm("Cnt_e")).count():
                return False
            if contacts.separation_check(all_contacts, self.contact_space).count():
                return False
            if not (contacts - region(own["GatPoly"]).sized(-self.poly_cover)).is_empty():
                return False
        wires = [box for l, n, box in shapes if l == "Metal2" and n == net]
        if wires:
            r = self.rules
            second = region(wires)
            other_second = self.committed("Metal2", net, True)
            if not self._apart(second, other_second, r.nm("Mn_b"), r.nm("Mn_a")):
                return False
            if second.bbox().left < r.nm("Mn_b") // 2 or second.bbox().right > width - r.nm("Mn_b") // 2:
                return False
            vias = region([box for l, n, box in shapes if l == "Via1" and n == net])
            if vias.separation_check(self.committed("Via1", net, True), r.nm("V1_b")).count():
                return False
            if vias.space_check(r.nm("V1_b")).count():
                return False
            if final and any(polygon.area() < r["Mn_d"] * 1e6 for polygon in second.each()):
                return False
        if final:
            for polygon in metal.each():
                if polygon.area() < self.m1_area:
                    return False
        return True

    @staticmethod
    def _apart(mine, others, space, width):
        if mine.interacting(others).count():
            return False
        if mine.separation_check(others, space).count():
            return False
        if mine.space_check(space).count() or mine.width_check(width).count():
            return False
        return True


# NEGOTIATION

def negotiate(nets, sizes, clash, passes):
    """Index of the chosen candidate of each net, or the set of nets that still clash after the last pass."""
    history = {net: [0] * sizes[net] for net in nets}
    chosen = {}
    for number in range(1, passes + 1):
        for net in nets:
            def cost(index):
                clashes = sum(clash(net, index, other, chosen[other]) for other in chosen if other != net)
                return (number * clashes + history[net][index], index)
            chosen[net] = min(range(sizes[net]), key=cost)
        clashing = {net for net in nets for other in nets if other != net and clash(net, chosen[net], other, chosen[other])}
        if not clashing:
            return chosen
        for net in clashing:
            history[net][chosen[net]] += 1
    return clashing


# CELL

# A retry keeps this many pin landings a gate contact place, so that its candidates also move the contacts.
# NAND2 and NOR2 need that: the gate between the output's two contact columns takes its contact off centre.
LANDINGS = 4

# A cell that routes in none of its planned sites is drawn up to this many sites wider; sign-off's goals
# then show it as an area miss with its width.
EXTRA_SITES = 4


def make_cell(netlist, info, template, placements=None, extra_sites=EXTRA_SITES):
    """Shapes of one cell at the narrowest width from its planned sites up that routes."""
    netlist.check_length(template.length)
    planned = template.planned_width(netlist.name)
    if info.is_tap or not netlist.transistors:
        cell = Cell(netlist.name, planned)
        frame(cell, template)
        if info.is_tap:
            ties(cell, template)
        return cell
    if placements is None:
        placements = orders(netlist, template)
    problems = []
    for width in range(planned, planned + (extra_sites + 1) * template.site, template.site):
        try:
            return _routed(netlist, template, placements, width, list(info.pins))
        except RouteError as problem:
            problems.append(f"{width // template.site} sites: {problem}")
    raise RouteError(f"{netlist.name}: no placement routes; " + "; ".join(problems[:4]))


def _routed(netlist, template, placements, width, pins):
    """The first placement that routes in this width, at the strip offset that lands the most pins on two tracks."""
    problems = []
    probe = Cell(netlist.name, width)
    starts = []
    for placement in placements:
        try:
            starts.append(strip_starts(probe, template, placement))
        except RouteError as problem:
            problems.append(str(problem))
            starts.append([])
    # Every placement at its centred strip first, then each one moved a step further out
    trials = sorted((rank, index) for index, options in enumerate(starts) for rank in range(len(options)))
    for rank, index in trials:
        for landings in (None, LANDINGS):
            try:
                cell, doubled = _attempt(netlist, template, placements[index], starts[index][rank], width, pins, landings)
            except RouteError as problem:
                problems.append(str(problem))
                continue

            # A strip moved to either side margin can leave room beside it for a landing across two tracks.
            for start in (min(starts[index]), max(starts[index])):
                if len(doubled) == len(pins) or start == starts[index][rank]:
                    continue
                try:
                    moved, more = _attempt(netlist, template, placements[index], start, width, pins, landings)
                except RouteError:
                    continue
                if len(more) > len(doubled):
                    cell, doubled = moved, more
            return cell
    raise RouteError("; ".join(problems[:2]) or "no placement")


def _attempt(netlist, template, placement, start, width, pins, landings=None):
    """One placement at one strip offset, routed; the cell and its pins on two tracks."""
    cell = Cell(netlist.name, width)
    frame(cell, template)
    ties(cell, template)
    positions, terminals = columns(cell, template, placement, start)
    return cell, Router(cell, template, placement, positions, terminals, pins, landings=landings).route()
