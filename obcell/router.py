import heapq
import math
from dataclasses import dataclass, field

from .errors import ObcellError
from .netlist import SUPPLIES
from .shapes import centred, distance, hull


class RouteError(ObcellError):
    pass


# Layers whose shapes of two nets must keep a space, and the rule that gives it. A landing's Metal2 keep-out
# stands for the Via1 pad that the block's router puts on the pin.
SPACES = {("Metal1", "Metal1"): "M1_b", ("GatPoly", "GatPoly"): "Gat_b", ("Cont", "Cont"): "Cnt_b",
          ("Metal2", "Metal2"): "Mn_b", ("Metal2", "keep"): "Mn_b", ("Via1", "Via1"): "V1_b"}

# Relative costs, in units of one in-cell row pitch of Metal1
VERTICAL, POLY, STUB, VIA, SECOND = 1.5, 2.0, 1.5, 8.0, 4.0
CONTACT, SINGLE, DOUBLE, NODE, NOTCH = 1.0, 2.5, 0.5, 0.05, 3.0


@dataclass
class Resource:
    """Something a net can occupy: a node, a wire, a contact or a landing, with the shapes it draws."""
    shapes: tuple
    base: float
    owner: str = None
    allowed: object = None
    label: tuple = None


@dataclass
class Graph:
    resources: list = field(default_factory=list)
    edges: dict = field(default_factory=dict)
    terminals: dict = field(default_factory=dict)
    conflicts: list = field(default_factory=list)
    notches: list = field(default_factory=list)
    vertex_resource: dict = field(default_factory=dict)

    def resource(self, shapes, base, owner=None, label=None):
        self.resources.append(Resource(tuple(shapes), base, owner, label=label))
        return len(self.resources) - 1

    def join(self, first, second, resource, net=None):
        self.edges.setdefault((net, first), []).append((second, resource))
        self.edges.setdefault((net, second), []).append((first, resource))

    def neighbours(self, net, vertex):
        yield from self.edges.get((None, vertex), ())
        yield from self.edges.get((net, vertex), ())


# ROUTING GRAPH

class GraphBuilder:
    """The routing graph of one cell: Metal1 rows and columns, gate contacts and poly bars, Via1 and vertical
    Metal2 on the block's tracks, and the landings of the pins."""

    def __init__(self, devices, template, pins):
        self.d, self.t, self.r = devices, template, template.rules
        self.cell, self.pins = devices.cell, list(pins)
        self.half = self.r.nm("M1_a") // 2
        self.fixed = {}
        for shape in self.cell.shapes:
            self.fixed.setdefault(shape.layer, []).append((shape.net, shape.box))
        self.rows = self.t.rows
        self.columns_x = self.xs()
        self.graph = Graph()

    def build(self):
        self.metal1()
        self.second()
        self.gates()
        self.strips()
        self.landings()
        self.screen()
        self.graph.conflicts, self.graph.notches = conflicts(self.graph.resources, self.r)
        return self.graph

    # METAL1
    def xs(self):
        centres = set(self.d.contact_centres()) | set(self.d.gate_centres()) | set(self.t.pin_tracks(self.cell.width))
        edge = self.r.nm("M1_b") // 2 + self.half
        return sorted(x for x in centres if edge <= x <= self.cell.width - edge)

    def metal1(self):
        g, h = self.graph, self.half
        xs, rows = self.columns_x, self.rows
        for x in xs:
            for y in rows:
                g.vertex_resource[("m1", x, y)] = g.resource([("Metal1", centred(x, y, 2 * h, 2 * h))], NODE)
        pitch = self.t.inner_pitch
        for y in rows:
            for left, right in zip(xs, xs[1:]):
                box = (left - h, y - h, right + h, y + h)
                g.join(("m1", left, y), ("m1", right, y), g.resource([("Metal1", box)], (right - left) / pitch))
        for x in xs:
            for low, high in zip(rows, rows[1:]):
                box = (x - h, low - h, x + h, high + h)
                g.join(("m1", x, low), ("m1", x, high), g.resource([("Metal1", box)], VERTICAL * (high - low) / pitch))

    # VIA1 AND METAL2
    def second(self):
        g, r, t = self.graph, self.r, self.t
        via = r.nm("V1_a")
        across, along = t.via_landing()
        pad_across, pad_along = t.via_pad()
        pitch = t.inner_pitch
        edge = r.nm("Mn_b") // 2 + pad_across // 2
        tracks = [x for x in t.pin_tracks(self.cell.width) if edge <= x <= self.cell.width - edge and x in self.columns_x]
        for x in tracks:
            for y in self.rows:
                pad = centred(x, y, pad_across, pad_along)
                g.vertex_resource[("m2", x, y)] = g.resource([("Metal2", pad)], NODE)
                shapes = [("Via1", centred(x, y, via, via)), ("Metal1", centred(x, y, along, across)), ("Metal2", pad)]
                g.join(("m1", x, y), ("m2", x, y), g.resource(shapes, VIA))
            for low, high in zip(self.rows, self.rows[1:]):
                box = (x - pad_across // 2, low - pad_along // 2, x + pad_across // 2, high + pad_along // 2)
                g.join(("m2", x, low), ("m2", x, high), g.resource([("Metal2", box)], SECOND * (high - low) / pitch))

    # GATE CONTACTS AND POLY BARS
    def gates(self):
        g, r = self.graph, self.r
        contact, cover, pad = r.nm("Cnt_a"), r.nm("Cnt_a") + 2 * r.nm("M1_c1"), r.nm("Cnt_a") + 2 * r.nm("Cnt_d")
        bar = r.nm("Gat_a")
        pitch = self.t.inner_pitch
        step = r.nm("Cnt_a") // 2 + r.nm("Cnt_f") + self.t.length // 2
        # A pad beside its line either touches it or keeps Gat.b from it, since a narrower gap is a poly notch.
        flush = pad // 2 + self.t.length // 2
        sizes = (r.snap_up(step / 3), r.snap_up(2 * step / 3), flush, flush + r.nm("Gat_b"), 2 * step)
        shifts = sorted({0, *(sign * size for sign in (-1, 1) for size in sizes)})
        for index, line in enumerate(self.d.lines):
            vertex = ("gate", index)
            self.graph.terminals.setdefault(line.net, []).append(vertex)
            for y in self.rows:
                for dx in shifts:
                    x = line.x + dx
                    for y_contact in self.contact_heights(line, x, y):
                        poly = [("GatPoly", centred(x, y_contact, pad, pad)),
                                ("GatPoly", (min(x, line.x) - bar // 2, y_contact - bar // 2, max(x, line.x) + bar // 2, y_contact + bar // 2))]
                        if line.half == "n" and y_contact > line.box[3]:
                            poly.append(("GatPoly", (line.box[0], line.box[3], line.box[2], y_contact)))
                        if line.half == "p" and y_contact < line.box[1]:
                            poly.append(("GatPoly", (line.box[0], y_contact, line.box[2], line.box[1])))
                        if not self.poly_clear(poly, {index}):
                            continue
                        hole = centred(x, y_contact, contact, contact)
                        if not self.contact_clear(hole):
                            continue
                        # Each node within a column step, so that a contact off its gate can join the row beside it
                        for node in (value for value in self.columns_x if abs(value - x) <= step):
                            node_box = centred(node, y, 2 * self.half, 2 * self.half)
                            for wide, tall in ((cover, contact), (contact, cover)):
                                metal = hull(centred(x, y_contact, wide, tall), node_box)
                                cost = CONTACT + (abs(dx) + abs(y_contact - y) + abs(node - x)) / pitch + (wide < tall) * 0.1
                                resource = g.resource(poly + [("Cont", hole), ("Metal1", metal)], cost, line.net)
                                g.join(vertex, ("m1", node, y), resource, line.net)
        self.bars()

    def contact_heights(self, line, x, y):
        """Contact centres for one row: on the row, or at the end of the contact window nearest it."""
        low, high = self.window(line, x)
        # A split or lone half takes its contact on its own side of the channel, so two halves never cross.
        if low > high or (line.half == "n" and y > self.t.row_low) or (line.half == "p" and y < self.t.row_high):
            return []
        reach = self.t.inner_pitch // 2
        found = []
        for value in (y, low, high):
            value = min(max(value, low), high)
            if abs(value - y) <= reach and value not in found:
                found.append(value)
        return found

    def window(self, line, x):
        """Lowest and highest centre of a gate contact at x where Cnt.e and Gat.d hold to every diffusion, and a
        split half stays on its own side of the channel."""
        r, grid = self.r, self.t.grid
        half_pad, half_hole = r.nm("Cnt_a") // 2 + r.nm("Cnt_d"), r.nm("Cnt_a") // 2
        middle = self.t.height // 2
        low, high = -10**9, 10**9
        for _, box in self.fixed.get("Activ", ()):
            for half, rule in ((half_pad, r.nm("Gat_d")), (half_hole, r.nm("Cnt_e"))):
                gap = max(box[0] - (x + half), (x - half) - box[2], 0)
                if gap >= rule:
                    continue
                need = half + math.ceil(math.sqrt(rule * rule - gap * gap))
                if (box[1] + box[3]) // 2 < middle:
                    low = max(low, box[3] + need)
                else:
                    high = min(high, box[1] - need)
        if line.half == "n":
            high = min(high, self.t.pmos_top)
        if line.half == "p":
            low = max(low, self.t.nmos_bottom)
        return low + (-low) % grid, high - high % grid

    def poly_clear(self, poly, attached):
        r = self.r
        for _, box in poly:
            if any(distance(box, other) < r.nm("Gat_d") for _, other in self.fixed.get("Activ", ())):
                return False
            for index, line in enumerate(self.d.lines):
                if index not in attached and distance(box, line.box) < r.nm("Gat_b"):
                    return False
        return True

    def contact_clear(self, hole):
        r = self.r
        if any(distance(hole, other) < r.nm("Cnt_e") for _, other in self.fixed.get("Activ", ())):
            return False
        return all(distance(hole, other) >= r.nm("Cnt_b") for _, other in self.fixed.get("Cont", ()))

    def bars(self):
        """Poly bars joining lines of one net in neighbouring gate columns, across the contact column between them.
        A split or lone half reaches its bar by a longer line. Such bars are tried every half bar width from the NMOS
        to the PMOS diffusion edge, not only on the Metal1 rows; those within Gat.d of diffusion are dropped."""
        g, bar, pitch = self.graph, self.r.nm("Gat_a"), self.t.inner_pitch
        by_column = {}
        for index, line in enumerate(self.d.lines):
            by_column.setdefault(line.column, []).append((index, line))
        columns = sorted(by_column)
        step = self.t.grid * (bar // 2 // self.t.grid)
        channel = range(self.t.nmos_bottom, self.t.pmos_top, step)
        for left_column, right_column in zip(columns, columns[1:]):
            for (first, left), (second, right) in ((a, b) for a in by_column[left_column] for b in by_column[right_column]):
                if left.net != right.net:
                    continue
                halves = left.half == "both" and right.half == "both"
                for y in self.rows if halves else channel:
                    shapes = [("GatPoly", (left.x - bar // 2, y - bar // 2, right.x + bar // 2, y + bar // 2))]
                    shapes += [("GatPoly", box) for box in (reach(left, y, bar), reach(right, y, bar)) if box]
                    if self.poly_clear(shapes, {first, second}):
                        resource = g.resource(shapes, POLY * (right.x - left.x) / pitch, left.net)
                        g.join(("gate", first), ("gate", second), resource, left.net)

    # SIGNAL STRIPS
    def strips(self):
        """Each signal strip joins the nodes of its column that it covers, or the nearest row by a stub."""
        g, h, pitch = self.graph, self.half, self.t.inner_pitch
        for index, strip in enumerate(self.d.strips):
            vertex = ("strip", index)
            g.terminals.setdefault(strip.net, []).append(vertex)
            x = (strip.box[0] + strip.box[2]) // 2
            if x not in self.columns_x:
                raise RouteError(f"{self.cell.name}: strip of {strip.net} at x {x} nm lies inside the side margin")
            low, high = strip.box[1], strip.box[3]
            covered = [y for y in self.rows if y - h < high and y + h > low]
            for y in covered:
                g.join(vertex, ("m1", x, y), None, strip.net)
            below = [y for y in self.rows if y + h <= low]
            above = [y for y in self.rows if y - h >= high]
            for y in ([max(below)] if below else []) + ([min(above)] if above else []):
                box = (strip.box[0], min(y - h, low), strip.box[2], max(y + h, high))
                resource = g.resource([("Metal1", box)], STUB * abs(y - (low + high) / 2) / pitch, strip.net)
                g.join(vertex, ("m1", x, y), resource, strip.net)

    # PIN LANDINGS
    def landings(self):
        g, t = self.graph, self.t
        across, along = t.via_landing()
        pad_across, pad_along = t.via_pad()
        tracks = [x for x in t.pin_tracks(self.cell.width) if x in self.columns_x]
        length = along
        for net in self.pins:
            vertex = ("pin", net)
            g.terminals.setdefault(net, []).append(vertex)
            for x in tracks:
                for y in self.rows:
                    single = [("Metal1", centred(x, y, length, across)), ("keep", centred(x, y, pad_across, pad_along))]
                    g.join(("m1", x, y), vertex, g.resource(single, SINGLE, net, label=(x, y)), net)
                    other = x + t.pin_pitch
                    if other not in tracks:
                        continue
                    double = [("Metal1", (x - along // 2, y - across // 2, other + along // 2, y + across // 2)),
                              ("keep", centred(x, y, pad_across, pad_along)), ("keep", centred(other, y, pad_across, pad_along))]
                    resource = g.resource(double, DOUBLE, net, label=((x + other) // 2, y))
                    g.join(("m1", x, y), vertex, resource, net)
                    g.join(("m1", other, y), vertex, resource, net)

    # FIXED SHAPES
    def screen(self):
        """Which nets may use each resource, against the shapes drawn before routing."""
        r, width = self.r, self.cell.width
        for resource in self.graph.resources:
            nets = set()
            for layer, box in resource.shapes:
                if layer in ("Metal1", "Metal2"):
                    space = r.nm("M1_b") if layer == "Metal1" else r.nm("Mn_b")
                    if box[0] < space // 2 or box[2] > width - space // 2:
                        nets.add(None)
                    for net, other in self.fixed.get(layer, ()):
                        if distance(box, other) < space:
                            nets.add(net)
            owner = resource.owner
            if None in nets:
                resource.allowed = ""
            elif owner:
                resource.allowed = owner if nets <= {owner} else ""
            elif len(nets) == 1:
                resource.allowed = next(iter(nets))
            elif nets:
                resource.allowed = ""


def reach(line, y, bar):
    """Poly that lengthens a split or lone half to a bar at height y, or None."""
    if line.half == "n" and y + bar // 2 > line.box[3]:
        return (line.box[0], line.box[3], line.box[2], y + bar // 2)
    if line.half == "p" and y - bar // 2 < line.box[1]:
        return (line.box[0], y - bar // 2, line.box[2], line.box[1])
    return None


def shape_pairs(resources, rules):
    """Distinct shapes as {shape: number}, the resources that draw each, and each pair of distinct shapes closer
    than their layers' space, with the first layer of its rule and the gap."""
    shapes, users = {}, []
    for index, resource in enumerate(resources):
        for shape in resource.shapes:
            if shape not in shapes:
                shapes[shape] = len(users)
                users.append([])
            users[shapes[shape]].append(index)
    pairs = {}
    for (first, second), rule in SPACES.items():
        space = rules.nm(rule)
        items = sorted((box, number, layer) for (layer, box), number in shapes.items() if layer in (first, second))
        for position, (box, number, layer) in enumerate(items):
            reach = box[2] + space
            for other, other_number, other_layer in items[position + 1:]:
                if other[0] >= reach:
                    break
                if first != second and layer == other_layer:
                    continue
                if other[1] >= box[3] + space or box[1] >= other[3] + space:
                    continue
                gap = distance(box, other)
                if gap < space:
                    pairs[number, other_number] = (first, gap)
    return shapes, users, pairs


def conflicts(resources, rules):
    """For each resource, the others whose shapes come closer than their layers' space; and the others whose
    poly would leave a notch under Gat.b if one net took both. Shapes repeat across resources, so pairs are
    found between distinct shapes first."""
    _, users, pairs = shape_pairs(resources, rules)
    near = set(pairs)
    touching = {pair for pair, (first, gap) in pairs.items() if first == "GatPoly" and gap > 0}
    found = [set() for _ in resources]
    notches = [set() for _ in resources]
    # Resources that draw one shape overlap each other.
    for sharing in users:
        if len(sharing) > 1:
            for index in sharing:
                found[index].update(sharing)
    for pairs, table in ((near, found), (touching, notches)):
        for first, second in pairs:
            for index in users[first]:
                table[index].update(users[second])
            for index in users[second]:
                table[index].update(users[first])
    for index in range(len(resources)):
        found[index].discard(index)
        notches[index].discard(index)
    return [tuple(sorted(item)) for item in found], [tuple(sorted(item)) for item in notches]


# NEGOTIATED ROUTING

@dataclass
class Routes:
    """Resources of each net after the last pass, and the pass count it took."""
    used: dict
    passes: int


def route(graph, nets, passes=16, name="cell", check=None):
    """PathFinder: every net as a tree grown from its terminals by shortest paths, ripped up and rerouted
    in a fixed order, with present and history costs on shared or too close resources. A pass without clashes
    is offered to check, which returns the resources to avoid when the drawn result cannot stand."""
    order = sorted(nets, key=lambda net: (-len(graph.terminals.get(net, ())), net))
    for net in order:
        if net in SUPPLIES:
            raise RouteError(f"{name}: a gate on the supply {net}; the TIE pattern gives constants")
    history = [0.0] * len(graph.resources)
    occupants = [set() for _ in graph.resources]
    used = {net: set() for net in order}
    pressure = 0.5
    clashing = set()
    for number in range(1, passes + 1):
        for net in order:
            for index in used[net]:
                occupants[index].discard(net)
            used[net] = grow(graph, net, graph.terminals.get(net, []), history, occupants, pressure, name)
            for index in used[net]:
                occupants[index].add(net)
        clashing = clashes(graph, used, occupants)
        if not clashing:
            avoid = check(used) if check else set()
            if not avoid:
                return Routes(used, number)
            clashing = {(net, index) for net, indices in used.items() for index in indices if index in avoid}
        for net, index in clashing:
            history[index] += 1.0
        pressure *= 1.6
    nets_left = sorted({net for net, _ in clashing})
    problem = RouteError(f"{name}: nets {', '.join(nets_left)} still clash after {passes} passes "
                         f"({len(clashing)} clashing resources)")
    problem.used = used
    raise problem


def clashes(graph, used, occupants):
    found = set()
    for net, indices in used.items():
        for index in indices:
            neighbours = occupants[index] | set().union(*(occupants[other] for other in graph.conflicts[index]))
            if neighbours - {net}:
                found.add((net, index))
    return found


def grow(graph, net, terminals, history, occupants, pressure, name):
    """One net's tree: from its first terminal, the cheapest path to the nearest terminal not yet reached, until
    all are in."""
    if not terminals:
        return set()
    tree, owned = {terminals[0]}, set()
    resource_of = graph.vertex_resource
    known = {}

    def cost(index):
        if index is None or index in owned:
            return 0.0
        if index not in known:
            resource = graph.resources[index]
            if resource.allowed == "" or (resource.allowed is not None and resource.allowed != net):
                known[index] = None
            else:
                others = set(occupants[index])
                for other in graph.conflicts[index]:
                    others |= occupants[other]
                others.discard(net)
                # Poly of this net that would leave a notch costs a fill in the channel, so it is dearer, not barred.
                notch = NOTCH if owned.intersection(graph.notches[index]) else 0.0
                known[index] = (resource.base + notch + history[index]) * (1.0 + pressure * len(others))
        return known[index]

    for _ in terminals[1:]:
        known.clear()
        targets = set(terminals) - tree
        if not targets:
            break
        best = {vertex: 0.0 for vertex in tree}
        back = {}
        # A pin is a sink: two landings of one net are not joined through it.
        heap = [(0.0, vertex) for vertex in sorted(tree) if vertex[0] != "pin"]
        heapq.heapify(heap)
        reached = None
        while heap:
            value, vertex = heapq.heappop(heap)
            if value > best.get(vertex, float("inf")):
                continue
            if vertex in targets:
                reached = vertex
                break
            if vertex[0] == "pin":
                continue
            for other, edge in graph.neighbours(net, vertex):
                step = cost(edge)
                if step is None:
                    continue
                node = cost(resource_of.get(other)) if other[0] in ("m1", "m2") else 0.0
                if node is None:
                    continue
                total = value + step + node
                if total < best.get(other, float("inf")):
                    best[other] = total
                    back[other] = (vertex, edge)
                    heapq.heappush(heap, (total, other))
        if reached is None:
            missing = sorted(str(vertex) for vertex in targets)
            raise RouteError(f"{name}: net {net} cannot reach {missing[0]} on the routing graph")
        vertex = reached
        while vertex not in tree:
            tree.add(vertex)
            previous, edge = back[vertex]
            if edge is not None:
                owned.add(edge)
            if vertex in resource_of:
                owned.add(resource_of[vertex])
            vertex = previous
    return owned
