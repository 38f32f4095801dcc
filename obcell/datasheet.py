import itertools
import math
from pathlib import Path

from .charz.latch import CONSTRAINT_POINT
from .errors import ObcellError
from .function import FunctionError, evaluate, pins_of
from .libread import LibertyError

DELAYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SLEWS = ("input_net_transition", "input_transition_time")
LOADS = ("total_output_net_capacitance",)
CONSTRAINED, RELATED = "constrained_pin_transition", "related_pin_transition"
EDGES = {"rise": "rising", "fall": "falling"}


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
    if info.kind == "latch" and info.latch:
        enable, data = info.latch["enable"], info.latch["data_in"]
        output = _state_output(info)
        return (f"{info.name} is a latch of drive {info.drive}. It is transparent while {enable} is high, when "
                f"{output} = {data}, and holds {output} while {enable} is low.")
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
        figures, clocks = [], []
        for library, run in ours.values():
            pin = _cell(library, info.name, run).pins.get(name)
            if pin is None:
                raise DatasheetError(f"{run} has no pin {info.name}.{name}")
            if pin.direction != direction:
                raise DatasheetError(f"{run} gives {info.name}.{name} as {pin.direction}, cells/cells.toml as {direction}")
            capacitance = pin.capacitance
            figures.append("-" if capacitance is None else f"{capacitance * _ratio(library.capacitance_scale, 1e-15):.2f}")
            clocks.append(_is_clock(pin))
        role = f"{direction}, clock" if all(clocks) else direction
        lines.append(f"| {name} | {role} | " + " | ".join(figures) + " |")
    return lines + ["", f"Source: {_runs(ours)}.", ""]


def _is_clock(pin):
    return str(pin.attributes.get("clock", "")).lower() == "true"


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


# LATCH

def _state_output(info):
    from .charz.latch import roles
    return roles(info)[2]


def _latch_pins(cell, run):
    """(enable, data, output) of a latch from its latch group, and the output that carries the group's state."""
    if cell.latch is None:
        raise DatasheetError(f"{run} gives {cell.name} no latch group")
    enable, data = cell.latch.get("enable"), cell.latch.get("data_in")
    for role, pin in (("enable", enable), ("data_in", data)):
        if pin not in cell.pins or cell.pins[pin].direction != "input":
            raise DatasheetError(f"the latch group of {cell.name} in {run} gives {role} {pin!r}, not an input pin")
    state = cell.latch["names"][0] if cell.latch["names"] else None
    outputs = [name for name, pin in cell.pins.items()
               if pin.direction == "output" and str(pin.function or "").strip() == state]
    if len(outputs) != 1:
        raise DatasheetError(f"{run} gives {cell.name} {len(outputs) or 'no'} outputs with the function {state}, "
                             "not one")
    return enable, data, outputs[0]


def _latch(info, library, run):
    cell = _cell(library, info.name, run)
    pins = _latch_pins(cell, run)
    if pins != (info.latch["enable"], info.latch["data_in"], _state_output(info)):
        raise DatasheetError(f"the latch of {info.name} in {run}, {pins[1]} through {pins[0]} to {pins[2]}, "
                             "differs from cells/cells.toml")
    return cell, pins


def _timing(cell, pin, related, kind, run):
    found = [timing for timing in cell.pins[pin].timings
             if timing.related_pin == related and timing.timing_type == kind]
    if len(found) != 1:
        raise DatasheetError(f"{run} gives {cell.name}.{pin} {len(found) or 'no'} {kind} timing against {related}, "
                             "not one")
    return found[0]


def _entry(cell, group, name, run):
    table = group.tables.get(name)
    if table is None:
        raise DatasheetError(f"{run}: the {group.timing_type} timing of {cell.name} against {group.related_pin} "
                             f"has no {name}")
    return table


def _indexed_by(table, names):
    if not table.variables or any(name not in names for name in table.variables):
        raise DatasheetError(f"{table.where}: {table.name} is indexed by {', '.join(table.variables) or 'nothing'}, "
                             f"not by {' and '.join(names)}")


def _grid_ps(library, table, indices):
    """A table's entry at the given index of each variable, in ps, and the slews there in ns."""
    _indexed_by(table, indices)
    axes = (table.index_1, table.index_2)
    position = [indices[name] for name in table.variables]
    if len(position) != len(indices) or any(index >= len(axis) for index, axis in zip(position, axes)):
        raise DatasheetError(f"{table.where}: {table.name} has no entry at {', '.join(map(str, position))}")
    value = table.values[position[0]][position[1]] if len(position) == 2 else table.values[0][position[0]]
    scale = _ratio(library.time_scale, 1e-9)
    slews = {name: axis[index] * scale for name, axis, index in zip(table.variables, axes, position)}
    return value * _ratio(library.time_scale, 1e-12), slews


def _slews_ps(library, table, slews):
    """A table interpolated at the slews in ns of each variable, in ps."""
    _indexed_by(table, slews)
    scale = _ratio(1e-9, library.time_scale)
    values = [float(f"{slews[name] * scale:.12g}") for name in table.variables]
    return table.at(*values) * _ratio(library.time_scale, 1e-12)


def _bracket(library, table, slew_ns):
    """The points of index_1 on either side of a slew, in ns."""
    scale = _ratio(library.time_scale, 1e-9)
    points = [point * scale for point in table.index_1]
    below = [point for point in points if point <= slew_ns]
    above = [point for point in points if point >= slew_ns]
    return (below[-1] if below else points[0]), (above[0] if above else points[-1])


def _energy_fj(library, table, slew_ns, load_pf=None):
    given = {name: slew_ns * _ratio(1e-9, library.time_scale) for name in SLEWS}
    if load_pf is not None:
        given |= {name: load_pf * _ratio(1e-12, library.capacitance_scale) for name in LOADS}
    _indexed_by(table, given)
    # Liberty gives internal energy in its capacitance unit times the square of its voltage unit.
    volts = library.voltage_scale
    values = [float(f"{given[name]:.12g}") for name in table.variables]
    return table.at(*values) * _ratio(library.capacitance_scale * volts * volts, 1e-15)


def _latch_function_section(info, ours):
    output = _state_output(info)
    for library, run in ours.values():
        pin = _latch(info, library, run)[0].pins[output]
        if pin.function.strip() != info.functions[output].strip():
            raise DatasheetError(f"{run} gives {info.name}.{output} the function {pin.function}, "
                                 f"cells/cells.toml {info.functions[output]}")
    enable, data = info.latch["enable"], info.latch["data_in"]
    lines = ["## Function", "", f"| {enable} | {data} | {output} |", "|---|---|---|"]
    for clock, bit in itertools.product((0, 1), repeat=2):
        lines.append(f"| {clock} | {bit} | {bit if clock else output + ' (held)'} |")
    return lines + ["", f"{output} (held) is the level that {output} had when {enable} last fell.", "",
                    f"Source: the latch groups and the function of {output} in {_runs(ours)}, which agree with "
                    "cells/cells.toml.", ""]


def _latch_delays(library, name, run, slew_ns, load_pf):
    cell = _cell(library, name, run)
    enable, data, output = _latch_pins(cell, run)
    figures = {}
    for related, kind, label in ((data, "combinational", "data"), (enable, "rising_edge", "clock")):
        group = _timing(cell, output, related, kind, run)
        for edge in ("rise", "fall"):
            figures[label, edge] = table_ps(library, _entry(cell, group, f"cell_{edge}", run), slew_ns, load_pf)
    figures["tpcq"] = max(figures["clock", "rise"], figures["clock", "fall"])
    figures["tccq"] = min(figures["clock", "rise"], figures["clock", "fall"])
    return figures


def _latch_delay_section(info, ours, kit, point):
    slew_ns, load_pf = point
    enable, data, output = info.latch["enable"], info.latch["data_in"], _state_output(info)
    columns = []
    for corner, (library, run) in ours.items():
        _latch(info, library, run)
        columns.append(_latch_delays(library, info.name, run, slew_ns, load_pf))
        kit_library, kit_run = kit[corner]
        columns.append(_latch_delays(kit_library, info.kit, kit_run, slew_ns, load_pf))
    kit_enable = _latch_pins(_cell(kit_library, info.kit, kit_run), kit_run)[0]
    header = [f"{who}, {corner} (ps)" for corner in ours for who in ("ours", info.kit)]
    rows = [(f"tpdq, {output} rising", ("data", "rise")), (f"tpdq, {output} falling", ("data", "fall")),
            (f"{enable} to {output}, {output} rising", ("clock", "rise")),
            (f"{enable} to {output}, {output} falling", ("clock", "fall")), ("tpcq", "tpcq"), ("tccq", "tccq")]
    pins = f", with {kit_enable} in place of {enable}" if kit_enable != enable else ""
    lines = ["## Delay", "",
             f"Delays at an input slew of {slew_ns * 1e3:g} ps and a load of {load_pf * 1e3:g} fF, interpolated in "
             f"each table, beside {info.kit} on its own pins{pins}.", "",
             "| figure | " + " | ".join(header) + " |", "|---|" + "---|" * len(header)]
    lines += [f"| {label} | " + " | ".join(f"{figures[key]:.1f}" for figures in columns) + " |" for label, key in rows]
    return lines + ["",
                    f"- tpdq is the delay from {data} to {output} while {enable} is high.",
                    f"- {enable} to {output} is the delay from the rising edge of {enable} to {output}, after {data} "
                    "has moved while the latch was opaque.",
                    f"- tpcq is the larger of the two {enable}-to-{output} delays and tccq the smaller.", "",
                    f"Source: ours from {_runs(ours)}, the kit cell from {_runs(kit)}.", ""]


def _constraint_section(info, ours, kit, point):
    enable, data, output = info.latch["enable"], info.latch["data_in"], _state_output(info)
    indices = {CONSTRAINED: point[0], RELATED: point[1]}
    figures, slews, bracket = {}, None, None
    for corner, (library, run) in ours.items():
        kit_library, kit_run = kit[corner]
        cell, _ = _latch(info, library, run)
        kit_cell = _cell(kit_library, info.kit, kit_run)
        kit_enable, kit_data, _ = _latch_pins(kit_cell, kit_run)
        for check in ("setup", "hold"):
            group = _timing(cell, data, enable, f"{check}_falling", run)
            kit_group = _timing(kit_cell, kit_data, kit_enable, f"{check}_falling", kit_run)
            for edge in ("rise", "fall"):
                name = f"{edge}_constraint"
                value, found = _grid_ps(library, _entry(cell, group, name, run), indices)
                if slews is not None and found != slews:
                    raise DatasheetError(f"{run}: the {name} of the {check} of {info.name} is indexed unlike the "
                                         "other constraint tables")
                slews = found
                kit_table = _entry(kit_cell, kit_group, name, kit_run)
                kit_value = _slews_ps(kit_library, kit_table, slews)
                if bracket is None:
                    bracket = _bracket(kit_library, kit_table, slews[CONSTRAINED])
                figures.setdefault((check, edge), []).extend([value, kit_value])
    header = [f"{who}, {corner} (ps)" for corner in ours for who in ("ours", info.kit)]
    lines = ["## Setup and hold", "",
             f"Setup and hold of each {data} edge against the falling edge of {enable}, at a {data} slew of "
             f"{slews[CONSTRAINED] * 1e3:g} ps and a {enable} slew of {slews[RELATED] * 1e3:g} ps, the benches' point. "
             f"A negative hold lets {data} move that long before {enable} falls.", "",
             f"We take setup where the {data}-to-{output} delay first rises 10% above its transparent value, and hold "
             f"where {output} first leaves its held level by 10% of the swing, both against the falling {enable} "
             "edge.", "",
             f"| check | {data} edge | " + " | ".join(header) + " |", "|---|---|" + "---|" * len(header)]
    for (check, edge), values in figures.items():
        lines.append(f"| {check} | {EDGES[edge]} | " + " | ".join(f"{value:.1f}" for value in values) + " |")
    low, high = bracket
    return lines + ["", "The kit columns come from the kit's own Liberty, interpolated at the same slews between its "
                    f"table points of {low * 1e3:g} and {high * 1e3:g} ps. Another tool made that Liberty, and we do "
                    "not know its criterion.", "",
                    f"Source: ours from {_runs(ours)} at index ({point[0]}, {point[1]}) of each table, the kit cell "
                    f"from {_runs(kit)}.", ""]


def _pulse_section(info, ours, kit, point):
    enable = info.latch["enable"]
    figures, slew = [], None
    for corner, (library, run) in ours.items():
        kit_library, kit_run = kit[corner]
        cell, _ = _latch(info, library, run)
        kit_cell = _cell(kit_library, info.kit, kit_run)
        kit_enable = _latch_pins(kit_cell, kit_run)[0]
        group = _timing(cell, enable, enable, "min_pulse_width", run)
        value, found = _grid_ps(library, _entry(cell, group, "rise_constraint", run), {CONSTRAINED: point[1]})
        if slew is not None and found != slew:
            raise DatasheetError(f"{run}: the min_pulse_width of {info.name} is indexed unlike the other corner's")
        slew = found
        kit_group = _timing(kit_cell, kit_enable, kit_enable, "min_pulse_width", kit_run)
        figures += [value, _slews_ps(kit_library, _entry(kit_cell, kit_group, "rise_constraint", kit_run), slew)]
    header = [f"{who}, {corner} (ps)" for corner in ours for who in ("ours", info.kit)]
    return ["## Minimum pulse width", "",
            f"The shortest high pulse of {enable} at a {enable} slew of {slew[CONSTRAINED] * 1e3:g} ps. Ours is the "
            "shortest pulse that still stores a new level, widened by 10%. The kit's comes from its own Liberty, "
            "as in the section above.", "",
            "| figure | " + " | ".join(header) + " |", "|---|" + "---|" * len(header),
            f"| {enable} high | " + " | ".join(f"{value:.1f}" for value in figures) + " |", "",
            f"Source: ours from {_runs(ours)}, the kit cell from {_runs(kit)}.", ""]


def _energy_section(info, ours, point):
    slew_ns, load_pf = point
    enable, data, output = info.latch["enable"], info.latch["data_in"], _state_output(info)
    pins, arcs = {}, {}
    for corner, (library, run) in ours.items():
        cell, _ = _latch(info, library, run)
        for pin in (enable, data):
            groups = [power for power in cell.pins[pin].internal_powers if not power.related_pin]
            if not groups:
                raise DatasheetError(f"{run} gives {info.name}.{pin} no pin-level internal_power")
            for power, edge in itertools.product(groups, ("rise", "fall")):
                table = power.tables.get(f"{edge}_power")
                if table is None:
                    raise DatasheetError(f"{run}: a pin-level internal_power of {info.name}.{pin} has no {edge}_power")
                pins.setdefault((pin, edge, power.when), {})[corner] = _energy_fj(library, table, slew_ns)
        for related in (data, enable):
            found = [power for power in cell.pins[output].internal_powers if power.related_pin == related]
            if len(found) != 1:
                raise DatasheetError(f"{run} gives {info.name}.{output} {len(found) or 'no'} internal_power "
                                     f"against {related}, not one")
            for edge in ("rise", "fall"):
                table = found[0].tables.get(f"{edge}_power")
                if table is None:
                    raise DatasheetError(f"{run}: the internal_power of {info.name}.{output} against {related} has "
                                         f"no {edge}_power")
                arcs.setdefault((related, edge), {})[corner] = _energy_fj(library, table, slew_ns, load_pf)

    def row(figures):
        return " | ".join(_significant(figures[corner]) if corner in figures else "-" for corner in ours)

    header = " | ".join(f"{corner} (fJ)" for corner in ours)
    lines = ["## Energy", "",
             "Internal energies as doc/characterisation.rst defines them, the charge drawn from VDD times VDD, less "
             "leakage over the same time. An edge that draws less than leakage alone over that time reads "
             "negative.", "",
             f"The pin energies are those of {enable} and {data} edges that leave {output} unchanged, at an input slew "
             f"of {slew_ns * 1e3:g} ps.", "",
             f"| pin | edge | when | {header} |", "|---|---|---|" + "---|" * len(ours)]
    for (pin, edge, when), figures in pins.items():
        state = (when or "any state").replace("|", "\\|")
        lines.append(f"| {pin} | {edge} | {state} | {row(figures)} |")
    lines += ["", f"Source: {_runs(ours)}.", "",
              f"The arc energies are those of the edges that move {output}, at the delay point, {slew_ns * 1e3:g} ps "
              f"and {load_pf * 1e3:g} fF.", "",
              f"| arc | {output} edge | {header} |", "|---|---|" + "---|" * len(ours)]
    for (related, edge), figures in arcs.items():
        lines.append(f"| {related} to {output} | {edge} | {row(figures)} |")
    return lines + ["", f"Source: {_runs(ours)}.", ""]


# DATASHEET

def write_datasheet(info, ours, kit, area, point, out, constraint_point=CONSTRAINT_POINT):
    missing = [corner for corner in ours if corner not in kit]
    if missing:
        raise DatasheetError(f"no kit Liberty for the corner {', '.join(missing)}")
    lines = [f"# {info.name}", "",
             "Generated by `build/venv/bin/python -m obcell datasheets` from the Liberty files named under each table.",
             "", _summary(info), ""]
    try:
        if info.kind == "latch":
            lines += _latch_function_section(info, ours)
            lines += _pins_section(info, ours)
            lines += _area_section(info, area)
            lines += _latch_delay_section(info, ours, kit, point)
            lines += _constraint_section(info, ours, kit, constraint_point)
            lines += _pulse_section(info, ours, kit, constraint_point)
            lines += _leakage_section(info, ours, kit)
            lines += _energy_section(info, ours, point)
        else:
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
