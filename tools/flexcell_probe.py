import os
import shutil
import subprocess
import sys
import traceback
import xml.etree.ElementTree as ET
from collections import Counter
from importlib import metadata
from pathlib import Path

# SETUP

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "flexcell_probe"
COMMAND = "build/venv/bin/python tools/flexcell_probe.py"

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
DRC = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc"
KLAYOUT = "klayout"

# The kit's run_drc.py runs the extra rule set unless told not to, and only that set holds
# Cnt.f, Gat.c, pSD.i and M1.c1. We leave out density, whose coverage rules are for a whole chip.
DECKS = {
    "main": DRC / "ihp-sg13g2.drc",
    "extra": DRC / "rule_decks" / "sg13g2_maximal.drc",
}

CELLS = ("inv_x1", "dff_x1")
PACKAGES = ("c4m-flexcell", "c4m-pdk-ihpsg13g2", "PDKMaster")

# Our row from template/obcell.toml and the derived lines in build/reports/template.md.
# Flexcell draws each rail inside the cell from its edge, so two abutted rows share a rail
# of twice this width. Half of our 0.28 um rail is 0.14 um, below M1.a, and a lone cell
# must pass DRC, so we take M1.a's 0.16 um instead.
ROW = {
    "cell_height": 3.36,
    "cell_horplacement_grid": 0.48,
    "m1_vssrail_width": 0.16,
    "m1_vddrail_width": 0.16,
    "well_edge_height": 1.49,
    "nmos_min_w": 0.62,
    "pmos_min_w": 1.00,
}
PARAMETERS = tuple(ROW)
RAILS = ("m1_vssrail_width", "m1_vddrail_width")
WIDTHS = ("nmos_min_w", "pmos_min_w")


class ProbeFailure(Exception):
    pass


# CANVASES

def kit_canvas():
    from c4m.pdk.ihpsg13g2 import stdcell

    return stdcell.stdcellcanvas


def row_canvas(changes=None):
    from c4m.flexcell import StdCellCanvas
    from c4m.pdk.ihpsg13g2 import tech

    kit = kit_canvas()
    return StdCellCanvas(tech=tech, nmos=kit.nmos, pmos=kit.pmos, **{**ROW, **(changes or {})})


def canvas_values(canvas):
    return {name: getattr(canvas, f"_{name}") for name in PARAMETERS}


def variants():
    kit = canvas_values(kit_canvas())
    smallest = max(kit_canvas().nmos.computed.min_w, kit_canvas().pmos.computed.min_w)
    scale = ROW["cell_height"] / kit["cell_height"]

    def scaled(names):
        return {name: round(kit[name] * scale, 2) for name in names}

    # Changes from ROW, built but not checked, to show which settings decide the DFF
    return (
        (dict.fromkeys(RAILS, 0.14), "half our 0.28 um rail"),
        (dict.fromkeys(RAILS, 0.28), "our whole rail inside each cell"),
        (scaled(RAILS), "kit rails scaled to the row height"),
        ({"well_edge_height": 1.68}, "half the row, as on the kit canvas"),
        ({name: kit[name] for name in WIDTHS}, "kit canvas values"),
        (dict.fromkeys(WIDTHS, smallest), "kit MOSFET minimum"),
        (scaled((*RAILS, "well_edge_height", *WIDTHS)), "kit canvas scaled to the row height"),
    )


def describe(changes):
    parts = []
    if RAILS[0] in changes:
        parts.append(f"rails {changes[RAILS[0]]:.2f}")
    if "well_edge_height" in changes:
        parts.append(f"well edge {changes['well_edge_height']:.2f}")
    if WIDTHS[0] in changes:
        parts.append(f"min widths {changes[WIDTHS[0]]:.2f}/{changes[WIDTHS[1]]:.2f}")
    return ", ".join(parts)


# BUILD

def error_text(problem):
    text = " ".join(str(problem).split())
    if text:
        return f"{type(problem).__name__}: {text}"

    # An empty message says nothing, so we name the line that raised it.
    frame = traceback.extract_tb(problem.__traceback__)[-1]
    parts = Path(frame.filename).parts
    if "site-packages" in parts:
        parts = parts[parts.index("site-packages") + 1:]
    return f"{type(problem).__name__} at {Path(*parts)}:{frame.lineno}"


def build_cells(name, canvas):
    from pdkmaster.design import library as _lbry
    from c4m.flexcell import StdCellFactory
    from c4m.pdk.ihpsg13g2 import cktfab, layoutfab, tech

    library = _lbry.RoutingGaugeLibrary(name=f"probe_{name}", tech=tech, routinggauge=canvas.routinggauge)
    factory = StdCellFactory(lib=library, cktfab=cktfab, layoutfab=layoutfab, canvas=canvas)
    makers = {"inv_x1": lambda: factory.inv(drive=1), "dff_x1": lambda: factory.dff(drive=1)}

    results = {}
    for cell_name in CELLS:
        try:
            cell = makers[cell_name]()
            boundary = cell.layout.boundary
        except Exception as problem:
            results[cell_name] = {"error": error_text(problem)}
            continue
        size = f"{boundary.right - boundary.left:.2f} x {boundary.top - boundary.bottom:.2f}"
        results[cell_name] = {"cell": cell, "size": size}
    return results


# GDS EXPORT

def export_gds(cell, path):
    from pdkmaster.io.klayout import export2db, merge
    from c4m.pdk.ihpsg13g2 import gds_layers, textgds_layers

    merge(cell)
    layout = export2db(cell, gds_layers=gds_layers, textgds_layers=textgds_layers, add_pin_label=True)
    top = layout.cell(cell.name)
    if top is None:
        raise ProbeFailure(f"GDS export of {cell.name} holds no cell of that name")
    top.write(str(path))


# DRC

def run_drc(deck, gds, cell_name, folder):
    folder.mkdir(parents=True)
    report = folder / f"{cell_name}.lyrdb"
    log = folder / f"{cell_name}.log"
    command = [KLAYOUT, "-b", "-r", str(deck),
               "-rd", f"input={gds}", "-rd", f"topcell={cell_name}",
               "-rd", f"report={report}", "-rd", f"log={log}",
               "-rd", "threads=1", "-rd", "run_mode=deep"]
    with open(folder / "klayout.out", "w") as out:
        finished = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, cwd=folder)
    if finished.returncode != 0:
        raise ProbeFailure(f"DRC of {gds} exited with code {finished.returncode}, see {folder / 'klayout.out'}")

    # Both decks log their run time as the last step, so a log without it means the run stopped early.
    if not log.is_file() or "completed in" not in log.read_text(errors="replace"):
        raise ProbeFailure(f"DRC of {gds} with {deck.name} did not finish, see {log}")
    if not report.is_file():
        raise ProbeFailure(f"DRC of {gds} with {deck.name} wrote no report {report}")
    return count_violations(report)


def count_violations(report):
    try:
        root = ET.parse(report).getroot()
    except ET.ParseError as problem:
        raise ProbeFailure(f"report {report} cannot be parsed: {problem}") from problem
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise ProbeFailure(f"report {report} is not a KLayout report database")

    counts = Counter()
    for item in root.find("items").findall("item"):
        category = (item.findtext("category") or "").strip().strip("'")
        if not category:
            raise ProbeFailure(f"report {report} holds an item without a category")
        counts[category] += 1
    return counts


def listing(counts):
    return ", ".join(f"{rule} {counts[rule]}" for rule in sorted(counts)) or "clean"


# TABLES

def simple_table(header, rows):
    widths = [max(len(line[column]) for line in (header, *rows)) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(texts):
        return "  ".join(text.ljust(width) for text, width in zip(texts, widths)).rstrip()

    return "\n".join([rule, line(header), rule, *(line(row) for row in rows), rule])


def klayout_version():
    try:
        finished = subprocess.run([KLAYOUT, "-b", "-v"], capture_output=True, text=True)
    except OSError as problem:
        raise ProbeFailure(f"cannot start {KLAYOUT}: {problem.strerror}") from problem
    if finished.returncode != 0 or not finished.stdout.strip():
        raise ProbeFailure(f"{KLAYOUT} -b -v failed")
    return finished.stdout.strip()


# MAIN

def main():
    for deck in DECKS.values():
        if not deck.is_file():
            raise ProbeFailure(f"DRC deck {deck} is missing")
    versions = [f"{package} {metadata.version(package)}" for package in PACKAGES]
    versions.append(klayout_version())

    # FOUR BUILDS WITH DRC
    canvases = {"kit": kit_canvas(), "obcell": row_canvas()}
    rows = []
    for canvas_name, canvas in canvases.items():
        for cell_name, result in build_cells(canvas_name, canvas).items():
            if "error" in result:
                rows.append((canvas_name, cell_name, "-", result["error"], "not run", "not run"))
                continue

            folder = BUILD / canvas_name / cell_name
            if folder.exists():
                shutil.rmtree(folder)
            folder.mkdir(parents=True)
            gds = folder / f"{cell_name}.gds"
            export_gds(result["cell"], gds)
            found = [listing(run_drc(deck, gds, cell_name, folder / name)) for name, deck in DECKS.items()]
            rows.append((canvas_name, cell_name, result["size"], "built", *found))

    # ROW VARIANTS WITHOUT DRC
    trials = []
    for index, (changes, reason) in enumerate(variants()):
        built = build_cells(f"variant{index}", row_canvas(changes))
        trials.append((describe(changes), reason, *(built[cell].get("error", "built") for cell in CELLS)))

    # REPORT
    print(f"{COMMAND}: {', '.join(versions)}")
    print(f"DRC decks main {DECKS['main']} and extra {DECKS['extra']}, one thread, deep mode, "
          f"runs under {BUILD.relative_to(ROOT)}")
    print()
    parameters = {name: canvas_values(canvas) for name, canvas in canvases.items()}
    print(simple_table(("canvas parameter", *parameters),
                       [(name, *(f"{values[name]:.2f}" for values in parameters.values())) for name in PARAMETERS]))
    print()
    print(simple_table(("canvas", "cell", "size (um)", "build", "main deck", "extra rules"), rows))
    print()
    print(simple_table(("obcell canvas with (um)", "taken from", *CELLS), trials))


if __name__ == "__main__":
    try:
        main()
    except ProbeFailure as problem:
        print(f"flexcell probe failed: {problem}", file=sys.stderr)
        sys.exit(1)
