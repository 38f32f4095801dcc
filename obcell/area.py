import math
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .errors import ObcellError
from .files import read_json

FIGURES = ("area", "capacitance", "rise_light", "fall_light", "rise_heavy", "fall_heavy", "leakage", "resistance")


class AreaError(ObcellError):
    pass


def kit_areas(path):
    from .libread import LibertyError, read_liberty
    areas = {}
    try:
        library = read_liberty(path)
        for name, cell in library.cells.items():
            if cell.area is None:
                raise AreaError(f"cell {name} of {path} has no area")
            areas[name] = cell.area
    except LibertyError as problem:
        raise AreaError(str(problem)) from problem
    if not areas:
        raise AreaError(f"{path} holds no cell with an area")
    return areas


def drawn_width(gds, cell, boundary_layer):
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as problem:
        raise AreaError(f"cannot read {gds}: {problem}") from problem
    top = layout.cell(cell)
    index = layout.find_layer(*boundary_layer)
    if top is None or index is None or top.shapes(index).is_empty():
        raise AreaError(f"{gds} has no boundary for {cell}")
    return top.bbox_per_layer(index).width()


def rows(cells, template, gds_folder, kit_liberty):
    """One row a cell: sites, area and the kit cell's area."""
    areas = kit_areas(kit_liberty)
    table = []
    for name, info in cells.items():
        if info.kit not in areas:
            raise AreaError(f"the kit's Liberty has no cell {info.kit}, which {name} is compared with")
        width = drawn_width(Path(gds_folder) / f"{name}.gds", name, template.rules.layer("prBoundary"))
        area = width * template.height / 1e6
        table.append({"cell": name, "sites": width // template.site, "planned": template.planned[name], "area": area,
                      "kit": info.kit, "kit_area": areas[info.kit], "ratio": area / areas[info.kit],
                      "kit_source": Path(kit_liberty).name})
    return table


# SAME-METHOD FIGURES

@dataclass
class Results:
    path: Path
    corner: str
    cells: dict


def read_results(path, writer):
    """One corner's characterisation; writer names the command that writes it."""
    path = Path(path)
    data = read_json(path, AreaError, f"no characterisation {path}; {writer} writes it")
    try:
        return Results(path, data["corner"]["name"], dict(data["cells"]))
    except (KeyError, TypeError, ValueError) as problem:
        raise AreaError(f"{path} is garbled: no {problem}") from problem


def compared_points(kit_library, kit_cell):
    """(slew in ns, light load, heavy load in pF) of the kit cell's table; None for a kit cell without arcs."""
    from .charz.tables import kit_indices
    from .liberty import compared_grid
    cell = kit_library.cells.get(kit_cell)
    if cell is None:
        raise AreaError(f"{kit_library.path} has no cell {kit_cell}")
    if not any(pin.timings for pin in cell.pins.values()):
        return None
    try:
        slews, loads = compared_grid(*kit_indices(kit_library, kit_cell))
    except ObcellError as problem:
        raise AreaError(str(problem)) from problem
    return slews[0], loads[0], loads[1]


def _position(index, value, what, where):
    for position, entry in enumerate(index):
        if math.isclose(entry, value, rel_tol=1e-9):
            return position
    raise AreaError(f"{where}: the table has no {what} {value:g}; the compared points must be grid points")


def measured(results, cell, points, area):
    """Figures of one cell of a characterisation at the compared points, in um2, fF, ps, pW and ohm."""
    where = f"{results.path}: {cell}"
    entry = results.cells.get(cell)
    if entry is None:
        raise AreaError(f"{results.path} has no cell {cell}")
    try:
        arcs = entry["arcs"]
    except (KeyError, TypeError) as problem:
        raise AreaError(f"{where} is garbled: {problem}") from problem
    figures = dict.fromkeys(FIGURES)
    figures.update(area=area, leakage=mean_leakage(entry, where))
    if points is None:
        if arcs:
            raise AreaError(f"{where} has arcs, but the cell it is compared with has none")
        return figures
    if not arcs:
        raise AreaError(f"{where} has no arc, but the cell it is compared with has")
    slew, light, heavy = points
    each = []
    try:
        for arc in arcs:
            figures_of_arc = {}
            i = _position(arc["index_1"], slew, "slew", where)
            columns = {"light": _position(arc["index_2"], light, "load", where),
                       "heavy": _position(arc["index_2"], heavy, "load", where)}
            for load, j in columns.items():
                for edge in ("rise", "fall"):
                    figures_of_arc[f"{edge}_{load}"] = arc["tables"][f"cell_{edge}"][i][j] * 1000
            figures_of_arc["capacitance"] = mean_capacitance(entry, arc["related"])
            figures_of_arc["resistance"] = resistance(figures_of_arc, light, heavy)
            each.append(figures_of_arc)
    except (KeyError, IndexError, TypeError) as problem:
        raise AreaError(f"{where} is garbled: no {problem}") from problem
    figures.update(worst(each))
    return figures


def mean_leakage(entry, where):
    """Mean leakage over the input states, in pW."""
    try:
        leakage = [float(value) for _, value in entry["leakage"]]
    except (KeyError, TypeError, ValueError) as problem:
        raise AreaError(f"{where} is garbled: {problem}") from problem
    if not leakage:
        raise AreaError(f"{where} has no leakage")
    return sum(leakage) / len(leakage) * 1000


def mean_capacitance(entry, pin):
    """Mean of a pin's rise and fall capacitance, in fF."""
    capacitance = entry["capacitance"][pin]
    return (capacitance["rise"] + capacitance["fall"]) / 2 * 1000


def worst(each):
    """Of a cell with several arcs, the largest of each figure: its slowest input, and its largest pin."""
    return {name: max(figures[name] for figures in each) for name in each[0]}


def listed(library, cell_name, points, area):
    """The same figures from a Liberty's own tables."""
    from .datasheet import DatasheetError, table_ps
    from .libread import LibertyError
    cell = library.cells.get(cell_name)
    if cell is None:
        raise AreaError(f"{library.path} has no cell {cell_name}")
    if cell.cell_leakage_power is None:
        raise AreaError(f"{cell.where}: {cell_name} has no cell_leakage_power")
    figures = dict.fromkeys(FIGURES)
    try:
        figures.update(area=area, leakage=cell.cell_leakage_power * library.leakage_scale * 1e12)
        if points is None:
            return figures
        timings = [timing for pin in cell.pins.values() for timing in pin.timings]
        if not timings:
            raise AreaError(f"{cell.where}: {cell_name} has no arc")
        slew, light, heavy = points
        each = []
        for timing in timings:
            figures_of_arc = {}
            for load, value in (("light", light), ("heavy", heavy)):
                for edge in ("rise", "fall"):
                    figures_of_arc[f"{edge}_{load}"] = table_ps(library, timing.tables[f"cell_{edge}"], slew, value)
            related = cell.pins.get(timing.related_pin)
            if related is None or related.capacitance is None:
                raise AreaError(f"{cell.where}: {cell_name} has no capacitance on its arc's input")
            figures_of_arc["capacitance"] = related.capacitance * library.capacitance_scale * 1e15
            figures_of_arc["resistance"] = resistance(figures_of_arc, light, heavy)
            each.append(figures_of_arc)
        figures.update(worst(each))
    except KeyError as problem:
        raise AreaError(f"{cell.where}: {cell_name} has no table {problem}") from problem
    except (DatasheetError, LibertyError) as problem:
        raise AreaError(str(problem)) from problem
    return figures


def resistance(figures, light, heavy):
    """Fall output resistance in ohm: the slope of fall delay (ps) over load (pF) between the two loads."""
    return (figures["fall_heavy"] - figures["fall_light"]) / (heavy - light)


def strength_ratio(ours, kit):
    """Area times fall resistance of ours over the kit cell's; above 1, ours gives less drive for its area."""
    if ours["resistance"] is None or kit["resistance"] is None:
        return None
    return ours["area"] * ours["resistance"] / (kit["area"] * kit["resistance"])


def why_no_arcs(pins):
    """What a cell without arcs has instead, or None for a cell with an input."""
    if not pins:
        return "only the supplies"
    if "input" not in pins.values():
        return "no input, only constant outputs"
    return None


def _no_arcs(cells, kit_library, pairs):
    groups = {}
    for name, kit_name, points, _, _, _ in pairs:
        if points is not None:
            continue
        kit_pins = {pin.name: pin.direction for pin in kit_library.cells[kit_name].pins.values()}
        for cell, pins in ((name, cells[name].pins), (kit_name, kit_pins)):
            reason = why_no_arcs(pins)
            if reason is None:
                raise AreaError(f"{cell} has an input but no arc to compare")
            group = groups.setdefault(reason, [])
            if cell not in group:
                group.append(cell)
    if not groups:
        return []
    sentences = [f"{', '.join(names[:-1]) + ' and ' if len(names) > 1 else ''}{names[-1]} "
                 f"{'have' if len(names) > 1 else 'has'} {reason}." for reason, names in groups.items()]
    return ["", " ".join(sentences) + " None of them has an arc, an input capacitance or an output resistance, so "
            "their rows hold area and leakage only."]


# LATCHES

LATCH_FIGURES = ("area", "data_capacitance", "enable_capacitance", "tpdq_rise", "tpdq_fall", "tpcq_rise", "tpcq_fall",
                 "setup_rise", "setup_fall", "hold_rise", "hold_fall", "leakage")


def latch_measured(results, cell, roles, points, area):
    """Figures of one latch of a characterisation, in um2, fF, ps and pW: delays at the compared slew and light
    load, setup and hold at the benches' slew on both pins."""
    from .charz.latch import BENCH_SLEW_NS
    enable, data = roles
    where = f"{results.path}: {cell}"
    entry = results.cells.get(cell)
    if entry is None:
        raise AreaError(f"{results.path} has no cell {cell}")
    if "constraints" not in entry:
        raise AreaError(f"{where} has no constraints, so its setup and hold are unknown")
    slew, light, _ = points
    figures = dict.fromkeys(LATCH_FIGURES)
    figures.update(area=area, leakage=mean_leakage(entry, where))
    try:
        for name, kind, pin in (("tpdq", "combinational", data), ("tpcq", "rising_edge", enable)):
            arcs = [arc for arc in entry["arcs"] if arc["related"] == pin and arc["type"] == kind]
            if not arcs:
                raise AreaError(f"{where} has no {kind} arc from {pin}")
            each = []
            for arc in arcs:
                i = _position(arc["index_1"], slew, "slew", where)
                j = _position(arc["index_2"], light, "load", where)
                each.append({f"{name}_{edge}": arc["tables"][f"cell_{edge}"][i][j] * 1000 for edge in ("rise", "fall")})
            figures.update(worst(each))

        groups = {group["type"]: group for group in entry["constraints"]
                  if group["pin"] == data and group["related"] == enable}
        for check in ("setup", "hold"):
            group = groups.get(f"{check}_falling")
            if group is None:
                raise AreaError(f"{where} has no {check}_falling constraint of {data} against {enable}")
            # The kit cells are swept at the benches' slew only, 50 ps, so both cells compare there.
            i = _position(group["index_1"], BENCH_SLEW_NS, f"{data} slew", where)
            j = _position(group["index_2"], BENCH_SLEW_NS, f"{enable} slew", where)
            for edge in ("rise", "fall"):
                figures[f"{check}_{edge}"] = group[f"{edge}_constraint"][i][j] * 1000

        figures.update(data_capacitance=mean_capacitance(entry, data), enable_capacitance=mean_capacitance(entry, enable))
    except (KeyError, IndexError, TypeError) as problem:
        raise AreaError(f"{where} is garbled: no {problem}") from problem
    return figures


def latch_comparison(cells, table, kit_library, corners):
    """Per corner, one pair of rows a latch: ours and its kit cell, both from obcell charz's decks."""
    from .charz import kit_cells
    by_cell = {row["cell"]: row for row in table}
    compared = []
    for ours, kit in corners:
        pairs = []
        for name, info in cells.items():
            if info.kind != "latch":
                continue
            row = by_cell[name]
            points = compared_points(kit_library, info.kit)
            if points is None:
                raise AreaError(f"{kit_library.path}: {info.kit}, which {name} is compared with, has no arc")
            kit_latch = kit_cells({name: info}, kit_library)[info.kit].latch
            kit_roles = kit_latch["enable"], kit_latch["data_in"]
            our_figures = latch_measured(ours, name, (info.latch["enable"], info.latch["data_in"]), points, row["area"])
            kit_figures = latch_measured(kit, info.kit, kit_roles, points, row["kit_area"])
            pairs.append((name, info.kit, points, our_figures, kit_figures, info.latch["enable"], kit_roles[0]))
        compared.append((ours.corner, pairs))
    return compared


# REPORT

def _figure(value, digits):
    return "-" if value is None else f"{round(value, digits) + 0.0:.{digits}f}"


def _row(name, figures, points, *extra):
    slew, loads = ("-", "-") if points is None else (f"{points[0] * 1000:g}", f"{points[1] * 1000:g}, {points[2] * 1000:g}")
    entries = [name, _figure(figures["area"], 4), slew, loads, _figure(figures["capacitance"], 2),
               *(_figure(figures[f"{edge}_{load}"], 1) for load in ("light", "heavy") for edge in ("rise", "fall")),
               _figure(figures["leakage"], 1), _figure(figures["resistance"], 0), *extra]
    return "| " + " | ".join(entries) + " |"


COLUMNS = ["cell", "area (um2)", "slew (ps)", "loads (fF)", "input (fF)", "rise, light (ps)", "fall, light (ps)",
           "rise, heavy (ps)", "fall, heavy (ps)", "leakage (pW)", "fall resistance (ohm)"]


LATCH_COLUMNS = ["cell", "area (um2)", "slew (ps)", "load (fF)", "D (fF)", "enable (fF)", "tpdq rise (ps)",
                 "tpdq fall (ps)", "tpcq rise (ps)", "tpcq fall (ps)", "setup, D rise (ps)", "setup, D fall (ps)",
                 "hold, D rise (ps)", "hold, D fall (ps)", "leakage (pW)", "ours / kit"]


def _latch_row(name, figures, points, ratio):
    entries = [name, _figure(figures["area"], 4), f"{points[0] * 1000:g}", f"{points[1] * 1000:g}",
               _figure(figures["data_capacitance"], 2), _figure(figures["enable_capacitance"], 2),
               *(_figure(figures[f"{figure}_{edge}"], 1) for figure in ("tpdq", "tpcq", "setup", "hold")
                 for edge in ("rise", "fall")),
               _figure(figures["leakage"], 1), _figure(ratio, 3)]
    return "| " + " | ".join(entries) + " |"


def _latch_section(latches):
    from .charz.latch import BENCH_SLEW_NS, DISTURBANCE, PUSH_OUT
    enables = [f"{our_enable} on {name} and {kit_enable} on {kit_name}"
               for name, kit_name, _, _, _, our_enable, kit_enable in latches[0][1]]
    lines = ["", "## Latches by one method", "",
             "Each latch stands beside its kit cell, both characterised by our own decks and criteria, ours by "
             "`obcell charz` over the whole grid and the kit cell by `obcell charz --kit` at the compared points only. "
             "tpdq is the delay from D to Q while the latch is transparent and tpcq the delay from the rising enable "
             "to Q, both at the slew and light load of the tables above. Where a latch has several arcs of one kind, "
             "its row shows the largest of their figures.", "",
             "Setup and hold are taken for each edge of D against the falling enable, with D and the enable both at a "
             f"slew of {BENCH_SLEW_NS * 1000:g} ps. Setup is where the delay from D to Q first rises "
             f"{(PUSH_OUT - 1) * 100:g}% above its transparent value, and hold where Q first leaves its held level by "
             f"{DISTURBANCE * 100:g}% of the swing. A negative hold lets D change before the enable falls. Capacitance "
             "is the mean of rise and fall, leakage the mean over the states of D, the enable and Q, and the last "
             "column is our area over the kit cell's.", "",
             f"The enable is {', '.join(enables)}. The kit's own Liberty, made by another characteriser, gives delays, "
             "setup and hold of its own, and this table does not show them."]
    for corner, pairs in latches:
        lines += ["", f"### {corner}", "", *_header(LATCH_COLUMNS)]
        for name, kit_name, points, ours, kit, _, _ in pairs:
            lines += [_latch_row(name, ours, points, ours["area"] / kit["area"]), _latch_row(kit_name, kit, points, None)]
    return lines


def _header(columns):
    return ["| " + " | ".join(columns) + " |", "|" + "---|" * len(columns)]


def comparison(cells, table, kit_library, corners):
    """Per corner, one pair of rows a cell: ours and its kit cell, both from obcell charz's decks."""
    by_cell = {row["cell"]: row for row in table}
    compared = []
    for ours, kit in corners:
        if ours.corner != kit.corner:
            raise AreaError(f"{ours.path} is of {ours.corner} and {kit.path} of {kit.corner}")
        pairs = []
        for name, info in cells.items():
            if info.sequential:
                continue
            row = by_cell[name]
            points = compared_points(kit_library, info.kit)
            our_figures = measured(ours, name, points, row["area"])
            kit_figures = measured(kit, info.kit, points, row["kit_area"])
            pairs.append((name, info.kit, points, our_figures, kit_figures, strength_ratio(our_figures, kit_figures)))
        compared.append((ours.corner, pairs))
    return compared


def write_area(cells, template, gds_folder, kit_liberty, corners, out):
    """The area report; corners holds (ours, kit) characterisations, one pair a corner, the typical one first."""
    from .kit import stdcell_site
    from .libread import LibertyError, read_liberty

    table = rows(cells, template, gds_folder, kit_liberty)
    try:
        kit_library = read_liberty(kit_liberty)
    except LibertyError as problem:
        raise AreaError(str(problem)) from problem
    compared = comparison(cells, table, kit_library, corners)
    latches = latch_comparison(cells, table, kit_library, corners)
    _, kit_site, kit_height = stdcell_site()
    counted = [row for row in table if not cells[row["cell"]].block_gate]
    gates = [row["cell"] for row in table if cells[row["cell"]].block_gate]
    smaller = sum(row["ratio"] < 1 for row in counted)
    over = [row["cell"] for row in table if row["sites"] > row["planned"]]
    folders = sorted({str(results.path.parent) for pair in corners for results in pair})

    lines = ["# Cell area against the kit", "",
             "Generated by `build/venv/bin/python -m obcell area` from the built GDS boundaries, the kit's typical "
             f"Liberty ({Path(kit_liberty).stem}) and the characterisations that `make` writes in "
             f"{' and '.join(folder + '/' for folder in folders)}, one file a corner. "
             f"The kit's site is {kit_site / 1000:g} by {kit_height / 1000:g} um and ours "
             f"{template.site / 1000:g} by {template.height / 1000:g} um.", "",
             "## Area", "",
             "| cell | sites | planned | area (um2) | kit cell | kit area (um2) | ours / kit |",
             "|---|---|---|---|---|---|---|"]
    for row in table:
        lines.append(f"| {row['cell']} | {row['sites']} | {row['planned']} | {row['area']:.4f} | {row['kit']} | "
                     f"{row['kit_area']:.4f} | {row['ratio']:.3f} |")
    lines += ["", f"{smaller} of the {len(counted)} cells of release one built are smaller than their kit cell, and "
              f"{len(over)} {'is' if len(over) == 1 else 'are'} wider than planned{': ' + ', '.join(over) if over else ''}. "
              "The kit has no tap cell and no clock buffer, so obc_tap is compared with sg13g2_fill_1 and the clock "
              "buffers with sg13g2_buf_4 and sg13g2_buf_8."
              + (f" The block gates {', '.join(gates)} stand in the table beside their kit cells and outside that count."
                 if gates else ""), "",
              "## Ours and the kit cells by one method", "",
              "We extract each kit cell with `signoff extract signoff/obcell.toml` as we extract ours, take its pins, "
              "directions and functions from the kit's Liberty, and characterise it with our own decks "
              "(`obcell charz --kit`). Ours are characterised over the whole grid and the kit cells at the compared "
              "points only. The slew and the light load are the stated point of obcell/liberty.py and the heavy load "
              "is the largest of the kit cell's table, all of them grid points of both tables. A cell of several "
              "arcs shows the largest figure of its arcs, for ours and the kit's alike.", "",
              "Input capacitance is the mean of rise and fall, and leakage the mean over the input states. Fall "
              "resistance is the slope of fall delay between the two loads. The last column is our area times fall "
              "resistance over the kit cell's, so a cell that is smaller but weaker than its kit cell reads above 1."]
    for corner, pairs in compared:
        lines += ["", f"### {corner}", "", *_header(COLUMNS + ["area x resistance / kit"])]
        for name, kit_name, points, ours, kit, ratio in pairs:
            lines += [_row(name, ours, points, _figure(ratio, 3)), _row(kit_name, kit, points, "-")]
    lines += _no_arcs(cells, kit_library, compared[0][1])
    waiting = [name for name, info in cells.items() if info.sequential and info.kind != "latch"]
    if waiting:
        lines += ["", f"{', '.join(waiting)} {'is' if len(waiting) == 1 else 'are'} not characterised yet, so "
                  f"{'it stands' if len(waiting) == 1 else 'they stand'} in the area table only."]
    if latches[0][1]:
        lines += _latch_section(latches)
    lines += ["", "## The kit's own Liberty", "",
              f"These figures are read from the kit's typical Liberty, {Path(kit_liberty).name}, which another "
              "characteriser made. They are not ours and not by our method, and stand here to show how far the two "
              "characterisations differ. The points are those above.", "",
              *_header(COLUMNS)]
    kit_areas_by_name = {row["kit"]: row["kit_area"] for row in table}
    for kit_name, points in dict.fromkeys((pair[1], pair[2]) for pair in compared[0][1]):
        lines.append(_row(kit_name, listed(kit_library, kit_name, points, kit_areas_by_name[kit_name]), points))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    print(f"obcell: wrote {out}")


def write_goals(cells, template, kit_liberty, out):
    """Sign-off goals on each cell's area: its planned sites and its kit cell."""
    areas = kit_areas(kit_liberty)
    lines = ["# Generated by `build/venv/bin/python -m obcell area` from template/obcell.toml and the kit's "
             f"{Path(kit_liberty).name}.", "# A cell over either bound is an area miss in signoff/pending.", ""]
    for name, info in cells.items():
        if info.kit not in areas:
            raise AreaError(f"the kit's Liberty has no cell {info.kit}, which {name} is compared with")
        planned = template.planned_width(name) * template.height / 1e6
        lines += [f"# {name}: {template.planned[name]} planned sites, then {info.kit}",
                  "[[goal]]", f'figure = "{name}.area_um2"', f"max = {planned:.6g}", "",
                  "[[goal]]", f'figure = "{name}.area_um2"', f"max = {areas[info.kit]:.6g}", ""]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))
    print(f"obcell: wrote {out}")
