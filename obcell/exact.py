from .router import RouteError, Routes, shape_pairs

# CP-SAT's deterministic work units for one routing, the same count on any machine
WORK = 60.0

# Work units that shorten a routing once found, at the costs of PathFinder
POLISH = 10.0


# Layers whose shapes keep their space within one net too, since no fill can close the gap between them. A
# landing's keep-out refuses Metal2 of its own net, as landings_under_metal2 does.
OWN_SPACE = {"keep", "Cont", "Via1"}


class NoRouting(RouteError):
    """A proof that no routing exists on the graph, as against a search that gave up."""


# SHAPE CONFLICTS

def shape_table(resources, rules):
    """The resources that draw each distinct shape, each shape's layer and box, and the pairs of shapes too close."""
    shapes, users, pairs = shape_pairs(resources, rules)
    layers, boxes = [None] * len(users), [None] * len(users)
    for (layer, box), number in shapes.items():
        layers[number], boxes[number] = layer, box
    return users, layers, boxes, set(pairs)


# MODEL

class Model:
    """Every net as a flow from its first terminal to the others on the routing graph, with no two nets on one
    shape or on two shapes closer than their space, at the least total cost. With assumptions, each net is routed
    only while its literal holds and each column's spaces hold only while its literal does, so that a proof of no
    routing names the nets and columns it needed."""

    def __init__(self, graph, nets, rules, name="cell", columns=None):
        try:
            from ortools.sat.python import cp_model
        except ImportError as problem:
            raise RouteError(f"{name}: the exact router needs the ortools package ({problem})") from None
        self.cp_model, self.graph, self.nets, self.name = cp_model, graph, list(nets), name
        self.model = model = cp_model.CpModel()
        resources = graph.resources
        users, layers, boxes, near = shape_table(resources, rules)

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
                use[net, index] = model.NewBoolVar("")
                if net in self.wanted:
                    model.AddImplication(use[net, index], self.wanted[net])

        # ONE NET A SHAPE
        holds, occupied = {}, {}
        for number, indices in enumerate(users):
            present = []
            for net in self.nets:
                taken = [use[net, index] for index in indices if (net, index) in use]
                if not taken:
                    continue
                flag = model.NewBoolVar("")
                for literal in taken:
                    model.AddImplication(literal, flag)
                model.AddBoolOr(taken).OnlyEnforceIf(flag)
                holds[net, number] = flag
                present.append(flag)
            if not present:
                continue
            flag = model.NewBoolVar("")
            constraint = model.Add(sum(present) == flag)
            occupied[number] = flag
            if len(present) > 1 and columns is not None:
                # A column left out of the assumptions may hold two nets on one shape.
                constraint.OnlyEnforceIf(self.column_literals[column_of(boxes[number], columns)])
                model.Add(sum(present) >= flag)
                for literal in present:
                    model.AddImplication(literal, flag)

        # SPACES BETWEEN SHAPES
        for first, second in near:
            if first not in occupied or second not in occupied:
                continue
            enforce = []
            if columns is not None:
                enforce = sorted({column_of(boxes[first], columns), column_of(boxes[second], columns)})
                enforce = [self.column_literals[number] for number in enforce]
            if {layers[first], layers[second]} & OWN_SPACE:
                model.Add(occupied[first] + occupied[second] <= 1).OnlyEnforceIf(enforce)
                continue
            for net in self.nets:
                if (net, first) not in holds:
                    continue
                mine = holds.get((net, second))
                if mine is None:
                    model.Add(holds[net, first] + occupied[second] <= 1).OnlyEnforceIf(enforce)
                else:
                    model.Add(holds[net, first] + occupied[second] - mine <= 1).OnlyEnforceIf(enforce)

        # LINKS
        self.nodes = set(graph.vertex_resource.values())
        self.links = {net: [] for net in self.nets}
        seen = set()
        edges = []
        for (owner, vertex), items in graph.edges.items():
            for other, index in items:
                key = (owner, frozenset((vertex, other)), index)
                if key not in seen:
                    seen.add(key)
                    edges.append((owner, vertex, other, index))
        for net in self.nets:
            self.connect(net, edges)

        self.objective = sum(int(round(100 * resources[index].base)) * literal for (net, index), literal in use.items())

    def connect(self, net, edges):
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
        for owner, first, second, index in edges:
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
        for vertex in set(flows_in) | set(flows_out) | own:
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

    def search(self, work, assumptions=()):
        """The verdict ('routes', 'none' or 'undecided') within work units, the solver and the work spent."""
        cp_model = self.cp_model
        solver, status, spent = self.solve(work, assumptions)
        if status == cp_model.INFEASIBLE:
            return "none", solver, spent
        if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            return "undecided", solver, spent
        return "routes", solver, spent

    def shorten(self, solver, work):
        """The cheapest routing that work units find, starting from the one that solver holds."""
        hint = {literal: solver.Value(literal) for literal in self.use.values()}
        hint.update({flow: solver.Value(flow) for links in self.links.values() for *_, flow in links})
        better, status, spent = self.solve(work, hint=hint, objective=True)
        if status in (self.cp_model.OPTIMAL, self.cp_model.FEASIBLE):
            return better, spent
        return solver, spent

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

def route_exact(graph, nets, rules, name="cell", check=None, work=WORK, rounds=8, polish=POLISH):
    """A routing, a proof that the graph holds none (NoRouting), or a run that reached its work limit, which is
    never read as either. Each routing is offered to check, and one that it refuses is cut from the model."""
    model = Model(graph, nets, rules, name)
    spent = 0.0
    for round_number in range(1, rounds + 1):
        verdict, solver, used = model.search(work - spent)
        spent += used
        if verdict == "none" and round_number == 1:
            raise NoRouting(f"{name}: the exact router proves that the graph holds no routing")
        if verdict == "none":
            raise RouteError(f"{name}: the exact router has no routing left once the finishing checks refused "
                             f"{round_number - 1}")
        if verdict == "undecided":
            raise RouteError(f"{name}: the exact router found no routing within its work limit of {work:g}")
        solver, used = model.shorten(solver, polish)
        spent += used
        used = model.used(solver)
        avoid = check(used) if check else set()
        if not avoid:
            return Routes(used, round_number)
        chosen = [model.use[net, index] for net in model.nets for index in used[net] if index in avoid]
        model.model.AddBoolOr([literal.Not() for literal in chosen])
    raise RouteError(f"{name}: the exact router's routings all failed the finishing checks after {rounds} rounds")


# CORES

def find_core(graph, nets, rules, columns, name="cell", work=WORK):
    """A small set of nets and columns whose resources alone hold no routing: the nets that must be routed and
    the columns whose spaces must hold, each an assumption. CP-SAT names a sufficient set, and each member is then
    dropped in turn where the rest still holds no routing within the work that is left. Returns (nets, column
    numbers, whether every drop was decided), or None where the whole graph was not proven to hold no routing."""
    model = Model(graph, nets, rules, name, columns)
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
