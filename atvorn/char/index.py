# ----------------------------------------------------------------------------
# index.py : slew and load index of the characterisation template
# ----------------------------------------------------------------------------
import argparse
import math
import sys
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty

from atvorn import logic, runs
from atvorn.char import decks
from atvorn.char.data import STORE, DataError, Index, load_index, load_run
from atvorn.char.decks import RunError
from atvorn.spice import SimulationError
from atvorn.spice.kit import corners

UNIT_CELL   = "INV_X1"
FO4         = 4
MAX_FANOUT  = 16
DIGITS      = 4                # significant digits of every index value


def rounded(value):
    return float(f"{value:.{DIGITS - 1}e}")


def fill(anchors, points):
    """The anchors, with the other points shared out among the gaps
    between them by log length, each gap divided geometrically."""
    axis = sorted({rounded(value) for value in anchors})
    if any(value <= 0 for value in axis):
        raise RunError(f"index anchors must be positive, got {axis}")
    if len(axis) > points:
        raise RunError(f"{len(axis)} anchors do not fit in {points} points")
    if len(axis) < 2:
        raise RunError(f"index needs two different anchors, got {axis}")
    lengths = [math.log(b / a) for a, b in zip(axis, axis[1:])]
    counts = [0] * len(lengths)

    # ratios are compared at three digits, so that rounding of the anchors
    # does not decide between gaps of the same length
    for _ in range(points - len(axis)):
        widest = max(range(len(lengths)), key=lambda k: (
            round(lengths[k] / (counts[k] + 1), 3), -k))
        counts[widest] += 1
    filled = [axis[0]]
    for low, high, count in zip(axis, axis[1:], counts):
        for step in range(1, count + 1):
            filled.append(rounded(low * (high / low) ** (step / (count + 1))))
        filled.append(high)
    return filled


def reference_cell(drivers, drive):
    """The inverter of a drive strength, else its first driver."""
    same = [info for info in drivers if info.drive == drive]
    inverters = [info for info in same if info.name.startswith("INV_")]
    return (inverters or same)[0]


def drivers_of(infos):
    return [info for info in infos
            if info.kind == "logic" and len(info.outputs) == 1]


def stage_names(info):
    """Label and text of every sensitised stage of a cell, in the order of
    the drive benches (B_A1 and input B with A=1)."""
    try:
        found = list(logic.sensitised(info))
    except logic.LogicError as error:
        raise RunError(str(error)) from None
    names = {}
    for pin, side, _ in found:
        label = decks.stage_label(pin, side)
        levels = ", ".join(f"{other}={level}" for other, level in side)
        names[label] = f"input {pin}" + (f" ({levels})" if levels else "")
    if not names:
        raise RunError(f"{info.name}: no input moves the output")
    return names


def fanouts(info):
    return sorted({1, FO4 * info.drive, MAX_FANOUT * info.drive})


def bench_name(corner, cell, label, fanout):
    return f"{corner.name}_drive_{cell}_{label}_{fanout}"


def drive_benches(corner, netlists, drivers, unit_load, fanouts_of):
    """Drive bench tasks of every stage of each cell at the fanouts that
    fanouts_of gives it, with their keys (cell, stage label, fanout)."""
    tasks, keys = [], []
    for info in drivers:
        for stage in decks.drive_stages(info, netlists[info.name]):
            label = decks.stage_label(stage.pin, stage.side)
            for fanout in fanouts_of(info):
                tasks.append(decks.drive_task(
                    stage, corner, netlists[info.name], fanout * unit_load,
                    bench_name(corner, info.name, label, fanout)))
                keys.append((info.name, label, fanout))
    return tasks, keys


def derive(pool, corner, netlists, infos, points):
    """Index of one corner from the unit-load and drive benches."""
    drivers = drivers_of(infos)
    unit = [info for info in drivers if info.name == UNIT_CELL]
    if not unit:
        raise RunError(f"{UNIT_CELL} is needed for the unit load")

    # ---- unit load
    text = decks.stage(unit[0], netlists[UNIT_CELL])
    task = decks.bench_task("unit_load", f"{corner.name}_unit_load", corner,
                            {"stage.sp": text}, ["rising", "falling"])
    values = pool.map([task])[0].values
    unit_load = unit_capacitance(values)
    runs = 1

    # ---- drive benches of every stage at one unit, FO4 and the largest
    tasks, keys = drive_benches(corner, netlists, drivers, unit_load, fanouts)
    slews = dict(zip(keys, [result.values for result in pool.map(tasks)]))
    runs += len(tasks)
    index = choose(values, slews, drivers, points)
    index.runs = runs
    return index


def checked_slews(slews):
    for key, edges in slews.items():
        for edge in ("rise", "fall"):
            if edges.get(edge, 0) <= 0:
                raise RunError(f"drive bench {key}: {edge} slew "
                               f"{edges.get(edge)!r} is not positive")


def extreme(slews, keys, pick):
    """Least or greatest slew (pick is min or max) over the benches and both
    edges, as (slew, key, edge); ties go to the first key in sorted order."""
    found = [(slews[key][edge], key, edge) for key in sorted(keys)
             for edge in ("rise", "fall")]
    if not found:
        raise RunError("no drive bench to take an index end from")
    return pick(found, key=lambda entry: entry[0])


def choose(unit, slews, drivers, points):
    """Index from the unit-load capacitances and the drive benches' output
    slews, keyed by (cell, stage label, fanout in unit loads)."""
    unit_load = unit_capacitance(unit)
    checked_slews(slews)
    names = {info.name: stage_names(info) for info in drivers}
    expected = [(info.name, label, fanout) for info in drivers
                for label in names[info.name] for fanout in fanouts(info)]
    missing = [key for key in expected if key not in slews]
    if missing:
        raise RunError(f"drive bench {missing[0]} was not run")

    # ---- ends over every stage and both edges
    least = extreme(slews, [(info.name, label, 1) for info in drivers
                            for label in names[info.name]], min)
    greatest = extreme(slews, [(info.name, label, MAX_FANOUT * info.drive)
                               for info in drivers
                               for label in names[info.name]], max)
    largest = max(MAX_FANOUT * info.drive for info in drivers)

    # ---- FO4 point of each drive, from its reference cell's first stage
    fo4, anchors = {}, []
    slew_anchors = [least[0], greatest[0]]
    load_anchors = [unit_load, largest * unit_load]
    for drive in sorted({info.drive for info in drivers}):
        cell = reference_cell(drivers, drive).name
        label = next(iter(names[cell]))
        edges = slews[cell, label, FO4 * drive]
        point = {"slew": rounded(0.5 * (edges["rise"] + edges["fall"])),
                 "load": rounded(FO4 * drive * unit_load)}
        fo4[str(drive)] = point
        slew_anchors.append(point["slew"])
        load_anchors.append(point["load"])
        anchors.append(f"FO4 of drive {drive}: {cell} "
                       f"{names[cell][label]} at {FO4 * drive} unit loads, "
                       f"output slew rise {edges['rise'] * 1e12:.2f} ps, "
                       f"fall {edges['fall'] * 1e12:.2f} ps")
    anchors.insert(0, f"unit load: {UNIT_CELL} input, rising "
                   f"{unit['rising'] * 1e15:.4f} fF, falling "
                   f"{unit['falling'] * 1e15:.4f} fF")
    anchors.insert(1, ends_text("least", least, names))
    anchors.insert(2, ends_text("greatest", greatest, names))
    for (cell, label, fanout), edges in slews.items():
        anchors.append(f"drive bench: {cell} {names[cell][label]} at "
                       f"{fanout} unit loads, rise "
                       f"{edges['rise'] * 1e12:.2f} ps, fall "
                       f"{edges['fall'] * 1e12:.2f} ps")
    return Index(fill(slew_anchors, points), fill(load_anchors, points),
                 unit_load, fo4, anchors)


def ends_text(which, end, names):
    slew, (cell, label, fanout), edge = end
    loads = "one unit load" if fanout == 1 else f"{fanout} unit loads"
    return (f"{which} slew: {cell} {names[cell][label]} at {loads}, output "
            f"{edge}, {slew * 1e12:.2f} ps")


def unit_capacitance(unit):
    for edge in ("rising", "falling"):
        if unit.get(edge, 0) <= 0:
            raise RunError(f"unit load: {edge} capacitance "
                           f"{unit.get(edge)!r} is not positive")
    return rounded(0.5 * (unit["rising"] + unit["falling"]))


# ---- index end against every stage -----------------------------------------
def largest_tasks(corner, netlists, infos, unit_load):
    """Drive benches of every stage of every logic cell at the largest
    fanout of its drive, with their keys as choose takes them."""
    return drive_benches(corner, netlists, drivers_of(infos), unit_load,
                         lambda info: [MAX_FANOUT * info.drive])


def past_end(end, slews):
    """Greatest slew over the benches and both edges, and every edge whose
    slew, rounded as the index rounds, lies past the slew index end."""
    checked_slews(slews)
    greatest = extreme(slews, list(slews), max)
    misses = [(edges[edge], key, edge) for key, edges in sorted(slews.items())
              for edge in ("rise", "fall") if rounded(edges[edge]) > end]
    return greatest, sorted(misses, key=lambda miss: -miss[0])


def _value(item):
    return getattr(item, "value", item)


def _axis(group, key, where):
    rows = group.get_attributes(key)
    if len(rows) != 1 or not isinstance(rows[0], list) or len(rows[0]) != 1:
        raise RunError(f"{where}: needs one {key} row")
    try:
        values = [float(item) for item in str(_value(rows[0][0])).split(",")]
    except ValueError:
        raise RunError(f"{where}: cannot read {key} "
                       f"{_value(rows[0][0])!r}") from None
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise RunError(f"{where}: {key} {values} is not positive")
    return values


def liberty_ends(path):
    """Slew index end (s) and least load (F) of a Liberty file. Every
    template must hold the same index, and every max_transition must
    repeat its end."""
    path = Path(path)
    try:
        library = parse_liberty(path.read_text())
    except (OSError, LibertyParserError) as error:
        raise RunError(f"{path}: {error}") from None
    if str(_value(library.get("time_unit"))) != "1ns" or \
            library.get_attributes("capacitive_load_unit") != [[1, "pf"]]:
        raise RunError(f"{path}: units are not 1ns and (1, pf)")
    templates = [*library.get_groups("lu_table_template"),
                 *library.get_groups("power_lut_template")]
    if not templates:
        raise RunError(f"{path}: no table template")
    axes = {(tuple(_axis(group, "index_1", f"{path} {group.args}")),
             tuple(_axis(group, "index_2", f"{path} {group.args}")))
            for group in templates}
    if len(axes) != 1:
        raise RunError(f"{path}: the templates hold {len(axes)} indexes")
    slew, load = axes.pop()
    end = slew[-1]
    limits = [("library", library.get("default_max_transition"))]
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            limits.append((f"{cell.args[0]}/{pin.args[0]}",
                           pin.get("max_transition")))
    if len(limits) == 1:
        raise RunError(f"{path}: no pin")
    for where, value in limits:
        try:
            same = float(_value(value)) == end
        except (TypeError, ValueError):
            same = False
        if not same:
            raise RunError(f"{path}: {where} max_transition {value!r} is "
                           f"not the slew index end {end:g}")
    return rounded(end * 1e-9), rounded(load[0] * 1e-12)


# ---- report ----------------------------------------------------------------
def document(found, run):
    """doc/index.md from the stored index of each corner."""
    lines = [
        "<!-- generated by atvorn.char.index (make index-report) from the",
        "     stored results of make characterise; do not edit -->",
        "# Atvorn Characterisation Template", "",
        "Every Liberty table of the library is indexed by input slew and "
        "output load. The index is derived again at each corner from two "
        "testbenches, run on the netlists that signoff extract writes. "
        "The unit-load bench (benches/unit_load.sp) drives INV_X1 from a "
        "copy of itself and loads it with four more, and its input charge "
        "over the swing is the unit load. In the drive bench, built on the "
        "FO4 chain of the simulation layer, a copy of each logic cell drives "
        "the cell under test and three more copies, and the cell under test "
        "drives a capacitor. Every input is switched in turn, in each state "
        "of the other inputs that lets it move the output, and the output "
        "slew (10 % to 90 %) of both edges is measured at one unit load, at "
        "four unit loads per drive strength and at sixteen.", "",
        "The slew index runs from the least slew over every input and both "
        "edges at one unit load to the greatest at the largest fanout of the "
        "cell's drive. The load index runs from one unit load to the "
        "largest fanout of the strongest drive. The FO4 slew of each drive "
        "strength is the mean of the two edges of its inverter, or of the "
        "first input of its first cell where it has no inverter, at four "
        "unit loads per drive, and the FO4 slew and load are grid points. "
        "The remaining points are shared out among the gaps by their log "
        "length and placed geometrically, and every value is rounded to four "
        "digits. Adding a cell of another drive adds its FO4 point and moves "
        "the ends.", "",
        f"The figures below come from {run}.", ""]
    for number, (corner, index) in enumerate(found, start=1):
        lines += [f"## {number} Corner {corner.name} "
                  f"({corner.vdd:.2f} V, {corner.temp:g} C)", "",
                  f"The index at {corner.name} holds the points below. "
                  f"The unit load is {index.unit_load * 1e15:.3f} fF."
                  + "".join(f" The FO4 point of drive {drive} is "
                            f"{point['slew'] * 1e12:.1f} ps and "
                            f"{point['load'] * 1e15:.3f} fF."
                            for drive, point in sorted(index.fo4.items())),
                  "",
                  "| Point | Slew (ps) | Load (fF) |", "|---|---|---|"]
        for k, (slew, load) in enumerate(zip(index.slew, index.load)):
            lines.append(f"| {k + 1} | {slew * 1e12:.1f} | "
                         f"{load * 1e15:.3f} |")
        lines += ["", "The benches gave the results below, from which the "
                  f"ends and FO4 points were taken ({index.runs} ngspice "
                  "runs).", ""]
        lines += [f"- {anchor}" for anchor in index.anchors]
        lines.append("")
    return "\n".join(lines)


def source(names, held):
    """The characterisation runs that wrote the stored index, one phrase
    for the whole report, since a single corner can be run again alone."""
    if all(run == held[0] for run in held):
        return runs.text(held[0])
    return " and ".join(f"{runs.text(run)} (corner {name})"
                        for name, run in zip(names, held))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m atvorn.char.index")
    parser.add_argument("--store", default=str(STORE))
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        names = [corner.name for corner in corners()]
        found = [load_index(name, args.store) for name in names]
        held = [load_run(name, args.store) for name in names]
    except (DataError, SimulationError) as error:
        print(f"index: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as out:
        out.write(document(found, source(names, held)))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
