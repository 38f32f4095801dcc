import argparse
import os
import shutil
import sys
import time
from pathlib import Path

from .errors import ObcellError

BUILD = Path("build")
RULES = BUILD / "rules" / "sg13g2_rules.json"
TEMPLATE = Path("template/obcell.toml")
CELLS = Path("cells/cells.toml")
DRAWINGS = Path("cells/drawings.toml")
KIT_CHARZ = BUILD / "charz" / "kit"
SEQ = BUILD / "seq"

# The build's routers, and the exact router on PathFinder's own graph, which wrote reports/route_proof_*.md
PROOF_ROUTERS = ("pathfinder", "exact", "exact-coarse")


def load_rules(path=RULES):
    from .rules import RuleTable
    return RuleTable.load(path)


def load_template(rules, path=TEMPLATE):
    from .template import Template
    return Template.load(path, rules)


def selected(names, cells_path=CELLS):
    from .netlist import read_cells
    cells = read_cells(cells_path)
    unknown = sorted(set(names) - set(cells))
    if unknown:
        raise ObcellError(f"no cell {', '.join(unknown)} in {cells_path}")
    return {name: cells[name] for name in (names or cells)}


def characterised(cells):
    """Cells that the characteriser handles. Flip-flops are not characterised yet (signoff/pending holds their
    model checks), so they have no Liberty, no datasheet and no delay comparison."""
    return {name: info for name, info in cells.items() if info.kind != "flip-flop"}


def typical_liberty():
    from .charz.corners import read_corners, typical
    from .liberty import library_name
    return BUILD / "lib" / f"{library_name(typical(read_corners()).name)}.lib"


def typical_kit_liberty():
    from .charz.corners import read_corners, typical
    from .kit import stdcell_liberty
    return stdcell_liberty(typical(read_corners()).name)


# COMMANDS

def command_rules(arguments):
    from .rules import RuleTable
    table = RuleTable.build(arguments.kit_table)
    table.write(arguments.out)
    print(f"obcell: wrote {arguments.out} ({len(table.values)} rules)")


def command_cells(arguments):
    from .build import check_netlist, make_cell
    from .draw import to_layout, write_gds
    from .drawings import read_drawings
    from .netlist import read_cdl
    from .rulecheck import check_rules
    from .template import check_cell, drawn_ties, write_report

    rules = load_rules(arguments.rules)
    template = load_template(rules, arguments.template)
    cells = selected(arguments.cells)

    # No GDS of a cell that failed may be left for a later step to read as fitting.
    for name in cells:
        (BUILD / "gds" / f"{name}.gds").unlink(missing_ok=True)

    # Every netlist and the chosen drawings are read and checked before any cell is drawn, since drawing can take
    # minutes.
    netlists = {}
    for name, info in cells.items():
        netlists[name] = read_cdl(Path("cells") / f"{name}.cdl", name, info.ports)
        check_netlist(netlists[name], info, template)
        template.planned_width(name)
    drawings = read_drawings(Path(arguments.drawings))

    layouts, rows = {}, []
    for name, info in cells.items():
        began = time.monotonic()
        netlist = netlists[name]
        if netlist.transistors and not info.is_tap and name not in drawings:
            print(f"obcell: {name} has no chosen drawing in {arguments.drawings}; searching", flush=True)
        cell = make_cell(netlist, info, template, drawings.get(name), say=lambda line: print(f"obcell: {line}", flush=True))
        layout = to_layout(cell, rules)
        findings = check_cell(layout, layout.cell(name), template, info.is_tap)
        broken = check_rules(layout, name, rules)
        width = _width(layout, name, rules)
        rows.append((name, width, drawn_ties(layout, layout.cell(name), rules), findings, broken))
        layouts[name] = layout
        print(f"obcell: drew {name} in {width // template.site} sites{cell.origin}, {time.monotonic() - began:.1f} s",
              flush=True)
    report = BUILD / "reports" / "template.md"
    write_report(rows, template, report)
    print(f"obcell: wrote {report}")
    misfits = [row[0] for row in rows if row[3]]
    breaking = [row[0] for row in rows if row[4]]
    failures = [f"{', '.join(names)} {verbs[len(names) > 1]}" for names, verbs in (
        (misfits, ("does not fit the row template", "do not fit the row template")),
        (breaking, ("breaks kit layout rules", "break kit layout rules"))) if names]
    if failures:
        raise ObcellError(f"{' and '.join(failures)}; no GDS written, findings in {report}")
    for name, layout in layouts.items():
        path = BUILD / "gds" / f"{name}.gds"
        write_gds(layout, path)
        print(f"obcell: wrote {path}")


def _width(layout, name, rules):
    return layout.cell(name).bbox_per_layer(layout.find_layer(*rules.layer("prBoundary"))).width()


def command_lef(arguments):
    from .lef import LefError, lacking_antenna, read_gds, write_lef, write_site
    rules = load_rules(arguments.rules)
    template = load_template(rules, arguments.template)
    cells = selected(arguments.cells)
    for name in cells:
        read_gds(BUILD / "gds" / f"{name}.gds", name, template)
    write_site(template, BUILD / "lef" / "obcell_site.lef")
    for name, info in cells.items():
        path = BUILD / "lef" / f"{name}.lef"
        write_lef(BUILD / "gds" / f"{name}.gds", info, template, path)

        # read back
        lacking = lacking_antenna(path.read_text(), str(path))
        if lacking:
            raise LefError(f"{path}: signal pins without their antenna figure: {', '.join(lacking)}")
    print("obcell: wrote LEF under build/lef")


def command_pins(arguments):
    from .lef import LefError, read_lef
    from .pins import access, write_report

    rules = load_rules(arguments.rules)
    template = load_template(rules, arguments.template)
    found = []
    for name, info in selected(arguments.cells).items():
        if not info.pins:
            continue
        path = BUILD / "lef" / f"{name}.lef"
        macros = read_lef(path)
        if name not in macros:
            raise LefError(f"{path} holds no macro {name}")
        found += access(macros[name], template)
    out = BUILD / "reports" / "pins.md"
    command = "build/venv/bin/python -m obcell pins"
    if arguments.cells:
        command += " " + " ".join(arguments.cells)
    write_report(found, template, out, command)
    print(f"obcell: wrote {out}")


def command_verilog(arguments):
    from .libread import read_liberty
    from .charz.latch import CONSTRAINT_POINT
    from .liberty import STATED_POINT
    from .verilog import write_verilog

    path = typical_liberty()
    library = read_liberty(path)
    cells = selected(arguments.cells)
    timed = characterised(cells)
    for name, info in cells.items():
        write_verilog(info, BUILD / "verilog" / f"{name}.v", library if name in timed else None, STATED_POINT,
                      f"lib/{path.name}", CONSTRAINT_POINT)
    print("obcell: wrote Verilog under build/verilog")


def command_area(arguments):
    from .area import read_results, write_area, write_goals
    from .charz.corners import read_corners, typical

    rules = load_rules(arguments.rules)
    template = load_template(rules, arguments.template)
    cells = selected(arguments.cells)
    every = read_corners()
    first = typical(every)
    kit_liberty = arguments.kit_liberty or typical_kit_liberty()
    check_corner(kit_liberty, first)
    corners = [first] + [corner for corner in every if corner is not first]
    results = [(read_results(BUILD / "charz" / f"{corner.name}.json", "`obcell charz`"),
                read_results(KIT_CHARZ / f"{corner.name}.json", "`obcell charz --kit`")) for corner in corners]
    write_area(cells, template, BUILD / "gds", kit_liberty, results, BUILD / "reports" / "area.md")
    write_goals(cells, template, kit_liberty, BUILD / "goals" / "area_goals.toml")


def check_corner(liberty, corner):
    """A Liberty's nominal voltage and temperature must be the corner's."""
    from .libread import read_liberty
    attributes = read_liberty(liberty).attributes
    voltage, temperature = attributes.get("nom_voltage"), attributes.get("nom_temperature")
    if not isinstance(voltage, float) or not isinstance(temperature, float):
        raise ObcellError(f"{liberty} gives no nom_voltage or no nom_temperature, so its corner is unknown")
    if abs(voltage - corner.vdd) > 1e-9 or abs(temperature - corner.temp) > 1e-9:
        raise ObcellError(f"{liberty} is at {voltage:g} V and {temperature:g} C, but the area report compares at the "
                          f"typical corner {corner.name} ({corner.vdd:g} V, {corner.temp:g} C)")


def command_charz(arguments):
    from .charz import characterise, characterise_kit
    if arguments.workers is not None and arguments.workers < 1:
        raise ObcellError(f"--workers {arguments.workers}: at least one ngspice process must run")
    if arguments.kit:
        characterise_kit(characterised(selected(arguments.cells)), arguments.corner, out=KIT_CHARZ,
                         workers=arguments.workers)
    else:
        characterise(characterised(selected(arguments.cells)), arguments.corner, workers=arguments.workers)


def command_liberty(arguments):
    from .area import drawn_width
    from .charz.corners import read_corners
    from .liberty import library_name, read_results, write_liberty

    rules = load_rules(arguments.rules)
    template = load_template(rules, arguments.template)
    cells = characterised(selected(arguments.cells))
    areas = {name: drawn_width(BUILD / "gds" / f"{name}.gds", name, rules.layer("prBoundary")) * template.height / 1e6
             for name in cells}
    for corner in read_corners():
        results = read_results(BUILD / "charz" / f"{corner.name}.json")
        out = BUILD / "lib" / f"{library_name(corner.name)}.lib"
        write_liberty(results, cells, areas, out)
        print(f"obcell: wrote {out}")


def command_datasheets(arguments):
    from .area import rows
    from .charz.corners import read_corners, typical
    from .datasheet import write_datasheet
    from .kit import stdcell_liberty
    from .libread import read_liberty
    from .liberty import library_name, stated_point

    rules = load_rules(arguments.rules)
    template = load_template(rules, arguments.template)
    cells = characterised(selected(arguments.cells))
    ours, kit = {}, {}
    for corner in read_corners():
        path = BUILD / "lib" / f"{library_name(corner.name)}.lib"
        ours[corner.name] = (read_liberty(path), f"lib/{path.name} (`make`, obcell charz)")
        kit_path = stdcell_liberty(corner.name)
        kit[corner.name] = (read_liberty(kit_path), f"the kit's {kit_path.name}")
    typical_name = typical(read_corners()).name
    for row in rows(cells, template, BUILD / "gds", stdcell_liberty(typical_name)):
        info = cells[row["cell"]]
        out = BUILD / "datasheets" / f"{info.name}.md"
        write_datasheet(info, ours, kit, row, stated_point(ours[typical_name][0], info.name), out)
    print("obcell: wrote datasheets under build/datasheets")


def command_block_report(arguments):
    from .block import run_report, write_report

    results = BUILD / "block" / "central" / "results" / "ihp-sg13g2" / "central" / "base"
    routed = results / "6_final.odb"
    if not routed.is_file():
        raise ObcellError(f"no routed block {routed}; `make block` routes it")
    figures = run_report(results, typical_liberty(), Path("block/central/central.sdc"))
    run = ("the OpenROAD flow run of block/central/config.mk by `make` (OR_SEED and NUM_CORES in "
           "block/platform/config.mk)")
    out = BUILD / "reports" / "central_block.md"
    write_report(figures, out, run, netlist_taps=["tap"])
    print(f"obcell: wrote {out}")


def command_typical_liberty(arguments):
    print(typical_liberty())


def views(cells, corners):
    """(built, committed) for every view that `make views` copies."""
    from .liberty import library_name
    pairs = [(RULES, Path("rules/sg13g2_rules.json")), (BUILD / "lef" / "obcell_site.lef", Path("lef/obcell_site.lef"))]
    for name in cells:
        pairs += [(BUILD / "lef" / f"{name}.lef", Path("lef") / f"{name}.lef"),
                  (BUILD / "verilog" / f"{name}.v", Path("verilog") / f"{name}.v")]
    for corner in corners:
        library = f"{library_name(corner.name)}.lib"
        pairs.append((BUILD / "lib" / library, Path("lib") / library))
    for report in ("template.md", "pins.md", "area.md", "central_block.md"):
        pairs.append((BUILD / "reports" / report, Path("reports") / report))
    for name in characterised(cells):
        pairs.append((BUILD / "datasheets" / f"{name}.md", Path("doc/datasheets") / f"{name}.md"))
    pairs.append((BUILD / "goals" / "area_goals.toml", Path("signoff/area_goals.toml")))
    return pairs


def command_views(arguments):
    from .charz.corners import read_corners
    pairs = views(selected([]), read_corners())

    # Every view must be built before any committed one is replaced.
    missing = [str(built) for built, _ in pairs if not built.is_file()]
    if missing:
        more = f" and {len(missing) - 3} more" if len(missing) > 3 else ""
        raise ObcellError(f"not built: {', '.join(missing[:3])}{more}; run make first, nothing was copied")
    for built, committed in pairs:
        committed.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(built, committed)
    print(f"obcell: copied {len(pairs)} views to their committed paths")


def command_names(arguments):
    from .charz.corners import read_corners
    cells = selected([])
    if arguments.corners:
        print(" ".join(corner.name for corner in read_corners()))
    else:
        print(" ".join(sorted({info.kit for info in cells.values()}) if arguments.kit else cells))


def command_sweep_figures(arguments):
    from .constraints import write_sweep
    out = write_sweep(arguments.output, arguments.bench, arguments.cell, arguments.corner,
                      SEQ / f"{arguments.cell}_{arguments.corner}.json")
    print(f"obcell: wrote {out}")


def command_check_constraints(arguments):
    from .charz.corners import read_corners
    from .charz.latch import BENCH_SLEW_NS, CONSTRAINT_POINT
    from .constraints import check, liberty_constraints, read_sweep, stored_references
    from .libread import read_liberty
    from .liberty import library_name, read_results

    latches = [name for name, info in selected(arguments.cells).items() if info.kind == "latch"]
    if not latches:
        raise ObcellError("no latch to check among the cells named")
    for corner in read_corners():
        library = read_liberty(BUILD / "lib" / f"{library_name(corner.name)}.lib")
        results = read_results(BUILD / "charz" / f"{corner.name}.json")
        for name in latches:
            sweep = read_sweep(SEQ / f"{name}_{corner.name}.json", name, corner.name)
            liberty = liberty_constraints(library, name, CONSTRAINT_POINT, BENCH_SLEW_NS)
            references = stored_references(results, name, CONSTRAINT_POINT)
            constraint_gap, reference_gap = check(name, corner.name, sweep, liberty, references)
            print(f"obcell: {name} at {corner.name}: setup and hold within {constraint_gap:.2f} ps of the Liberty, "
                  f"references within {reference_gap * 100:.2f}% of the characteriser's")


def command_slew_bench(arguments):
    from .slews import run_bench

    for line in run_bench(arguments.cell):
        print(line, flush=True)


# ARGUMENTS

def command_route_proof(arguments):
    from .drawings import read_drawings, write_drawings
    from .netlist import read_cdl, read_cells
    from .proof import chosen_drawing, proof_options, prove, write_report

    if not arguments.out and not arguments.choose:
        raise ObcellError("route-proof needs --out, --choose or both")
    if arguments.choose and arguments.router == "exact-coarse":
        raise ObcellError("--choose needs a router that the build draws with, pathfinder or exact; exact-coarse "
                          "serves the proofs only")
    rules = load_rules(arguments.rules)
    template = load_template(rules, arguments.template)
    cells = read_cells(arguments.cells_file)
    if arguments.cell not in cells:
        raise ObcellError(f"no cell {arguments.cell} in {arguments.cells_file}")
    info = cells[arguments.cell]
    netlist = read_cdl(arguments.cdl, arguments.cell, info.ports)
    try:
        sites = sorted({int(value) for value in arguments.sites.split(",")})
    except ValueError:
        raise ObcellError(f"--sites {arguments.sites!r} is not a list of whole site counts") from None
    only = None
    if arguments.placements is not None:
        if arguments.choose:
            raise ObcellError("--choose takes the build's whole search and no --placements")
        try:
            only = sorted({int(value) for value in arguments.placements.split(",")})
        except ValueError:
            raise ObcellError(f"--placements {arguments.placements!r} is not a list of placement numbers") from None
    drawings_path = Path(arguments.drawings)
    if arguments.choose and drawings_path.exists():
        read_drawings(drawings_path)

    options = proof_options(arguments.router, arguments.work)
    if arguments.core:
        if arguments.router == "pathfinder":
            raise ObcellError("--core needs an exact router; PathFinder proves nothing")
        options["core"] = arguments.work
    placements, results = prove(netlist, info, template, sites, options, arguments.workers or os.cpu_count(),
                                say=lambda line: print(f"obcell: {line}", flush=True), only=only)
    command = (f"obcell route-proof {arguments.cell} --cdl {arguments.cdl} --cells {arguments.cells_file} "
               f"--sites {','.join(map(str, sites))} --router {arguments.router}")
    if only is not None:
        command += f" --placements {','.join(map(str, only))}"
    if arguments.router != "pathfinder":
        command += f" --work {arguments.work:g}"
    if arguments.core:
        command += " --core"
    if arguments.out:
        command += f" --out {arguments.out}"
    if arguments.choose:
        command += " --choose" + (f" --drawings {arguments.drawings}" if drawings_path != DRAWINGS else "")
        drawing = chosen_drawing(arguments.cell, sites, placements, results, len(info.pins), arguments.router,
                                 f"# Written by `{command}`.")
    if arguments.out:
        write_report(Path(arguments.out), arguments.cdl, arguments.cell, template, placements, results,
                     arguments.router, arguments.work, command)
        routed = sum(result.verdict == "routes" for result in results)
        print(f"obcell: wrote {arguments.out} ({len(results)} drawings, {routed} route)")
    if arguments.choose:
        drawings = read_drawings(drawings_path) if drawings_path.exists() else {}
        drawings[arguments.cell] = drawing
        write_drawings(drawings_path, drawings, list(read_cells(CELLS)) if CELLS.exists() else [])
        print(f"obcell: wrote {arguments.cell}'s chosen drawing to {drawings_path}: {drawing.sites} sites, "
              f"{drawing.stacks} stacks, a spread of {drawing.spread} nm, the strip from {drawing.start} nm")


def parser():
    from .exact import WORK

    top = argparse.ArgumentParser(prog="obcell", description="Draw IHP SG13G2 standard cells from transistor netlists "
                                  "and build their views. Run from the project's root.")
    commands = top.add_subparsers(dest="command", required=True, metavar="command")

    def add(name, function, description, cells=True, draws=False):
        sub = commands.add_parser(name, help=description, description=description)
        sub.set_defaults(function=function)
        sub.add_argument("--rules", default=RULES, help=f"rule table (default {RULES})")
        sub.add_argument("--template", default=TEMPLATE, help=f"row template (default {TEMPLATE})")
        if draws:
            sub.add_argument("--drawings", default=DRAWINGS, help=f"each cell's chosen drawing (default {DRAWINGS})")
        if cells:
            sub.add_argument("cells", nargs="*", help=f"cells of {CELLS}; all of them if none is named")
        return sub

    sub = commands.add_parser("rules", help="write the rule table from c4m-pdk-ihpsg13g2 and the kit's DRC table",
                              description="Write the rule table from c4m-pdk-ihpsg13g2 and the kit's DRC rule table.")
    sub.set_defaults(function=command_rules)
    sub.add_argument("--kit-table", help="the kit's DRC rule table (default: the one under $PDK_ROOT)")
    sub.add_argument("--out", default=RULES, help=f"where to write it (default {RULES})")
    add("cells", command_cells, "draw each cell from its chosen drawing, or search where it has none or that no "
        "longer fits or routes, check it against the row template and the kit's layout rules and write its GDS",
        draws=True)
    add("lef", command_lef, "write each cell's LEF and the site's from the built GDS")
    add("pins", command_pins, "report each pin's Metal2 tracks and legal Via1 landings from the built LEF")
    add("verilog", command_verilog, "write each cell's Verilog model with delays from the typical Liberty")
    add("area", command_area, "write the area report and the sign-off area goals").add_argument(
        "--kit-liberty", help="the kit's Liberty to compare with (default: its typical corner)")
    sub = add("charz", command_charz, "characterise the extracted netlists with ngspice")
    sub.add_argument("--corner", action="append", help="a corner of signoff/obcell.limits.toml; every corner if none")
    sub.add_argument("--workers", type=int, help="ngspice processes at once (default: the cores available)")
    sub.add_argument("--kit", action="store_true", help=f"characterise the kit cells that the cells are compared with, "
                     f"at the points of reports/area.md only, into {KIT_CHARZ}")
    add("liberty", command_liberty, "write one Liberty a corner from the characterisation results")
    add("datasheets", command_datasheets, "write one datasheet a cell")
    add("block-report", command_block_report, "report the routed central block's area and timing", cells=False)
    add("typical-liberty", command_typical_liberty, "print the path of the typical Liberty under build/", cells=False)
    add("views", command_views, "check that every view is built, then copy them to their committed paths", cells=False)
    sub = commands.add_parser("names", help=f"print the cells of {CELLS} on one line, for the Makefile",
                              description=f"Print the cells of {CELLS} on one line, for the Makefile.")
    sub.set_defaults(function=command_names)
    sub.add_argument("--kit", action="store_true", help="print the kit cells that they are compared with instead")
    sub.add_argument("--corners", action="store_true", help="print the corners of signoff/obcell.limits.toml instead")
    sub = commands.add_parser("sweep-figures", help="store the figures that signoff sim printed for a sequential "
                              "bench", description="Store the figures that `signoff sim` printed for a sequential "
                              f"cell's bench at one corner in {SEQ}/CELL_CORNER.json.")
    sub.set_defaults(function=command_sweep_figures)
    sub.add_argument("bench", help="the bench's name in signoff/obcell.toml")
    sub.add_argument("cell", help="the cell that the bench sweeps")
    sub.add_argument("corner", help="the corner that it ran at")
    sub.add_argument("output", help="a file holding what signoff sim printed")
    sub = add("route-proof", command_route_proof, "try every drawing of one netlist that the build would try with "
              "one router, report which route, which hold no routing and which it could not decide, and with "
              "--choose write the drawing that the build's search would take as the cell's chosen drawing",
              cells=False, draws=True)
    sub.add_argument("cell", help="the cell's name in the cells file")
    sub.add_argument("--cdl", required=True, help="the cell's netlist")
    sub.add_argument("--cells", dest="cells_file", default=CELLS, help=f"cells file (default {CELLS})")
    sub.add_argument("--sites", required=True, help="widths in sites, as a comma-separated list")
    sub.add_argument("--router", choices=PROOF_ROUTERS, default="exact",
                     help="pathfinder: the build's PathFinder on the routing graph, whose failures prove nothing; "
                     "exact: the exact router on the fine grid; exact-coarse: the exact router on PathFinder's "
                     "routing graph, which wrote reports/route_proof_*.md (default exact)")
    sub.add_argument("--work", type=float, default=WORK,
                     help=f"CP-SAT deterministic work units a drawing for the exact routers (default {WORK:g})")
    sub.add_argument("--workers", type=int, help="drawings at once, one thread each (default: the cores available)")
    sub.add_argument("--out", help="the report to write; needed unless --choose is given")
    sub.add_argument("--choose", action="store_true",
                     help="write the drawing that the build's search would take, the narrowest that routes, into "
                     "the drawings file; fails and writes nothing where no drawing routes")
    sub.add_argument("--placements", help="only the drawings of these placements, as a comma-separated list of "
                     "the placer's numbers from 0; not with --choose")
    sub.add_argument("--core", action="store_true",
                     help="for each drawing with no routing, name the nets and columns whose resources alone hold "
                     "none, within the same work limit")
    add("check-constraints", command_check_constraints, "compare each latch's independent sweep with its Liberty's "
        "setup and hold and with the characteriser's references")
    sub = commands.add_parser("slew-bench", help="one run of the bench dlat_slews under signoff: sweep a latch's "
                              "setup, hold or CLK pulse at the run's slews and place D at the values that OpenSTA "
                              "reads from the committed Liberty", description="One run of the bench dlat_slews under "
                              "signoff, which sets the corner, the header, the netlist and the slews.")
    sub.set_defaults(function=command_slew_bench)
    sub.add_argument("cell", help="the latch")
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        arguments.function(arguments)
    except ObcellError as problem:
        print(f"obcell: {problem}", file=sys.stderr)
        return 1
    return 0
