import time
from dataclasses import dataclass
from multiprocessing import get_context
from typing import NamedTuple

from .build import PASSES, attempt, check_netlist, router_options, spreads
from .columns import ColumnError, spread_columns, strip_starts
from .drawings import Drawing, placement_text
from .errors import ObcellError
from .exact import NoRouting
from .place import orders
from .router import RouteError
from .shapes import Cell

VERDICTS = ("routes", "no routing", "undecided", "does not fit")


class ChoiceError(ObcellError):
    pass


@dataclass(frozen=True)
class Variant:
    sites: int
    placement: int
    full: bool
    spread: int
    start: int


class Result(NamedTuple):
    """A drawing's verdict and message; with a routing, the count of pins on two tracks; with a proof of no
    routing and --core, the core's nets, columns and whether each drop was decided."""
    variant: Variant
    verdict: str
    message: str
    doubled: int = None
    core: tuple = None


def variants(netlist, template, placements, sites):
    """Every drawing that the build tries at one width, in the build's order."""
    found = []
    width = sites * template.site
    for full in (True, False):
        for spread in spreads(template):
            for number, placement in enumerate(placements):
                if spread and not spread_columns(placement):
                    continue
                try:
                    starts = strip_starts(Cell(netlist.name, width), template, placement, spread)
                except ColumnError:
                    continue
                found += [Variant(sites, number, full, spread, start) for start in starts]
    return found


def proof_options(router, work):
    """attempt()'s keyword arguments for a router of the proof, the exact router's with this work limit."""
    if router == "exact-coarse":
        return {"exact": work}
    options = router_options(router)
    if "exact" in options:
        options["exact"] = work
    return options


# One set of inputs for each worker process, passed by fork rather than by pickling
_JOB = {}


def _verdict(job):
    """A drawing's verdict and message, and with a routing the count of pins that land on two tracks; with the
    drawing's number in the list and its time in seconds."""
    number, variant = job
    netlist, info, template, placements, options = (_JOB[key] for key in ("netlist", "info", "template", "placements",
                                                                            "options"))
    began = time.monotonic()
    try:
        _, doubled = attempt(netlist.name, template, placements[variant.placement], variant.start,
                             variant.sites * template.site, list(info.pins), PASSES, variant.full, variant.spread,
                             **options)
        result = Result(variant, "routes", "", doubled)
    except NoRouting as problem:
        result = Result(variant, "no routing", str(problem), core=getattr(problem, "core", None))
    except ColumnError as problem:
        result = Result(variant, "does not fit", str(problem))
    except RouteError as problem:
        result = Result(variant, "undecided", str(problem))
    return number, result, time.monotonic() - began


def progress(result, seconds, done, total):
    """One line for a drawing as its verdict comes in."""
    variant = result.variant
    stacks = "full" if variant.full else "short"
    return (f"{done}/{total}: {variant.sites} sites, placement {variant.placement}, {stacks}, spread {variant.spread}, "
            f"start {variant.start}: {result.verdict} in {seconds:.0f} s")


def prove(netlist, info, template, sites, options, workers=1, say=None, only=None):
    """A router's verdict on each drawing that the build would try at each width, or only on those of the
    placements numbered in only; options are attempt()'s. Each verdict is passed to say as it comes in, since a
    proof of the flip-flop runs for hours."""
    check_netlist(netlist, info, template)
    placements = orders(netlist, template)
    missing = sorted(set(only or ()) - set(range(len(placements))))
    if missing:
        raise ChoiceError(f"no placement {', '.join(map(str, missing))} of {netlist.name}: the placer gives "
                          f"{len(placements)}, numbered from 0")
    jobs = [variant for count in sites for variant in variants(netlist, template, placements, count)
            if only is None or variant.placement in only]
    _JOB.update(netlist=netlist, info=info, template=template, placements=placements, options=options)
    results = [None] * len(jobs)

    def collect(verdicts):
        for done, (number, result, seconds) in enumerate(verdicts, 1):
            results[number] = result
            if say:
                say(progress(result, seconds, done, len(jobs)))

    if workers == 1:
        collect(map(_verdict, enumerate(jobs)))
    else:
        with get_context("fork").Pool(workers) as pool:
            collect(pool.imap_unordered(_verdict, enumerate(jobs), chunksize=1))
    return placements, results


# CHOICE

def choose(results, pins):
    """The routed drawing that the build's search would draw: the narrowest width with a routing; there the first
    stacks, spread and placement in the build's order that route at any start; and of its starts the first with
    the most pins on two tracks, stopping where all pins are, as routed() takes them. None if nothing routes."""
    routings = [(result.variant, result.doubled) for result in results if result.verdict == "routes"]
    if not routings:
        return None
    sites = min(variant.sites for variant, _ in routings)

    def order(variant):
        return not variant.full, variant.spread, variant.placement

    first = min(order(variant) for variant, _ in routings if variant.sites == sites)
    best = None
    for variant, doubled in routings:
        if variant.sites != sites or order(variant) != first:
            continue
        if best is None or doubled > best[1]:
            best = variant, doubled
        if doubled == pins:
            break
    return best[0]


def chosen_drawing(name, sites, placements, results, pins, router, comment):
    """The entry of cells/drawings.toml for the drawing that choose() takes; a ChoiceError if none routes."""
    variant = choose(results, pins)
    if variant is None:
        raise ChoiceError(f"{name}: no drawing routes at {', '.join(map(str, sites))} sites with {router}, so there "
                          f"is none to choose; nothing written")
    return Drawing(name, variant.sites, placement_text(placements[variant.placement]),
                   "full" if variant.full else "short", variant.spread, variant.start, router, comment)


def write_report(path, netlist_path, name, template, placements, results, router, work, command):
    lines = [f"# Routing proof of {name}", "",
             f"Written by `{command}`. Do not edit; run the command again.", "", _opening(netlist_path, router, work), "",
             "| sites | drawings | routes | no routing | undecided | does not fit |", "|---|---|---|---|---|---|"]
    for sites in sorted({result.variant.sites for result in results}):
        mine = [result.verdict for result in results if result.variant.sites == sites]
        lines.append(f"| {sites} | {len(mine)} | " + " | ".join(str(mine.count(v)) for v in VERDICTS) + " |")
    lines += ["", "## Placements", "",
              "| placement | sites of the strip | breaks | crossings | without room | columns |", "|---|---|---|---|---|---|"]
    for number, placement in enumerate(placements):
        key = " ".join(f"{a}/{b}" for a, b in placement.key()).replace("|", "\\|")
        crossings = placement.crossings(template)
        blocked = sum(not crossing.room for crossing in crossings)
        lines.append(f"| {number} | {placement.sites(template)} | {placement.breaks()} | {len(crossings)} | "
                     f"{blocked} | {key} |")
    cores = any(result.core for result in results)
    lines += ["", "## Drawings", "",
              "| sites | placement | stacks | spread (nm) | start (nm) | verdict | pins on two tracks |"
              + (" core |" if cores else ""), "|---|---|---|---|---|---|---|" + ("---|" if cores else "")]
    for result in results:
        variant, doubled = result.variant, result.doubled
        stacks = "full" if variant.full else "short"
        lines.append(f"| {variant.sites} | {variant.placement} | {stacks} | {variant.spread} | {variant.start} | "
                     f"{result.verdict} | {'-' if doubled is None else doubled} |"
                     + (f" {core_text(result.core)} |" if cores else ""))
    if cores:
        lines += core_section(placements, results)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def _opening(netlist_path, router, work):
    """The report's first paragraph: which router ran, on which graph, and what its verdicts mean."""
    if router == "pathfinder":
        return (f"PathFinder (obcell/router.py), the build's router, routes each drawing that the build tries on the "
                f"routing graph, with the netlist {netlist_path}, in up to {PASSES} passes. It proves nothing, so "
                f"'undecided' is a drawing that it did not route and 'no routing' does not occur.")
    graph = "the fine grid of obcell/grid.py" if router == "exact" else "the routing graph"
    return (f"The exact router (obcell/exact.py) takes PathFinder's place for each drawing that the build tries, on "
            f"{graph}, with the netlist {netlist_path}, at a work limit of {work:g} deterministic units a drawing. "
            f"'no routing' is a proof on {graph}; 'undecided' is a run that reached its limit and proves nothing.")


# CORES

def core_text(core):
    """A core in one cell of a table: its nets, then the numbers of its columns."""
    if not core:
        return "-"
    nets, columns, decided = core
    return f"{' '.join(nets)}; columns {' '.join(map(str, columns))}" + ("" if decided else "; not minimal")


def core_section(placements, results):
    """The cores grouped by knot: the same nets over columns that hold the same gates and contacts."""
    knots = {}
    for result in results:
        if not result.core:
            continue
        nets, columns, decided = result.core
        key = placements[result.variant.placement].key()
        knot = (tuple(nets), tuple("/".join(key[number]) for number in columns))
        knots.setdefault(knot, []).append((result.variant, decided))
    lines = ["", "## Cores", "",
             "For each drawing with no routing, CP-SAT names nets and columns whose resources alone hold no routing "
             "(obcell/exact.py, find_core): one assumption for each net and each column, where a net left out need "
             "not be routed and a column left out keeps no space between nets. Each member is then dropped in turn "
             "while the rest still holds no routing within the work limit. A core marked 'not minimal' had a drop "
             "that the work limit left undecided. Drawings whose cores hold the same nets over columns of the same "
             "gates and contacts share a knot.", "",
             "| knot | nets | columns | drawings | minimal |", "|---|---|---|---|---|"]
    order = sorted(knots.items(), key=lambda item: (-len(item[1]), len(item[0][0]), item[0]))
    for number, ((nets, columns), found) in enumerate(order, 1):
        text = " ".join(columns).replace("|", "\\|")
        minimal = sum(decided for _, decided in found)
        lines.append(f"| {number} | {' '.join(nets)} | {text} | {len(found)} | {minimal} of {len(found)} |")
    return lines
