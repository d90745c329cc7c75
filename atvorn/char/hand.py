# ----------------------------------------------------------------------------
# hand.py : INV_X1 energy and pin capacitance against hand values
# ----------------------------------------------------------------------------
"""python -m atvorn.char.hand --store DIR --netlists DIR [--out DIR]
[--jobs N] [--pending FILE]"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from atvorn import ROOT, pending, runs
from atvorn.char import decks
from atvorn.char.data import (STORE, DataError, load_cell, load_index,
                              load_run)
from atvorn.char.decks import SETTLED, SLEW_HIGH, SLEW_LOW
from atvorn.pending import PENDING, PendingError
from atvorn.spice import SimulationError, extracted, fo4, kit
from atvorn.spice.pool import Pool, Task
from atvorn.spice.wave import integral

CELL      = "INV_X1"
CORNER    = "tt"
SUPPLY    = 3.3
PIN       = "A"
OUTPUT    = "Y"
FANOUT    = fo4.FANOUT
DRIVE     = "1"                # FO4 point of this drive is the grid point
FACTOR    = 1.5
MILLER    = 2
EDGES     = ("rise", "fall")
RAILS     = {"VDD": "vdd", "VSS": "0"}
LEVELS    = {"VDD": "{vdd}", "VSS": "0"}
BULKS     = {"nmos": "0", "pmos": "vdd"}
BULK_RAIL = {"nmos": "VSS", "pmos": "VDD"}
SCHEMATIC = ROOT / "cells" / CELL / f"{CELL}.sp"
SOURCES   = ["atvorn/char/hand.py", "atvorn/char/decks.py",
             "atvorn/pending.py", "atvorn/spice", f"cells/{CELL}"]
GATE_TAIL = 2e-9               # gate charge run, after the ramp
BALANCE   = 1e-3               # of the largest charge of a split run
TABLE     = "energy.dat"
KEYS      = "hand:char"
JOBS      = 2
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


def inside(index, i, j):
    """The comparison point must not lie on the first or last slew or
    load of the index."""
    for name, axis, position in (("slew", index.slew, i),
                                 ("load", index.load, j)):
        if not 0 < position < len(axis) - 1:
            raise HandError(f"{CORNER}/index.json: the FO4 point is {name}"
                            f"[{position}] of {len(axis)}, on the edge of "
                            f"the index")


# ---- hand values -----------------------------------------------------------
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
    supply and temperature it runs at."""
    stored_corner, index = load_index(corner, store)
    data = load_cell(corner, cell, store)
    temp = kit.corner(corner).temp
    for name, record in (("index", stored_corner), (cell, data.corner)):
        if record.name != corner or not math.isclose(record.vdd, SUPPLY) \
                or not math.isclose(record.temp, temp):
            raise HandError(f"{name}: stored corner {record.name} at "
                            f"{record.vdd:g} V and {record.temp:g} C, the "
                            f"comparison runs {corner} at {SUPPLY:g} V and "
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


# ---- split energy bench ----------------------------------------------------
@dataclass(frozen=True)
class Source:
    name: str                    # ngspice source, lower case
    group: str                   # VDD, VSS, PIN, input or load
    part: str                    # element and terminal it measures
    sign: int                    # charge is sign x the integral of i(name)


def split(netlist, pin=PIN, output=OUTPUT):
    """The cell's elements, each terminal on a rail on a source of its own
    and each terminal on the pin behind a probe of its own, as element
    lines and sources. A supply source's charge is the charge it delivers
    into the cell, a probe's the charge from the pin into its element."""
    lines, sources = [], []

    def tie(node, name, part):
        if node in LEVELS:
            lines.append(f"v{name} n{name} 0 {LEVELS[node]}")
            sources.append(Source(f"v{name}", node, part, -1))
            return f"n{name}"
        if node == pin:
            lines.append(f"v{name} a n{name} 0")
            sources.append(Source(f"v{name}", pin, part, 1))
            return f"n{name}"
        if node == output:
            return "y"
        raise HandError(f"{netlist.path}: node {node} is not a rail, {pin} "
                        f"or {output}, expected an inverter")

    for number, (kind, drain, gate, source, values) in enumerate(
            netlist.devices):
        size = (f"{kind} {values.get('w', 0) * 1e6:g} x "
                f"{values.get('l', 0) * 1e6:g} um")
        nodes = [tie(drain, f"d{number}", f"{size} drain"),
                 tie(gate, f"g{number}", f"{size} gate"),
                 tie(source, f"s{number}", f"{size} source"),
                 # The netlist reader keeps no bulk. Every device sits in
                 # its own ring tied to the rail of its kind, so that rail
                 # is taken as the bulk.
                 tie(BULK_RAIL[kind], f"b{number}", f"{size} bulk")]
        parameters = " ".join(f"{key}={value:g}"
                              for key, value in values.items())
        lines.append(f"xm{number} {' '.join(nodes)} sg13_hv_{kind} "
                     f"{parameters}")
    for number, (first, second, farads) in enumerate(netlist.capacitors):
        if first == second:
            continue
        ends = [tie(first, f"c{number}a", f"capacitor to {second}"),
                tie(second, f"c{number}b", f"capacitor to {first}")]
        lines.append(f"cw{number} {' '.join(ends)} {farads:.6e}")
    if not any(source.group == pin for source in sources):
        raise HandError(f"{netlist.path}: no element on {pin}")
    return lines, sources


def energy_deck(netlist, edge, slew, load, corner, fanout=None):
    """The cell from an ideal ramp on its pin, with every rail terminal,
    the input source and the load measured apart. The load is the
    capacitor, or with a fanout that many copies of the cell, each loaded
    by as many more, all on a supply of their own."""
    lines, sources = split(netlist)
    rising_in = edge == "fall"
    stop = decks.stop_time(slew)
    title = (f"* {netlist.name} split energy bench, {corner.name}, output "
             f"{edge}, slew {slew:.4e} s, ")
    title += f"{fanout} {netlist.name} inputs" if fanout \
        else f"load {load:.4e} F"
    load_lines = ["vload y yl 0"]
    if fanout:
        load_lines.append("vfan fan 0 {vdd}")
        stage = fo4.Stage(netlist, PIN, OUTPUT, (), -1)
        load_lines += fo4.fanout_lines(stage, "yl", fanout, fanout, "fan")
    else:
        load_lines.append(f"cload yl 0 {load:.6e}")
    sources += [Source("vin", "input", "source", -1),
                Source("vload", "load", "taken from Y", 1)]
    probes = " ".join(f"i({source.name})" for source in sources)
    text = "\n".join([
        title,
        *kit.header(corner),
        *([f".include {Path(netlist.path).resolve()}"] if fanout else []),
        "",
        decks.ramp("vin", "a", rising_in, slew),
        *lines,
        *load_lines,
        "",
        ".control",
        "set num_threads = 1",
        f"tran {decks.STEP:g} {stop:.6e} 0 {decks.MAX_STEP:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {TABLE} v(y) {probes}",
        "quit",
        ".endc",
        ".end",
        ""])
    return text, sources


def booked(trace, sources, vdd, end, edge):
    """Charge of each source over the run and its current at the start,
    the operating point of the state before the edge, both with the
    source's sign."""
    names = ["time", "v(y)"] + [f"i({source.name})" for source in sources]
    missing = [name for name in names if name not in trace]
    if missing:
        raise HandError(f"split run: no {', '.join(missing)}")
    time, output = trace["time"], trace["v(y)"]
    if len(time) < 3 or not math.isclose(time[-1], end, rel_tol=1e-3):
        raise HandError(f"split run ends at {time[-1] if time else None} s, "
                        f"not {end:.4e} s")
    first, last = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    if abs(output[0] - first) > SETTLED * vdd \
            or abs(output[-1] - last) > SETTLED * vdd:
        raise HandError(f"split run: y does not {edge} from {first:g} V to "
                        f"{last:g} V and settle")
    charges, standing = {}, {}
    for source in sources:
        current = trace[f"i({source.name})"]
        charges[source.name] = source.sign * integral(time, current, end)
        standing[source.name] = source.sign * current[0]
    for value in [*charges.values(), *standing.values()]:
        finite(value, "split run")

    # ---- charge balance
    # Every charge the supplies and the input source deliver must leave
    # through the load, so a lost or doubled column shows here.
    delivered = sum(charges[source.name] for source in sources
                    if source.group in ("VDD", "VSS", "input"))
    largest = max(abs(value) for value in charges.values())
    if abs(delivered - charges["vload"]) > BALANCE * largest:
        raise HandError(f"split run: the sources deliver "
                        f"{delivered * SCALE:.4f} fC and the load takes "
                        f"{charges['vload'] * SCALE:.4f} fC")
    return charges, standing


def group_sum(values, sources, group):
    return sum(values[source.name] for source in sources
               if source.group == group)


def split_internal(charges, before, after, sources, vdd, middle, end, edge):
    """Energy of the VDD sources less the standing power of the state
    before up to the input's middle and of the state after from there,
    less VDD times the charge into the load on a rising output."""
    energy = vdd * group_sum(charges, sources, "VDD")
    energy -= vdd * (group_sum(before, sources, "VDD") * middle
                     + group_sum(after, sources, "VDD") * (end - middle))
    if edge == "rise":
        energy -= vdd * charges["vload"]
    return energy


def characteriser_charges(arc, data, i, j, load, vdd, window):
    """The characteriser's charge of VDD over the run, rebuilt from its
    stored internal energy, and its stored input charge."""
    power = {tuple(sorted(item.state.items())): item.power
             for item in data.leakage}
    states = [dict(arc.side, **{arc.pin: int(arc.input == edge)})
              for edge in ("fall", "rise")]
    try:
        standing = sum(power[tuple(sorted(state.items()))]
                       for state in states) / 2
    except KeyError as error:
        raise HandError(f"{CELL}: no leakage of state {error}") from None
    energy = finite(arc.energy[i][j], f"energy {arc.output_edge}")
    drawn = energy + standing * window
    if arc.output_edge == "rise":
        drawn += load * vdd ** 2
    return drawn / vdd, finite(arc.charge[i][j], f"charge {arc.input}")


# ---- whole comparison ------------------------------------------------------
def gate_rows(name, rows):
    return [pending.Row(f"{KEYS}:{name}:{row.edge}", row.passed, row.reason)
            for row in rows]


def charge_table(split_runs, variants):
    """Charge of each source per run, fC, grouped by the node it ties."""
    sources = split_runs[variants[0], EDGES[0]][0]
    keys = [(variant, edge) for variant in variants for edge in EDGES]
    heads = [f"{variant} {edge}" for variant, edge in keys]
    lines = [f"{'charge (fC)':<34}" + "".join(f"{head:>17}"
                                              for head in heads)]
    for group in ("VDD", "VSS", PIN, "input", "load"):
        members = [source for source in sources if source.group == group]
        rows = [(f"{group} {source.part}",
                 [split_runs[key][2][source.name] for key in keys])
                for source in members]
        if group in ("VDD", "VSS", PIN):
            rows.append((f"{group} total",
                         [group_sum(split_runs[key][2], sources, group)
                          for key in keys]))
        lines += [f"{label:<34}" + "".join(f"{value * SCALE:17.4f}"
                                           for value in values)
                  for label, values in rows]
    return lines


def run(store, netlists, out, runner=None, schematic=SCHEMATIC,
        pending_path=PENDING, jobs=JOBS):
    listed = pending.read(pending_path)
    index, data, arcs = characterised(store)
    netlist = extracted.netlist(Path(netlists) / f"{CELL}.spice", CELL)
    drawn = extracted.netlist(schematic, CELL)
    same_devices(drawn, netlist, PIN)
    capacitors = coupled(netlist, PIN)
    i, j = grid_point(index)
    inside(index, i, j)
    slew, load = index.slew[i], index.load[j]
    corner = kit.corner(CORNER)
    if not math.isclose(corner.vdd, SUPPLY):
        raise HandError(f"corner {CORNER} runs at {corner.vdd:g} V, the "
                        f"comparison at {SUPPLY:g} V")
    for edge in EDGES:
        if (arcs[edge].input == "rise") is not (edge == "fall"):
            raise HandError(f"{CELL}: the output {edge} follows an input "
                            f"{arcs[edge].input}, expected an inverter")

    # ---- runs
    variants = ("capacitor", "FO4 inputs")
    tasks, places = [], []
    for variant in variants:
        for edge in EDGES:
            text, sources = energy_deck(
                netlist, edge, slew, load, corner,
                FANOUT if variant != "capacitor" else None)
            suffix = "_fo4" if variant != "capacitor" else ""
            tasks.append(Task(f"{CELL}_energy_{edge}{suffix}", text,
                              tables=[TABLE]))
            places.append((variant, edge, sources))
    tasks.append(Task(f"{CELL}_gate_{PIN}", gate_deck(drawn, PIN, slew),
                      tables=["gate.dat"]))
    if runner is None:
        runner = Pool(Path(out) / "runs", jobs)
    results = runner.map(tasks)
    charges = gate_charges(results[-1].tables["gate.dat"], drawn, PIN)
    pin_capacitance = pin_hand(charges, capacitors)

    # ---- charges and energies
    end = decks.stop_time(slew)
    middle = decks.START + slew / (SLEW_HIGH - SLEW_LOW) / 2
    split_runs = {}
    for (variant, edge, sources), result in zip(places, results):
        if TABLE not in result.tables:
            raise HandError(f"split run {variant} {edge}: no {TABLE}")
        found, standing = booked(result.tables[TABLE], sources, SUPPLY, end,
                                 edge)
        split_runs[variant, edge] = (sources, standing, found)
    hands = {variant: {} for variant in variants}
    for variant in variants:
        for edge, other in zip(EDGES, EDGES[::-1]):
            sources, before, found = split_runs[variant, edge]
            after = split_runs[variant, other][1]
            hands[variant][edge] = split_internal(found, before, after,
                                                  sources, SUPPLY, middle,
                                                  end, edge)
    values = {edge: arcs[edge].energy[i][j] for edge in EDGES}
    energy_rows, energy_note = compare_edges("internal energy", values,
                                             hands["capacitor"], "fJ")
    context, _ = compare_edges("internal energy, FO4 inputs", values,
                               hands["FO4 inputs"], "fJ")
    capacitance_rows, capacitance_note = compare_edges(
        f"capacitance of {PIN}", data.capacitance[PIN],
        {edge: pin_capacitance for edge in EDGES}, "fF")

    # ---- report
    header = [f"hand comparison {CELL} {CORNER} {SUPPLY:.2f} V, tolerance "
              f"a factor of {FACTOR:g}",
              runs.describe("make hand-comparison", SOURCES),
              f"Characterised figures from the store of "
              f"{runs.text(load_run(CORNER, store))}",
              f"Both figures are taken at the FO4 point of drive {DRIVE}, "
              f"slew[{i}] {slew * 1e12:.1f} ps and load[{j}] "
              f"{load * SCALE:.2f} fF, inside the index."]
    own = {edge: characteriser_charges(arcs[edge], data, i, j, load,
                                       SUPPLY, end) for edge in EDGES}
    details = [
        f"The characterised internal energy holds the charge of the "
        f"cell's VDD pin over the run ({end * 1e9:.4g} ns), every element "
        f"that ends on VDD together, times VDD, less the mean leakage of "
        f"the two states over the run, less the load's C V^2 on a rising "
        f"output. The input source's charge goes into the pin capacitance "
        f"and the VSS charge into no figure. Rebuilt from the stored "
        f"figures, its VDD charge is "
        + ", ".join(f"{own[edge][0] * SCALE:.4f} fC on the output {edge}"
                    for edge in EDGES)
        + " and its input charge "
        + ", ".join(f"{own[edge][1] * SCALE:.4f} fC on the output {edge}"
                    for edge in EDGES) + ".",
        f"The hand value comes from a second run of the extracted {CELL}, "
        f"flattened, from the same ideal ramp into a capacitor of the "
        f"grid load, with every terminal on a rail on a source of its own "
        f"and every terminal on {PIN} behind a probe. It holds the charges "
        f"of the VDD sources below times VDD, less the standing power of "
        f"each state from its own operating point, less VDD times the "
        f"charge measured into the load on a rising output. The charge of "
        f"{PIN} through the pmos gate and the capacitor to VDD is booked "
        f"to VDD in both figures.",
        f"The FO4 inputs columns load the output with {FANOUT} {CELL} "
        f"inputs, each driving {FANOUT} more, on a supply of their own in "
        f"place of the capacitor. Their rows are printed for the cause of "
        f"the difference and are not gated.",
        *charge_table(split_runs, variants)]
    details += [f"{row.quantity} ({row.unit}) {row.edge}: "
                f"{row.value * SCALE:.3f} against {row.hand * SCALE:.3f}, "
                f"{row.ratio:.3f}, not gated" if row.ratio is not None else
                f"{row.quantity} ({row.unit}) {row.edge}: {row.reason}, "
                f"not gated" for row in context]
    details += [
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
        f"{runner.count} ngspice runs, {len(tasks) - 1} of the split "
        f"bench and 1 of the gate charge"]
    lines = report(header, energy_rows + capacitance_rows,
                   [energy_note, capacitance_note], details)
    verdict = pending.judge(KEYS, gate_rows("energy", energy_rows)
                            + gate_rows("capacitance", capacitance_rows),
                            pending_path, listed)
    return lines + verdict.lines(), verdict.passed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m atvorn.char.hand")
    parser.add_argument("--store", default=str(STORE))
    parser.add_argument("--netlists", required=True)
    parser.add_argument("--out", default=str(RUNS))
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--pending", default=str(PENDING))
    args = parser.parse_args(argv)
    try:
        lines, passed = run(args.store, args.netlists, args.out,
                            pending_path=args.pending, jobs=args.jobs)
    except (HandError, DataError, PendingError, SimulationError,
            OSError) as error:
        print(f"hand: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
