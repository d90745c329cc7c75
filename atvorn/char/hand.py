# ----------------------------------------------------------------------------
# hand.py : INV_X1 energy and pin capacitance against hand values
# ----------------------------------------------------------------------------
"""python -m atvorn.char.hand --store DIR --netlists DIR [--out DIR]"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from atvorn import ROOT
from atvorn.char.data import STORE, DataError, load_cell, load_index
from atvorn.char.decks import SLEW_HIGH, SLEW_LOW
from atvorn.study import supply
from atvorn.study.supply import StudyError

CELL    = supply.HAND_CELL
CORNER  = supply.HAND_CORNER
SUPPLY  = supply.HAND_SUPPLY
PIN     = "A"
FANOUT  = supply.FANOUT
FACTOR  = 1.5
EDGES   = ("rise", "fall")
RUNS    = ROOT / "build" / "char" / "hand"
SWAP    = "a swap of rise and fall cannot show here"
SCALE   = 1e15                 # J to fJ, F to fF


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


def nearest(axis, value, where):
    """Position in an index axis nearest to a value, by ratio."""
    value = finite(value, where)
    if value <= 0:
        raise HandError(f"{where}: {value!r} is not positive")
    if not axis:
        raise HandError(f"{where}: empty index axis")
    return min(range(len(axis)),
               key=lambda k: abs(math.log(finite(axis[k], where) / value)))


def input_slew(trace, vdd, rising):
    """10 to 90 % time of the cell's input (node a) in a study run."""
    if "time" not in trace or "v(a)" not in trace:
        raise HandError("study run result has no time or v(a)")
    first, second = (SLEW_LOW, SLEW_HIGH) if rising else \
        (SLEW_HIGH, SLEW_LOW)
    start = supply.crossing(trace["time"], trace["v(a)"], first * vdd, rising)
    stop = supply.crossing(trace["time"], trace["v(a)"], second * vdd, rising)
    if start is None or stop is None or stop <= start:
        raise HandError("study run: input a does not cross 10 and 90 % of "
                        "the supply")
    return stop - start


def gates(netlist, pin):
    """Kind, W, L and W L Cox of every device gated by the pin."""
    found = []
    for kind, _, gate, _, values in netlist.devices:
        if gate != pin:
            continue
        if "w" not in values or "l" not in values:
            raise HandError(f"{netlist.path}: a {kind} on {pin} has no w "
                            "or l")
        width, length = values["w"], values["l"]
        found.append((kind, width, length,
                      width * length * supply.EPS_OX / supply.OXIDE[kind]))
    if not found:
        raise HandError(f"{netlist.path}: no device gate on {pin}")
    return found


def wiring(netlist, pin):
    return [farads for first, second, farads in netlist.capacitors
            if pin in (first, second)]


def pin_hand(netlist, pin):
    """Gate oxide of the pin's devices plus the extracted capacitors on it.

    Overlap is not added. The card takes the channel as the drawn L less
    twice LAP, so the overlaps lie inside the drawn W L and are counted
    once by W L Cox already."""
    return (sum(device[3] for device in gates(netlist, pin))
            + sum(wiring(netlist, pin)))


# ---- stored results --------------------------------------------------------
def characterised(store, cell=CELL, corner=CORNER):
    """Stored index and cell data of the comparison, checked against the
    supply and temperature the study runs at."""
    stored_corner, index = load_index(corner, store)
    data = load_cell(corner, cell, store)
    _, temp = supply.CORNERS[corner]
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


# ---- study run -------------------------------------------------------------
class Recorder(supply.Runner):
    """The study's runner, keeping every run result by its deck."""

    def __init__(self, root, jobs):
        super().__init__(root, jobs)
        self.traces = {}

    def run(self, deck, output="bench.dat"):
        columns = super().run(deck, output)
        self.traces[deck] = columns
        return columns


def study_edges(netlists, out):
    """The study's edges of the cell at the corner and supply, and the
    input slew of the run each edge was taken from."""
    runner = Recorder(Path(out) / "runs", 1)
    study = supply.Study(runner, netlists, (CELL,))
    point = study.point(CELL, CORNER, SUPPLY)
    if not point.working:
        raise HandError(f"study: {CELL} not working at {SUPPLY:g} V, "
                        f"{point.reason}")
    edges = {edge.edge: edge for edge in point.edges if edge.pin == PIN}
    slews = {}
    for edge in EDGES:
        if edge not in edges or edges[edge].energy is None:
            raise HandError(f"study: no energy of the output {edge}")
        deck = supply.bench(study.netlists[CELL], CORNER,
                            round(SUPPLY, 4), PIN, edge, edges[edge].window)
        if deck not in runner.traces:
            raise HandError(f"study: no run result of the output {edge}")
        slews[edge] = input_slew(runner.traces[deck], SUPPLY,
                                 rising=edge == "fall")
    return edges, slews, runner.count


# ---- whole comparison ------------------------------------------------------
def run(store, netlists, out):
    index, data, arcs = characterised(store)
    netlist = supply.read_netlist(Path(netlists) / f"{CELL}.spice")
    devices = gates(netlist, PIN)
    capacitors = wiring(netlist, PIN)
    pin_capacitance = pin_hand(netlist, PIN)
    edges, slews, count = study_edges(netlists, out)

    # ---- grid point of each edge
    header = [f"hand comparison {CELL} {CORNER} {SUPPLY:.2f} V, tolerance "
              f"a factor of {FACTOR:g}",
              f"The study's input a is driven by an {CELL} copy at fanout "
              f"one and its output by {FANOUT} {CELL} inputs and nothing "
              f"else. Each edge is taken at the index slew and load "
              f"nearest to these, by ratio.",
              f"{'edge':<12} {'study slew':>10} {'index slew':>18} "
              f"{'study load':>27} {'index load':>17}"]
    values, hands, loads = {}, {}, {}
    for edge in EDGES:
        # The loads' inputs move with the cell's output, so an output rise
        # is loaded by the rise capacitance of A.
        single = finite(data.capacitance[PIN][edge],
                        f"capacitance {PIN} {edge}")
        loads[edge] = FANOUT * single
        i = nearest(index.slew, slews[edge], f"input slew {edge}")
        j = nearest(index.load, loads[edge], f"load {edge}")
        values[edge] = arcs[edge].energy[i][j]
        hands[edge] = study_internal(edges[edge].energy, loads[edge],
                                     SUPPLY, edge)
        header.append(
            f"{'output ' + edge:<12} {slews[edge] * 1e12:7.1f} ps "
            f"{f'slew[{i}]':>9} {index.slew[i] * 1e12:5.1f} ps "
            f"{f'{FANOUT} x {single * SCALE:.3f} fF':>16} = "
            f"{loads[edge] * SCALE:5.2f} fF {f'load[{j}]':>8} "
            f"{index.load[j] * SCALE:5.2f} fF")

    energy_rows, energy_note = compare_edges("internal energy", values,
                                             hands, "fJ")

    # ---- pin capacitance
    fo4 = index.fo4.get("1")
    if fo4 is None:
        raise HandError(f"{CORNER}/index.json: no FO4 point of drive 1")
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
        f"The study's bench loads the output with nothing but the "
        f"{FANOUT} inputs, and the cell's own output wiring and drains "
        f"are inside both netlists.",
        f"capacitance hand: W L Cox of "
        + ", ".join(f"{kind} {width * 1e6:g} x {length * 1e6:g} um "
                    f"{farads * SCALE:.3f} fF"
                    for kind, width, length, farads in devices)
        + f", plus {len(capacitors)} extracted capacitors on {PIN} "
        f"{sum(capacitors) * SCALE:.3f} fF, total "
        f"{pin_capacitance * SCALE:.3f} fF. Overlap is not added, as the "
        f"drawn L already holds it. The characterised capacitance is "
        f"taken at the FO4 point, slew {fo4['slew'] * 1e12:.1f} ps and "
        f"load {fo4['load'] * SCALE:.2f} fF.",
        f"{count} ngspice runs of the supply study's bench"]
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
    except (HandError, DataError, StudyError, OSError) as error:
        print(f"hand: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
