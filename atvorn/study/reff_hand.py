# ----------------------------------------------------------------------------
# reff_hand.py : inverter R_eff against RC model and DC sweep
# ----------------------------------------------------------------------------
"""python -m atvorn.study.reff_hand --store DIR --netlists DIR [--out DIR]
[--pending FILE]"""

import argparse
import math
import sys
from pathlib import Path

from atvorn import ROOT, pending, runs
from atvorn.char import hand
from atvorn.char.data import STORE, DataError, load_run
from atvorn.char.hand import HandError, finite
from atvorn.layout import template as templates
from atvorn.layout.device import DeviceError, DeviceRules, least_fingers
from atvorn.layout.rules import Rules
from atvorn.netlist import Transistor
from atvorn.pending import PENDING, PendingError
from atvorn.spice import SimulationError, extracted, kit
from atvorn.spice.pool import Pool, Task
from atvorn.study import reff, sizing, supply
from atvorn.study.schematic import SizingError, device_lines

CELL       = hand.CELL
CORNER     = "tt"
PIN        = hand.PIN
OUTPUT     = hand.OUTPUT
MILLER     = hand.MILLER        # A to Y, the two ends swing opposite ways
FACTOR     = 1.5               # R_eff against the RC model
# Both sides see the same channel at Vgs = VDD over the same swing, and
# they agree to 0.2 %. A swap of the nmos and pmos R x W moves it by about
# 2.3. A swap of the two R_eff alone keeps each W, so it moves R x W only
# by the gap between the two R_eff (7 % at the chosen sizes), which is why
# the factor is tight.
DC_FACTOR  = 1.03
DELAY      = 0.69              # t_p = 0.69 R C, 50 % point of an RC step
TERMINALS  = (("ad", "pd"), ("as", "ps"))
POINTS     = 200               # DC sweep steps from 0 to VDD
START      = 0.01              # of VDD, as reff.average allows
EDGES      = ("fall", "rise")
DEVICES    = ("nmos", "pmos")
PATH_OF    = {"fall": "n1", "rise": "p1"}
KIND_OF    = {"fall": "nmos", "rise": "pmos"}
TABLE      = "sweep.dat"
RUNS       = ROOT / "build" / "char" / "reff_hand"
SOURCES    = ["atvorn/study/reff_hand.py", "atvorn/study/reff.py",
              "atvorn/study/schematic.py", "atvorn/char/hand.py",
              "atvorn/pending.py", "atvorn/spice", "spec/sizing.toml",
              f"cells/{CELL}"]
SWAP       = "a swap of nmos and pmos cannot show here"
KEYS       = "hand:reff"
KILO       = 1e3
FEMTO      = 1e15
PICO       = 1e12


# ---- chosen sizes ----------------------------------------------------------
def chosen(table):
    """Wn, Wp, L of the nmos and L of the pmos in um from the [choice]
    table of the sizing table."""
    choice = table.get("choice")
    if not isinstance(choice, dict):
        raise HandError("sizing table: no [choice] table")
    found = {}
    for key in ("wn", "wp", "l_nmos", "l_pmos"):
        if key not in choice:
            raise HandError(f"sizing table [choice]: no {key}")
        value = finite(choice[key], f"sizing table [choice] {key}")
        if value <= 0:
            raise HandError(f"sizing table [choice] {key}: {value:g} um is "
                            f"not positive")
        found[key] = value
    return found


def drawn_sizes(netlist, pin=PIN):
    """Total W and the L in nm of each kind of device gated by the pin."""
    found = {}
    for kind, width, length in hand.sizes(netlist, pin):
        total, lengths = found.get(kind, (0, set()))
        found[kind] = (total + width, lengths | {length})
    sizes = {}
    for kind, (total, lengths) in found.items():
        if len(lengths) != 1:
            raise HandError(f"{netlist.path}: {kind} devices on {pin} have "
                            f"lengths {sorted(lengths)} nm")
        sizes[kind] = (total, lengths.pop())
    return sizes


def same_sizes(netlist, choice, pin=PIN):
    """The extracted cell must hold the chosen sizes."""
    expected = {"nmos": (round(choice["wn"] * 1000),
                         round(choice["l_nmos"] * 1000)),
                "pmos": (round(choice["wp"] * 1000),
                         round(choice["l_pmos"] * 1000))}
    found = drawn_sizes(netlist, pin)
    if found != expected:
        raise HandError(f"{netlist.path}: {CELL} devices on {pin} are "
                        f"{found}, the sizing table's choice is {expected} "
                        f"(W and L in nm)")


# ---- output capacitance ----------------------------------------------------
def output_capacitors(netlist, node=OUTPUT, pin=PIN):
    """Extracted capacitors on the output as (other node, farads, factor)."""
    found = []
    for first, second, farads in netlist.capacitors:
        if node not in (first, second) or first == second:
            continue
        other = second if first == node else first
        farads = finite(farads, f"{netlist.path}: capacitor {first} "
                                f"{second}")
        if farads < 0:
            raise HandError(f"{netlist.path}: capacitor {first} {second} "
                            f"is {farads:g} F")
        found.append((other, farads, MILLER if other == pin else 1))
    if not found:
        raise HandError(f"{netlist.path}: no extracted capacitor on {node}")
    return found


def output_junctions(netlist, node=OUTPUT):
    """Zero-bias junction of each diffusion on the output as (kind, area
    part, sidewall part) in farads.

    The kit's zero-bias figures are used as they stand. They overstate a
    reverse-biased junction, whose capacitance falls as the bias grows."""
    found = []
    for kind, drain, _, source, values in netlist.devices:
        for terminal, (area, side) in zip((drain, source), TERMINALS):
            if terminal != node:
                continue
            missing = [key for key in (area, side) if key not in values]
            if missing:
                raise HandError(f"{netlist.path}: a {kind} on {node} has "
                                f"no {' or '.join(missing)}")
            figures = [finite(values[key], f"{netlist.path}: {kind} {key}")
                       for key in (area, side)]
            if min(figures) < 0:
                raise HandError(f"{netlist.path}: a {kind} on {node} has "
                                f"{area} {figures[0]:g} and {side} "
                                f"{figures[1]:g}")
            found.append((kind, figures[0] * supply.AREA_CJ[kind],
                          figures[1] * supply.SIDE_CJ[kind]))
    if not found:
        raise HandError(f"{netlist.path}: no device diffusion on {node}")
    return found


def own_capacitance(capacitors, junctions):
    """The cell's own capacitance at the output, farads."""
    return (sum(farads * factor for _, farads, factor in capacitors)
            + sum(area + side for _, area, side in junctions))


# ---- RC model --------------------------------------------------------------
def rc_model(delay, capacitance, scale=1.0):
    """R of t_p = scale x R C."""
    delay = finite(delay, "delay")
    capacitance = finite(capacitance, "capacitance")
    if delay <= 0 or capacitance <= 0:
        raise HandError(f"delay {delay:g} s and capacitance "
                        f"{capacitance:g} F must be positive")
    return delay / (scale * capacitance)


def fo4_point(store):
    """Delay of each output edge at the FO4 point of drive 1, and the
    input slew and load of that point."""
    index, _, arcs = hand.characterised(store, CELL, CORNER)
    i, j = hand.grid_point(index)
    slew, load = index.slew[i], index.load[j]
    delays = {edge: finite(arcs[edge].delay[i][j], f"{CELL} delay {edge}")
              for edge in EDGES}
    return delays, slew, load, (i, j)


# ---- DC sweep --------------------------------------------------------------
def transistor(kind, w, l, dims, template):
    """One device alone, its drain on d, source and bulk on their rail."""
    limit = template.nmos_finger_max if kind == "nmos" \
        else template.pmos_finger_max
    rail = "0" if kind == "nmos" else "vdd"
    split = least_fingers(w, limit, dims.least_w)
    if abs(split.w - w) > 1e-9:
        raise HandError(f"{kind}: W {w} um is not drawable, it is drawn as "
                        f"{split.w} um")
    return Transistor(f"XM{kind}", reff.MODELS[kind], "d", "g", rail, rail,
                      split.w, l, split.ng, 1)


def sweep_deck(corner, kind, w, l, dims, template, points=POINTS):
    """Drain current of one device at |Vgs| = VDD with the drain swept
    from 0 to VDD. The pmos has its source at VDD and its gate at 0."""
    gate = "{vdd}" if kind == "nmos" else "0"
    step = corner.vdd / points
    lines = [f"* Id-Vds of the {kind} alone at |Vgs| = VDD, {corner.name}",
             *kit.header(corner),
             "",
             "vsupply vdd 0 {vdd}",
             f"vgate g 0 {gate}",
             "vdrain d 0 0",
             *device_lines(transistor(kind, w, l, dims, template), dims,
                          template),
             "",
             ".control",
             "set num_threads = 1",
             "set wr_vecnames",
             "set wr_singlescale",
             f"dc vdrain 0 {corner.vdd:g} {step:.6g}",
             "let supply = v(vdd)[0]",
             "print supply",
             f"wrdata {TABLE} v(d) i(vdrain)",
             "quit",
             ".endc",
             ".end",
             ""]
    return "\n".join(lines)


def dc_average(volts, amps, vdd):
    """Average of V/I over V from VDD down to VDD/2, V across the device,
    by the trapezoid rule in V exactly as reff.average takes it."""
    vdd = finite(vdd, "supply")
    if vdd <= 0:
        raise SimulationError(f"DC sweep: supply {vdd:g} V")
    if len(volts) != len(amps):
        raise SimulationError("DC sweep: voltage and current tables differ "
                              "in length")
    samples = []
    for volt, amp in zip(volts, amps):
        if not all(isinstance(value, (int, float))
                   and not isinstance(value, bool) and math.isfinite(value)
                   for value in (volt, amp)):
            raise SimulationError("DC sweep: a sample is not a finite "
                                  "number")
        samples.append((float(volt), abs(float(amp))))
    if len(samples) < 2:
        raise SimulationError("DC sweep: fewer than two samples")

    # ---- from VDD downwards
    if samples[0][0] < samples[-1][0]:
        samples.reverse()
    if any(current[0] >= previous[0]
           for previous, current in zip(samples, samples[1:])):
        raise SimulationError("DC sweep: the voltage does not move one way")
    begin = next((index for index, (volt, _) in enumerate(samples)
                  if volt <= vdd), None)
    if begin is None:
        raise SimulationError("DC sweep: no sample at or below VDD")
    if begin == 0:
        if samples[0][0] < (1 - START) * vdd:
            raise SimulationError(f"DC sweep: starts at {samples[0][0]:.4g} "
                                  f"V, not at the {vdd:g} V rail")
    else:
        samples = [reff.between(samples[begin - 1], samples[begin], vdd),
                   *samples[begin:]]

    return reff.trapezoid(samples, vdd, "DC sweep")


def sweep_average(table, kind, vdd):
    """V/I average of one device's sweep table, V across the device."""
    try:
        drain, amps = table["v(d)"], table["i(vdrain)"]
    except KeyError as error:
        raise SimulationError(f"DC sweep {kind}: no column {error}") \
            from None
    vdd = finite(vdd, "supply")
    across = drain if kind == "nmos" else [vdd - volt for volt in drain]
    try:
        return dc_average(across, amps, vdd)
    except SimulationError as error:
        raise SimulationError(f"{kind}: {error}") from None


def swept(pool, corner, choice, dims, template, kinds=DEVICES):
    """DC average V/I of each device alone, ohm, one run each."""
    sizes = {"nmos": (choice["wn"], choice["l_nmos"]),
             "pmos": (choice["wp"], choice["l_pmos"])}
    tasks = [Task(f"sweep_{kind}",
                  sweep_deck(corner, kind, *sizes[kind], dims, template),
                  ["supply"], [TABLE]) for kind in kinds]
    found = {}
    for kind, result in zip(kinds, pool.map(tasks)):
        vdd = finite(result.values.get("supply"), f"{kind} sweep supply")
        if not math.isclose(vdd, corner.vdd, rel_tol=1e-6):
            raise SimulationError(f"DC sweep {kind}: supply {vdd:g} V, the "
                                  f"corner's is {corner.vdd:g} V")
        if TABLE not in result.tables:
            raise SimulationError(f"DC sweep {kind}: no table {TABLE}")
        found[kind] = sweep_average(result.tables[TABLE], kind, vdd)
    return found


def measured(pool, corner, choice, dims, template):
    """R_eff of the inverter's nmos and pmos path, ohm."""
    sized = reff.size(pool, corner, choice["wn"], choice["wp"],
                      choice["l_nmos"], choice["l_pmos"], dims, template,
                      names=["n1", "p1"])
    return {KIND_OF[edge]: finite(sized[PATH_OF[edge]].reff,
                                  f"R_eff {PATH_OF[edge]}")
            for edge in EDGES}


# ---- comparison ------------------------------------------------------------
def compare_pair(quantity, values, hands, unit, factor, keys):
    """Both keys of one quantity, and a note when the two values would
    pass either way round, so the check cannot catch a swap."""
    for name, table in (("measured", values), ("hand", hands)):
        missing = [key for key in keys if key not in table]
        if missing:
            raise HandError(f"{quantity}: no {name} value for "
                            f"{', '.join(missing)}")
    rows = [hand.compare(quantity, key, values[key], hands[key], unit,
                         factor) for key in keys]
    crossed = [hand.compare(quantity, key, values[other], hands[key], unit,
                            factor) for key, other in zip(keys, keys[::-1])]
    note = None
    if all(row.passed for row in rows + crossed):
        note = (f"{quantity}: {SWAP}, because the two values would pass "
                f"either way round")
    return rows, crossed, note


def row_line(row, result):
    ratio = f"{row.ratio:7.3f}" if row.ratio is not None else "      -"
    return (f"{row.quantity + ' (' + row.unit + ')':<36} {row.edge:<5} "
            f"{row.value:9.3f} {row.hand:9.3f} {ratio}  {result}")


def report(header, rows, notes, details, ungated=()):
    """Text of the comparison, its misses listed at the end. The ungated
    rows are printed for information and never count as misses."""
    lines = list(header)
    lines.append(f"{'quantity':<36} {'of':<5} {'measured':>9} "
                 f"{'hand':>9} {'ratio':>7}  result")
    lines += [row_line(row, "PASS" if row.passed else "MISS")
              for row in rows]
    lines += [row_line(row, "not gated") for row in ungated]
    lines += [f"note: {note}" for note in notes if note]
    lines += details
    misses = [row for row in rows if not row.passed]
    lines.append(f"misses: {len(misses)}")
    lines += [f"  MISS {row.quantity} {row.edge}: {row.reason}"
              for row in misses]
    return lines, not misses


# ---- whole comparison ------------------------------------------------------
def gate_rows(name, rows):
    return [pending.Row(f"{KEYS}:{name}:{row.edge}", row.passed, row.reason)
            for row in rows]


def run(store, netlists, out, pool=None, table=None, pending_path=PENDING):
    listed = pending.read(pending_path)
    choice = chosen(sizing.read_table(table or sizing.TABLE))
    netlist = extracted.netlist(Path(netlists) / f"{CELL}.spice", CELL)
    same_sizes(netlist, choice)
    capacitors = output_capacitors(netlist)
    junctions = output_junctions(netlist)
    own = own_capacitance(capacitors, junctions)
    delays, slew, load, (i, j) = fo4_point(store)
    total = load + own
    models = {edge: rc_model(delays[edge], total) for edge in EDGES}
    stepped = {edge: rc_model(delays[edge], total, DELAY) for edge in EDGES}

    corner = kit.corner(CORNER)
    rules = Rules()
    template = templates.load()
    dims = DeviceRules.from_rules(rules)
    if pool is None:
        pool = Pool(Path(out) / "runs", 2)
    reffs = measured(pool, corner, choice, dims, template)
    sweeps = swept(pool, corner, choice, dims, template)

    # ---- RC model per edge
    values = {edge: reffs[KIND_OF[edge]] / KILO for edge in EDGES}
    model_rows, _, model_note = compare_pair(
        "R_eff against t_p = R C", values,
        {edge: models[edge] / KILO for edge in EDGES}, "kohm", FACTOR,
        EDGES)
    step_rows, _, _ = compare_pair(
        "R_eff against t_p = 0.69 R C", values,
        {edge: stepped[edge] / KILO for edge in EDGES}, "kohm", FACTOR,
        EDGES)

    # ---- R x W per device
    widths = {"nmos": choice["wn"], "pmos": choice["wp"]}
    device_rows, crossed, device_note = compare_pair(
        "R_eff x W against DC sweep",
        {kind: reffs[kind] * widths[kind] / KILO for kind in DEVICES},
        {kind: sweeps[kind] * widths[kind] / KILO for kind in DEVICES},
        "kohm um", DC_FACTOR, DEVICES)
    rows = model_rows + device_rows
    header = [
        f"R_eff hand comparison {CELL} {CORNER} {corner.vdd:g} V, "
        f"tolerance a factor of {FACTOR:g} against the RC model and "
        f"{DC_FACTOR:g} against the DC sweep",
        runs.describe("make hand-comparison", SOURCES),
        f"Characterised delays from the store of "
        f"{runs.text(load_run(CORNER, store))}",
        f"Sizes of the sizing table's choice: Wn {choice['wn']:g} um, "
        f"Wp {choice['wp']:g} um, L {choice['l_nmos']:g} um (nmos) and "
        f"{choice['l_pmos']:g} um (pmos), the same as the extracted "
        f"{CELL}."]
    parts = [(f"FO4 load, load[{j}]", load)]
    parts += [(f"capacitor to {other}" + (f" x {factor}" if factor != 1
                                          else ""), farads * factor)
              for other, farads, factor in capacitors]
    for kind, area, side in junctions:
        parts += [(f"{kind} junction area", area),
                  (f"{kind} junction sidewall", side)]
    parts.append(("total", total))
    details = [
        f"RC model: R = t_p / C from t_p = R C (the thesis \"Flow for "
        f"Generation and Characterisation of Standard-Cell Libraries for "
        f"Ultra-Low-Power Applications\", section 2.3.1, equation 2.21) "
        f"with the characterised {CELL} delay at the FO4 point of drive "
        f"{hand.DRIVE} (slew[{i}] = {slew * PICO:.1f} ps, load[{j}]), "
        f"output fall {delays['fall'] * PICO:.1f} ps for the nmos and "
        f"output rise {delays['rise'] * PICO:.1f} ps for the pmos. C is "
        f"the total capacitance at {OUTPUT}, the FO4 load and the cell's "
        f"own part from the extracted {CELL} (fF):",
        *[f"  {name:<28} {farads * FEMTO:8.3f}" for name, farads in parts],
        f"The junctions are taken at zero bias with the kit's area and "
        f"sidewall figures, which overstates them.",
        f"The t_p = {DELAY:g} R C rows are printed for information only "
        f"and are not gated, because {DELAY:g} is the 50 % point of a step "
        f"into an RC while the FO4 delay is measured with an input slew "
        f"of {slew * PICO:.1f} ps.",
        f"R_eff: average V/I of the path over the output's move from its "
        f"rail to VDD/2 in atvorn.study.reff, nmos "
        f"{reffs['nmos']:.1f} ohm, pmos {reffs['pmos']:.1f} ohm.",
        f"DC sweep: each device alone at |Vgs| = VDD with the drawn "
        f"diffusion figures, |Vds| from VDD down to VDD/2 in "
        f"{POINTS // 2} steps, average V/I nmos {sweeps['nmos']:.1f} ohm, "
        f"pmos {sweeps['pmos']:.1f} ohm.",
        "Swapped: " + ", ".join(
            f"{other} R_eff x W over the {row.edge} sweep "
            f"{row.ratio:.3f} {'PASS' if row.passed else 'MISS'}"
            for row, other in zip(crossed, DEVICES[::-1])),
        f"{pool.count} ngspice runs, 2 of R_eff and 2 of the DC sweep"]
    lines, _ = report(header, rows, [model_note, device_note], details,
                      step_rows)
    verdict = pending.judge(KEYS, gate_rows("rc", model_rows)
                            + gate_rows("dc", device_rows), pending_path,
                            listed)
    return lines + verdict.lines(), verdict.passed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m atvorn.study.reff_hand")
    parser.add_argument("--store", default=str(STORE))
    parser.add_argument("--netlists", required=True)
    parser.add_argument("--out", default=str(RUNS))
    parser.add_argument("--pending", default=str(PENDING))
    args = parser.parse_args(argv)
    try:
        lines, passed = run(args.store, args.netlists, args.out,
                            pending_path=args.pending)
    except (HandError, DataError, PendingError, SizingError,
            SimulationError, DeviceError, OSError) as error:
        print(f"reff_hand: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
