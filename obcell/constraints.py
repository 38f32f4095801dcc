import json
import re
from pathlib import Path

from .errors import ObcellError
from .files import read_json

# Agreement that the plan's section "Characterisation" asks of the independent sweep and the characteriser
CONSTRAINT_PS = 1.5
REFERENCE_SHARE = 0.02
# Figures of a latch's sweep: (figure, check, edge), and the reference D-to-Q of each data edge
CONSTRAINTS = [("setup_rise_ps", "setup", "rise"), ("setup_fall_ps", "setup", "fall"), ("hold_rise_ps", "hold", "rise"),
               ("hold_fall_ps", "hold", "fall")]
REFERENCES = [("reference_rise_ps", "rise"), ("reference_fall_ps", "fall")]
EDGES = {"rise": "D rising", "fall": "D falling"}
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class ConstraintError(ObcellError):
    pass


# SWEEP FIGURES

def printed_figures(text, bench, corner, where):
    """The figures that `signoff sim` printed for one bench at one corner, from its line
    "BENCH CORNER: name=value, ...". A name printed several times shows a range and is kept as None."""
    lead = f"{bench} {corner}: "
    lines = [line for line in text.splitlines() if line.startswith(lead)]
    if len(lines) != 1:
        raise ConstraintError(f"{where} holds {len(lines)} lines of figures for {bench} at {corner}, not one")
    figures = {}
    for item in lines[0][len(lead):].split(", "):
        name, equals, value = item.partition("=")
        if not equals or not re.fullmatch(r"[A-Za-z_][A-Za-z_0-9]*", name):
            raise ConstraintError(f"{where}: cannot read {item!r} of {bench} at {corner}")
        if ".." in value:
            figures[name] = None
        elif NUMBER.fullmatch(value):
            figures[name] = float(value)
        else:
            raise ConstraintError(f"{where}: {name} of {bench} at {corner} is {value!r}, not a number")
    return figures


def write_sweep(output, bench, cell, corner, out):
    """build/seq/CELL_CORNER.json from the text that `signoff sim` printed."""
    output = Path(output)
    try:
        text = output.read_text()
    except OSError as problem:
        raise ConstraintError(f"cannot read {output}: {problem.strerror}") from problem
    figures = printed_figures(text, bench, corner, output)
    data = {"bench": bench, "cell": cell, "corner": corner, "source": str(output), "figures": figures}
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    return out


def read_sweep(path, cell, corner):
    path = Path(path)
    data = read_json(path, ConstraintError, f"no sweep {path}; `make` runs the bench with signoff sim and writes it")
    if not isinstance(data, dict) or not isinstance(data.get("figures"), dict):
        raise ConstraintError(f"{path} is garbled: no figures table")
    if (data.get("cell"), data.get("corner")) != (cell, corner):
        raise ConstraintError(f"{path} holds {data.get('cell')} at {data.get('corner')}, not {cell} at {corner}")
    return data["figures"]


# COMPARISON

def liberty_constraints(library, cell, point, slew_ns):
    """(check, edge) to the Liberty's setup or hold in ps at point of its constraint tables, which must be the
    bench's slew on both pins so that no interpolation enters."""
    entry = library.cells.get(cell)
    if entry is None or not entry.latch:
        raise ConstraintError(f"{library.path} has no latch {cell}")
    enable, data = entry.latch.get("enable"), entry.latch.get("data_in")
    if data not in entry.pins:
        raise ConstraintError(f"{library.path}: {cell} has no data pin {data!r}")
    found = {}
    for timing in entry.pins[data].timings:
        check = {"setup_falling": "setup", "hold_falling": "hold"}.get(timing.timing_type)
        if check is None or timing.related_pin != enable:
            continue
        for edge in ("rise", "fall"):
            table = timing.tables.get(f"{edge}_constraint")
            if table is None:
                raise ConstraintError(f"{library.path}: the {timing.timing_type} group of {cell} has no "
                                      f"{edge}_constraint")
            slews = (table.index_1[point[0]], table.index_2[point[1]])
            if any(abs(slew - slew_ns) > 1e-9 for slew in slews):
                raise ConstraintError(f"{table.where}: {table.name} holds {slews[0]:g} and {slews[1]:g} ns at "
                                      f"{point}, not the bench's {slew_ns:g} ns")
            found[check, edge] = table.values[point[0]][point[1]] * 1000
    missing = [f"{check}_falling" for check in ("setup", "hold") if (check, "rise") not in found]
    if missing:
        raise ConstraintError(f"{library.path}: {cell}.{data} has no {' and no '.join(missing)} group against "
                              f"{enable}")
    return found


def stored_references(results, cell, point):
    """Edge to the characteriser's reference D-to-Q in ps at point, from build/charz/CORNER.json."""
    entry = results.get("cells", {}).get(cell)
    if entry is None:
        raise ConstraintError(f"the characterisation at {results.get('corner', {}).get('name')} has no {cell}")
    setup = next((group for group in entry.get("constraints", []) if group.get("type") == "setup_falling"), None)
    if setup is None:
        raise ConstraintError(f"the characterisation of {cell} has no setup_falling group")
    try:
        return {edge: setup[f"{edge}_reference"][point[0]][point[1]] * 1000 for edge in ("rise", "fall")}
    except (KeyError, IndexError, TypeError) as problem:
        raise ConstraintError(f"the characterisation of {cell} has no reference {problem}") from None


def differences(cell, corner, sweep, liberty, references):
    """Every figure that misses its bound, worst first: (share of its bound used, text)."""
    found = []

    def figure(name):
        value = sweep.get(name)
        if not isinstance(value, float):
            why = "printed more than once" if name in sweep else "missing"
            raise ConstraintError(f"{cell} at {corner}: the sweep's {name} is {why}")
        return value

    for name, check, edge in CONSTRAINTS:
        ours, theirs = figure(name), liberty[check, edge]
        gap = abs(ours - theirs)
        if gap > CONSTRAINT_PS:
            found.append((gap / CONSTRAINT_PS, f"{cell} at {corner}, {check} for {EDGES[edge]}: the sweep's {name} "
                          f"is {ours:g} ps and the Liberty's {theirs:g} ps, {gap:.2f} ps apart, more than "
                          f"{CONSTRAINT_PS:g} ps"))
    for name, edge in REFERENCES:
        ours, theirs = figure(name), references[edge]
        share = abs(ours - theirs) / theirs
        if share > REFERENCE_SHARE:
            found.append((share / REFERENCE_SHARE, f"{cell} at {corner}, reference D-to-Q for {EDGES[edge]}: the "
                          f"sweep's {name} is {ours:g} ps and the characteriser's {theirs:g} ps, {share * 100:.2f}% "
                          f"apart, more than {REFERENCE_SHARE * 100:g}%"))
    return sorted(found, reverse=True)


def check(cell, corner, sweep, liberty, references):
    """Fails on the worst figure that misses its bound and counts the others; returns the largest gaps."""
    found = differences(cell, corner, sweep, liberty, references)
    if found:
        others = len(found) - 1
        more = f"; {others} more {'figure misses' if others == 1 else 'figures miss'}" if others else ""
        raise ConstraintError(found[0][1] + more)
    constraint_gap = max(abs(sweep[name] - liberty[check_name, edge]) for name, check_name, edge in CONSTRAINTS)
    reference_gap = max(abs(sweep[name] - references[edge]) / references[edge] for name, edge in REFERENCES)
    return constraint_gap, reference_gap
