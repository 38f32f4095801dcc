from pathlib import Path

from .errors import ObcellError
from .files import read_json

# Grid position (slew index, load index) at which Verilog delays and datasheet figures are read
STATED_POINT = (1, 1)

TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWERS = ("rise_power", "fall_power")


class LibertyWriteError(ObcellError):
    pass


def stated_point(library, cell_name):
    """(slew, load) at STATED_POINT of the cell's first delay table, or of the library's first template."""
    cell = library.cells.get(cell_name)
    pins = cell.pins.values() if cell is not None else ()
    delays = [timing.tables["cell_rise"] for pin in pins for timing in pin.timings if "cell_rise" in timing.tables]
    if delays:
        source = delays[0]
    elif library.templates:
        source = next(iter(library.templates.values()))
    else:
        raise LibertyWriteError(f"{library.path} has no delay table of {cell_name} and no template to take a point from")
    return source.index_1[STATED_POINT[0]], source.index_2[STATED_POINT[1]]


def compared_grid(index_1, index_2):
    """Slews and loads at which reports/area.md compares with the kit: the stated point, and the table's largest
    load at the same slew."""
    slew, light = index_1[STATED_POINT[0]], index_2[STATED_POINT[1]]
    if light >= index_2[-1]:
        raise LibertyWriteError(f"the stated load {light:g} pF is the largest of {_list(index_2)}, so no heavier load is left")
    return [slew], [light, index_2[-1]]


def library_name(corner):
    return f"obcell_{corner}"


def _number(value):
    return f"{value:.6g}"


def _list(values):
    return ", ".join(_number(v) for v in values)


def _table(name, template, index_1, index_2, values, indent):
    pad = " " * indent
    rows = ", \\\n".join(f'{pad}    "{_list(row)}"' for row in values)
    return [f"{pad}{name} ({template}) {{", f'{pad}  index_1 ("{_list(index_1)}");', f'{pad}  index_2 ("{_list(index_2)}");',
            f"{pad}  values ( \\", rows + " \\", f"{pad}  );", f"{pad}}}"]


def fastest_edge(results):
    """(slew in ns, cell, table) of the fastest output edge in any cell's transition tables."""
    found = None
    for name, cell in sorted(results["cells"].items()):
        for arc in cell.get("arcs", []):
            for table in ("rise_transition", "fall_transition"):
                rows = arc.get("tables", {}).get(table)
                if not rows or not all(rows):
                    raise LibertyWriteError(f"{name}: the arc from {arc.get('related')} has no {table} at "
                                            f"{results['corner']['name']}")
                fastest = min(min(row) for row in rows)
                if found is None or fastest < found[0]:
                    found = (fastest, name, table)
    if found is None:
        raise LibertyWriteError(f"no cell has a transition table at {results['corner']['name']}, so nothing bounds "
                                f"the constraint tables' first slew")
    return found


def check_constraint_slews(results):
    """Every constraint and pulse table must start at or below the fastest edge that our cells drive, since
    OpenSTA extrapolates below a table's first slew."""
    bounded = {name: [index for group in cell.get("constraints", []) for index in (group["index_1"], group["index_2"])]
               + ([cell["pulse"]["index_1"]] if "pulse" in cell else []) for name, cell in results["cells"].items()}
    bounded = {name: indices for name, indices in bounded.items() if indices}
    if not bounded:
        return
    slew, driver, table = fastest_edge(results)
    for name, indices in sorted(bounded.items()):
        first = max(min(index) for index in indices)
        if first > slew:
            raise LibertyWriteError(f"{name}: a constraint table starts at {first:g} ns, above the {slew:g} ns "
                                    f"{table} of {driver} at {results['corner']['name']}")


def write_liberty(results, cells, areas, out):
    """One corner's Liberty from the characteriser's results (ns, pF, pJ; leakage in nW, written as pW)."""
    corner = results["corner"]
    check_constraint_slews(results)
    name = library_name(corner["name"])
    templates, constraint_templates, pulse_templates, pin_templates = {}, {}, {}, {}
    for cell in results["cells"].values():
        for arc in cell["arcs"]:
            key = (tuple(arc["index_1"]), tuple(arc["index_2"]))
            templates.setdefault(key, f"table_{len(arc['index_1'])}x{len(arc['index_2'])}_{len(templates) + 1}")
        for group in cell.get("constraints", []):
            key = (tuple(group["index_1"]), tuple(group["index_2"]))
            constraint_templates.setdefault(key, f"constraint_{len(key[0])}x{len(key[1])}_{len(constraint_templates) + 1}")
        if "pulse" in cell:
            key = tuple(cell["pulse"]["index_1"])
            pulse_templates.setdefault(key, f"pulse_{len(key)}_{len(pulse_templates) + 1}")
        for power in cell.get("pin_power", []):
            key = tuple(power["index_1"])
            pin_templates.setdefault(key, f"pin_power_{len(key)}_{len(pin_templates) + 1}")

    lines = [f"library ({name}) {{",
             '  comment : "Generated by obcell.liberty from the characteriser\'s ngspice runs on the extracted netlists.";',
             "  delay_model : table_lookup;", "  capacitive_load_unit (1,pf);", '  current_unit : "1uA";',
             '  leakage_power_unit : "1pW";', '  pulling_resistance_unit : "1kohm";', '  time_unit : "1ns";',
             '  voltage_unit : "1V";', "  default_cell_leakage_power : 0;", "  default_fanout_load : 1;",
             "  default_inout_pin_cap : 0;", "  default_input_pin_cap : 0;", "  default_output_pin_cap : 0;",
             "  input_threshold_pct_fall : 50;", "  input_threshold_pct_rise : 50;", "  output_threshold_pct_fall : 50;",
             "  output_threshold_pct_rise : 50;", "  slew_derate_from_library : 1;", "  slew_lower_threshold_pct_fall : 20;",
             "  slew_lower_threshold_pct_rise : 20;", "  slew_upper_threshold_pct_fall : 80;",
             "  slew_upper_threshold_pct_rise : 80;", "  nom_process : 1;", f"  nom_temperature : {_number(corner['temp'])};",
             f"  nom_voltage : {_number(corner['vdd'])};", f"  operating_conditions ({name}) {{", "    process : 1;",
             f"    temperature : {_number(corner['temp'])};", f"    voltage : {_number(corner['vdd'])};", "  }",
             f"  default_operating_conditions : {name};"]
    for (index_1, index_2), template in templates.items():
        for kind, variable in (("lu_table_template", "input_net_transition"), ("power_lut_template", "input_transition_time")):
            prefix = "delay" if kind == "lu_table_template" else "power"
            lines += [f"  {kind} ({prefix}_{template}) {{", f"    variable_1 : {variable};",
                      "    variable_2 : total_output_net_capacitance;", f'    index_1 ("{_list(index_1)}");',
                      f'    index_2 ("{_list(index_2)}");', "  }"]
    for (index_1, index_2), template in constraint_templates.items():
        lines += [f"  lu_table_template ({template}) {{", "    variable_1 : constrained_pin_transition;",
                  "    variable_2 : related_pin_transition;", f'    index_1 ("{_list(index_1)}");',
                  f'    index_2 ("{_list(index_2)}");', "  }"]
    for index_1, template in pulse_templates.items():
        lines += [f"  lu_table_template ({template}) {{", "    variable_1 : constrained_pin_transition;",
                  f'    index_1 ("{_list(index_1)}");', "  }"]
    for index_1, template in pin_templates.items():
        lines += [f"  power_lut_template ({template}) {{", "    variable_1 : input_transition_time;",
                  f'    index_1 ("{_list(index_1)}");', "  }"]

    for cell_name in sorted(cells):
        info = cells[cell_name]
        if cell_name not in results["cells"]:
            raise LibertyWriteError(f"no characterisation of {cell_name} at {corner['name']}")
        data = results["cells"][cell_name]
        leakage = [(when, value * 1000) for when, value in data["leakage"]]
        average = sum(v for _, v in leakage) / len(leakage) if leakage else 0.0
        lines += [f"  cell ({cell_name}) {{", f"    area : {_number(areas[cell_name])};",
                  f"    cell_leakage_power : {_number(average)};"]
        if not info.pins:
            lines += ["    dont_touch : true;", "    dont_use : true;"]
            if not info.is_tap:
                lines.append("    is_filler_cell : true;")
        for when, value in leakage:
            if when:
                lines += ["    leakage_power () {", f"      value : {_number(value)};", f'      when : "{when}";', "    }"]
        for pin, direction in info.pins.items():
            lines += [f"    pin ({pin}) {{", f'      direction : "{direction}";']
            if info.latch and pin == info.latch["enable"]:
                lines.append("      clock : true;")
            if direction == "input":
                capacitance = data["capacitance"].get(pin)
                if capacitance is None:
                    raise LibertyWriteError(f"{cell_name}.{pin} has no capacitance at {corner['name']}")
                arcs = [a for a in data["arcs"] if a["related"] == pin]
                lines += [f"      capacitance : {_number((capacitance['rise'] + capacitance['fall']) / 2)};",
                          f"      rise_capacitance : {_number(capacitance['rise'])};",
                          f"      fall_capacitance : {_number(capacitance['fall'])};"]
                if arcs:
                    lines.append(f"      max_transition : {_number(max(arcs[0]['index_1']))};")
                lines += _constraints(data, pin, constraint_templates, pulse_templates)
                lines += _pin_power(data, pin, pin_templates)
            else:
                lines.append(f'      function : "{info.functions[pin]}";')
                arcs = [a for a in data["arcs"] if a["output"] == pin]
                if arcs:
                    lines.append(f"      max_capacitance : {_number(max(arcs[0]['index_2']))};")
                for arc in arcs:
                    template = templates[(tuple(arc["index_1"]), tuple(arc["index_2"]))]
                    when = arc.get("when", "")
                    lines += ["      timing () {", f'        related_pin : "{arc["related"]}";']
                    if when:
                        if not arc.get("sdf_cond"):
                            raise LibertyWriteError(f"{cell_name}: the arc from {arc['related']} to {pin} when {when} "
                                                    f"has no sdf_cond at {corner['name']}")
                        lines.append(f'        sdf_cond : "{arc["sdf_cond"]}";')
                    lines += [f"        timing_sense : {arc['sense']};",
                              f"        timing_type : {arc.get('type', 'combinational')};"]
                    if when:
                        lines.append(f'        when : "{when}";')
                    for table in TABLES:
                        lines += _table(table, f"delay_{template}", arc["index_1"], arc["index_2"], arc["tables"][table], 8)
                    lines += ["      }", "      internal_power () {", f'        related_pin : "{arc["related"]}";']
                    if when:
                        lines.append(f'        when : "{when}";')
                    for table in POWERS:
                        lines += _table(table, f"power_{template}", arc["index_1"], arc["index_2"], arc["tables"][table], 8)
                    lines.append("      }")
            lines.append("    }")
        if info.latch:
            lines += ["    latch (IQ, IQN) {", f'      enable : "{info.latch["enable"]}";',
                      f'      data_in : "{info.latch["data_in"]}";', "    }"]
        lines.append("  }")
    lines.append("}")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")


def _constraints(data, pin, constraint_templates, pulse_templates):
    """Setup and hold groups on a data pin, and the minimum pulse width on a clock pin."""
    lines = []
    for group in data.get("constraints", []):
        if group["pin"] != pin:
            continue
        template = constraint_templates[(tuple(group["index_1"]), tuple(group["index_2"]))]
        lines += ["      timing () {", f'        related_pin : "{group["related"]}";',
                  f"        timing_type : {group['type']};"]
        for name in ("rise_constraint", "fall_constraint"):
            lines += _table(name, template, group["index_1"], group["index_2"], group[name], 8)
        lines.append("      }")
    pulse = data.get("pulse")
    if pulse and pulse["related"] == pin:
        template = pulse_templates[tuple(pulse["index_1"])]
        lines += ["      timing () {", f'        related_pin : "{pin}";', f"        timing_type : {pulse['type']};",
                  f"        rise_constraint ({template}) {{", f'          index_1 ("{_list(pulse["index_1"])}");',
                  f'          values ("{_list(pulse["rise_constraint"])}");', "        }", "      }"]
    return lines


def _pin_power(data, pin, pin_templates):
    """Internal energy of an input's edges that leave every output unchanged."""
    lines = []
    for power in data.get("pin_power", []):
        if power["pin"] != pin:
            continue
        template = pin_templates[tuple(power["index_1"])]
        lines.append("      internal_power () {")
        if power["when"]:
            lines.append(f'        when : "{power["when"]}";')
        for name in ("rise", "fall"):
            lines += [f"        {name}_power ({template}) {{", f'          index_1 ("{_list(power["index_1"])}");',
                      f'          values ("{_list(power[name])}");', "        }"]
        lines.append("      }")
    return lines


def read_results(path):
    return read_json(path, LibertyWriteError)
