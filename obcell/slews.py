import os
import re
import subprocess
from pathlib import Path

from .charz import ngspice
from .charz.latch import DATA_SLEW_NS, PULSE_MARGIN
from .errors import ObcellError
from .libread import read_liberty
from .liberty import library_name

DECK = Path("benches/dlat_slews.sp")
LIBERTY = Path("lib")
# Agreement of a value that STA reads with the sweep, 5% or 2 ps, which it may miss on the pessimistic side only
ALLOWANCE_SHARE, ALLOWANCE_PS = 0.05, 2.0
EDGES = {"rise": "D rising", "fall": "D falling"}
SENSES = {"setup": "max", "hold": "min"}
STA_LINES = {"setup": re.compile(r"^\s*library setup time\s+(\S+)\s*$"),
             "hold": re.compile(r"^\s*(\S+)\s+\S+\s+library hold time\s*$"),
             "pulse": re.compile(r"^\s*(\S+)\s+required pulse width \(high\)\s*$")}
STA_PROBLEM = re.compile(r"^\s*(Error|Warning)\b", re.IGNORECASE)


class SlewError(ObcellError):
    pass


# WHAT STA READS

def latch_pins(library, cell):
    """(enable, data, output) of a latch in a Liberty."""
    entry = library.cells.get(cell)
    if entry is None or not entry.latch:
        raise SlewError(f"{library.path} has no latch {cell}")
    enable, data = entry.latch.get("enable"), entry.latch.get("data_in")
    outputs = [pin.name for pin in entry.pins.values() if (pin.function or "").strip() == "IQ"]
    if enable not in entry.pins or data not in entry.pins or len(outputs) != 1:
        raise SlewError(f"{library.path}: {cell} needs its enable, its data_in and one output of function IQ")
    return enable, data, outputs[0]


def sta_script(liberty, cell, pins, data_slew, clock_slew):
    """One latch driven straight from ports, its clock propagated so that the CLK slew enters the pulse check too,
    and D arriving 1 ns into a 20 ns transparent phase, so that the setup shows in the borrowing report."""
    enable, data, output = pins
    verilog = (f"module slews (d, clk, q);\n  input d, clk;\n  output q;\n"
               f"  {cell} latch (.{data}(d), .{enable}(clk), .{output}(q));\nendmodule\n")
    lines = [f"read_liberty {{{Path(liberty).resolve()}}}", "read_verilog slews.v", "link_design slews",
             "create_clock -name clk -period 40 [get_ports clk]", "set_propagated_clock [get_clocks clk]",
             f"set_input_transition {clock_slew:.6g} [get_ports clk]",
             f"set_input_transition {data_slew:.6g} [get_ports d]",
             "set_input_delay 1 -clock clk [get_ports d]"]
    for check, edge in ((check, edge) for check in SENSES for edge in EDGES):
        lines += [f'puts "=== {check} {edge}"',
                  f"report_checks -path_delay {SENSES[check]} -{edge}_to [get_pins latch/{data}] -digits 6"]
    lines += ['puts "=== pulse high"', "report_check_types -min_pulse_width -verbose -digits 6"]
    return verilog, "\n".join(lines) + "\n"


def sta_values(text, where):
    """(check, edge) to the value in ns that OpenSTA printed for it, with ("pulse", "high") for the pulse width.
    OpenSTA prints the setup of a latch as the negative time that it takes from the borrow."""
    sections, name = {}, None
    for line in text.splitlines():
        if STA_PROBLEM.match(line):
            raise SlewError(f"{where}: OpenSTA said: {line.strip()}")
        if line.startswith("=== "):
            name = tuple(line[4:].split())
            sections[name] = []
        elif name is not None:
            sections[name].append(line)
    found = {}
    for check, edges in (("setup", EDGES), ("hold", EDGES), ("pulse", ("high",))):
        for edge in edges:
            lines = sections.get((check, edge))
            if lines is None:
                raise SlewError(f"{where}: OpenSTA printed no report for {check} {edge}")
            values = [match.group(1) for match in map(STA_LINES[check].match, lines) if match]
            if len(values) != 1:
                raise SlewError(f"{where}: the {check} {edge} report holds {len(values)} values, not one")
            try:
                value = float(values[0])
            except ValueError:
                raise SlewError(f"{where}: the {check} {edge} value {values[0]!r} is not a number") from None
            found[check, edge] = -value if check == "setup" else value
    return found


def read_by_sta(liberty, cell, data_slew, clock_slew, folder):
    """The setup, hold and pulse width in ns that OpenSTA takes from the Liberty at these slews in ns."""
    library = read_liberty(liberty)
    pins = latch_pins(library, cell)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    verilog, script = sta_script(liberty, cell, pins, data_slew, clock_slew)
    (folder / "slews.v").write_text(verilog)
    (folder / "slews.tcl").write_text(script)
    try:
        result = subprocess.run(["sta", "-no_init", "-exit", "slews.tcl"], cwd=folder, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL, timeout=300)
    except FileNotFoundError:
        raise SlewError("OpenSTA (sta) is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise SlewError(f"{folder}: OpenSTA did not finish within 300 s") from None
    (folder / "sta.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SlewError(f"{folder / 'sta.log'}: OpenSTA exited with {result.returncode}")
    return sta_values(result.stdout + result.stderr, folder / "sta.log")


# THE BENCH'S RUN

def bench_deck(template, header, netlist, data_slew, clock_slew, pulse, reads):
    """benches/dlat_slews.sp with the corner's header and netlist and the run's parameters, slews and reads in ns."""
    lines = template.splitlines()
    title, body = lines[0], lines[1:]
    values = {".param data_slew": f".param data_slew = {data_slew:.6g}n clock_slew = {clock_slew:.6g}n",
              ".param pulse": ".param pulse = {} {}".format(int(pulse), " ".join(
                  f"read_{name} = {reads.get(name, 0.0):.6g}n" for name in
                  ("setup_rise", "setup_fall", "hold_rise", "hold_fall", "pulse")))}
    for lead, line in values.items():
        where = [n for n, text in enumerate(body) if text.startswith(lead + " ")]
        if len(where) != 1:
            raise SlewError(f"{DECK} holds {len(where)} lines that begin {lead!r}, not one")
        body[where[0]] = line
    return "\n".join([title, f".include {header}", f".include {netlist}"] + body) + "\n"


def _figure(figures, name, where):
    if name not in figures:
        raise SlewError(f"{where}: the bench printed no {name}")
    return figures[name]


def _level(figures, name, where):
    value = _figure(figures, name, where)
    if value not in (0.0, 1.0):
        raise SlewError(f"{where}: {name} is {value:g}, not 0 or 1")
    return int(value)


def allowance(value_ps):
    return max(ALLOWANCE_PS, ALLOWANCE_SHARE * abs(value_ps))


def judged(figures, reads, pulse, where):
    """One row for each check and edge: (name, the sweep's value in ps, STA's in ps, optimistic, wrong store).
    A value that STA reads is optimistic where it lies below the sweep's by more than the allowance."""
    rows = []
    if pulse:
        for edge in EDGES:
            swept = PULSE_MARGIN * _figure(figures, f"pulse_{edge}_ps", where)
            read = reads["pulse"] * 1000
            wrong = _level(figures, f"placed_pulse_{edge}_stored", where) == 0
            rows.append((f"pulse_{edge}", swept, read, swept - read > allowance(swept), wrong))
        return rows
    for check in ("setup", "hold"):
        for edge in EDGES:
            swept = _figure(figures, f"{check}_{edge}_ps", where)
            read = reads[f"{check}_{edge}"] * 1000
            stored = _level(figures, f"placed_{check}_{edge}_stored", where)
            wrong = stored == 0 if check == "setup" else stored == 1
            rows.append((f"{check}_{edge}", swept, read, swept - read > allowance(swept), wrong))
    return rows


def slew_from(environment, name):
    text = environment.get(name)
    if text is None:
        return None
    try:
        value = float(text)
    except ValueError:
        raise SlewError(f"${name} is {text!r}, not a slew in ns") from None
    if not value > 0:
        raise SlewError(f"${name} is {text}, not a positive slew in ns")
    return value


def run_bench(cell, environment=os.environ, liberty_folder=LIBERTY):
    """One run of the bench under signoff: the corner, header, netlist, folder and slews come from its environment,
    and the Liberty is the corner's in liberty_folder. Returns the lines to print."""
    needed = {name: environment.get(name) for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                                       "SIGNOFF_DIR")}
    missing = [name for name, value in needed.items() if not value]
    if missing:
        raise SlewError(f"no ${', $'.join(missing)}; signoff runs this bench and sets them")
    data_slew = slew_from(environment, "SIGNOFF_DATA_SLEW_NS")
    clock_slew = slew_from(environment, "SIGNOFF_CLOCK_SLEW_NS")
    if clock_slew is None:
        raise SlewError("no $SIGNOFF_CLOCK_SLEW_NS; every row of this bench gives a CLK slew")
    pulse = data_slew is None
    corner, folder = needed["SIGNOFF_CORNER"], Path(needed["SIGNOFF_DIR"])
    liberty = Path(liberty_folder) / f"{library_name(corner)}.lib"
    if not liberty.exists():
        raise SlewError(f"no {liberty} for the corner {corner}")
    reads = read_by_sta(liberty, cell, data_slew or DATA_SLEW_NS, clock_slew, folder / "sta")
    values = {f"{check}_{edge}": value for (check, edge), value in reads.items() if check != "pulse"}
    values["pulse"] = reads["pulse", "high"]
    try:
        template = DECK.read_text()
    except OSError as problem:
        raise SlewError(f"cannot read {DECK}: {problem.strerror}") from problem
    deck = bench_deck(template, needed["SIGNOFF_HEADER"], needed["SIGNOFF_NETLIST"],
                      data_slew or DATA_SLEW_NS, clock_slew, pulse, values)
    figures = ngspice.run(folder / "ngspice", deck, timeout=1800)
    rows = judged(figures, values, pulse, f"{folder / 'ngspice'}")
    lines = []
    for name, swept, read, _, _ in rows:
        lines += [f"swept_{name}_ps = {swept:.6g}", f"read_{name}_ps = {read:.6g}"]
    lines += [f"optimistic = {sum(row[3] for row in rows)}", f"wrong_stores = {sum(row[4] for row in rows)}"]
    return lines
