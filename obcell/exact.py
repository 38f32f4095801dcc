from .router import RouteError, Routes, route, shape_pairs

# CP-SAT's deterministic work units for one routing, the same count on any machine
WORK = 60.0

# Work units that shorten a routing once found, at the costs of PathFinder
POLISH = 10.0

# Repair: PathFinder's passes before the first window, the windows tried, and each window's margins in nm
REPAIR_PASSES = 32
REPAIR_WINDOWS = 24
MARGINS = (500, 1000, 2000)

# Layers whose shapes keep their space within one net too, since no fill can close the gap between them. A
# landing's keep-out refuses Metal2 of its own net, as landings_under_metal2 does.
OWN_SPACE = {"keep", "Cont", "Via1"}


class NoRouting(RouteError):
    """A proof that no routing exists on the graph, as against a search that gave up."""


# SHAPE TABLE

class Table:
    """A graph's distinct shapes, the pairs closer than their space and its links, worked out once for every
    model built on it."""

    def __init__(self, graph, rules):
        self.graph = graph
        shapes, self.users, pairs = shape_pairs(graph.resources, rules)
        self.layers, self.boxes = [None] * len(self.users), [None] * len(self.users)
        for (layer, box), number in shapes.items():
            self.layers[number], self.boxes[number] = layer, box
        self.near = sorted(pairs)
        self.shapes_of = [[] for _ in graph.resources]
        for number, indices in enumerate(self.users):
            for index in indices:
                self.shapes_of[index].append(number)
        self.around = {}
        for first, second in self.near:
            self.around.setdefault(first, set()).add(second)
            self.around.setdefault(second, set()).add(first)

        # LINKS
        seen, self.links = set(), []
        for (owner, vertex), items in graph.edges.items():
            for other, index in items:
                key = (owner, frozenset((vertex, other)), index)
                if key not in seen:
                    seen.add(key)
                    self.links.append((owner, vertex, other, index))

        # WIRES BETWEEN TWO NODES
        # A wire takes both of its nodes. Where every shape too close to the wire is too close to one of its
        # nodes as well, the nodes' spaces hold for the wire and its own pairs are left out.
        self.wires, self.covered = [], set()
        single = {indices[0]: number for number, indices in enumerate(self.users) if len(indices) == 1}
        for owner, first, second, index in self.links:
            ends = [graph.vertex_resource.get(end) for end in (first, second)]
            if index is None or None in ends or owner is not None:
                continue
            self.wires.append((index, ends))
            wire, nodes = single.get(index), [single.get(end) for end in ends]
            if wire is None or None in nodes:
                continue
            if self.around.get(wire, set()) <= self.around.get(nodes[0], set()) | self.around.get(nodes[1], set()) | set(nodes):
                self.covered.add(wire)

    def span(self, index):
        boxes = [self.boxes[number] for number in self.shapes_of[index]]
        return min(box[0] for box in boxes), max(box[2] for box in boxes)

    def faults(self, used):
        """Resources of a routing that share a shape with another net, come closer than their space to another
        net's, or, for contacts, vias and landings, to their own net's."""
        holders = {}
        for net, indices in used.items():
            for index in indices:
                for number in self.shapes_of[index]:
                    holders.setdefault(number, set()).add(net)
        bad = {number for number, nets in holders.items() if len(nets) > 1}
        for first, second in self.near:
            if first in holders and second in holders:
                own = {self.layers[first], self.layers[second]} & OWN_SPACE
                if own or holders[first] | holders[second] != holders[first] & holders[second]:
                    bad |= {first, second}
        return {index for indices in used.values() for index in indices if bad.intersection(self.shapes_of[index])}


# MODEL

class Model:
    """Every net as a flow from its first terminal to the others on the routing graph, with no two nets on one
    shape or on two shapes closer than their space. With assumptions, each net is routed only while its literal
    holds and each column's spaces hold only while its literal does, so that a proof of no routing names the nets
    and columns it needed. With a window, outside it each net keeps to the resources that it holds already and only
    pairs that reach into the window must keep their space."""

    def __init__(self, table, nets, name="cell", columns=None, window=None, held=None):
        try:
            from ortools.sat.python import cp_model
        except ImportError as problem:
            raise RouteError(f"{name}: the exact router needs the ortools package ({problem})") from None
        graph = table.graph
        self.cp_model, self.graph, self.table, self.nets, self.name = cp_model, graph, table, list(nets), name
        self.model = model = cp_model.CpModel()
        resources = graph.resources
        users, layers, boxes = table.users, table.layers, table.boxes

        def inside(number):
            return window is None or (boxes[number][2] >= window[0] and boxes[number][0] <= window[1])

        # ASSUMPTION LITERALS
        self.wanted, self.column_literals = {}, {}
        if columns is not None:
            self.wanted = {net: model.NewBoolVar(f"net {net}") for net in self.nets}
            self.column_literals = {number: model.NewBoolVar(f"column {number}") for number in sorted(set(
                column_of(box, columns) for box in boxes))}

        # RESOURCES EACH NET MAY TAKE
        self.use = use = {}
        for net in self.nets:
            for index, resource in enumerate(resources):
                if resource.allowed == "" or (resource.allowed is not None and resource.allowed != net):
                    continue
                if resource.owner is not None and resource.owner != net:
                    continue
                if window is not None and index not in held[net] and not any(map(inside, table.shapes_of[index])):
                    continue
                use[net, index] = model.NewBoolVar("")
                if net in self.wanted:
                    model.AddImplication(use[net, index], self.wanted[net])

        # ONE NET A SHAPE
        holds, occupied, holders = {}, {}, {}
        for number, indices in enumerate(users):
            present = []
            for net in self.nets:
                taken = [use[net, index] for index in indices if (net, index) in use]
                if len(taken) == 1:
                    flag = taken[0]
                elif taken:
                    flag = model.NewBoolVar("")
                    for literal in taken:
                        model.AddImplication(literal, flag)
                    model.AddBoolOr(taken).OnlyEnforceIf(flag)
                else:
                    continue
                holds[net, number] = flag
                present.append(flag)
            if not present:
                continue
            holders[number] = {net for net in self.nets if (net, number) in holds}
            if len(present) == 1:
                occupied[number] = present[0]
                continue
            flag = model.NewBoolVar("")
            occupied[number] = flag
            if not inside(number):
                model.AddMaxEquality(flag, present)
                continue
            constraint = model.Add(sum(present) == flag)
            if columns is not None:
                # A column left out of the assumptions may hold two nets on one shape.
                constraint.OnlyEnforceIf(self.column_literals[column_of(boxes[number], columns)])
                model.Add(sum(present) >= flag)
                for literal in present:
                    model.AddImplication(literal, flag)

        # WIRES TAKE THEIR NODES
        for index, ends in table.wires:
            for net in self.nets:
                if (net, index) in use:
                    for end in ends:
                        if (net, end) in use:
                            model.AddImplication(use[net, index], use[net, end])
                        else:
                            model.Add(use[net, index] == 0)

        # SPACES BETWEEN SHAPES
        # One side of a pair is enough: the side whose shape fewer nets may hold. A pair that only one net can
        # hold on both sides needs nothing.
        for first, second in table.near:
            if first not in occupied or second not in occupied or first in table.covered or second in table.covered:
                continue
            if not inside(first) and not inside(second):
                continue
            if len(holders[first]) > len(holders[second]):
                first, second = second, first
            enforce = []
            if columns is not None:
                enforce = sorted({column_of(boxes[first], columns), column_of(boxes[second], columns)})
                enforce = [self.column_literals[number] for number in enforce]
            if {layers[first], layers[second]} & OWN_SPACE or not holders[first] & holders[second]:
                model.Add(occupied[first] + occupied[second] <= 1).OnlyEnforceIf(enforce)
                continue
            for net in sorted(holders[first]):
                if holders[second] <= {net}:
                    continue
                mine = holds.get((net, second))
                if mine is None:
                    model.Add(holds[net, first] + occupied[second] <= 1).OnlyEnforceIf(enforce)
                else:
                    model.Add(holds[net, first] + occupied[second] - mine <= 1).OnlyEnforceIf(enforce)

        # CONNECTION AS FLOW
        self.links = {net: [] for net in self.nets}
        for net in self.nets:
            self.connect(net)
        self.objective = sum(int(round(100 * resources[index].base)) * literal for (net, index), literal in use.items())

    def connect(self, net):
        """One net's routing as a flow of one unit from its first terminal to each other terminal, through the
        links whose resources and nodes it takes. A pin is an end, never a way through."""
        graph, model, use = self.graph, self.model, self.use
        terminals = graph.terminals.get(net, [])
        if len(terminals) < 2:
            return
        demand = len(terminals) - 1
        enforce = [self.wanted[net]] if net in self.wanted else []
        own = set(terminals)
        flows_in, flows_out = {}, {}
        for owner, first, second, index in self.table.links:
            if owner not in (None, net) or (index is not None and (net, index) not in use):
                continue
            for start, end in ((first, second), (second, first)):
                if start[0] == "pin" or (end not in own and end not in graph.vertex_resource):
                    continue
                flow = model.NewIntVar(0, demand, "")
                if index is not None:
                    model.Add(flow <= demand * use[net, index])
                self.links[net].append((start, end, index, flow))
                flows_out.setdefault(start, []).append(flow)
                flows_in.setdefault(end, []).append(flow)
        for vertex, index in graph.vertex_resource.items():
            if vertex in flows_in:
                if (net, index) in use:
                    model.Add(sum(flows_in[vertex]) <= demand * use[net, index])
                else:
                    model.Add(sum(flows_in[vertex]) == 0)
        # Vertices in the order the links gave them, never a set's, so that the model does not hang on the hash seed
        for vertex in dict.fromkeys([*flows_out, *flows_in, *terminals]):
            balance = sum(flows_out.get(vertex, [])) - sum(flows_in.get(vertex, []))
            if vertex == terminals[0]:
                model.Add(balance == demand).OnlyEnforceIf(enforce)
            elif vertex in own:
                model.Add(balance == -1).OnlyEnforceIf(enforce)
            else:
                model.Add(balance == 0)

    # SOLVING
    def solve(self, work, assumptions=(), hint=None, objective=False):
        model = self.model
        model.ClearAssumptions()
        model.ClearHints()
        model.ClearObjective()
        if objective:
            model.Minimize(self.objective)
        if assumptions:
            model.AddAssumptions(list(assumptions))
        for literal, value in (hint or {}).items():
            model.AddHint(literal, value)
        solver = self.cp_model.CpSolver()
        solver.parameters.max_deterministic_time = max(work, 0.0)
        solver.parameters.num_workers = 1
        solver.parameters.random_seed = 1
        status = solver.Solve(model)
        return solver, status, solver.ResponseProto().deterministic_time

    def search(self, work, assumptions=(), held=None):
        """The verdict ('routes', 'none' or 'undecided') within work units, the solver and the work spent; held,
        a routing to start from, steers the search."""
        cp_model = self.cp_model
        hint = None
        if held is not None:
            hint = {literal: int(index in held[net]) for (net, index), literal in self.use.items()}
        solver, status, spent = self.solve(work, assumptions, hint)
        if status == cp_model.INFEASIBLE:
            return "none", solver, spent
        if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            return "undecided", solver, spent
        return "routes", solver, spent

    def shorten(self, routing, work):
        """The cheapest routing that work units find, starting from routing; routing itself where they find none."""
        hint = {literal: int(index in routing[net]) for (net, index), literal in self.use.items()}
        solver, status, _ = self.solve(work, hint=hint, objective=True)
        if status in (self.cp_model.OPTIMAL, self.cp_model.FEASIBLE):
            return self.used(solver)
        return routing

    def used(self, solver):
        """Each net's resources: those of the links that carry flow, and the nodes that the flow passes."""
        graph = self.graph
        found = {net: set() for net in self.nets}
        for net in self.nets:
            for _, end, index, flow in self.links[net]:
                if solver.Value(flow):
                    if index is not None:
                        found[net].add(index)
                    if end in graph.vertex_resource:
                        found[net].add(graph.vertex_resource[end])
        return found


def column_of(box, columns):
    """The number of the column whose span holds or lies nearest to the box's centre; columns are (left, right)."""
    x = (box[0] + box[2]) // 2
    return min(range(len(columns)), key=lambda number: (max(columns[number][0] - x, x - columns[number][1], 0), number))


# ROUTING

def route_exact(graph, nets, rules, name="cell", check=None, work=WORK, rounds=8, polish=POLISH, repair=True):
    """A routing, a proof that the graph holds none (NoRouting), or a run that reached its work limit, which is
    never read as either. A repair of PathFinder's last pass in windows comes first, within half the work, and the
    whole graph takes the rest. Each routing is shortened within the polish limit and offered to check, and one
    that it refuses is cut from the model of the whole graph."""
    table = Table(graph, rules)
    found, spent = repair_windows(table, nets, name, work / 2) if repair else (None, 0.0)
    model = Model(table, nets, name)
    proof = found is None
    for round_number in range(1, rounds + 1):
        if found is None:
            verdict, solver, used = model.search(work - spent)
            spent += used
            if verdict == "none" and proof:
                raise NoRouting(f"{name}: the exact router proves that the graph holds no routing")
            if verdict == "none":
                raise RouteError(f"{name}: the exact router has no routing left once the finishing checks refused "
                                 f"{round_number - 1}")
            if verdict == "undecided":
                raise RouteError(f"{name}: the exact router found no routing within its work limit of {work:g}")
            found = model.used(solver)
        found = model.shorten(found, polish)
        avoid = check(found) if check else set()
        if not avoid:
            return Routes(found, round_number)
        chosen = [model.use[net, index] for net in model.nets for index in found[net] if index in avoid]
        model.model.AddBoolOr([literal.Not() for literal in chosen])
        found, proof = None, False
    raise RouteError(f"{name}: the exact router's routings all failed the finishing checks after {rounds} rounds")


# REPAIR IN WINDOWS

def repair_windows(table, nets, name, work):
    """PathFinder's last pass, then the exact model in a window around the leftmost fault with every other
    resource held to that pass, widened where the window holds no repair. Returns a routing without faults or None,
    and the work spent."""
    try:
        used = route(table.graph, nets, REPAIR_PASSES, name).used
    except RouteError as problem:
        used = getattr(problem, "used", None)
        if used is None:
            return None, 0.0
    spent = 0.0
    for _ in range(REPAIR_WINDOWS):
        faults = table.faults(used)
        if not faults:
            return used, spent
        left = min(table.span(index)[0] for index in faults)
        cluster = [index for index in faults if table.span(index)[0] <= left + MARGINS[0]]
        low, high = left, max(table.span(index)[1] for index in cluster)
        for margin in MARGINS:
            if spent >= work:
                return None, spent
            model = Model(table, nets, name, window=(low - margin, high + margin), held=used)
            verdict, solver, cost = model.search(min(work - spent, work / 4), held=used)
            spent += cost
            if verdict == "routes":
                used = model.used(solver)
                break
        else:
            return None, spent
    return (used if not table.faults(used) else None), spent


# CORES

def find_core(graph, nets, rules, columns, name="cell", work=WORK):
    """A small set of nets and columns whose resources alone hold no routing: the nets that must be routed and
    the columns whose spaces must hold, each an assumption. CP-SAT names a sufficient set, and each member is then
    dropped in turn where the rest still holds no routing within the work that is left. Returns (nets, column
    numbers, whether every drop was decided), or None where the whole graph was not proven to hold no routing."""
    model = Model(Table(graph, rules), nets, name, columns)
    by_index = {literal.Index(): ("net", net) for net, literal in model.wanted.items()}
    by_index.update({literal.Index(): ("column", number) for number, literal in model.column_literals.items()})
    everything = list(model.wanted.values()) + [model.column_literals[n] for n in sorted(model.column_literals)]
    verdict, solver, spent = model.search(work, everything)
    if verdict != "none":
        return None
    current = sufficient(solver, everything)
    decided = True
    for literal in list(current):
        if literal.Index() not in {kept.Index() for kept in current}:
            continue
        trial = [kept for kept in current if kept.Index() != literal.Index()]
        verdict, solver, used = model.search(work - spent, trial)
        spent += used
        if verdict == "none":
            current = sufficient(solver, trial)
        elif verdict == "undecided":
            decided = False
    members = [by_index[literal.Index()] for literal in current]
    return (sorted(value for kind, value in members if kind == "net"),
            sorted(value for kind, value in members if kind == "column"), decided)


def sufficient(solver, assumptions):
    """The assumptions that CP-SAT names as enough for its proof, in the order given."""
    named = set(solver.SufficientAssumptionsForInfeasibility())
    found = [literal for literal in assumptions if literal.Index() in named]
    return found or list(assumptions)
