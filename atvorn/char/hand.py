# ----------------------------------------------------------------------------
# hand.py : INV_X1 energy and pin capacitance against hand values
# ----------------------------------------------------------------------------
"""python -m atvorn.char.hand --store DIR --netlists DIR [--out DIR]"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from atvorn import ROOT, runs
from atvorn.char import decks
from atvorn.char.data import STORE, DataError, load_cell, load_index
from atvorn.char.decks import SETTLED, SLEW_HIGH, SLEW_LOW
from atvorn.spice import SimulationError, extracted, fo4, kit
from atvorn.spice.pool import Pool, Task
from atvorn.spice.wave import crossing, integral
from atvorn.study import supply
from atvorn.study.supply import StudyError

CELL      = supply.HAND_CELL
CORNER    = supply.HAND_CORNER
SUPPLY    = supply.HAND_SUPPLY
PIN       = "A"
OUTPUT    = supply.OUTPUT
FANOUT    = fo4.FANOUT
DRIVE     = "1"                # FO4 point of this drive is the grid point
FACTOR    = 1.5
MATCH     = 0.01               # bench slew and load against the grid point
MILLER    = 2
EDGES     = ("rise", "fall")
RAILS     = {"VDD": "vdd", "VSS": "0"}
BULKS     = {"nmos": "0", "pmos": "vdd"}
SCHEMATIC = ROOT / "cells" / CELL / f"{CELL}.sp"
SOURCES   = ["atvorn/char/hand.py", "atvorn/study/supply.py", "atvorn/spice",
             f"cells/{CELL}"]
GATE_TAIL = 2e-9               # gate charge run, after the ramp
RUNS      = ROOT / "build" / "char" / "hand"
SWAP      = "a swap of rise and fall cannot show here"
SCALE     = 1e15               # J to fJ, F to fF, C to fC


class HandError(ValueError):
    pass


def finite(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value):
        raise HandError(f"{where}: {value!r} is not a finite number")
    return float(value)


# ---- comparison ------------------------------------------------------------
@dataclass
class Comparison:
    quantity: str
    edge: str
    value: float                 # characterised
    hand: float
    unit: str                    # of value and hand after SCALE
    ratio: float = None
    passed: bool = False
    reason: str = ""


def compare(quantity, edge, value, hand, unit, factor=FACTOR):
    """PASS when value and hand have the same sign and a ratio within the
    factor either way. A zero or a change of sign is a miss, not an error."""
    where = f"{quantity} {edge}"
    value = finite(value, f"{where} characterised")
    hand = finite(hand, f"{where} hand")
    row = Comparison(quantity, edge, value, hand, unit)
    if hand == 0:
        row.reason = "hand value is zero, no ratio"
        return row
    row.ratio = value / hand
    if row.ratio == 0:
        row.reason = "characterised value is zero"
    elif row.ratio < 0:
        row.reason = "characterised and hand values differ in sign"
    elif not 1 / factor <= row.ratio <= factor:
        row.reason = (f"{row.ratio:.2f} times the hand value, outside a "
                      f"factor of {factor:g}")
    else:
        row.passed = True
    return row


def compare_edges(quantity, values, hands, unit, factor=FACTOR):
    """Both edges of one quantity, and a note when the rise and fall values
    pass either way round, so the check cannot catch a swap."""
    for name, table in (("characterised", values), ("hand", hands)):
        missing = [edge for edge in EDGES if edge not in table]
        if missing:
            raise HandError(f"{quantity}: no {name} value for "
                            f"{', '.join(missing)}")
    rows = [compare(quantity, edge, values[edge], hands[edge], unit, factor)
            for edge in EDGES]
    swapped = [compare(quantity, edge, values[other], hands[edge], unit,
                       factor) for edge, other in zip(EDGES, EDGES[::-1])]
    note = None
    if all(row.passed for row in rows + swapped):
        note = (f"{quantity}: {SWAP}, because the rise and fall values "
                f"would pass either way round")
    return rows, note


def report(header, rows, notes, details):
    """Text of the comparison, its misses listed at the end."""
    lines = list(header)
    lines.append(f"{'quantity':<24} {'edge':<5} {'characterised':>13} "
                 f"{'hand':>9} {'ratio':>7}  result")
    for row in rows:
        ratio = f"{row.ratio:7.3f}" if row.ratio is not None else "      -"
        lines.append(f"{row.quantity + ' (' + row.unit + ')':<24} "
                     f"{row.edge:<5} {row.value * SCALE:13.3f} "
                     f"{row.hand * SCALE:9.3f} {ratio}  "
                     f"{'PASS' if row.passed else 'MISS'}")
    lines += [f"note: {note}" for note in notes if note]
    lines += details
    misses = [row for row in rows if not row.passed]
    lines.append(f"misses: {len(misses)}")
    lines += [f"  MISS {row.quantity} {row.edge}: {row.reason}"
              for row in misses]
    return lines


# ---- grid point ------------------------------------------------------------
def grid_point(index, drive=DRIVE):
    """Positions of the FO4 point of a drive in the slew and load axes."""
    point = index.fo4.get(drive)
    if point is None:
        raise HandError(f"{CORNER}/index.json: no FO4 point of drive "
                        f"{drive}")
    found = []
    for name, axis in (("slew", index.slew), ("load", index.load)):
        value = finite(point.get(name), f"FO4 {name}")
        if value not in axis:
            raise HandError(f"{CORNER}/index.json: FO4 {name} {value:g} is "
                            f"not a point of the {name} axis")
        found.append(axis.index(value))
    return tuple(found)


def same_point(bench, grid, where, match=MATCH):
    """The bench value must lie within match of the grid value."""
    bench = finite(bench, f"{where} of the bench")
    grid = finite(grid, f"{where} of the grid point")
    if bench <= 0 or grid <= 0:
        raise HandError(f"{where}: bench {bench:g} and grid {grid:g} must "
                        f"be positive")
    if abs(bench / grid - 1) > match:
        raise HandError(f"{where}: bench {bench:g} is not within "
                        f"{match:.0%} of the grid point {grid:g}")
    return bench


# ---- hand values -----------------------------------------------------------
def study_internal(energy, load, vdd, edge):
    """The study's energy of an edge less C V^2 of its load on a rising
    output, the characteriser's rule for internal energy."""
    energy = finite(energy, f"study energy {edge}")
    load = finite(load, f"load {edge}")
    vdd = finite(vdd, "supply")
    if edge not in EDGES:
        raise HandError(f"edge {edge!r} is not rise or fall")
    return energy - load * vdd ** 2 if edge == "rise" else energy


def input_slew(trace, vdd, rising):
    """10 to 90 % time of the cell's input (node a) in a study run."""
    if "time" not in trace or "v(a)" not in trace:
        raise HandError("study run result has no time or v(a)")
    first, second = (SLEW_LOW, SLEW_HIGH) if rising else \
        (SLEW_HIGH, SLEW_LOW)
    start = crossing(trace["time"], trace["v(a)"], first * vdd, rising)
    stop = crossing(trace["time"], trace["v(a)"], second * vdd, rising)
    if start is None or stop is None or stop <= start:
        raise HandError("study run: input a does not cross 10 and 90 % of "
                        "the supply")
    return stop - start


def gated(netlist, pin):
    """Devices gated by the pin, as (kind, drain, source, values)."""
    found = [(kind, drain, source, values)
             for kind, drain, gate, source, values in netlist.devices
             if gate == pin]
    if not found:
        raise HandError(f"{netlist.path}: no device gate on {pin}")
    for kind, _, _, values in found:
        if "w" not in values or "l" not in values:
            raise HandError(f"{netlist.path}: a {kind} on {pin} has no w "
                            "or l")
    return found


def sizes(netlist, pin):
    """Kind, W and L in nm of every device gated by the pin."""
    return sorted((kind, round(values["w"] * 1e9), round(values["l"] * 1e9))
                  for kind, _, _, values in gated(netlist, pin))


def same_devices(schematic, extracted, pin):
    """The schematic's devices on the pin must be the extracted ones."""
    drawn, found = sizes(schematic, pin), sizes(extracted, pin)
    if drawn != found:
        raise HandError(f"devices on {pin}: schematic {drawn}, extracted "
                        f"{found} (kind, W and L in nm)")


def gate_deck(schematic, pin, slew, vdd=SUPPLY, corner=CORNER):
    """The pin's devices alone, each gate ramped 0 to VDD by its own
    source, sources and bulks at their rails.

    The drains are joined at y as in the inverter rather than held at a
    rail, so that the gate-drain overlap takes its Miller charge in the
    model just as the extracted A-to-Y capacitor takes it by its factor."""
    stop = decks.START + slew / (SLEW_HIGH - SLEW_LOW) + GATE_TAIL
    lines = [f"* {schematic.name} gate charge of {pin}, {corner}",
             *kit.header(kit.corner(corner), vdd),
             "",
             "VDD vdd 0 {vdd}"]
    probes = []
    for number, (kind, drain, source, values) in enumerate(
            gated(schematic, pin)):
        if drain != OUTPUT or source not in RAILS:
            raise HandError(f"{schematic.path}: a {kind} on {pin} runs "
                            f"from {drain} to {source}, not from "
                            f"{OUTPUT} to a rail")
        parameters = " ".join(f"{key}={value:g}"
                              for key, value in values.items()
                              if key != "pre_layout")
        # pre_layout=0 as in the extracted netlist. The default of 1 adds
        # the model's own fringe and overlap estimate, which would count
        # twice beside the extracted capacitors.
        lines += [decks.ramp(f"VG{number}", f"g{number}", True, slew),
                  f"XM{number} y g{number} {RAILS[source]} {BULKS[kind]} "
                  f"sg13_hv_{kind} {parameters} pre_layout=0"]
        probes.append(f"i(VG{number})")
    lines += ["",
              ".control",
              "set num_threads = 1",
              f"tran {decks.STEP:g} {stop:.6e} 0 {decks.MAX_STEP:g}",
              "set wr_singlescale",
              "set wr_vecnames",
              f"wrdata gate.dat v(y) {' '.join(probes)}",
              "quit",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def gate_charges(trace, schematic, pin, vdd=SUPPLY):
    """Charge into each gate over its run, as (kind, w, l, coulombs)."""
    devices = gated(schematic, pin)
    names = ["time", "v(y)"] + [f"i(vg{number})"
                                for number in range(len(devices))]
    missing = [name for name in names if name not in trace]
    if missing:
        raise HandError(f"gate charge run has no {', '.join(missing)}")
    time, output = trace["time"], trace["v(y)"]
    if len(time) < 3 or abs(output[0] - vdd) > SETTLED * vdd \
            or abs(output[-1]) > SETTLED * vdd:
        raise HandError("gate charge run: y does not swing from VDD to 0 "
                        "and settle")
    charges = []
    for number, (kind, _, _, values) in enumerate(devices):
        charge = -integral(time, trace[f"i(vg{number})"], time[-1])
        if not charge > 0:
            raise HandError(f"gate charge run: {kind} on {pin} takes "
                            f"{charge:g} C")
        charges.append((kind, values["w"], values["l"], charge))
    return charges


def coupled(netlist, pin):
    """Extracted capacitors on the pin as (other node, farads, factor).
    The one to the output takes twice its charge, as the two ends swing
    opposite ways."""
    found = []
    for first, second, farads in netlist.capacitors:
        if pin not in (first, second) or first == second:
            continue
        other = second if first == pin else first
        found.append((other, farads, MILLER if other == OUTPUT else 1))
    return found


def pin_hand(charges, capacitors, vdd=SUPPLY):
    """Gate charge over the swing plus the extracted capacitors on the
    pin, each by its factor."""
    vdd = finite(vdd, "supply")
    return (sum(charge for *_, charge in charges) / vdd
            + sum(farads * factor for _, farads, factor in capacitors))


# ---- stored results --------------------------------------------------------
def characterised(store, cell=CELL, corner=CORNER):
    """Stored index and cell data of the comparison, checked against the
    supply and temperature the study runs at."""
    stored_corner, index = load_index(corner, store)
    data = load_cell(corner, cell, store)
    temp = kit.corner(corner).temp
    for name, record in (("index", stored_corner), (cell, data.corner)):
        if record.name != corner or not math.isclose(record.vdd, SUPPLY) \
                or not math.isclose(record.temp, temp):
            raise HandError(f"{name}: stored corner {record.name} at "
                            f"{record.vdd:g} V and {record.temp:g} C, the "
                            f"study runs {corner} at {SUPPLY:g} V and "
                            f"{temp:g} C")
    if data.index.slew != index.slew or data.index.load != index.load:
        raise HandError(f"{cell}: stored on another index than "
                        f"{corner}/index.json, characterise again")
    if PIN not in data.capacitance:
        raise HandError(f"{cell}: no capacitance of pin {PIN}")
    arcs = {}
    for arc in data.arcs:
        if arc.pin != PIN:
            continue
        if arc.output_edge in arcs:
            raise HandError(f"{cell}: more than one {PIN} arc to an output "
                            f"{arc.output_edge}, expected an inverter")
        arcs[arc.output_edge] = arc
    missing = [edge for edge in EDGES if edge not in arcs]
    if missing:
        raise HandError(f"{cell}: no {PIN} arc to an output "
                        f"{', '.join(missing)}")
    return index, data, arcs


# ---- study runs ------------------------------------------------------------
class Recorder:
    """Runs of the pool, each result's tables kept by its deck."""

    def __init__(self, pool):
        self.pool = pool
        self.traces = {}

    @property
    def count(self):
        return self.pool.count

    def run(self, task):
        result = self.pool.run(task)
        self.traces[task.deck] = result.tables
        return result


def study_edges(study, runner):
    """The study's edges of the cell at the corner and supply, and the
    input slew of the run each edge was taken from."""
    point = study.point(CELL, CORNER, SUPPLY)
    if not point.working:
        raise HandError(f"study: {CELL} not working at {SUPPLY:g} V, "
                        f"{point.reason}")
    edges = {edge.edge: edge for edge in point.edges if edge.pin == PIN}
    stages = [stage for stage in study.stages[CELL] if stage.pin == PIN]
    if len(stages) != 1:
        raise HandError(f"study: {len(stages)} stages of {CELL} switch "
                        f"{PIN}, expected one")
    stage, = stages
    slews = {}
    for edge in EDGES:
        if edge not in edges or edges[edge].energy is None:
            raise HandError(f"study: no energy of the output {edge}")
        # the edge's last run swept the DC states too when it was the
        # first run of the rising edge, so either deck may be the one
        decks = [study.deck(CORNER, round(SUPPLY, 4), stage, edge,
                            edges[edge].window, dc) for dc in (True, False)]
        found = [deck for deck in decks if deck in runner.traces]
        if len(found) != 1:
            raise HandError(f"study: {len(found)} run results of the "
                            f"output {edge} at its window, expected one")
        slews[edge] = input_slew(runner.traces[found[0]]["bench.dat"],
                                 SUPPLY, rising=edge == "fall")
    return edges, slews


# ---- whole comparison ------------------------------------------------------
def run(store, netlists, out, runner=None, schematic=SCHEMATIC):
    index, data, arcs = characterised(store)
    netlist = extracted.netlist(Path(netlists) / f"{CELL}.spice", CELL)
    drawn = extracted.netlist(schematic, CELL)
    same_devices(drawn, netlist, PIN)
    capacitors = coupled(netlist, PIN)
    i, j = grid_point(index)
    slew, load = index.slew[i], index.load[j]

    if runner is None:
        runner = Recorder(Pool(Path(out) / "runs", 1))
    study = supply.Study(runner, netlists, (CELL,),
                         ramp=slew / (SLEW_HIGH - SLEW_LOW))
    edges, slews = study_edges(study, runner)
    gate = Task(f"{CELL}_gate_{PIN}", gate_deck(drawn, PIN, slew),
                tables=["gate.dat"])
    charges = gate_charges(runner.run(gate).tables["gate.dat"], drawn, PIN)
    pin_capacitance = pin_hand(charges, capacitors)

    # ---- energy at the grid point
    header = [f"hand comparison {CELL} {CORNER} {SUPPLY:.2f} V, tolerance "
              f"a factor of {FACTOR:g}",
              runs.describe("make hand-comparison", SOURCES),
              f"Both figures are taken at the FO4 point of drive {DRIVE}. "
              f"The study's bench drives input a straight from a ramp of "
              f"its slew and loads the output with {FANOUT} {CELL} inputs "
              f"and nothing else.",
              f"{'edge':<12} {'bench slew':>10} {'index slew':>18} "
              f"{'bench load':>27} {'index load':>17}"]
    values, hands, loads = {}, {}, {}
    for edge in EDGES:
        # The loads' inputs move with the cell's output, so an output rise
        # is loaded by the rise capacitance of A.
        single = finite(data.capacitance[PIN][edge],
                        f"capacitance {PIN} {edge}")
        loads[edge] = FANOUT * single
        same_point(slews[edge], slew, f"input slew {edge}")
        same_point(loads[edge], load, f"load {edge}")
        values[edge] = arcs[edge].energy[i][j]
        hands[edge] = study_internal(edges[edge].energy, loads[edge],
                                     SUPPLY, edge)
        header.append(
            f"{'output ' + edge:<12} {slews[edge] * 1e12:7.1f} ps "
            f"{f'slew[{i}]':>9} {slew * 1e12:5.1f} ps "
            f"{f'{FANOUT} x {single * SCALE:.3f} fF':>16} = "
            f"{loads[edge] * SCALE:5.2f} fF {f'load[{j}]':>8} "
            f"{load * SCALE:5.2f} fF")

    energy_rows, energy_note = compare_edges("internal energy", values,
                                             hands, "fJ")

    # ---- pin capacitance
    capacitance_rows, capacitance_note = compare_edges(
        f"capacitance of {PIN}", data.capacitance[PIN],
        {edge: pin_capacitance for edge in EDGES}, "fF")

    # ---- how the hand values were made
    details = [
        f"internal energy hand: the study's energy drawn from the cell's "
        f"own supply over the whole run "
        f"({edges['rise'].window * 1e9:g} ns) less leakage (rise "
        f"{edges['rise'].energy * SCALE:.2f} fJ, fall "
        f"{edges['fall'].energy * SCALE:.2f} fJ), less "
        f"{loads['rise'] * SCALE:.2f} fF x ({SUPPLY:g} V)^2 = "
        f"{loads['rise'] * SUPPLY ** 2 * SCALE:.2f} fJ on the rise only. "
        f"The cell's own output wiring and drains are inside both "
        f"netlists.",
        f"capacitance hand: the gate charge from the kit's model over 0 "
        f"to {SUPPLY:g} V with the drains joined at {OUTPUT} ("
        + ", ".join(f"{kind} {width * 1e6:g} x {length * 1e6:g} um "
                    f"{charge * SCALE:.3f} fC"
                    for kind, width, length, charge in charges)
        + f") is {sum(charge for *_, charge in charges) / SUPPLY * SCALE:.3f}"
        f" fF over the swing. The extracted capacitors on {PIN} add "
        + ", ".join(f"to {other} {farads * SCALE:.3f} fF"
                    + (f" x {factor}" if factor != 1 else "")
                    for other, farads, factor in capacitors)
        + f", for a total of {pin_capacitance * SCALE:.3f} fF.",
        f"{runner.count} ngspice runs, {runner.count - 1} of the study's "
        f"bench and 1 of the gate charge"]
    return report(header, energy_rows + capacitance_rows,
                  [energy_note, capacitance_note], details)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m atvorn.char.hand")
    parser.add_argument("--store", default=str(STORE))
    parser.add_argument("--netlists", required=True)
    parser.add_argument("--out", default=str(RUNS))
    args = parser.parse_args(argv)
    try:
        lines = run(args.store, args.netlists, args.out)
    except (HandError, DataError, StudyError, SimulationError,
            OSError) as error:
        print(f"hand: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
