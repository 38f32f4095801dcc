from .router import RouteError, Routes, shape_pairs

# CP-SAT's deterministic work units for one routing, the same count on any machine
WORK = 60.0


class NoRouting(RouteError):
    """A proof that no routing exists on the graph, as against a search that gave up."""


# SHAPE CONFLICTS

def shape_table(resources, rules):
    """The resources that draw each distinct shape, each shape's layer, and the pairs of shapes too close."""
    shapes, users, pairs = shape_pairs(resources, rules)
    layers = [None] * len(users)
    for (layer, _), number in shapes.items():
        layers[number] = layer
    return users, layers, set(pairs)


# MODEL

def route_exact(graph, nets, rules, name="cell", check=None, work=WORK, rounds=8):
    """Every net as a flow from its first terminal to the others on the routing graph, no two nets on one shape or
    on two shapes closer than their space, at the least total cost. It either routes, or proves that the graph holds
    no routing, or gives up at its work limit, which is never read as either."""
    try:
        from ortools.sat.python import cp_model
    except ImportError as problem:
        raise RouteError(f"{name}: the exact router needs the ortools package ({problem})") from None
    resources = graph.resources
    users, layers, near = shape_table(resources, rules)
    model = cp_model.CpModel()

    # RESOURCES EACH NET MAY TAKE
    use = {}
    for net in nets:
        for index, resource in enumerate(resources):
            if resource.allowed == "" or (resource.allowed is not None and resource.allowed != net):
                continue
            if resource.owner is not None and resource.owner != net:
                continue
            use[net, index] = model.NewBoolVar("")

    # ONE NET A SHAPE
    holds = {}
    for number, indices in enumerate(users):
        for net in nets:
            taken = [use[net, index] for index in indices if (net, index) in use]
            if not taken:
                continue
            flag = model.NewBoolVar("")
            for literal in taken:
                model.AddImplication(literal, flag)
            holds[net, number] = flag
        present = [holds[net, number] for net in nets if (net, number) in holds]
        if len(present) > 1:
            model.AddAtMostOne(present)
    for first, second in near:
        # Contacts and vias keep their space within one net too, since no fill can close it, and a landing's
        # keep-out refuses Metal2 of its own net, as landings_under_metal2 does.
        any_net = bool({layers[first], layers[second]} & {"keep", "Cont", "Via1"})
        for net in nets:
            if (net, first) not in holds:
                continue
            others = [holds[other, second] for other in nets if (other, second) in holds and (other != net or any_net)]
            if others:
                model.Add(holds[net, first] + sum(others) <= 1)

    # CONNECTION AS FLOW
    for net in nets:
        terminals = graph.terminals.get(net, [])
        if len(terminals) < 2:
            continue
        demand = len(terminals) - 1
        flows_in, flows_out = {}, {}
        for (owner, vertex), links in graph.edges.items():
            if owner not in (None, net) or vertex[0] == "pin":
                continue
            for other, index in links:
                if index is not None and (net, index) not in use:
                    continue
                flow = model.NewIntVar(0, demand, "")
                if index is not None:
                    model.Add(flow <= demand * use[net, index])
                flows_out.setdefault(vertex, []).append(flow)
                flows_in.setdefault(other, []).append(flow)
        for vertex, index in graph.vertex_resource.items():
            if vertex in flows_in:
                if (net, index) in use:
                    model.Add(sum(flows_in[vertex]) <= demand * use[net, index])
                else:
                    model.Add(sum(flows_in[vertex]) == 0)
        vertices = set(flows_in) | set(flows_out) | set(terminals)
        for vertex in vertices:
            balance = sum(flows_out.get(vertex, [])) - sum(flows_in.get(vertex, []))
            if vertex == terminals[0]:
                model.Add(balance == demand)
            elif vertex in terminals:
                model.Add(balance == -1)
            else:
                model.Add(balance == 0)

    model.Minimize(sum(int(round(100 * resources[index].base)) * literal for (net, index), literal in use.items()))

    for round_number in range(1, rounds + 1):
        solver = cp_model.CpSolver()
        solver.parameters.max_deterministic_time = work
        solver.parameters.num_workers = 1
        solver.parameters.random_seed = 1
        status = solver.Solve(model)
        if status == cp_model.INFEASIBLE and round_number == 1:
            raise NoRouting(f"{name}: the exact router proves that the graph holds no routing")
        if status == cp_model.INFEASIBLE:
            raise RouteError(f"{name}: the exact router has no routing left once the finishing checks refused "
                             f"{round_number - 1}")
        if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            raise RouteError(f"{name}: the exact router found no routing within its work limit of {work:g}")
        used = {net: set() for net in nets}
        for (net, index), literal in use.items():
            if solver.Value(literal):
                used[net].add(index)
        avoid = check(used) if check else set()
        if not avoid:
            return Routes(used, round_number)
        chosen = [use[net, index] for net in nets for index in used[net] if index in avoid]
        model.AddBoolOr([literal.Not() for literal in chosen])
    raise RouteError(f"{name}: the exact router's routings all failed the finishing checks after {rounds} rounds")
