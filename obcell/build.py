import klayout.db as db

from .columns import ColumnError, frame, place_columns, spread_columns, strip_length, strip_starts, ties
from .drawings import DrawingError, rebuilt
from .exact import WORK
from .grid import GridBuilder
from .place import folded, orders
from .router import GraphBuilder, RouteError, route
from .shapes import Cell, distance
from .template import region

# A cell that routes in none of its planned sites is drawn up to this many sites wider; sign-off's goals
# then show it as an area miss with its width.
EXTRA_SITES = 4

PASSES = 32


def check_netlist(netlist, info, template):
    """What a cell's netlist must meet before it is placed: the template's gate length, widths that hold a
    contact before and after folding, and a storage loop exactly where its kind says."""
    netlist.check_length(template.length)
    netlist.check_widths(template.rules.nm("Act_a"), template.finger_min)
    netlist.check_kind(info)
    folded(netlist, template.nmos_max, template.pmos_max, template.grid, template.finger_min)


def make_cell(netlist, info, template, drawing=None, extra_sites=EXTRA_SITES, passes=PASSES, say=None):
    """Shapes of one cell: its chosen drawing while that still fits and routes, else the narrowest width from its
    planned sites up that routes. say hears why a chosen drawing was left for the search."""
    check_netlist(netlist, info, template)
    planned = template.planned_width(netlist.name)
    if info.is_tap or not netlist.transistors:
        cell = Cell(netlist.name, planned)
        frame(cell, template)
        if info.is_tap:
            ties(cell, template)
        return cell
    if drawing is not None:
        try:
            cell = chosen(netlist, info, template, drawing, extra_sites, passes)
            cell.origin = " from its chosen drawing"
            return cell
        except (DrawingError, RouteError) as problem:
            verb = "fits" if isinstance(problem, DrawingError) else "routes"
            reason = str(problem).removeprefix(f"{netlist.name}: ")
            if say is not None:
                say(f"{netlist.name}: its chosen drawing in {drawing.source} no longer {verb} ({reason}); searching")
    placements = orders(netlist, template)
    problems = []
    for width in range(planned, planned + (extra_sites + 1) * template.site, template.site):
        try:
            cell = routed(netlist, template, placements, width, list(info.pins), passes)
            cell.origin = f", placed after {placements[0].candidates} candidates"
            return cell
        except RouteError as problem:
            problems.append(f"{width // template.site} sites: {problem}")
    raise RouteError(f"{netlist.name}: no placement routes; " + "; ".join(problems[:4]))


def chosen(netlist, info, template, drawing, extra_sites=EXTRA_SITES, passes=PASSES):
    """The cell drawn as its chosen drawing says, in one attempt; a DrawingError where the drawing no longer fits
    the netlist or the template."""
    name = netlist.name
    placement = rebuilt(netlist, template, drawing.placement)
    planned = template.planned_width(name) // template.site
    if not planned <= drawing.sites <= planned + extra_sites:
        raise DrawingError(f"{name}: the chosen {drawing.sites} sites lie outside the {planned} to "
                           f"{planned + extra_sites} sites that the build tries")
    if drawing.spread not in spreads(template) or (drawing.spread and not spread_columns(placement)):
        raise DrawingError(f"{name}: the chosen spread of {drawing.spread} nm is not one that the build draws for this "
                           f"placement")
    width = drawing.sites * template.site
    strip = strip_length(template, placement, drawing.spread)
    low, high = template.margin, width - template.margin - strip
    if not low <= drawing.start <= high:
        raise DrawingError(f"{name}: the chosen start of {drawing.start} nm puts the diffusion strip of {strip} nm past "
                           f"a side margin; in {width} nm it starts from {low} to {high} nm")
    if drawing.start % template.grid:
        raise DrawingError(f"{name}: the chosen start of {drawing.start} nm is off the {template.grid} nm grid")
    try:
        cell, _ = attempt(name, template, placement, drawing.start, width, list(info.pins), passes, drawing.full,
                          drawing.spread, **router_options(drawing.router))
    except ColumnError as problem:
        raise DrawingError(str(problem)) from None
    return cell


def router_options(router):
    """attempt()'s keyword arguments for a router of cells/drawings.toml: PathFinder on the routing graph, or the
    exact router on the fine grid."""
    if router == "pathfinder":
        return {}
    if router == "exact":
        return {"exact": WORK, "builder": GridBuilder}
    raise RouteError(f"no router {router!r}; the routers are pathfinder and exact")


def routed(netlist, template, placements, width, pins, passes=PASSES):
    """The first placement that routes in this width, at the strip offset whose pins land on the most tracks.
    Every placement is tried as drawn first, then with its strip spread, then with contact stacks cut short to
    free rows. A spread strip's longer diffusion shows in the extracted netlist and the Liberty; a shorter
    stack's resistance would not, since our extraction holds capacitance only."""
    problems = []
    for full in (True, False):
        for spread in spreads(template):
            for placement in placements:
                if spread and not spread_columns(placement):
                    continue
                try:
                    starts = strip_starts(Cell(netlist.name, width), template, placement, spread)
                except ColumnError as problem:
                    problems.append(str(problem))
                    continue
                found = []
                for start in starts:
                    try:
                        found.append(attempt(netlist.name, template, placement, start, width, pins, passes, full,
                                             spread))
                    except (RouteError, ColumnError) as problem:
                        problems.append(str(problem))
                    if found and found[-1][1] == len(pins):
                        break
                if found:
                    return max(found, key=lambda item: item[1])[0]
    raise RouteError("; ".join(problems[:2]) or "no placement")


def spreads(template):
    """Extra space each side of a contact column between two gates: none, or what puts the column one in-cell
    Metal1 pitch from both gates, so that Metal1 can run on all three."""
    r = template.rules
    contacted = template.length + 2 * r.nm("Cnt_f") + r.nm("Cnt_a")
    return (0, r.snap_up(template.inner_pitch - contacted / 2))


class FinishError(RouteError):
    """A notch fill or a grown polygon that would break a rule; box is where."""

    def __init__(self, message, layer, box):
        super().__init__(message)
        self.layer, self.box = layer, box


def attempt(name, template, placement, start, width, pins, passes=PASSES, full=True, spread=0, exact=None,
            builder=GraphBuilder, core=None):
    """One placement at one strip offset, routed; the cell and how many pins land on two tracks. With exact, a
    work limit, the exact router takes PathFinder's place. With core, a work limit too, a proof of no routing
    carries the nets and columns that find_core names."""
    base = Cell(name, width)
    frame(base, template)
    ties(base, template)
    devices = place_columns(base, template, placement, start, full, spread)
    graph = builder(devices, template, pins).build()
    nets = sorted(graph.terminals)
    result = {}

    def check(used):
        blocked = landings_under_metal2(graph, used, template.rules.nm("Mn_b"))
        if blocked:
            return blocked
        cell = Cell(name, width, list(base.shapes), dict(base.labels))
        doubled = 0
        for net in nets:
            for index in sorted(used[net]):
                resource = graph.resources[index]
                for layer, box in resource.shapes:
                    if layer != "keep":
                        cell.add(layer, net, box)
                if resource.label is not None and net in pins:
                    cell.labels[net] = resource.label
                    doubled += sum(layer == "keep" for layer, _ in resource.shapes) > 1
        try:
            finish(cell, template, nets)
        except FinishError as problem:
            # The resources around the failed fill take history, and negotiation goes on.
            space = template.rules.nm({"GatPoly": "Gat_b", "Metal1": "M1_b", "Metal2": "Mn_b"}[problem.layer])
            return {index for indices in used.values() for index in indices
                    if any(layer == problem.layer and distance(box, problem.box) < space
                           for layer, box in graph.resources[index].shapes)}
        result["cell"], result["doubled"] = cell, doubled
        return set()

    if exact is None:
        route(graph, nets, passes, name, check)
    else:
        from .exact import NoRouting, find_core, route_exact
        try:
            route_exact(graph, nets, template.rules, name, check, exact)
        except NoRouting as problem:
            if core is not None:
                problem.core = find_core(graph, nets, template.rules, devices.positions, name, core)
            raise
    findings = rule_findings(result["cell"], template.rules)
    if findings:
        raise RouteError(f"{name}: the routed cell breaks {'; '.join(findings[:3])}")
    return result["cell"], result["doubled"]


def landings_under_metal2(graph, used, space):
    """A pin's landing and any Metal2 of the cell, its own net's too, that comes within Mn.b of the Via1 pad the
    block's router puts there: the LEF declares all of the cell's Metal2 as OBS."""
    chosen = {index for indices in used.values() for index in indices}
    wires = [(index, box) for index in chosen for layer, box in graph.resources[index].shapes if layer == "Metal2"]
    found = set()
    for index in chosen:
        resource = graph.resources[index]
        if resource.label is None:
            continue
        for layer, box in resource.shapes:
            if layer == "keep":
                near = {other for other, wire in wires if distance(box, wire) < space}
                if near:
                    found |= near | {index}
    return found


def rule_findings(cell, rules):
    from .draw import to_layout
    from .rulecheck import check_rules
    layout = to_layout(cell, rules)
    return check_rules(layout, cell.name, rules)


# FINISHING

def finish(cell, template, nets):
    """Close each net's own notches and grow its short polygons to the minimum areas."""
    r = template.rules
    grid = template.grid
    for layer, space, area in (("GatPoly", r.nm("Gat_b"), 0), ("Metal1", r.nm("M1_b"), r["M1_d"] * 1e6),
                               ("Metal2", r.nm("Mn_b"), r["Mn_d"] * 1e6)):
        for net in nets:
            mine = region(cell.boxes(layer, net))
            if mine.is_empty():
                continue
            # A notch fill can open another, so the fills repeat a few rounds.
            for _ in range(4):
                pairs = list(mine.space_check(space).each())
                if not pairs:
                    break
                for pair in pairs:
                    box = pair.bbox()
                    fill = (box.left - box.left % grid, box.bottom - box.bottom % grid,
                            box.right + -box.right % grid, box.top + -box.top % grid)
                    clear(cell, layer, net, fill, space)
                    if layer == "GatPoly" and any(distance(fill, other) < r.nm("Gat_d") for other in cell.boxes("Activ")):
                        raise FinishError(f"{cell.name}: a poly notch of {net} lies within Gat.d of diffusion", layer, fill)
                    cell.add(layer, net, fill)
                mine = region(cell.boxes(layer, net))
            for _ in range(8):
                short = [polygon for polygon in region(cell.boxes(layer, net)).each() if polygon.area() < area]
                if not short:
                    break
                grow(cell, template, layer, net, short[0], area, space)
            else:
                bounds = short[0].bbox()
                raise FinishError(f"{cell.name}: {net} keeps a {layer} polygon under the minimum area", layer,
                                  (bounds.left, bounds.bottom, bounds.right, bounds.top))


def clear(cell, layer, net, box, space):
    for other in cell.boxes(layer, net, other=True):
        if distance(box, other) < space:
            raise FinishError(f"{cell.name}: {net} on {layer} would come within {space} nm of another net", layer, box)
    if box[0] < space // 2 or box[2] > cell.width - space // 2:
        raise FinishError(f"{cell.name}: {net} on {layer} would reach the side edge", layer, box)
    if layer == "Metal2" and (box[1] < space // 2 or box[3] > cell_height(cell) - space // 2):
        raise FinishError(f"{cell.name}: {net} on {layer} would reach the top or bottom edge", layer, box)


def cell_height(cell):
    return next(box[3] for box in cell.boxes("prBoundary"))


def grow(cell, template, layer, net, polygon, area, space):
    """Lengthen the polygon's longest piece at both ends, or else at one, by what the minimum area still
    lacks; Metal2 grows along its track, Metal1 along its row."""
    grid = template.grid
    pieces = [box for box in cell.boxes(layer, net) if polygon.bbox().contains(db.Box(*box).center())]
    vertical = layer == "Metal2"
    piece = max(pieces, key=lambda b: ((b[3] - b[1]) if vertical else (b[2] - b[0]), b))
    missing = area - polygon.area()
    across = (piece[2] - piece[0]) if vertical else (piece[3] - piece[1])
    for ends in ((1, 1), (0, 1), (1, 0)):
        extra = -(-int(missing) // (across * sum(ends)))
        extra += -extra % grid
        if vertical:
            box = (piece[0], piece[1] - ends[0] * extra, piece[2], piece[3] + ends[1] * extra)
        else:
            box = (piece[0] - ends[0] * extra, piece[1], piece[2] + ends[1] * extra, piece[3])
        try:
            clear(cell, layer, net, box, space)
        except FinishError:
            continue
        cell.add(layer, net, box)
        return
    bounds = polygon.bbox()
    raise FinishError(f"{cell.name}: a {layer} polygon of {net} has {polygon.area()} nm2, under the minimum area, and "
                      f"cannot grow", layer, (bounds.left, bounds.bottom, bounds.right, bounds.top))
