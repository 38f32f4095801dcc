import itertools

from . import ngspice
from ..errors import ObcellError

# Liberty thresholds of the kit: delay at 50%, slew from 20% to 80%
DELAY_AT, SLEW_LOW, SLEW_HIGH = 0.5, 0.2, 0.8

# Settling window per edge: 1 ns plus this many ns for each pF over the cell's drive. At the slow corner
# an X1 output into 0.3 pF takes about 4 ns from 20% to 80%.
SETTLE_NS, SETTLE_NS_PER_PF = 1.0, 60.0


class CharacterisationError(ObcellError):
    pass


def kit_indices(library, kit_cell):
    """Slew and load indices of the kit cell's first delay table: our grid, so datasheets compare at grid points."""
    cell = library.cells.get(kit_cell)
    if cell is None:
        raise CharacterisationError(f"the kit's Liberty {library.path} has no cell {kit_cell}")
    for pin in cell.pins.values():
        for timing in pin.timings:
            table = timing.tables.get("cell_rise")
            if table is not None and table.index_1 and table.index_2:
                return list(table.index_1), list(table.index_2)
    raise CharacterisationError(f"{kit_cell} in {library.path} has no cell_rise table")


def header(cell, netlist, corner):
    return [f"* {cell} at {corner.name}", f".lib {ngspice.model_library()} {corner.section}", f".include {netlist}",
            f".temp {corner.temp:g}", ".options reltol=1e-4", f"VDD VDD 0 {corner.vdd:g}", "VSS VSS 0 0"]


def edge_times(slew_ns, load_pf, drive):
    ramp = slew_ns / (SLEW_HIGH - SLEW_LOW)
    settle = SETTLE_NS + SETTLE_NS_PER_PF * load_pf / max(drive, 1)
    first = 0.05
    second = first + ramp + settle
    stop = second + ramp + settle
    return ramp, first, second, stop


# ARC TABLES

def arc_deck(cell, netlist, corner, ports, input_pin, output_pin, sense, others, index_1, index_2, drive):
    """One process over the whole grid; inputs other than the arc's own are held at the levels in others."""
    vdd = corner.vdd
    lines = header(cell, netlist, corner)
    lines += [".param ramp=1n tfirst=0.05n tsecond=1n cload=1f",
              f"VIN {input_pin} 0 PWL(0 0 {{tfirst}} 0 {{tfirst+ramp}} {vdd:g} {{tsecond}} {vdd:g} {{tsecond+ramp}} 0)",
              f"CLOAD {output_pin} 0 {{cload}}"]
    lines += [f"VSIDE_{pin} {pin} 0 {level * vdd:g}" for pin, level in sorted(others.items())]
    lines += [f"XDUT {' '.join(ports)} {cell}", ".control", "set num_threads=1"]
    first_out, second_out = ("FALL", "RISE") if sense == "negative_unate" else ("RISE", "FALL")
    half, low, high = DELAY_AT * vdd, SLEW_LOW * vdd, SLEW_HIGH * vdd
    for i, j in itertools.product(range(len(index_1)), range(len(index_2))):
        ramp, first, second, stop = edge_times(index_1[i], index_2[j], drive)
        tag = f"p{i}_{j}"
        step = min(ramp / 20, 0.01)
        lines += [f"alterparam ramp={ramp:.6g}n", f"alterparam tfirst={first:.6g}n", f"alterparam tsecond={second:.6g}n",
                  f"alterparam cload={index_2[j]:.6g}p", "reset", f"tran 0.5p {stop:.6g}n 0 {step:.6g}n",
                  f"meas tran d1 TRIG v({input_pin}) VAL={half:g} RISE=1 TARG v({output_pin}) VAL={half:g} {first_out}=1",
                  f"meas tran d2 TRIG v({input_pin}) VAL={half:g} FALL=1 TARG v({output_pin}) VAL={half:g} {second_out}=1",
                  f"meas tran sr TRIG v({output_pin}) VAL={low:g} RISE=1 TARG v({output_pin}) VAL={high:g} RISE=1",
                  f"meas tran sf TRIG v({output_pin}) VAL={high:g} FALL=1 TARG v({output_pin}) VAL={low:g} FALL=1",
                  f"meas tran q1 INTEG i(VDD) FROM={first:.6g}n TO={second:.6g}n",
                  f"meas tran q2 INTEG i(VDD) FROM={second:.6g}n TO={stop:.6g}n",
                  f"meas tran l1 FIND i(VDD) AT={second - 0.001:.6g}n",
                  f"meas tran l2 FIND i(VDD) AT={stop - 0.001:.6g}n",
                  f"meas tran c1 INTEG i(VIN) FROM={first:.6g}n TO={second:.6g}n",
                  f"meas tran c2 INTEG i(VIN) FROM={second:.6g}n TO={stop:.6g}n",
                  f"meas tran v1 FIND v({output_pin}) AT={second - 0.001:.6g}n",
                  f"meas tran v2 FIND v({output_pin}) AT={stop - 0.001:.6g}n"]
        lines += [f'echo "{tag}_{name} = $&{name}"' for name in ("d1", "d2", "sr", "sf", "q1", "q2", "l1", "l2", "c1", "c2", "v1", "v2")]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


ARC_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


def empty_tables(index_1, index_2):
    return {name: [[0.0] * len(index_2) for _ in index_1] for name in ARC_TABLES}


def point_figure(figures, i, j, name, where=None):
    """A figure that a grid deck echoed for point i, j."""
    key = f"p{i}_{j}_{name}"
    if key not in figures:
        raise CharacterisationError(f"{where}: no figure {key}" if where else f"no figure {key}")
    return figures[key]


def arc_tables(figures, corner, sense, index_1, index_2, drive):
    """Liberty tables in ns, pF and pJ from one arc deck's figures."""
    vdd = corner.vdd
    tables = empty_tables(index_1, index_2)
    charge = {"rise": [], "fall": []}
    for i, j in itertools.product(range(len(index_1)), range(len(index_2))):
        def value(name):
            return point_figure(figures, i, j, name)

        # output level at the end of each window
        first_high = sense != "negative_unate"
        for level, high in ((value("v1"), first_high), (value("v2"), not first_high)):
            if abs(level - (vdd if high else 0.0)) > 0.01 * vdd:
                raise CharacterisationError(f"point {i},{j}: the output settles at {level:.4g} V, not at the rail")
        ramp, first, second, stop = edge_times(index_1[i], index_2[j], drive)
        window = {"1": (second - first) * 1e-9, "2": (stop - second) * 1e-9}
        energy = {}
        for edge in ("1", "2"):
            supplied = -value("q" + edge) - (-value("l" + edge)) * window[edge]
            energy[edge] = supplied * vdd * 1e12
        load_energy = index_2[j] * vdd * vdd
        rising_edge = "1" if first_high else "2"
        falling_edge = "2" if first_high else "1"
        # VDD charges the load only when the output rises, so only that arc gives up C V^2.
        tables["rise_power"][i][j] = energy[rising_edge] - load_energy
        tables["fall_power"][i][j] = energy[falling_edge]
        tables["cell_rise"][i][j] = value("d" + rising_edge) * 1e9
        tables["cell_fall"][i][j] = value("d" + falling_edge) * 1e9
        tables["rise_transition"][i][j] = value("sr") * 1e9
        tables["fall_transition"][i][j] = value("sf") * 1e9
        charge["rise"].append(-value("c1") / vdd * 1e12)
        charge["fall"].append(value("c2") / vdd * 1e12)
    for name in ARC_TABLES[:4]:
        for row in tables[name]:
            if min(row) <= 0:
                raise CharacterisationError(f"{name} holds a value that is not positive")
    capacitance = {edge: sum(values) / len(values) for edge, values in charge.items()}
    return tables, capacitance


def slowest(arcs):
    """One arc for each related pin, output, timing type and when. Side states that share a when are merged: each
    table takes the largest entry of their runs at each point, so a delay is that of the slowest state its when
    allows."""
    merged = {}
    for arc in arcs:
        key = (arc["related"], arc["output"], arc.get("type", "combinational"), arc.get("when", ""))
        first = merged.get(key)
        if first is None:
            merged[key] = {**arc, "tables": dict(arc["tables"])}
            continue
        for name, rows in arc["tables"].items():
            first["tables"][name] = [[max(a, b) for a, b in zip(kept, row)] for kept, row in zip(first["tables"][name], rows)]
    return list(merged.values())


def mean_capacitance(found):
    """An input's rise and fall capacitance, each the mean over the side states that it was switched in."""
    return {edge: sum(entry[edge] for entry in found) / len(found) for edge in ("rise", "fall")}


# LEAKAGE

def leakage_deck(cell, netlist, corner, ports, inputs):
    lines = header(cell, netlist, corner)
    lines += [f"VIN_{pin} {pin} 0 0" for pin in inputs]
    lines += [f"XDUT {' '.join(ports)} {cell}", ".control", "set num_threads=1"]
    states = list(itertools.product((0, 1), repeat=len(inputs)))
    for index, state in enumerate(states):
        lines += [f"alter VIN_{pin} dc={level * corner.vdd:g}" for pin, level in zip(inputs, state)]
        lines += ["op", f"let leak = -i(VDD)", f'echo "state{index} = $&leak"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", states


def leakage_values(figures, corner, inputs, states):
    """Leakage per input state in nW, with its Liberty when."""
    values = []
    for index, state in enumerate(states):
        key = f"state{index}"
        if key not in figures:
            raise CharacterisationError(f"no figure {key}")
        when = "&".join(pin if level else "!" + pin for pin, level in zip(inputs, state))
        values.append((when, figures[key] * corner.vdd * 1e9))
    return values
