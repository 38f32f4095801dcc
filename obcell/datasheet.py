import itertools
import math
from pathlib import Path

from .errors import ObcellError
from .function import FunctionError, evaluate, pins_of
from .libread import LibertyError

DELAYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SLEWS = ("input_net_transition", "input_transition_time")
LOADS = ("total_output_net_capacitance",)


class DatasheetError(ObcellError):
    pass


# FUNCTION TABLE

def truth_table(inputs, functions):
    rows = []
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        values = dict(zip(inputs, bits))
        rows.append((bits, tuple(evaluate(function, values) for function in functions.values())))
    return rows


# FIGURES

def _significant(value, digits=3):
    if value == 0:
        return "0"
    places = max(0, digits - 1 - math.floor(math.log10(abs(value))))
    return f"{value:.{places}f}"


def _ratio(scale, unit):
    return float(f"{scale / unit:.12g}")


def table_ps(library, table, slew_ns, load_pf):
    # Round the point in the library's units so that a point on a table's edge stays inside it.
    slew = float(f"{slew_ns * _ratio(1e-9, library.time_scale):.12g}")
    load = float(f"{load_pf * _ratio(1e-12, library.capacitance_scale):.12g}")
    given = {name: slew for name in SLEWS} | {name: load for name in LOADS}
    unknown = [name for name in table.variables if name not in given]
    if len(table.variables) != 2 or unknown:
        raise DatasheetError(f"{table.where}: {table.name} is indexed by {', '.join(table.variables) or 'nothing'}, "
                             "not by input slew and output load")
    return table.at(*(given[name] for name in table.variables)) * _ratio(library.time_scale, 1e-12)


def _cell(library, name, run):
    if name not in library.cells:
        raise DatasheetError(f"{run} has no cell {name}")
    return library.cells[name]


def _runs(corners):
    texts = [run for _, run in corners.values()]
    return texts[0] if len(set(texts)) == 1 else " and ".join(texts)


def _summary(info):
    if info.kind == "tap":
        return f"{info.name} is a well tap with no signal pins. It ties the NWell to VDD and the substrate to VSS."
    if info.kind == "filler":
        return f"{info.name} is a filler with no signal pins."
    inputs = [pin for pin, direction in info.pins.items() if direction == "input"]
    if info.kind == "tie":
        held = " and ".join(f"{pin} at {function.strip()}" for pin, function in info.functions.items())
        return f"{info.name} is a tie cell that holds {held}."
    if len(inputs) == 1 and len(info.functions) == 1:
        output, function = next(iter(info.functions.items()))
        outputs = [evaluate(function, {inputs[0]: bit}) for bit in (0, 1)]
        kind = {(0, 1): "buffer", (1, 0): "inverter"}.get(tuple(outputs))
        if kind:
            kind = "clock buffer" if kind == "buffer" and info.clock else kind
            article = "an" if kind[0] in "aeiou" else "a"
            return f"{info.name} is {article} {kind} of drive {info.drive}, {output} = {function}."
    functions = " and ".join(f"{output} = {function}" for output, function in info.functions.items())
    return f"{info.name} has drive {info.drive} and the function {functions}."


# SECTIONS

def _function_section(info, ours):
    if not info.pins:
        return []
    inputs = [pin for pin, direction in info.pins.items() if direction == "input"]
    table = truth_table(inputs, info.functions)
    for library, run in ours.values():
        cell = _cell(library, info.name, run)
        functions = {}
        for output in info.functions:
            pin = cell.pins.get(output)
            if pin is None or pin.function is None:
                raise DatasheetError(f"{run} gives no function for {info.name}.{output}")
            functions[output] = pin.function
        if truth_table(inputs, functions) != table:
            raise DatasheetError(f"the functions of {info.name} in {run} differ from cells/cells.toml")
    lines = ["## Function", "", "| " + " | ".join([*inputs, *info.functions]) + " |",
             "|" + "---|" * (len(inputs) + len(info.functions))]
    lines += ["| " + " | ".join(str(bit) for bit in (*bits, *outputs)) + " |" for bits, outputs in table]
    return lines + ["", f"Source: the function strings of {_runs(ours)}, which agree with cells/cells.toml.", ""]


def _pins_section(info, ours):
    if not info.pins:
        return []
    lines = ["## Pins", "", "| pin | direction | " + " | ".join(f"{corner} (fF)" for corner in ours) + " |",
             "|---|---|" + "---|" * len(ours)]
    for name, direction in info.pins.items():
        figures = []
        for library, run in ours.values():
            pin = _cell(library, info.name, run).pins.get(name)
            if pin is None:
                raise DatasheetError(f"{run} has no pin {info.name}.{name}")
            if pin.direction != direction:
                raise DatasheetError(f"{run} gives {info.name}.{name} as {pin.direction}, cells/cells.toml as {direction}")
            capacitance = pin.capacitance
            figures.append("-" if capacitance is None else f"{capacitance * _ratio(library.capacitance_scale, 1e-15):.2f}")
        lines.append(f"| {name} | {direction} | " + " | ".join(figures) + " |")
    return lines + ["", f"Source: {_runs(ours)}.", ""]


def _area_section(info, area):
    if area["kit"] != info.kit:
        raise DatasheetError(f"the area row compares {info.name} with {area['kit']}, cells/cells.toml with {info.kit}")
    return ["## Area", "", "| cell | sites | area (um2) |", "|---|---|---|",
            f"| {info.name} | {area['sites']} | {area['area']:.4f} |", f"| {info.kit} | - | {area['kit_area']:.4f} |", "",
            f"{info.name} takes {area['ratio']:.3f} of the area of {info.kit}.", "",
            f"Source: `obcell area` on the built GDS, and {area['kit_source']} for {info.kit}.", ""]


def _kit_pins(info, kit_cell):
    """Our pin name to the kit cell's, by name and otherwise by the one pin left of that direction."""
    mapping = {name: name for name, direction in info.pins.items()
               if name in kit_cell.pins and kit_cell.pins[name].direction == direction}
    for direction in ("input", "output"):
        ours_left = [name for name, found in info.pins.items() if found == direction and name not in mapping]
        kit_left = [name for name, pin in kit_cell.pins.items()
                    if pin.direction == direction and name not in mapping.values()]
        if len(ours_left) == 1 and len(kit_left) == 1:
            mapping[ours_left[0]] = kit_left[0]
    return mapping


def _kit_timing(kit_cell, mapping, output, timing):
    pin = kit_cell.pins.get(mapping.get(output))
    related = mapping.get(timing.related_pin)
    if pin is None or related is None:
        return None
    found = [arc for arc in pin.timings if arc.related_pin == related]
    same = [arc for arc in found if _same_when(timing.when, arc.when, mapping)]
    if len(same) == 1:
        return same[0]
    return found[0] if len(found) == 1 else None


def _same_when(ours, kit, mapping):
    """Whether our when and the kit arc's hold in the same states, our pins read as the kit's through mapping."""
    if not ours or not kit:
        return ours == kit
    try:
        our_pins, kit_pins = pins_of(ours), pins_of(kit)
        if any(pin not in mapping for pin in our_pins):
            return False
        names = sorted(set(kit_pins) | {mapping[pin] for pin in our_pins})
        for bits in itertools.product((0, 1), repeat=len(names)):
            values = dict(zip(names, bits))
            if evaluate(ours, {pin: values[mapping[pin]] for pin in our_pins}) != evaluate(kit, values):
                return False
    except FunctionError as problem:
        raise DatasheetError(f"cannot compare the when {ours!r} with the kit's {kit!r}: {problem}") from problem
    return True


def _delay_section(info, ours, kit, point):
    slew_ns, load_pf = point
    lines = ["## Delay", ""]
    if not info.pins:
        return lines + [f"{info.name} has no signal pins and so no delay.", ""]
    first, run = next(iter(ours.values()))
    cell = _cell(first, info.name, run)
    arcs = [(output, timing) for output in info.pins if output in cell.pins
            for timing in cell.pins[output].timings if any(name in timing.tables for name in DELAYS)]
    kit_cells = {corner: _cell(library, info.kit, kit_run) for corner, (library, kit_run) in kit.items()}
    kit_timed = any(pin.timings for pin in next(iter(kit_cells.values())).pins.values())
    kit_files = _runs(kit)
    if not arcs:
        if any(direction == "input" for direction in info.pins.values()):
            raise DatasheetError(f"{run} has no timing for {info.name}")
        kit_note = "" if kit_timed else f", and {info.kit} has none in {kit_files} either"
        return lines + [f"{info.name} has no timing arcs because its outputs are constants{kit_note}.", ""]

    lines += [f"Delays and transitions at an input slew of {slew_ns * 1e3:g} ps and a load of {load_pf * 1e3:g} fF, "
              f"interpolated in each table, beside {info.kit} on its own pins.", ""]
    header = [f"{who}, {corner} (ps)" for corner in ours for who in ("ours", info.kit)]
    lines += ["| arc | table | " + " | ".join(header) + " |", "|---|---|" + "---|" * len(header)]
    for output, timing in arcs:
        when = f" when {timing.when}" if timing.when else ""
        label = f"{timing.related_pin} to {output}{when}".replace("|", "\\|")
        for name in DELAYS:
            if name not in timing.tables:
                continue
            figures = []
            for corner, (library, corner_run) in ours.items():
                pin = _cell(library, info.name, corner_run).pins.get(output)
                same = [arc for arc in (pin.timings if pin else []) if arc.related_pin == timing.related_pin
                        and arc.when == timing.when and name in arc.tables]
                if len(same) != 1:
                    raise DatasheetError(f"{corner_run} has no single {name} of {info.name} from {timing.related_pin} "
                                         f"to {output}{when}")
                figures.append(f"{table_ps(library, same[0].tables[name], slew_ns, load_pf):.1f}")
                kit_library = kit[corner][0]
                kit_arc = _kit_timing(kit_cells[corner], _kit_pins(info, kit_cells[corner]), output, timing)
                if kit_arc is None or name not in kit_arc.tables:
                    figures.append("-")
                else:
                    figures.append(f"{table_ps(kit_library, kit_arc.tables[name], slew_ns, load_pf):.1f}")
            lines.append(f"| {label} | {name} | " + " | ".join(figures) + " |")
    lines.append("")
    if not kit_timed:
        lines += [f"{info.kit} has no timing in {kit_files}, so the kit columns hold no figure.", ""]
    return lines + [f"Source: ours from {_runs(ours)}, the kit cell from {kit_files}.", ""]


def _leakage_section(info, ours, kit):
    states, averages = {}, []
    for corner, (library, run) in ours.items():
        cell = _cell(library, info.name, run)
        scale = _ratio(library.leakage_scale, 1e-9)
        for when, value in cell.leakage:
            states.setdefault(when or "any state", {})[corner] = value * scale
        average = cell.cell_leakage_power
        if average is None:
            if not cell.leakage:
                raise DatasheetError(f"{run} gives no leakage for {info.name}")
            average = sum(value for _, value in cell.leakage) / len(cell.leakage)
        averages.append(_significant(average * scale))
    lines = ["## Leakage", "", "| state | " + " | ".join(f"{corner} (nW)" for corner in ours) + " |",
             "|---|" + "---|" * len(ours)]
    for when, figures in states.items():
        state = when.replace("|", "\\|")
        lines.append(f"| {state} | " + " | ".join(_significant(figures[c]) if c in figures else "-" for c in ours) + " |")
    lines.append("| average | " + " | ".join(averages) + " |")
    kit_figures = []
    for corner in ours:
        library, run = kit[corner]
        value = _cell(library, info.kit, run).cell_leakage_power
        kit_figures.append("-" if value is None else _significant(value * _ratio(library.leakage_scale, 1e-9)))
    lines.append(f"| {info.kit} average | " + " | ".join(kit_figures) + " |")
    return lines + ["", f"Source: ours from {_runs(ours)}, the kit cell from {_runs(kit)}.", ""]


# DATASHEET

def write_datasheet(info, ours, kit, area, point, out):
    missing = [corner for corner in ours if corner not in kit]
    if missing:
        raise DatasheetError(f"no kit Liberty for the corner {', '.join(missing)}")
    lines = [f"# {info.name}", "",
             "Generated by `build/venv/bin/python -m obcell datasheets` from the Liberty files named under each table.",
             "", _summary(info), ""]
    try:
        lines += _function_section(info, ours)
        lines += _pins_section(info, ours)
        lines += _area_section(info, area)
        lines += _delay_section(info, ours, kit, point)
        lines += _leakage_section(info, ours, kit)
    except LibertyError as problem:
        raise DatasheetError(f"{info.name}: {problem}") from problem
    out = Path(out)
    path = out if out.suffix == ".md" else out / f"{info.name}.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines).rstrip("\n") + "\n")
    return path
