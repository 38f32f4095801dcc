import itertools
import math

from . import tables
from .tables import DELAY_AT, SLEW_HIGH, SLEW_LOW, CharacterisationError, edge_times, header

# CONSTRAINT SEARCH
# Each sweep takes GRID_OFFSETS offsets from its safe end and bisects each crossing until its bracket is at most
# OFFSET_STEP_NS / 256, 0.23 ps. All limits are counts. At 50 ps slews the step is OFFSET_STEP_NS and the safe ends
# are SAFE_OFFSET_NS, which hold every crossing that we saw there at both corners: setup fails between +60 and
# +300 ps and hold between -60 and -300 ps. Slower ramps move each safe end out by half of what the two ramps grew
# and spread that growth over the grid's steps, which keeps every crossing seen up to 2.5074 ns inside the grid.
GRID_OFFSETS, BISECTIONS, OFFSET_STEP_NS = 12, 8, 0.060
BRACKET_PS = 0.25
SAFE_OFFSET_NS = {"setup": 0.560, "hold": 0.100}
# D and CLK slews of the constraint tables. The first lies below the fastest edge that any of our cells drives,
# which the Liberty writer checks, so that OpenSTA does not extrapolate toward the fast end, where the curves
# flatten. Then come the benches' 50 ps point and the delay tables' slews from 0.174 ns out to the largest, which
# every input's max_transition gives.
BENCH_SLEW_NS = 0.05
CONSTRAINT_SLEWS_NS = (0.005, BENCH_SLEW_NS, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
# Position (data slew index, clock slew index) of the benches' point, where check-constraints, the Verilog checks
# and the datasheet read the tables
CONSTRAINT_POINT = (CONSTRAINT_SLEWS_NS.index(BENCH_SLEW_NS),) * 2
# Q's load while constraints are taken, the benches' 5 fF
CONSTRAINT_LOAD_PF = 0.005
# The notes' criteria: D-to-Q 10% above its transparent value for setup, Q 10% of the swing off its held level
# for hold
PUSH_OUT, DISTURBANCE = 1.10, 0.10
# The shortest CLK high pulse that still stores, widened by 10%
PULSE_MARGIN = 1.10
# Ramp of D where its slew is no table variable
DATA_SLEW_NS = BENCH_SLEW_NS
# Time before the first edge of a constraint run, and the settling after the last
LEAD_NS, SETTLE_NS = 0.3, 1.5
# Longest time step of a constraint or pulse run. The step is a twentieth of the faster ramp, but no finer than at
# the benches' 50 ps, where check-constraints holds the sweeps to an independent bench. Q's edge stays fast under
# slow inputs, and with a step of a twentieth of a 2.5 ns ramp D-to-Q scatters by about 10 ps from run to run and
# moves the setup's reference.
MAX_STEP_NS = 0.01
RISING = {"rise": "rising", "fall": "falling"}


def roles(info):
    """(enable, data, output) of a latch, from its latch table and the output that carries its state."""
    if not info.latch:
        raise CharacterisationError(f"{info.name} has no latch table")
    outputs = [pin for pin, function in info.functions.items() if function.strip() == "IQ"]
    if len(outputs) != 1:
        raise CharacterisationError(f"{info.name}: one output must carry the state IQ, found {outputs or 'none'}")
    return info.latch["enable"], info.latch["data_in"], outputs[0]


def _levels(edge, vdd):
    return (0.0, vdd) if edge == "rise" else (vdd, 0.0)


def grid(growth_ns):
    """(step, bisections) of a sweep whose ramps together are growth_ns longer than at 50 ps."""
    step = OFFSET_STEP_NS + max(0.0, growth_ns) / (GRID_OFFSETS - 1)
    return step, BISECTIONS + math.ceil(math.log2(step / OFFSET_STEP_NS) - 1e-9)


def ramp_growth(*slews):
    """How much longer the ramps are together than at the benches' slew, never less than nothing."""
    return max(0.0, sum(slew - BENCH_SLEW_NS for slew in slews) / (SLEW_HIGH - SLEW_LOW))


def window(check, data_slew, clock_slew):
    """(safe end, step, bisections) of a constraint sweep, in ns."""
    growth = ramp_growth(data_slew, clock_slew)
    return (SAFE_OFFSET_NS[check] + growth / 2, *grid(growth))


def time_step(*slews):
    return min(MAX_STEP_NS, max(BENCH_SLEW_NS, min(slews)) / (SLEW_HIGH - SLEW_LOW) / 20)


# CONSTRAINTS

def constraint_deck(cell, netlist, corner, ports, names, check, edge, data_slew, clock_slew):
    """One sweep of the offset between D's edge and CLK's closing edge, in one ngspice process: the grid, the
    bisection of the edge where the new level is stored or lost, then the bisection of the criterion. Each run
    starts its earlier edge LEAD_NS in and stops SETTLE_NS after its later one."""
    enable, data, output = names
    vdd = corner.vdd
    half = DELAY_AT * vdd
    data_ramp, clock_ramp = (slew / (SLEW_HIGH - SLEW_LOW) for slew in (data_slew, clock_slew))
    safe, step, bisections = window(check, data_slew, clock_slew)
    old, new = _levels(edge, vdd)
    sign = -1 if check == "setup" else 1
    lines = header(cell, netlist, corner)
    lines += [f".param offset=0 data_ramp={data_ramp:.6g}n clock_ramp={clock_ramp:.6g}n closing=1n",
              f"VDATA {data} 0 PWL(0 {old:g} {{closing{'-' if sign < 0 else '+'}offset-data_ramp/2}} {old:g} "
              f"{{closing{'-' if sign < 0 else '+'}offset+data_ramp/2}} {new:g})",
              f"VCLOCK {enable} 0 PWL(0 {vdd:g} {{closing-clock_ramp/2}} {vdd:g} {{closing+clock_ramp/2}} 0)",
              f"CLOAD {output} 0 {CONSTRAINT_LOAD_PF:g}p", f"XDUT {' '.join(ports)} {cell}"]
    timing = [f"let closing = {(LEAD_NS + clock_ramp / 2) * 1e-9:.6g}",
              f"let earliest = {(LEAD_NS + data_ramp / 2) * 1e-9:.6g} {'+' if sign < 0 else '-'} o",
              "if earliest > closing", "let closing = earliest", "end",
              f"let stop = closing + {clock_ramp / 2 * 1e-9:.6g}",
              f"let latest = closing {'-' if sign < 0 else '+'} o + {data_ramp / 2 * 1e-9:.6g}",
              "if latest > stop", "let stop = latest", "end",
              f"let stop = stop + {SETTLE_NS * 1e-9:.6g}", "let qat = stop - 1e-12", "alterparam closing = $&closing"]
    run = [f"tran 0.5p $&stop 0 {time_step(data_slew, clock_slew):.6g}n",
           f"meas tran qend FIND v({output}) AT=$&qat",
           f"meas tran qpeak {'MAX' if old == 0 else 'MIN'} v({output}) FROM=0.2n TO=$&qat",
           "let stored = 0", f"if abs(qend - {new:g}) < {half:g}", "let stored = 1", "end",
           f"let excursion = abs(qpeak - {old:g})", "let delay = 0"]
    if check == "setup":
        direction = edge.upper()
        run += ["if stored = 1",
                f"meas tran dq TRIG v({data}) VAL={half:g} {direction}=1 TARG v({output}) VAL={half:g} {direction}=1",
                "let delay = dq", "end"]
        track = ["if stored = 1 & delay < reference", "let reference = delay", "end"]
        lines += search(safe, step, bisections, run, track, "stored = 0", "stored = 0 | delay > threshold", timing)
    else:
        lines += search(safe, step, bisections, run, [], "stored = 1",
                        f"stored = 1 | excursion >= {DISTURBANCE * vdd:g}", timing)
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def search(safe, step, bisections, run, track, lost, failing=None, timing=()):
    """Control lines of one sweep, with safe and step in ns. timing sets the run's times from the offset o before its reset, run sets
    stored, excursion and delay, and track keeps the reference over the grid and the first bisection. lost says
    that the run stored the wrong level, failing that it fails the criterion. Offsets fall from safe, so each
    bracket's passing end is the larger offset. Every run and both brackets are echoed; a sweep with no crossing
    is named by its reader."""
    def once(tag, counter, extra):
        return ["alterparam offset = $&o", *timing, "reset", *run, *extra, "destroy all",
                *(f'echo "{tag}_{name}$&{counter} = $&{value}"' for name, value in (
                    ("offset", "o"), ("stored", "stored"), ("excursion", "excursion"), ("delay", "delay")))]

    def bisect(tag, condition, bracket, extra):
        return [f"let a = offsets[{bracket} - 1]", f"let b = offsets[{bracket}]", "let step = 0",
                f"while step < {bisections}", "let o = (a + b) / 2", *once(tag, "step", extra),
                f"if {condition}", "let b = o", "else", "let a = o", "end", "let step = step + 1", "end",
                f'echo "{tag}_pass = $&a"', f'echo "{tag}_fail = $&b"']

    lines = [".control", "set num_threads=1", "let o = 0", "let a = 0", "let b = 0", "let stored = 0",
             "let excursion = 0", "let delay = 0", "let reference = 1", "let threshold = 0", "let lost_at = -1",
             "let failing_at = -1", "let closing = 0", "let earliest = 0", "let stop = 0", "let latest = 0",
             "let qat = 0"]
    lines += [f"let {name} = vector({GRID_OFFSETS}) * 0" for name in ("offsets", "outcomes", "excursions", "delays")]

    # GRID
    lines += ["let k = 0", f"while k < {GRID_OFFSETS}", f"let o = {safe * 1e-9:.6g} - k * {step * 1e-9:.6g}",
              "let offsets[k] = o", *once("grid", "k", track), "let outcomes[k] = stored",
              "let excursions[k] = excursion", "let delays[k] = delay", f"if lost_at < 0 & ({lost})",
              "let lost_at = k", "end", "let k = k + 1", "end", 'echo "lost_at = $&lost_at"']

    # EDGE, THEN CRITERION
    lines += ["if lost_at > 0", *bisect("edge", lost, "lost_at", track)]
    if failing is not None:
        lines += ['echo "reference = $&reference"', f"let threshold = {PUSH_OUT:g} * reference",
                  "let k = 0", f"while k < {GRID_OFFSETS}", "let stored = outcomes[k]", "let excursion = excursions[k]",
                  "let delay = delays[k]", f"if failing_at < 0 & ({failing})", "let failing_at = k", "end",
                  "let k = k + 1", "end", 'echo "failing_at = $&failing_at"',
                  "if failing_at > 0", *bisect("crossing", failing, "failing_at", []), "end"]
    lines.append("end")
    return lines


def _printed(figures, name, where):
    if name not in figures:
        raise CharacterisationError(f"{where}: the sweep printed no {name}")
    return figures[name]


def swept(figures, where, check):
    """The constraint of one sweep in ns, its bracket's width and, for setup, the reference D-to-Q in ns. A
    sweep whose grid never stores, never fails or fails at its safe end is an error that names it."""
    def figure(name):
        return _printed(figures, name, where)

    safe = figure("grid_offset0") * 1e12
    last = figure(f"grid_offset{GRID_OFFSETS - 1}") * 1e12
    lost_at = round(figure("lost_at"))
    wrong = "stores the new level" if check == "hold" else "does not store the new level"
    if lost_at == 0:
        raise CharacterisationError(f"{where}: Q {wrong} even at the safe end of the sweep, {safe:.1f} ps")
    if lost_at < 0:
        raise CharacterisationError(f"{where}: Q never {'stores' if check == 'hold' else 'fails to store'} the "
                                    f"new level between {safe:.1f} and {last:.1f} ps")
    failing_at = round(figure("failing_at"))
    if failing_at == 0:
        criterion = "D-to-Q is 10% above its reference" if check == "setup" else "Q leaves its held level by 10%"
        raise CharacterisationError(f"{where}: {criterion} even at the safe end of the sweep, {safe:.1f} ps")
    passing, failing = figure("crossing_pass"), figure("crossing_fail")
    bracket = abs(passing - failing) * 1e12
    if bracket > BRACKET_PS:
        raise CharacterisationError(f"{where}: the crossing is bracketed to {bracket:.3f} ps, wider than "
                                    f"{BRACKET_PS} ps")
    result = {"value": passing * 1e9, "bracket_ps": bracket, "lost_ns": figure("edge_pass") * 1e9}
    if check == "setup":
        result["reference"] = figure("reference") * 1e9
    return result


# MINIMUM PULSE WIDTH

def pulse_deck(cell, netlist, corner, ports, names, edge, clock_slew):
    """The shortest CLK high pulse that stores a new level of D, swept and bisected in one ngspice process."""
    enable, data, output = names
    vdd = corner.vdd
    half = DELAY_AT * vdd
    clock_ramp = clock_slew / (SLEW_HIGH - SLEW_LOW)
    data_ramp = DATA_SLEW_NS / (SLEW_HIGH - SLEW_LOW)
    old, new = _levels(edge, vdd)
    step, bisections = grid(ramp_growth(clock_slew))
    safe = (GRID_OFFSETS - 1) * step
    opens = 0.3 + clock_ramp + 1.0 + data_ramp + 1.0
    middle = opens + clock_ramp / 2
    stop = middle + safe + clock_ramp + 1.5
    # A pulse narrower than the ramp is a triangle that stops short of VDD; the last grid pulse only touches 50%.
    # The plateau's end is 1 fs late so that no two points of the PWL share a time.
    peak = f"{vdd:g}*(0.5+min(offset,clock_ramp)/(2*clock_ramp))"
    lines = header(cell, netlist, corner)
    lines += [f".param offset={safe:.6g}n clock_ramp={clock_ramp:.6g}n middle={middle:.6g}n",
              # CLK closes on the old level, D moves while the latch is opaque, and CLK opens for one pulse.
              f"VCLOCK {enable} 0 PWL(0 {vdd:g} 0.3n {vdd:g} {0.3 + clock_ramp:.6g}n 0 {{middle-clock_ramp/2}} 0 "
              f"{{middle+min(offset,clock_ramp)/2}} {{{peak}}} {{middle+offset-min(offset,clock_ramp)/2+1e-15}} "
              f"{{{peak}}} {{middle+offset+clock_ramp/2}} 0)",
              f"VDATA {data} 0 PWL(0 {old:g} {1.3 + clock_ramp:.6g}n {old:g} {1.3 + clock_ramp + data_ramp:.6g}n "
              f"{new:g})",
              f"CLOAD {output} 0 {CONSTRAINT_LOAD_PF:g}p", f"XDUT {' '.join(ports)} {cell}"]
    run = [f"tran 0.5p {stop:.6g}n 0 {time_step(clock_slew):.6g}n", f"meas tran qend FIND v({output}) AT={stop - 0.001:.6g}n",
           f"meas tran qstart FIND v({output}) AT={middle - clock_ramp / 2 - 0.001:.6g}n",
           "let stored = 0", f"if abs(qend - {new:g}) < {half:g}", "let stored = 1", "end",
           f"let excursion = abs(qstart - {old:g})", "let delay = 0"]
    lines += search(safe, step, bisections, run, [], "stored = 0")
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def pulsed(figures, where, vdd):
    """The minimum pulse width in ns, with its margin."""
    def figure(name):
        return _printed(figures, name, where)

    if figure("grid_excursion0") > DISTURBANCE * vdd:
        raise CharacterisationError(f"{where}: Q did not hold its old level before CLK opened")
    lost_at = round(figure("lost_at"))
    if lost_at == 0:
        raise CharacterisationError(f"{where}: even a pulse of {figure('grid_offset0') * 1e12:.1f} ps stores nothing")
    if lost_at < 0:
        raise CharacterisationError(f"{where}: every pulse stores, down to one of "
                                    f"{figure(f'grid_offset{GRID_OFFSETS - 1}') * 1e12:.1f} ps")
    bracket = abs(figure("edge_pass") - figure("edge_fail")) * 1e12
    if bracket > BRACKET_PS:
        raise CharacterisationError(f"{where}: the shortest pulse is bracketed to {bracket:.3f} ps, wider than "
                                    f"{BRACKET_PS} ps")
    return {"value": PULSE_MARGIN * figures["edge_pass"] * 1e9, "bracket_ps": bracket}


# CLOCK-TO-Q ARC

# Events of the clock deck: which input moves to which level, and whether Q follows. Q rises at the first opening
# of CLK and falls at the second; every other edge leaves it unchanged.
EVENTS = [("clock", 0, None), ("data", 1, None), ("clock", 1, "rise"), ("clock", 0, None), ("data", 0, None),
          ("clock", 1, "fall"), ("clock", 0, None), ("clock", 1, None)]
LEVELS_AFTER = [0, 0, 1, 1, 1, 0, 0, 0]


def event_times(slew_ns, load_pf, drive):
    """Start of each event, and the stop time, in ns: a window of the arc decks' length where Q moves and of 1 ns
    beyond the ramp elsewhere."""
    ramp, _, second, _ = edge_times(slew_ns, load_pf, drive)
    long_window, short_window = second - 0.05, ramp + 1.0
    starts, time = [], 0.05
    for _, _, moves in EVENTS:
        starts.append(time)
        time += long_window if moves else short_window
    return ramp, starts, time


def clock_arc_deck(cell, netlist, corner, ports, names, index_1, index_2, drive):
    """CLK rising to Q over the grid, in one process. The same runs give CLK's pin energy for edges that leave Q
    unchanged, D's while the latch is opaque, and CLK's capacitance."""
    enable, data, output = names
    vdd = corner.vdd
    half, low, high = DELAY_AT * vdd, SLEW_LOW * vdd, SLEW_HIGH * vdd
    count = len(EVENTS)
    lines = header(cell, netlist, corner)
    # Gear's method: under the trapezoidal rule the supply current rings at tens of nA once the edges are over,
    # which the energy of an edge that leaves Q unchanged cannot stand.
    lines += [".options method=gear", ".param ramp=0.1n cload=1f " + " ".join(f"t{n}={n}n" for n in range(1, count + 2))]
    for pin, kind, start in ((enable, "clock", vdd), (data, "data", 0.0)):
        points, level = [f"0 {start:g}"], start
        for n, (moved, target, _) in enumerate(EVENTS, 1):
            if moved == kind:
                points += [f"{{t{n}}} {level:g}", f"{{t{n}+ramp}} {target * vdd:g}"]
                level = target * vdd
        lines.append(f"V{kind.upper()} {pin} 0 PWL({' '.join(points)})")
    lines += [f"CLOAD {output} 0 {{cload}}", f"XDUT {' '.join(ports)} {cell}", ".control", "set num_threads=1"]
    names_echoed = ["d1", "d2", "sr", "sf", "cr", "cf"] + [f"{kind}{n}" for n in range(1, count + 1) for kind in "qlv"]
    for i, j in itertools.product(range(len(index_1)), range(len(index_2))):
        ramp, starts, stop = event_times(index_1[i], index_2[j], drive)
        ends = starts[1:] + [stop]
        tag = f"p{i}_{j}"
        lines += [f"alterparam ramp={ramp:.6g}n", f"alterparam cload={index_2[j]:.6g}p"]
        lines += [f"alterparam t{n}={start:.6g}n" for n, start in enumerate(starts, 1)]
        lines += ["reset", f"tran 0.5p {stop:.6g}n 0 {min(ramp / 20, 0.01):.6g}n",
                  f"meas tran d1 TRIG v({enable}) VAL={half:g} RISE=1 TARG v({output}) VAL={half:g} RISE=1",
                  f"meas tran d2 TRIG v({enable}) VAL={half:g} RISE=2 TARG v({output}) VAL={half:g} FALL=1",
                  f"meas tran sr TRIG v({output}) VAL={low:g} RISE=1 TARG v({output}) VAL={high:g} RISE=1",
                  f"meas tran sf TRIG v({output}) VAL={high:g} FALL=1 TARG v({output}) VAL={low:g} FALL=1",
                  # CLK's own charge over its last opening and its first closing, where Q does not move
                  f"meas tran cr INTEG i(VCLOCK) FROM={starts[-1]:.6g}n TO={stop:.6g}n",
                  f"meas tran cf INTEG i(VCLOCK) FROM={starts[0]:.6g}n TO={ends[0]:.6g}n"]
        for n, (start, end) in enumerate(zip(starts, ends), 1):
            lines += [f"meas tran q{n} INTEG i(VDD) FROM={start:.6g}n TO={end:.6g}n",
                      f"meas tran l{n} FIND i(VDD) AT={end - 0.001:.6g}n",
                      f"meas tran v{n} FIND v({output}) AT={end - 0.001:.6g}n"]
        lines += [f'echo "{tag}_{name} = $&{name}"' for name in names_echoed]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def clock_arc_tables(figures, corner, index_1, index_2, drive, where):
    """Tables of the CLK-to-Q arc, CLK's and D's pin energies over the slews (from the lightest load's runs), and
    CLK's capacitance, in ns, pF and pJ."""
    vdd = corner.vdd
    arc = tables.empty_tables(index_1, index_2)
    pins = {"clock": {"rise": [], "fall": []}, "data": {"rise": [], "fall": []}}
    charge = {"rise": [], "fall": []}
    for i, j in itertools.product(range(len(index_1)), range(len(index_2))):
        def value(name):
            return tables.point_figure(figures, i, j, name, where)

        for n, level in enumerate(LEVELS_AFTER, 1):
            if abs(value(f"v{n}") - level * vdd) > 0.01 * vdd:
                raise CharacterisationError(f"{where}: point {i},{j}: after event {n} Q settles at "
                                            f"{value(f'v{n}'):.4g} V, not at {level * vdd:g} V")
        ramp, starts, stop = event_times(index_1[i], index_2[j], drive)
        ends = starts[1:] + [stop]

        def energy(n):
            window = (ends[n - 1] - starts[n - 1]) * 1e-9
            return (-value(f"q{n}") + value(f"l{n}") * window) * vdd * 1e12

        arc["cell_rise"][i][j], arc["cell_fall"][i][j] = value("d1") * 1e9, value("d2") * 1e9
        arc["rise_transition"][i][j], arc["fall_transition"][i][j] = value("sr") * 1e9, value("sf") * 1e9
        # VDD charges the load only when Q rises, so only that arc gives up C V^2. A power tool adds CLK's pin
        # energy to every CLK edge, so the arcs leave out that of an opening edge, the last event's.
        arc["rise_power"][i][j] = energy(3) - index_2[j] * vdd * vdd - energy(8)
        arc["fall_power"][i][j] = energy(6) - energy(8)
        if j == 0:
            pins["clock"]["rise"].append(energy(8))
            pins["clock"]["fall"].append((energy(1) + energy(4)) / 2)
            pins["data"]["rise"].append(energy(2))
            pins["data"]["fall"].append(energy(5))
        charge["rise"].append(-value("cr") / vdd * 1e12)
        charge["fall"].append(value("cf") / vdd * 1e12)
    for name in tables.ARC_TABLES[:4]:
        if min(min(row) for row in arc[name]) <= 0:
            raise CharacterisationError(f"{where}: {name} holds a value that is not positive")
    capacitance = {edge: sum(values) / len(values) for edge, values in charge.items()}
    return arc, pins, capacitance


# LEAKAGE

# Points of each leakage sweep: CLK falls from VDD at 0 to 0 at 1, then D moves to the other level at 2
SWEEP_STEPS = 100


def leakage_deck(cell, netlist, corner, ports, names):
    """Leakage of each state of D, CLK and the stored level, by two DC sweeps. Each starts transparent with D at
    one level, closes CLK and then moves D, and every point starts from the last one's solution, so the stored
    level holds where a fresh operating point could take either. A transient's supply current settles too slowly
    for this: 300 ns after CLK closes it is still 10% above its end value."""
    enable, data, output = names
    vdd = corner.vdd
    lines = header(cell, netlist, corner)
    lines += [".param stored=0", "VSWEEP SWEEP 0 0", f"BCLOCK {enable} 0 V = {vdd:g} * max(0, 1 - v(SWEEP))",
              f"BDATA {data} 0 V = {vdd:g} * ({{stored}} + (1 - 2 * {{stored}}) * min(1, max(0, v(SWEEP) - 1)))",
              f"XDUT {' '.join(ports)} {cell}", ".control", "set num_threads=1"]
    for stored in (0, 1):
        lines += [f"alterparam stored = {stored}", "reset", f"dc VSWEEP 0 2 {2 / SWEEP_STEPS:g}"]
        for point, state in zip((0, SWEEP_STEPS // 2, SWEEP_STEPS), ("transparent", "closed", "moved")):
            lines += [f"let leak = -i(VDD)[{point}]", f"let level = v({output})[{point}]",
                      f'echo "{state}{stored}_leakage = $&leak"', f'echo "{state}{stored}_level = $&level"']
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def leakage_values(figures, corner, names, where):
    """Leakage in nW of each state, under a when of D, CLK and Q."""
    enable, data, output = names
    vdd = corner.vdd
    values = []
    for stored, (state, clock, level) in itertools.product((0, 1), (("transparent", 1, 0), ("closed", 0, 0),
                                                                    ("moved", 0, 1))):
        for name in (f"{state}{stored}_leakage", f"{state}{stored}_level"):
            if name not in figures:
                raise CharacterisationError(f"{where}: no figure {name}")
        if abs(figures[f"{state}{stored}_level"] - stored * vdd) > 0.01 * vdd:
            raise CharacterisationError(f"{where}: Q sits at {figures[f'{state}{stored}_level']:.4g} V in the "
                                        f"{state} state, not at {stored * vdd:g} V")
        data_level = stored ^ level
        when = "&".join(pin if on else "!" + pin for pin, on in ((data, data_level), (enable, clock), (output, stored)))
        values.append((when, figures[f"{state}{stored}_leakage"] * vdd * 1e9))
    return values


# JOBS

def jobs(info, corner, netlist, ports, index_1, index_2, constraint_slews):
    """(name, deck, finish) of every ngspice run of one latch at one corner; each finish gives a part of the
    cell's results, which finish_cell joins."""
    names = roles(info)
    enable, data, output = names
    drive = max(info.drive, 1)
    where = f"{info.name} at {corner.name}"
    found = []

    # D TO Q WHILE TRANSPARENT
    deck = tables.arc_deck(info.name, netlist, corner, ports, data, output, "positive_unate", {enable: 1},
                           index_1, index_2, drive)

    def transparent(figures):
        arc_tables, capacitance = tables.arc_tables(figures, corner, "positive_unate", index_1, index_2, drive)
        entry = {"related": data, "output": output, "sense": "positive_unate", "type": "combinational",
                 "index_1": index_1, "index_2": index_2, "tables": arc_tables}
        return {"arcs": [entry], "capacitance": {data: [capacitance]}}
    found.append((f"{data}_{output}", deck, transparent))

    # CLK TO Q, PIN ENERGIES
    deck = clock_arc_deck(info.name, netlist, corner, ports, names, index_1, index_2, drive)

    def clocked(figures):
        arc_tables, pins, capacitance = clock_arc_tables(figures, corner, index_1, index_2, drive, where)
        entry = {"related": enable, "output": output, "sense": "non_unate", "type": "rising_edge",
                 "index_1": index_1, "index_2": index_2, "tables": arc_tables}
        return {"arcs": [entry], "capacitance": {enable: [capacitance]},
                "pin_power": [{"pin": enable, "when": "", "index_1": index_1, **pins["clock"]},
                              {"pin": data, "when": "!" + enable, "index_1": index_1, **pins["data"]}]}
    found.append((f"{enable}_{output}", deck, clocked))

    # LEAKAGE
    found.append(("leakage", leakage_deck(info.name, netlist, corner, ports, names),
                  lambda figures: {"leakage": leakage_values(figures, corner, names, where)}))

    # SETUP AND HOLD
    for check, edge in itertools.product(("setup", "hold"), ("rise", "fall")):
        for i, j in itertools.product(range(len(constraint_slews)), repeat=2):
            deck = constraint_deck(info.name, netlist, corner, ports, names, check, edge, constraint_slews[i],
                                   constraint_slews[j])
            label = f"{where}, {check} for D {RISING[edge]} at {constraint_slews[i] * 1000:g} " \
                    f"and {constraint_slews[j] * 1000:g} ps"

            def constrained(figures, check=check, edge=edge, i=i, j=j, label=label):
                point = {"check": check, "edge": edge, "i": i, "j": j, "index": list(constraint_slews),
                         **swept(figures, label, check)}
                return {"constraint_points": [point]}
            found.append((f"{check}_{edge}_{i}_{j}", deck, constrained))

    # MINIMUM PULSE WIDTH
    for edge, j in itertools.product(("rise", "fall"), range(len(constraint_slews))):
        deck = pulse_deck(info.name, netlist, corner, ports, names, edge, constraint_slews[j])
        label = f"{where}, CLK pulse storing D {RISING[edge]} at " \
                f"{constraint_slews[j] * 1000:g} ps"

        def pulse(figures, edge=edge, j=j, label=label):
            return {"pulse_points": [{"edge": edge, "j": j, "index": list(constraint_slews),
                                      **pulsed(figures, label, corner.vdd)}]}
        found.append((f"pulse_{edge}_{j}", deck, pulse))
    return found


# INTERPOLATION GUARD

def chord_errors(slews, values, held):
    """How far each point of one line of a table must rise so that straight lines between the points stay on or
    above the curve. An interval's estimate is h^2 / 8 times the sharper downward bend at its ends, from the
    second differences of the points, and a point takes the larger estimate of its two intervals. The point at
    index held keeps its swept value. The interval up from it takes nothing, and the interval down to it puts its
    whole raise on its lower end, four times its estimate, since a chord held at one end must rise by h^2 / 2
    times the bend there to clear it. A line of two points or one has no bend to read."""
    count = len(slews)
    if count != len(values):
        raise CharacterisationError(f"a table line holds {len(values)} values over {count} slews")
    if not 0 <= held < count:
        raise CharacterisationError(f"a table line of {count} slews holds no point {held} to keep")
    if count < 3:
        return [0.0] * count
    slopes = [(values[k + 1] - values[k]) / (slews[k + 1] - slews[k]) for k in range(count - 1)]
    bends = [None] + [2 * (slopes[k] - slopes[k - 1]) / (slews[k + 1] - slews[k - 1]) for k in range(1, count - 1)]
    bends.append(None)
    raises = [0.0] * count
    for k in range(count - 1):
        if k == held:
            continue
        sharpest = min(bend for bend in (bends[k], bends[k + 1]) if bend is not None)
        error = max(0.0, -sharpest) * (slews[k + 1] - slews[k]) ** 2 / 8
        if k + 1 == held:
            raises[k] = max(raises[k], 4 * error)
        else:
            raises[k], raises[k + 1] = max(raises[k], error), max(raises[k + 1], error)
    return raises


def guarded(values, slews):
    """A constraint table raised along each axis by its chord errors, so that OpenSTA's interpolation between
    points does not read below the curve where the curve bends downward. Convex lines are left as they are, and
    the benches' point keeps its swept value."""
    if BENCH_SLEW_NS not in slews:
        raise CharacterisationError(f"the constraint slews {', '.join(f'{slew:g}' for slew in slews)} ns hold no "
                                    f"benches' point of {BENCH_SLEW_NS:g} ns")
    held = list(slews).index(BENCH_SLEW_NS)
    size = len(slews)
    down = [chord_errors(slews, [values[i][j] for i in range(size)], held) for j in range(size)]
    across = [chord_errors(slews, values[i], held) for i in range(size)]
    return [[values[i][j] + down[j][i] + across[i][j] for j in range(size)] for i in range(size)]


def finish_cell(entry, info):
    """Joins the constraint and pulse points of one cell into Liberty tables: setup and hold with a
    rise_constraint for D rising and a fall_constraint for D falling, raised by the interpolation guard, with the
    swept values and each edge's reference D-to-Q beside them, and the minimum pulse width as the wider of the two
    stored levels."""
    enable, data, _ = roles(info)
    points = entry.pop("constraint_points", [])
    pulses = entry.pop("pulse_points", [])
    indices = {tuple(point["index"]) for point in points + pulses}
    if len(indices) != 1:
        raise CharacterisationError(f"{info.name}: the constraint points hold {len(indices)} slew grids, not one")
    constraint_slews = list(indices.pop())
    size = len(constraint_slews)
    constraints = []
    for check in ("setup", "hold"):
        group = {"type": f"{check}_falling", "pin": data, "related": enable, "index_1": list(constraint_slews),
                 "index_2": list(constraint_slews)}
        for edge in ("rise", "fall"):
            mine = {(p["i"], p["j"]): p for p in points if p["check"] == check and p["edge"] == edge}
            if len(mine) != size * size:
                raise CharacterisationError(f"{info.name}: {len(mine)} of {size * size} {check} points for D "
                                            f"{RISING[edge]}")
            swept = [[mine[i, j]["value"] for j in range(size)] for i in range(size)]
            group[f"{edge}_swept"] = swept
            group[f"{edge}_constraint"] = guarded(swept, constraint_slews)
            group[f"{edge}_bracket_ps"] = max(p["bracket_ps"] for p in mine.values())
            group[f"{edge}_lost"] = [[mine[i, j]["lost_ns"] for j in range(size)] for i in range(size)]
            if check == "setup":
                group[f"{edge}_reference"] = [[mine[i, j]["reference"] for j in range(size)] for i in range(size)]
        constraints.append(group)
    entry["constraints"] = constraints
    widths = []
    for j in range(size):
        mine = [p for p in pulses if p["j"] == j]
        if len(mine) != 2:
            raise CharacterisationError(f"{info.name}: {len(mine)} of 2 pulse widths at slew {constraint_slews[j]:g} ns")
        widths.append(max(p["value"] for p in mine))
    entry["pulse"] = {"related": enable, "type": "min_pulse_width", "index_1": list(constraint_slews),
                      "rise_constraint": widths}
