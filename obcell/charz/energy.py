from pathlib import Path

from . import ngspice, tables

# Largest share by which one full cycle's supply energy may differ from the Liberty's account of it
TOLERANCE = 0.03


def full_cycle_deck(cell, netlist, corner, ports, input_pin, output_pin, slew_ns, load_pf, drive, held=None):
    """A second simulation: one input pulse, the whole cycle's charge from VDD, and the static current apart. held
    gives the levels, 0 or 1, of the other inputs."""
    ramp, first, second, stop = tables.edge_times(slew_ns, load_pf, drive)
    vdd = corner.vdd
    lines = tables.header(cell, netlist, corner)
    lines += [f"VIN {input_pin} 0 PWL(0 0 {first:.6g}n 0 {first + ramp:.6g}n {vdd:g} {second:.6g}n {vdd:g} "
              f"{second + ramp:.6g}n 0)", f"CLOAD {output_pin} 0 {load_pf:.6g}p"]
    lines += [f"VHELD_{pin} {pin} 0 {level * vdd:g}" for pin, level in sorted((held or {}).items())]
    lines += [f"XDUT {' '.join(ports)} {cell}",
              ".control", "set num_threads=1", f"tran 0.5p {stop:.6g}n 0 {min(ramp / 20, 0.01):.6g}n",
              f"meas tran charge INTEG i(VDD) FROM={first:.6g}n TO={stop:.6g}n",
              f"meas tran before FIND i(VDD) AT={first:.6g}n", f"meas tran after FIND i(VDD) AT={second - 0.001:.6g}n",
              'echo "charge = $&charge"', 'echo "before = $&before"', 'echo "after = $&after"', ".endc", ".end"]
    return "\n".join(lines) + "\n", (second - first) * 1e-9, (stop - second) * 1e-9


def measured_cycle(figures, high_window, low_window, vdd):
    """Energy in pJ that VDD gives over the cycle beyond leakage; the input is high in the first window."""
    leakage = -figures["after"] * high_window - figures["before"] * low_window
    return (-figures["charge"] - leakage) * vdd * 1e12


def expected_cycle(rise_power, fall_power, load_pf, vdd):
    """The same cycle as a power tool sees it: both arcs' internal energy and one C V^2 into the load."""
    return rise_power + fall_power + load_pf * vdd * vdd


def compare(measured, expected):
    error = abs(measured - expected) / abs(measured)
    return error, error <= TOLERANCE


def run_cycle(cell, netlist, corner, ports, input_pin, output_pin, slew_ns, load_pf, drive, folder, held=None):
    deck, high_window, low_window = full_cycle_deck(cell, Path(netlist).resolve(), corner, ports, input_pin, output_pin,
                                                    slew_ns, load_pf, drive, held)
    figures = ngspice.run(folder, deck)
    return measured_cycle(figures, high_window, low_window, corner.vdd)
