from dataclasses import dataclass
from multiprocessing import get_context

from .build import PASSES, attempt, check_netlist, spreads
from .columns import ColumnError, spread_columns, strip_starts
from .exact import NoRouting
from .place import orders
from .router import RouteError
from .shapes import Cell

VERDICTS = ("routes", "no routing", "undecided", "does not fit")


@dataclass(frozen=True)
class Variant:
    sites: int
    placement: int
    full: bool
    spread: int
    start: int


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


# One set of inputs for each worker process, passed by fork rather than by pickling
_JOB = {}


def _verdict(variant):
    netlist, info, template, placements, work = (_JOB[key] for key in ("netlist", "info", "template", "placements", "work"))
    try:
        attempt(netlist.name, template, placements[variant.placement], variant.start, variant.sites * template.site,
                list(info.pins), PASSES, variant.full, variant.spread, exact=work)
        return variant, "routes", ""
    except NoRouting as problem:
        return variant, "no routing", str(problem)
    except ColumnError as problem:
        return variant, "does not fit", str(problem)
    except RouteError as problem:
        return variant, "undecided", str(problem)


def prove(netlist, info, template, sites, work, workers=1):
    """The exact router's verdict on each drawing that the build would try at each width."""
    check_netlist(netlist, info, template)
    placements = orders(netlist, template)
    jobs = [variant for count in sites for variant in variants(netlist, template, placements, count)]
    _JOB.update(netlist=netlist, info=info, template=template, placements=placements, work=work)
    if workers == 1:
        results = [_verdict(variant) for variant in jobs]
    else:
        with get_context("fork").Pool(workers) as pool:
            results = pool.map(_verdict, jobs, chunksize=1)
    return placements, results


def write_report(path, netlist_path, name, template, placements, results, work, command):
    lines = [f"# Routing proof of {name}", "",
             f"Written by `{command}`. Do not edit; run the command again.", "",
             f"The exact router (obcell/exact.py) takes PathFinder's place for each drawing that the build tries, "
             f"with the netlist {netlist_path}, at a work limit of {work:g} deterministic units a drawing. "
             f"'no routing' is a proof on the routing graph; 'undecided' is a run that reached its limit and "
             f"proves nothing.", "",
             "| sites | drawings | routes | no routing | undecided | does not fit |", "|---|---|---|---|---|---|"]
    for sites in sorted({variant.sites for variant, _, _ in results}):
        mine = [verdict for variant, verdict, _ in results if variant.sites == sites]
        lines.append(f"| {sites} | {len(mine)} | " + " | ".join(str(mine.count(v)) for v in VERDICTS) + " |")
    lines += ["", "## Placements", "",
              "| placement | sites of the strip | breaks | crossings | without room | columns |", "|---|---|---|---|---|---|"]
    for number, placement in enumerate(placements):
        key = " ".join(f"{a}/{b}" for a, b in placement.key()).replace("|", "\\|")
        crossings = placement.crossings(template)
        blocked = sum(not crossing.room for crossing in crossings)
        lines.append(f"| {number} | {placement.sites(template)} | {placement.breaks()} | {len(crossings)} | "
                     f"{blocked} | {key} |")
    lines += ["", "## Drawings", "", "| sites | placement | stacks | spread (nm) | start (nm) | verdict |",
              "|---|---|---|---|---|---|"]
    for variant, verdict, _ in results:
        stacks = "full" if variant.full else "short"
        lines.append(f"| {variant.sites} | {variant.placement} | {stacks} | {variant.spread} | {variant.start} | {verdict} |")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
