# ----------------------------------------------------------------------------
# characterise.py : arcs, energy, pin capacitance and leakage per corner
# ----------------------------------------------------------------------------
"""python -m atvorn.char.characterise --netlists DIR [--jobs N] [CELL ...]"""

import argparse
import os
import shlex
import sys
import time
from pathlib import Path

from atvorn import runs
from atvorn.char import decks, pick
from atvorn.char.data import (STORE, Arc, CellData, DataError, Leakage,
                              save_cell, save_index)
from atvorn.char.decks import RunError
from atvorn.char.index import derive
from atvorn.library import LibraryError, library_cells
from atvorn.logic import LogicError
from atvorn.netlist import CELLS, NetlistError, read_info
from atvorn.spice import SimulationError
from atvorn.spice.kit import corners
from atvorn.spice.pool import Pool

POINTS  = 7
SOURCES = ["atvorn", "benches", "cells", "spec", "signoff"]


# ---- one cell at one corner ------------------------------------------------
def leakage(pool, info, corner, netlist):
    states = decks.states(info)
    tasks = [decks.leakage_task(info, corner, netlist, state)
             for state in states]
    found = []
    for state, task, result in zip(states, tasks, pool.map(tasks)):
        values = result.values
        power = corner.vdd * values["current"]
        if power <= 0:
            raise RunError(f"{task.name}: supply current "
                           f"{values['current']:.3e} A is not drawn")
        found.append(Leakage(state, power))
    return found, len(tasks)


def grid_tasks(info, corner, netlist, index):
    tasks, places = [], []
    for arc in decks.arcs(info):
        for i, slew in enumerate(index.slew):
            for j, load in enumerate(index.load):
                tasks.append(decks.arc_task(info, corner, netlist, arc,
                                            slew, load, f"{i}{j}"))
                places.append((arc, i, j, load, decks.stop_time(slew)))
    return tasks, places


def energy(values, corner, load, rising_out, standing, window):
    """Internal energy: supply energy less leakage over the window, less
    the C V^2 delivered to the load on a rising output."""
    drawn = -corner.vdd * values["supply"]
    internal = drawn - standing * window
    if rising_out:
        internal -= load * corner.vdd ** 2
    return internal


def cell_data(info, corner, netlist, index, leak, results):
    """Tables of every arc from the runs of the grid."""
    power = {tuple(sorted(item.state.items())): item.power for item in leak}
    tables = {}
    for (arc, i, j, load, window), values in results:
        if values["settle"] <= values["delay"]:
            raise RunError(f"{info.name} {arc.label()} [{i}][{j}]: output "
                           "settled before it crossed half the supply")
        before = dict(arc.side, **{arc.pin: int(arc.input == "fall")})
        after = dict(arc.side, **{arc.pin: int(arc.input == "rise")})
        standing = 0.5 * (power[tuple(sorted(before.items()))]
                          + power[tuple(sorted(after.items()))])
        entry = tables.setdefault(arc, {name: [[None] * len(index.load)
                                               for _ in index.slew]
                                        for name in ("delay", "transition",
                                                     "energy", "charge")})
        entry["delay"][i][j] = values["delay"]
        entry["transition"][i][j] = values["transition"]
        entry["energy"][i][j] = energy(values, corner, load,
                                       arc.output_edge == "rise", standing,
                                       window)
        entry["charge"][i][j] = -values["input"]
    data = CellData(info.name, corner, index, str(netlist), leakage=leak)
    for arc, entry in tables.items():
        data.arcs.append(Arc(arc.pin, arc.output, dict(arc.side), arc.input,
                             arc.output_edge, **entry))
    data.capacitance = capacitance(info, corner, index, data.arcs)
    return data


def capacitance(info, corner, index, arcs):
    """Charge over swing of each input, at the FO4 point of the cell's
    drive, the greatest over the side states."""
    point = index.fo4.get(str(info.drive))
    if point is None:
        raise RunError(f"{info.name}: no FO4 point for drive {info.drive}")
    i = index.slew.index(point["slew"])
    j = index.load.index(point["load"])
    found = {}
    for pin in info.inputs:
        found[pin] = {}
        for edge in ("rise", "fall"):
            charges = [abs(arc.charge[i][j]) / corner.vdd for arc in arcs
                       if arc.pin == pin and arc.input == edge]
            found[pin][edge] = pick.pin_capacitance(charges)
    return found


# ---- whole run -------------------------------------------------------------
def characterise(names, netlists, jobs, store=STORE, points=POINTS,
                 only=None, cells_dir=CELLS, log=print, run=None):
    infos = [read_info(Path(cells_dir) / name / "cell.toml")
             for name in names]
    logic = [info for info in infos if info.kind == "logic"]
    paths = {}
    for info in logic:
        path = Path(netlists) / f"{info.name}.spice"
        if not path.is_file():
            raise RunError(f"{path}: no extracted netlist")
        paths[info.name] = path
    found = corners()
    unknown = sorted(set(only or ()) - {corner.name for corner in found})
    if unknown:
        raise RunError(f"no corner named {', '.join(unknown)} in the limits")
    total = 0
    for corner in found:
        if only and corner.name not in only:
            continue
        started = time.monotonic()
        pool = Pool(Path(store) / "run" / corner.name, jobs)
        index = derive(pool, corner, paths, logic, points)
        save_index(corner, index, store, run)
        for info in logic:
            leak, count = leakage(pool, info, corner, paths[info.name])
            tasks, places = grid_tasks(info, corner, paths[info.name],
                                       index)
            results = [(place, result.values) for place, result in
                       zip(places, pool.map(tasks))]
            data = cell_data(info, corner, paths[info.name], index, leak,
                             results)
            data.runs = count + len(tasks)
            save_cell(data, store)
        took = time.monotonic() - started
        total += pool.count
        log(f"characterise {corner.name}: {pool.count} ngspice runs in "
            f"{took:.0f} s on {jobs} workers")
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m atvorn.char.characterise")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--netlists", required=True)
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--store", default=str(STORE))
    parser.add_argument("--points", type=int, default=POINTS)
    parser.add_argument("--corner", action="append")
    args = parser.parse_args(argv)
    argv = sys.argv[1:] if argv is None else argv
    run = runs.record(shlex.join(["python", "-m", "atvorn.char.characterise",
                                  *argv]), SOURCES)
    try:
        names = args.cells or library_cells()
        started = time.monotonic()
        count = characterise(names, args.netlists, args.jobs, args.store,
                             args.points, args.corner, run=run)
    except (SimulationError, LogicError, LibraryError, DataError,
            NetlistError, OSError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    print(f"characterise: {count} ngspice runs in "
          f"{time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
