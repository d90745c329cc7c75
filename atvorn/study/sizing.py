# ----------------------------------------------------------------------------
# sizing.py : channel length and width sweep, sizing table
# ----------------------------------------------------------------------------
"""python -m atvorn.study.sizing --netlists DIR [--ci] [--jobs N]"""

import argparse
import json
import math
import os
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

from atvorn import ROOT, runs
from atvorn.bench import fo4 as bench
from atvorn.layout import cell as cells
from atvorn.layout import place
from atvorn.layout import template as templates
from atvorn.layout.device import DeviceError, DeviceRules
from atvorn.layout.route import RouteError
from atvorn.layout.rules import Rules
from atvorn.netlist import CELLS, NetlistError, load_cell
from atvorn.spice import SimulationError, extracted, kit
from atvorn.spice.pool import Pool, Task
from atvorn.study import reff, sizing_report
from atvorn.study.sizing_rules import (AREA_RATIO, CHOICE_CORNER, L_STEPS,
                                       LOGIC, MARGIN, RATIO_BAND,
                                       RELEASE_01, RELEASE_02, ROLES,
                                       SEARCH_CORNER, cell_table, lengths,
                                       sized_netlist, wn_values, wp_values)
from atvorn.study.schematic import (SizingError, Wiring, sized, subckt,
                                    wiring)

# ---- paths ----------------------------------------------------------------
CASES   = ROOT / "tests" / "cases" / "cells"
TABLE   = ROOT / "spec" / "sizing.toml"
SPEC    = ROOT / "signoff" / "atvorn.toml"
STUDY   = ROOT / "build" / "study" / "sizing"
DOC     = ROOT / "doc" / "sizing.md"
RECORD  = ROOT / "doc" / "sizing.json"
SOURCES = ["atvorn/study", "atvorn/spice", "atvorn/bench", "atvorn/layout",
           "cells", "tests/cases/cells"]


# ---- records ---------------------------------------------------------------
@dataclass
class Figures:
    """FO4 figures of one cell at one corner, in ps, fJ and pW."""
    delay: float
    rise: float                  # worst delay of a rising output
    fall: float
    energy: float
    leakage_mean: float
    leakage_max: float
    rise_slew: float = None      # worst 10 % to 90 % time of a rising output
    fall_slew: float = None


@dataclass
class Point:
    step: int
    l_nmos: float
    l_pmos: float
    wn: float = None
    wp: float = None
    ratio: float = None
    tries: list = field(default_factory=list)     # [wn, wp, ratio]
    feasible: bool = False
    reason: str = ""
    networks: dict = field(default_factory=dict)  # name -> reff.Sized dict
    figures: dict = field(default_factory=dict)   # cell -> corner -> Figures
    areas: dict = field(default_factory=dict)     # cell -> um2
    area_failure: str = ""

    @property
    def total_area(self):
        if self.area_failure or not self.areas:
            return None
        return round(sum(self.areas.values()), 4)


def in_band(ratio):
    return RATIO_BAND[0] <= ratio <= RATIO_BAND[1]


def first_in_band(ratios):
    """Index of the first ratio within the band, or None. Every ratio is
    checked, the ones after the first in the band too."""
    for ratio in ratios:
        if not isinstance(ratio, float) or not math.isfinite(ratio) \
                or ratio <= 0:
            raise SizingError(f"rise/fall ratio {ratio!r} is not a positive "
                              "number")
    return next((index for index, ratio in enumerate(ratios)
                 if in_band(ratio)), None)


def worst(values):
    """Greatest of a non-empty set of finite numbers."""
    values = list(values)
    if not values:
        raise SizingError("no value to take the worst of")
    for value in values:
        if not isinstance(value, float) or not math.isfinite(value):
            raise SizingError(f"value {value!r} is not a finite number")
    return max(values)


# ---- specification ---------------------------------------------------------
def delay_limits(path=SPEC):
    """The specification's FO4 delay limit of each X1 logic cell and
    corner, in ps, from the [[spec]] rows of the sign-off configuration."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"{path}: {error}") from None
    found = {}
    for row in data.get("spec", []):
        figure = row.get("figure", "")
        for cell in LOGIC:
            if figure == f"fo4.{cell}_delay_ps" and "max" in row \
                    and not row.get("stretch", False):
                for corner in row.get("corners", []):
                    found[(cell, corner)] = float(row["max"])
    names = [corner.name for corner in kit.corners()]
    missing = [(cell, corner) for cell in LOGIC for corner in names
               if (cell, corner) not in found]
    if missing:
        raise SizingError(f"{path}: no FO4 delay limit for {missing}")
    return found


# ---- cells -----------------------------------------------------------------
@dataclass
class Library:
    rules: object
    template: object
    dims: object
    loaded: dict                 # cell -> (info, netlist)
    wiring: object
    limits: dict
    corners: dict                # name -> kit.Corner
    headers: dict = field(default_factory=dict)   # corner -> path


def library(inverter_netlist=None, wiring_values=None):
    """Cells, rules and limits of the study, with the wiring read from the
    extracted INV_X1 or, to rewrite a report, from its record."""
    rules = Rules()
    template = templates.load()
    loaded = {}
    for name in RELEASE_01:
        loaded[name] = load_cell(name, CELLS)
    for name in RELEASE_02:
        loaded[name] = load_cell(name, CASES)
    for name, (info, netlist) in loaded.items():
        roles = ROLES.get(name, {})
        devices = {device.name for device in netlist.devices}
        if devices != set(roles):
            raise SizingError(f"{name}: devices {sorted(devices)} and sizing "
                              f"roles {sorted(roles)} differ")
        for device in netlist.devices:
            network = reff.NETWORKS.get(roles[device.name])
            if network is None or network.kind != device.kind:
                raise SizingError(f"{name} {device.name}: role "
                                  f"{roles[device.name]} is no "
                                  f"{device.kind} network")
    if wiring_values is not None:
        try:
            found = Wiring(**wiring_values)
        except TypeError as error:
            raise SizingError(f"wiring of the record: {error}") from None
    else:
        found = wiring(extracted.netlist(inverter_netlist, "INV_X1"))
    return Library(rules, template, DeviceRules.from_rules(rules), loaded,
                   found, delay_limits(),
                   {corner.name: corner for corner in kit.corners()})


def areas(lib, point):
    """Drawn area of every release 0.1 and 0.2 cell at the point."""
    found = {}
    for name in (*RELEASE_01, *RELEASE_02):
        info, netlist = sized_netlist(lib, point, name)
        try:
            cell = cells.build(info, netlist, lib.rules, lib.template)
        except (RouteError, DeviceError, place.PlaceError,
                cells.CellError) as error:
            point.area_failure = f"{name}: {error}"
            return {}
        found[name] = cell.area
    return found


# ---- simulation ------------------------------------------------------------
def folder(point):
    path = STUDY / "points" / f"step{point.step:02d}"
    path.mkdir(parents=True, exist_ok=True)
    return path


def write_headers(lib):
    """Model header of every corner, written afresh by each run before
    any deck is, so that no header of an earlier run is read."""
    STUDY.mkdir(parents=True, exist_ok=True)
    for name, corner in lib.corners.items():
        path = STUDY / f"header_{name}.spice"
        path.write_text("\n".join(kit.header(corner)) + "\n")
        lib.headers[name] = path


def header_file(lib, corner):
    if corner not in lib.headers:
        raise SizingError(f"no model header written for corner {corner} "
                          "in this run")
    return lib.headers[corner]


def fo4_task(lib, point, name, netlist_path, corner, tag):
    info = lib.loaded[name][0]
    netlist = extracted.netlist(netlist_path, name)
    text, names = bench.deck(info, netlist, header_file(lib, corner),
                             netlist_path)
    text, names = with_slews(text, names, info, netlist)
    return Task(f"fo4_{point.step:02d}_{tag}_{name}_{corner}", text,
                names), info, netlist


def with_slews(text, names, info, netlist):
    """The FO4 deck with the 10 % to 90 % time of the cell's output on
    every arc measured as well."""
    if "\nquit\n" not in text:
        raise SizingError(f"{info.name}: FO4 deck has no quit line")
    lines = ["let low_band = 0.1 * v(vdd)[0]",
             "let high_band = 0.9 * v(vdd)[0]"]
    added = []
    for arc in bench.arcs(bench.chains(info, netlist)):
        start = (bench.FIRST_EDGE, bench.SECOND_EDGE)[arc.edge]
        first, last, edge = ("low_band", "high_band", "rise") \
            if arc.output_rising else ("high_band", "low_band", "fall")
        node = f"v(y_{arc.chain})"
        lines += [f"meas tran m_slew_{arc.key} trig {node} val=$&{first} "
                  f"td={start:g} {edge}=1 targ {node} val=$&{last} "
                  f"td={start:g} {edge}=1",
                  f"let slew_{arc.key} = m_slew_{arc.key}",
                  f"print slew_{arc.key}"]
        added.append(f"slew_{arc.key}")
    text = text.replace("\nquit\n", "\n" + "\n".join(lines) + "\nquit\n", 1)
    return text, names + added


def figures(info, netlist, values):
    outcome = bench.result(info, netlist, values)
    rise = worst(delay for arc, delay in outcome.delays.items()
                 if arc.output_rising)
    fall = worst(delay for arc, delay in outcome.delays.items()
                 if not arc.output_rising)
    slews = {arc: values[f"slew_{arc.key}"] for arc in outcome.delays} \
        if any(name.startswith("slew_") for name in values) else None
    found = Figures(worst(outcome.delays.values()) * 1e12, rise * 1e12,
                    fall * 1e12, worst(outcome.energies.values()) * 1e15,
                    outcome.mean_leakage() * 1e12,
                    worst(outcome.leakage.values()) * 1e12)
    if slews is not None:
        found.rise_slew = worst(slew for arc, slew in slews.items()
                                if arc.output_rising) * 1e12
        found.fall_slew = worst(slew for arc, slew in slews.items()
                                if not arc.output_rising) * 1e12
    return found


def write_netlist(lib, path, point, names, overrides=None):
    texts = []
    for name in names:
        info, netlist = lib.loaded[name]
        if overrides and name in overrides:
            netlist = sized(netlist, overrides[name], lib.template,
                            lib.dims)
        else:
            _, netlist = sized_netlist(lib, point, name)
        texts.append(subckt(info, netlist, lib.wiring, lib.dims,
                            lib.template))
    path.write_text("\n".join(texts))
    return path


def ratio_of(lib, pool, point, wn, wp):
    """t_rise / t_fall of the FO4 inverter at the search corner, with the
    rise and fall times of its output from 10 % to 90 % of the swing as
    the thesis defines them."""
    path = folder(point) / f"inv_{wn:.3f}_{wp:.3f}.spice"
    write_netlist(lib, path, point, ["INV_X1"], {"INV_X1": {
        "XMN0": (wn, point.l_nmos), "XMP0": (wp, point.l_pmos)}})
    task, info, netlist = fo4_task(lib, point, "INV_X1", path, SEARCH_CORNER,
                                   f"{wn:.3f}_{wp:.3f}")
    found = figures(info, netlist, pool.run(task).values)
    return found.rise_slew / found.fall_slew


def search(lib, pool, point):
    """Least Wn, then least Wp, whose FO4 inverter has its ratio in the
    band. Each Wp batch runs on the pool's workers, and the first in
    order counts, so the answer does not depend on which ends first."""
    for wn in wn_values(lib.template):
        candidates = wp_values()
        for start in range(0, len(candidates), pool.jobs):
            batch = candidates[start:start + pool.jobs]
            ratios = pool.each(lambda wp, wn=wn: ratio_of(lib, pool, point, wn,
                                                          wp), batch)
            index = first_in_band(ratios)
            # runs past the first in the band are left out of the record,
            # so that it does not depend on the batch size
            kept = len(ratios) if index is None else index + 1
            point.tries += [[wn, wp, ratio] for wp, ratio in
                            zip(batch[:kept], ratios[:kept])]
            if index is not None:
                return wn, batch[index], ratios[index]
    return None


def closest(tries):
    """The try whose ratio lies nearest the band, in the order tried."""
    if not tries:
        raise SizingError("no width was tried")

    def distance(ratio):
        low, high = RATIO_BAND
        return max(math.log(low / ratio), math.log(ratio / high), 0.0)

    return min(tries, key=lambda entry: distance(entry[2]))


def evaluate(lib, pool, step):
    """One L step: ratio search, R_eff sizing, areas and FO4 figures."""
    point = Point(step, *lengths(step))
    found = search(lib, pool, point)
    if found is None:
        # recorded with the figures of the try nearest the band
        point.wn, point.wp, point.ratio = closest(point.tries)
        no_ratio = ("no Wn and Wp give a rise/fall ratio in the band, "
                    f"nearest {point.ratio:.3f} at Wn {point.wn} um and Wp "
                    f"{point.wp} um")
    else:
        point.wn, point.wp, point.ratio = found
        no_ratio = ""
    sizes = reff.size(pool, lib.corners[SEARCH_CORNER], point.wn, point.wp,
                      point.l_nmos, point.l_pmos, lib.dims, lib.template)
    point.networks = {name: asdict(value) for name, value in sizes.items()}
    point.areas = areas(lib, point)

    path = write_netlist(lib, folder(point) / "cells.spice", point, LOGIC)
    jobs = [fo4_task(lib, point, name, path, corner, "cell")
            for name in LOGIC for corner in lib.corners]
    results = pool.map([task for task, _, _ in jobs])
    for (task, info, netlist), result in zip(jobs, results):
        corner = task.name.rsplit("_", 1)[1]
        point.figures.setdefault(info.name, {})[corner] = asdict(
            figures(info, netlist, result.values))

    # inverter alone decides whether the L step is feasible
    misses = [f"{corner} {point.figures['INV_X1'][corner]['delay']:.1f} ps "
              f"over {MARGIN * lib.limits[('INV_X1', corner)]:.0f} ps"
              for corner in lib.corners
              if point.figures["INV_X1"][corner]["delay"]
              > MARGIN * lib.limits[("INV_X1", corner)]]
    point.feasible = not misses and not no_ratio
    reasons = [no_ratio] if no_ratio else []
    if misses:
        reasons.append("INV_X1 FO4 delay " + ", ".join(misses))
    point.reason = "; ".join(reasons)
    return point


def extracted_figures(lib, pool, netlists):
    """FO4 figures of the extracted X1 logic cells at every corner, to set
    beside the sweep's prediction."""
    jobs = []
    for name in LOGIC:
        path = Path(netlists) / f"{name}.spice"
        for corner in lib.corners:
            info = lib.loaded[name][0]
            netlist = extracted.netlist(path, name)
            text, names = bench.deck(info, netlist, header_file(lib, corner),
                                     path.resolve())
            text, names = with_slews(text, names, info, netlist)
            jobs.append((Task(f"extracted_{name}_{corner}", text, names),
                         info, netlist, corner))
    results = pool.map([task for task, _, _, _ in jobs])
    found = {}
    for (_, info, netlist, corner), result in zip(jobs, results):
        found.setdefault(info.name, {})[corner] = asdict(
            figures(info, netlist, result.values))
    return found


# ---- sweep order and choice ------------------------------------------------
def swept(points):
    """The points up to the first infeasible one after a feasible one."""
    kept, seen = [], False
    for point in points:
        kept.append(point)
        if point.feasible:
            seen = True
        elif seen:
            break
    return kept


def figure(point, name, corner, key):
    """One figure of a point, refusing a missing or non-finite one, and a
    delay or leakage that is not positive."""
    try:
        value = point.figures[name][corner][key]
    except (KeyError, TypeError):
        raise SizingError(f"step {point.step}: no {key} of {name} at "
                          f"{corner}") from None
    if not isinstance(value, float) or not math.isfinite(value):
        raise SizingError(f"step {point.step}: {key} of {name} at {corner} "
                          f"is {value!r}, not a finite number")
    if (key == "delay" or key.startswith("leakage")) and value <= 0:
        raise SizingError(f"step {point.step}: {key} of {name} at {corner} "
                          f"is {value!r}, not positive")
    return value


def meets(point, limits, corners):
    """Misses of the three X1 logic cells against the limits with margin."""
    misses = []
    for name in LOGIC:
        for corner in corners:
            delay = figure(point, name, corner, "delay")
            bound = MARGIN * limits[(name, corner)]
            if delay > bound:
                misses.append(f"{name} {corner} {delay:.1f} ps over "
                              f"{bound:.0f} ps")
    return misses


def choose(points, limits, corners, least_area=None):
    """The chosen point and, for every point, why it lost or won.

    Candidates are feasible points whose three logic cells meet the limits
    with margin and whose total area is at most AREA_RATIO times the least
    area; the least mean INV_X1 leakage at ss wins, ties to less area."""
    drawn = [point.total_area for point in points
              if point.total_area is not None]
    if least_area is None:
        if not drawn:
            raise SizingError("no swept point has a drawn area")
        least_area = min(drawn)
    verdicts, candidates = {}, []
    for point in points:
        if not point.feasible:
            verdicts[point.step] = point.reason or "infeasible"
            continue
        misses = meets(point, limits, corners)
        if misses:
            verdicts[point.step] = "misses " + "; ".join(misses)
            continue
        if point.total_area is None:
            verdicts[point.step] = f"not drawn: {point.area_failure}"
            continue
        if point.total_area > AREA_RATIO * least_area + 1e-9:
            verdicts[point.step] = (f"area {point.total_area:.1f} um2 over "
                                    f"{AREA_RATIO} x {least_area:.1f} um2")
            continue
        candidates.append(point)
    if not candidates:
        raise SizingError("no swept point meets the choice rule: " + "; ".join(
            f"step {step}: {why}" for step, why in verdicts.items()))
    leakage = {point.step: figure(point, "INV_X1", CHOICE_CORNER,
                                  "leakage_mean") for point in candidates}
    best = min(candidates, key=lambda point: (leakage[point.step],
                                              point.total_area))
    for point in candidates:
        if point is best:
            verdicts[point.step] = "chosen"
        elif leakage[point.step] != leakage[best.step]:
            verdicts[point.step] = (f"leaks more, {leakage[point.step]:.3f} "
                                    f"pW mean INV_X1 at {CHOICE_CORNER}")
        else:
            verdicts[point.step] = (f"same leakage, more area "
                                    f"({point.total_area:.1f} um2)")
    return best, verdicts, least_area


# ---- runs ------------------------------------------------------------------
def sweep(lib, pool, steps=None, wave=None):
    """The full sweep, in waves of L steps run side by side, ending at the
    first infeasible step after a feasible one."""
    steps = list(range(L_STEPS + 1)) if steps is None else list(steps)
    wave = wave or max(1, pool.jobs // 2)
    points = []
    for start in range(0, len(steps), wave):
        batch = steps[start:start + wave]
        with ThreadPoolExecutor(len(batch)) as executor:
            points += list(executor.map(lambda step: evaluate(lib, pool, step),
                                        batch))
        if ended(points):
            break
    return swept(points)


def ended(points):
    """Whether an infeasible point follows a feasible one."""
    seen = False
    for point in points:
        if point.feasible:
            seen = True
        elif seen:
            return True
    return False


def neighbours(step, swept_steps):
    """The chosen step and its neighbours in the sweep, one at either end."""
    if step not in swept_steps:
        raise SizingError(f"chosen step {step} is not among the swept steps "
                          f"{swept_steps}")
    index = swept_steps.index(step)
    return swept_steps[max(0, index - 1):index + 2]


# ---- sizing table ----------------------------------------------------------
def table_text(lib, point, steps, least_area, run):
    rule = "# " + "-" * 76
    lines = [rule, "# sizing.toml : device sizes of every cell, chosen by the "
             "sizing study", rule,
             "# Generated by atvorn/study/sizing.py (make sizing); do not "
             "edit.", f"# Run: {run}", "",
             "[choice]",
             f"step       = {point.step}",
             f"l_nmos     = {point.l_nmos}      # um",
             f"l_pmos     = {point.l_pmos}      # um",
             f"wn         = {point.wn}      # um, INV_X1",
             f"wp         = {point.wp}      # um, INV_X1",
             f"ratio      = {point.ratio:.4f}    # t_rise / t_fall, 10-90 %, FO4 at "
             f"{SEARCH_CORNER}",
             f"swept      = {list(steps)}",
             f"least_area = {least_area}    # um2, least total area of the "
             "sweep", ""]
    lines.append(f"# ---- R_eff at {SEARCH_CORNER}, ohm " + "-" * 46)
    for name, value in point.networks.items():
        lines.append(f"[network.{name}]")
        lines.append(f"w = {value['w']}\nreff = {value['reff']:.1f}\n"
                     f"target = {value['target']:.1f}")
    lines.append("")
    lines.append("# ---- devices, w and l in um " + "-" * 47)
    for name, devices in cell_table(lib, point).items():
        lines.append(f"[cell.{name}]")
        for device, (w, l, ng) in devices.items():
            lines.append(f"{device:6s} = {{ w = {w}, l = {l}, ng = {ng} }}")
        lines.append("")
    return "\n".join(lines)


def read_table(path=TABLE):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"{path}: {error}") from None
    for key in ("choice", "cell"):
        if key not in data:
            raise SizingError(f"{path}: no [{key}] table")
    return data


# ---- results on disc -------------------------------------------------------
def to_json(points):
    return [dict(asdict(point), total_area=point.total_area)
            for point in points]


def from_json(data):
    points = []
    for entry in data:
        entry = dict(entry)
        entry.pop("total_area", None)
        points.append(Point(**entry))
    return points


# ---- record of a sweep -----------------------------------------------------
def record(points, verdicts, best, least_area, lib, drawn, run):
    """Everything the report is written from, so that it can be written
    again without a simulation."""
    return {"generator": "atvorn/study/sizing.py (make sizing)", "run": run,
            "wiring": asdict(lib.wiring), "least_area": least_area,
            "chosen": best.step,
            "verdicts": {str(step): text for step, text in verdicts.items()},
            "points": to_json(points), "extracted": drawn}


def rewrite(path=RECORD, doc=None, svg=None):
    """The report again from the record of a sweep."""
    try:
        data = json.loads(Path(path).read_text())
        lib = library(wiring_values=data["wiring"])
        points = from_json(data["points"])
        best = next(point for point in points
                    if point.step == data["chosen"])
        verdicts = {int(step): text for step, text in
                    data["verdicts"].items()}
        least_area, drawn, run = (data["least_area"], data["extracted"],
                                  data["run"])
    except (OSError, ValueError, KeyError, TypeError,
            StopIteration) as error:
        raise SizingError(f"{path}: record unreadable ({error!r})") from None
    options = {key: value for key, value in (("doc", doc), ("svg", svg))
               if value is not None}
    sizing_report.write(points, verdicts, best, least_area, lib, drawn, run,
                        **options)


# ---- command line ----------------------------------------------------------
def recheck(lib, pool, table):
    """The chosen step and its neighbours again; the choice must hold."""
    choice = table["choice"]
    steps = neighbours(int(choice["step"]), [int(step) for step in
                                             choice["swept"]])
    points = [evaluate(lib, pool, step) for step in steps] if pool.jobs == 1 \
        else pool_points(lib, pool, steps)
    best, verdicts, _ = choose(points, lib.limits, list(lib.corners),
                               float(choice["least_area"]))
    problems = []
    if best.step != int(choice["step"]):
        problems.append(f"step {best.step} wins, not step {choice['step']}")
    if (best.wn, best.wp) != (choice["wn"], choice["wp"]):
        problems.append(f"Wn {best.wn} um and Wp {best.wp} um, not "
                        f"{choice['wn']} and {choice['wp']}")
    written = {name: {device: (value["w"], value["l"], value["ng"])
                      for device, value in devices.items()}
               for name, devices in table["cell"].items()}
    if cell_table(lib, best) != written:
        problems.append("the device sizes differ from spec/sizing.toml")
    return points, verdicts, problems


def pool_points(lib, pool, steps):
    with ThreadPoolExecutor(len(steps)) as executor:
        return list(executor.map(lambda step: evaluate(lib, pool, step), steps))


def summary(points, verdicts):
    rows = []
    for point in points:
        inv = point.figures.get("INV_X1", {})
        figures_ = " ".join(
            f"{corner} {inv[corner]['delay']:.1f} ps "
            f"{inv[corner]['leakage_mean']:.4g} pW" for corner in inv)
        rows.append(f"step {point.step:2d} L {point.l_nmos}/{point.l_pmos} "
                    f"Wn {point.wn} Wp {point.wp} area {point.total_area} "
                    f"INV_X1 {figures_}: {verdicts.get(point.step, '')}")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m atvorn.study.sizing")
    parser.add_argument("--netlists",
                        help="folder of the extracted INV_X1, NAND2_X1 and "
                        "NOR2_X1")
    parser.add_argument("--ci", action="store_true",
                        help="rerun the chosen step and its neighbours")
    parser.add_argument("--report", action="store_true",
                        help="write the report again from doc/sizing.json")
    parser.add_argument("--jobs", type=int, default=len(
        os.sched_getaffinity(0)))
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args(argv)

    try:
        if args.report:
            rewrite()
            return 0
        if not args.netlists:
            raise SizingError("--netlists is needed to simulate")
        netlists = Path(args.netlists)
        lib = library(netlists / "INV_X1.spice")
        write_headers(lib)
        pool = Pool(STUDY / "runs", args.jobs, args.ngspice)
        if args.ci:
            points, verdicts, problems = recheck(lib, pool, read_table())
            print("\n".join(summary(points, verdicts)))
            print(f"{pool.count} ngspice runs")
            if problems:
                raise SizingError("the choice does not hold: "
                                  + "; ".join(problems))
            print("sizing choice holds")
            return 0
        points = sweep(lib, pool)
        best, verdicts, least_area = choose(points, lib.limits,
                                            list(lib.corners))
        drawn = extracted_figures(lib, pool, netlists)
        run = runs.describe("make sizing", SOURCES)
        RECORD.write_text(json.dumps(record(points, verdicts, best,
                                            least_area, lib, drawn, run),
                                     indent=1) + "\n")
        sizing_report.write(points, verdicts, best, least_area, lib, drawn,
                            run)
        TABLE.write_text(table_text(lib, best, [p.step for p in points],
                                    least_area, run))
        print("\n".join(summary(points, verdicts)))
        print(f"{pool.count} ngspice runs")
    except (SizingError, SimulationError, NetlistError, DeviceError,
            OSError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
