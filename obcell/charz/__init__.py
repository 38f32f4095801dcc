import json
import os
import re
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from . import latch, ngspice, tables
from ..function import arcs, pins_of
from ..kit import stdcell_liberty
from ..libread import read_liberty
from ..liberty import compared_grid
from ..netlist import CellInfo
from .corners import read_corners, select, typical
from .tables import CharacterisationError


def cores():
    return len(os.sched_getaffinity(0))


def subcircuit_ports(netlist, cell):
    text = Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise CharacterisationError(f"{netlist} holds no subcircuit {cell}")
    return match.group(1).split()


def kit_cells(cells, kit_library):
    """The kit cells that the given cells are compared with, with pins, directions and functions from the kit's
    Liberty and the drive of the cell that names them."""
    found = {}
    for info in cells.values():
        cell = kit_library.cells.get(info.kit)
        if cell is None:
            raise CharacterisationError(f"the kit's Liberty {kit_library.path} has no cell {info.kit}, "
                                        f"which {info.name} is compared with")
        pins, functions = {}, {}
        for pin in cell.pins.values():
            if pin.direction not in ("input", "output"):
                raise CharacterisationError(f"{info.kit}.{pin.name} in {kit_library.path} has the direction "
                                            f"{pin.direction!r}, which the characteriser does not handle")
            pins[pin.name] = pin.direction
            if pin.direction == "output":
                if not pin.function:
                    raise CharacterisationError(f"{info.kit}.{pin.name} in {kit_library.path} has no function")
                functions[pin.name] = pin.function
        first = found.get(info.kit, info)
        state = None
        if info.kind == "latch":
            if not cell.latch or not {"enable", "data_in"} <= set(cell.latch):
                raise CharacterisationError(f"{info.kit} in {kit_library.path} has no latch group with enable and "
                                            f"data_in, which {info.name} is compared with")
            state = {role: cell.latch[role] for role in ("enable", "data_in")}
        found[info.kit] = CellInfo(info.kit, first.kind, info.kit, max(info.drive, first.drive), pins, functions,
                                   latch=state)
    return found


def jobs_for(info, corner, netlist, kit_library, grid=None):
    """(name, deck, finish) for every ngspice run of one cell at one corner; grid, given, picks the slews and loads
    from the kit cell's table."""
    ports = subcircuit_ports(netlist, info.name)
    missing = [pin for pin in info.pins if pin not in ports]
    if missing:
        raise CharacterisationError(f"{netlist} has no port {', '.join(missing)} of {info.name}")
    if info.kind == "latch":
        index_1, index_2 = tables.kit_indices(kit_library, info.kit)
        slews = latch.CONSTRAINT_SLEWS_NS
        if grid is not None:
            (index_1, index_2), slews = grid(index_1, index_2), (latch.BENCH_SLEW_NS,)
        return latch.jobs(info, corner, netlist, ports, index_1, index_2, slews)
    if info.sequential:
        raise CharacterisationError(f"{info.name} is of kind {info.kind}, which the characteriser does not handle yet")
    inputs = [pin for pin, direction in info.pins.items() if direction == "input"]
    deck, states = tables.leakage_deck(info.name, netlist, corner, ports, inputs)
    jobs = [("leakage", deck, lambda figures: {"leakage": tables.leakage_values(figures, corner, inputs, states)})]
    for output, function in info.functions.items():
        for pin in [pin for pin in pins_of(function) if pin in inputs]:
            for arc in arcs(function, pin, inputs):
                for state in arc.states:
                    jobs.append(arc_job(info, corner, netlist, kit_library, ports, arc, state, output, grid))
    return jobs


def arc_job(info, corner, netlist, kit_library, ports, arc, state, output, grid=None):
    """One side state of an arc from arc.pin to output, the other inputs held at the levels of state."""
    index_1, index_2 = tables.kit_indices(kit_library, info.kit)
    if grid is not None:
        index_1, index_2 = grid(index_1, index_2)
    drive = max(info.drive, 1)
    deck = tables.arc_deck(info.name, netlist, corner, ports, arc.pin, output, arc.sense, state, index_1, index_2, drive)
    name = f"{arc.pin}_{output}"
    if arc.when or len(arc.states) > 1:
        name += "_" + "".join(f"{pin}{level}" for pin, level in state.items())

    def finish(figures):
        arc_tables, capacitance = tables.arc_tables(figures, corner, arc.sense, index_1, index_2, drive)
        entry = {"related": arc.pin, "output": output, "sense": arc.sense, "index_1": index_1, "index_2": index_2,
                 "tables": arc_tables}
        if arc.when:
            entry.update(when=arc.when, sdf_cond=arc.sdf_cond)
        return {"arcs": [entry], "capacitance": {arc.pin: [capacitance]}}
    return name, deck, finish


def characterise(cells, corner_names=None, netlists="build/extracted", out="build/charz", workers=None):
    every = read_corners()
    corners = select(every, corner_names)
    kit_library = read_liberty(stdcell_liberty(typical(every).name))
    run_cells(cells, corners, kit_library, netlists, out, workers, None)


def characterise_kit(cells, corner_names=None, netlists="build/extracted", out="build/charz/kit", workers=None):
    """The kit cells that the given cells are compared with, by the same decks, at the points of reports/area.md only."""
    every = read_corners()
    corners = select(every, corner_names)
    kit_library = read_liberty(stdcell_liberty(typical(every).name))
    run_cells(kit_cells(cells, kit_library), corners, kit_library, netlists, out, workers, compared_grid)


def progress(futures, corners):
    """Waits for the runs and prints "N of M runs" for a corner at each tenth of its runs, the last of them
    included."""
    totals, done = {}, {}
    for corner in corners:
        totals[corner] = totals.get(corner, 0) + 1
    corner_of = dict(zip(futures, corners))
    for future in as_completed(futures):
        future.result()
        corner = corner_of[future]
        done[corner] = done.get(corner, 0) + 1
        count, total = done[corner], totals[corner]
        if count * 10 // total > (count - 1) * 10 // total:
            print(f"obcell: {corner}, {count} of {total} runs", flush=True)


def run_cells(cells, corners, kit_library, netlists, out, workers, grid):
    out = Path(out)
    work = []
    for corner in corners:
        for info in cells.values():
            netlist = Path(netlists).resolve() / f"{info.name}.spice"
            if not netlist.exists():
                raise CharacterisationError(f"no extracted netlist {netlist}; run signoff extract first")
            for name, deck, finish in jobs_for(info, corner, netlist, kit_library, grid):
                work.append((corner, info, name, deck, finish))

    def one(item):
        corner, info, name, deck, finish = item
        figures = ngspice.run(out / "runs" / corner.name / info.name / name, deck)
        return corner.name, info.name, finish(figures)

    with ThreadPoolExecutor(max_workers=workers or cores()) as pool:
        futures = [pool.submit(one, item) for item in work]
        try:
            progress(futures, [item[0].name for item in work])
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
        results = [future.result() for future in futures]

    for corner in corners:
        data = {"corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp},
                "cells": {}}
        for corner_name, cell, result in results:
            if corner_name != corner.name:
                continue
            entry = data["cells"].setdefault(cell, {"arcs": [], "capacitance": {}, "leakage": []})
            for key, found in result.items():
                if key == "capacitance":
                    for pin, values in found.items():
                        entry["capacitance"].setdefault(pin, []).extend(values)
                else:
                    entry.setdefault(key, []).extend(found)
        for name, entry in data["cells"].items():
            entry["arcs"] = tables.slowest(entry["arcs"])
            entry["capacitance"] = {pin: tables.mean_capacitance(found) for pin, found in entry["capacitance"].items()}
            if cells[name].kind == "latch":
                latch.finish_cell(entry, cells[name])
        path = out / f"{corner.name}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
        print(f"obcell: wrote {path}")
