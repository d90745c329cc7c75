# ----------------------------------------------------------------------------
# row_height.py : track count and finger limits by channel density
# ----------------------------------------------------------------------------
"""python -m atvorn.study.row_height [--jobs N] [--json F] [--doc F]

For every pair of finger limits, the least track count in which every
release 0.1 and 0.2 cell routes is found, and the pair with the least
total cell area is chosen.
"""

import argparse
import json
import multiprocessing
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

from atvorn import ROOT, runs
from atvorn.layout import cell as cells
from atvorn.layout import density, floorplan, place
from atvorn.layout import template as templates
from atvorn.layout.device import DeviceError, DeviceRules, least_fingers
from atvorn.layout.route import RouteError
from atvorn.layout.rules import Rules
from atvorn.netlist import CELLS, load_cell

# ---- candidates ------------------------------------------------------------
TRACKS = tuple(range(12, 31))
NMOS_LIMITS = (0.30, 0.40, 0.60, 1.20)
PMOS_LIMITS = (0.35, 0.70, 1.40, 2.80)

RELEASE_01 = ("INV_X1", "NAND2_X1", "NOR2_X1", "TAP", "FILL")
RELEASE_02 = ("DFFR_X1", "MUX2_X1", "INV_X4", "BUF_X2", "AOI21_X1", "TIEHI",
              "TIELO")
CASES = ROOT / "tests" / "cases" / "cells"
DENSITY_CASES = ("DFFR_X1", "MUX2_X1")


class StudyError(ValueError):
    pass


@dataclass
class Trial:
    nmos_limit: float
    pmos_limit: float
    tracks: int
    channel: int = 0              # trunk tracks the channel holds
    routes: bool = False
    failure: str = ""
    sites: dict = field(default_factory=dict)
    areas: dict = field(default_factory=dict)
    placed_density: dict = field(default_factory=dict)
    routed_density: dict = field(default_factory=dict)

    @property
    def total_area(self):
        return round(sum(self.areas.values()), 4)


# ---- one candidate ---------------------------------------------------------
def refit(netlist, nmos_limit, pmos_limit, dims):
    """The netlist with each device split into the least fingers, at the
    drawn W of that split."""
    devices = []
    for transistor in netlist.devices:
        limit = nmos_limit if transistor.kind == "nmos" else pmos_limit
        split = least_fingers(transistor.w, limit, dims.least_w)
        devices.append(replace(transistor, w=split.w, ng=split.ng))
    return replace(netlist, devices=devices)


def sources():
    """Cell descriptions and netlists of the study, in build order."""
    loaded = []
    for name in RELEASE_02:
        loaded.append(load_cell(name, CASES))
    for name in RELEASE_01:
        loaded.append(load_cell(name, CELLS))
    return loaded


def variant(rules, base, tracks, nmos_limit, pmos_limit):
    """A candidate template, with band edges fitted to its rows."""
    return floorplan.fitted(rules, replace(
        base, height=round(tracks * base.track_pitch, 4),
        nmos_finger_max=nmos_limit, pmos_finger_max=pmos_limit))


def try_template(rules, base, loaded, tracks, nmos_limit, pmos_limit):
    trial = Trial(nmos_limit, pmos_limit, tracks)
    try:
        template = variant(rules, base, tracks, nmos_limit, pmos_limit)
        plan = floorplan.build(rules, template)
    except floorplan.FloorplanError as error:
        trial.failure = f"rows do not fit: {error}"
        return trial
    trial.channel = len(plan.trunks)
    dims = DeviceRules.from_rules(rules)
    for info, netlist in loaded:
        try:
            fitted = refit(netlist, nmos_limit, pmos_limit, dims)
            cell = cells.build(info, fitted, rules, template)
        except (RouteError, DeviceError, place.PlaceError) as error:
            trial.failure = f"{info.name}: {error}"
            return trial
        trial.sites[info.name] = cell.sites
        trial.areas[info.name] = cell.area
        if info.name in DENSITY_CASES:
            trial.placed_density[info.name] = place.estimate(
                cell.devices, set(fitted.ports), dims)[0]
            trial.routed_density[info.name] = density.density(
                density.routed_spans(cell.routing, dims))
    trial.routes = True
    return trial


def search_pair(limits):
    """Track counts of one pair of limits, upward to the first that routes."""
    nmos_limit, pmos_limit = limits
    rules = Rules()
    base = templates.load()
    loaded = sources()
    trials = []
    for tracks in TRACKS:
        trial = try_template(rules, base, loaded, tracks, nmos_limit,
                             pmos_limit)
        trials.append(trial)
        if trial.routes:
            break
    return trials


# ---- choice ----------------------------------------------------------------
def choose(trials):
    """The routed trial of least total area, fewer tracks on a tie."""
    routed = [t for t in trials if t.routes]
    if not routed:
        raise StudyError("no candidate routes every cell")
    for trial in routed:
        missing = set(RELEASE_01 + RELEASE_02) - set(trial.areas)
        if missing:
            raise StudyError(f"trial N = {trial.tracks}, limits "
                             f"{trial.nmos_limit}/{trial.pmos_limit}: no "
                             f"area for {sorted(missing)}")
    return min(routed, key=lambda t: (t.total_area, t.tracks,
                                      t.nmos_limit, t.pmos_limit))


def run(jobs=1):
    pairs = [(n, p) for n in NMOS_LIMITS for p in PMOS_LIMITS]
    if jobs > 1:
        with multiprocessing.Pool(jobs) as pool:
            found = pool.map(search_pair, pairs, chunksize=1)
    else:
        found = [search_pair(pair) for pair in pairs]
    return [trial for trials in found for trial in trials]


# ---- report ----------------------------------------------------------------
def describe_run():
    return runs.describe("make row-height", ["atvorn", "cells", "spec",
                                             "tests/cases/cells"])


def _limits(trial):
    return f"{trial.nmos_limit:.2f} / {trial.pmos_limit:.2f}"


def _agreement(chosen, base):
    held = (base.tracks, base.nmos_finger_max, base.pmos_finger_max)
    if held == (chosen.tracks, chosen.nmos_limit, chosen.pmos_limit):
        return "spec/template.toml holds the same values."
    return (f"spec/template.toml differs from them (N = {held[0]}, limits "
            f"{held[1]:.2f} / {held[2]:.2f} um).")


def report(trials, base, run_name):
    chosen = choose(trials)
    pitch = base.track_pitch
    height = round(chosen.tracks * pitch, 4)
    least = {}
    for trial in trials:
        key = (trial.nmos_limit, trial.pmos_limit)
        least.setdefault(key, []).append(trial)

    lines = [
        "<!-- Generated by atvorn.study.row_height (make row-height). "
        "Do not edit. -->",
        "",
        "# Atvorn Row Template",
        "",
        "## 1. Design",
        "",
        "The row holds one ring row of nmos above VSS and one of pmos below "
        "VDD, and the routing channel between them. Its height is a whole "
        "number N of 0.42 um Metal1 tracks. Each ring row is as tall as the "
        "widest finger of its device type (the finger limit), so a device "
        "wider than the limit is drawn as fingers in its one ring. Narrower "
        "fingers widen the channel and the cells, and more tracks raise "
        "every cell's height. The track count and the two finger limits "
        "are therefore chosen together, as the pair of least total area "
        "of the release 0.1 and 0.2 cells in which every cell routes.",
        "",
        f"Every figure in this document was made by one run: {run_name}.",
        "",
        "## 2. Chosen Template",
        "",
        f"The chosen values are listed below. {_agreement(chosen, base)}",
        "",
        "| Item | Value |",
        "|---|---|",
        f"| Track count N | {chosen.tracks} |",
        f"| Row height | {height:.2f} um |",
        f"| nmos finger limit | {chosen.nmos_limit:.2f} um |",
        f"| pmos finger limit | {chosen.pmos_limit:.2f} um |",
        f"| Channel trunk tracks | {chosen.channel} |",
        f"| Total area of the cells below | {chosen.total_area:.2f} um2 |",
        "",
        "## 3. Channel Density",
        "",
        "The channel density is the most trunks that cross one vertical cut "
        "of the channel. A trunk's span runs from its net's leftmost to its "
        "rightmost Via1 and is widened at each end by the trunk's Metal1 "
        "end (half of V1.a plus V1.c1) and half of M1.b, so two trunks that "
        "may share a track do not count at one cut. The gate contact and "
        "its Metal1 pad lie inside the ring, between the device's Activ "
        "and the ring's Activ on the channel side, so the channel's tracks "
        "are counted between the ring metal of the two rows, M1.b clear of "
        "it. The placed density counts every net that the "
        "placer leaves on more than one Metal2 track, except nets that may "
        "jump across the far side of their rings, so it is the least the "
        "router can need. The routed density counts the trunks that the "
        "router drew. Both are given below for the chosen template.",
        "",
        "| Case | Sites | Placed density | Routed density | Channel tracks |",
        "|---|---|---|---|---|",
    ]
    for name in DENSITY_CASES:
        lines.append(f"| {name} | {chosen.sites[name]} | "
                     f"{chosen.placed_density[name]} | "
                     f"{chosen.routed_density[name]} | {chosen.channel} |")
    lines += [
        "",
        "## 4. Candidates",
        "",
        f"Each pair of finger limits was tried from N = {TRACKS[0]} upward "
        "until every cell routed. Widths do not depend on N, so the first "
        "N that routes gives the pair's least area. The table gives that N, "
        "the channel tracks it holds, the total area, and the reason the N "
        "below it failed.",
        "",
        "| nmos / pmos limit (um) | Least N | Channel tracks | Total area "
        "(um2) | Failure at N - 1 |",
        "|---|---|---|---|---|",
    ]
    for key in sorted(least):
        rows = least[key]
        last = rows[-1]
        below = rows[-2].failure if len(rows) > 1 else "not tried"
        below = below.replace("|", "/")
        if last.routes:
            lines.append(f"| {_limits(last)} | {last.tracks} | "
                         f"{last.channel} | {last.total_area:.2f} | {below} |")
        else:
            lines.append(f"| {_limits(last)} | none up to {last.tracks} | "
                         f"{last.channel} | | {last.failure.replace('|', '/')}"
                         " |")
    lines += [
        "",
        "## 5. Cell Areas",
        "",
        "The cells of the sum and their sites in the chosen template are "
        "listed below. Release 0.2 cells are routing cases in "
        "tests/cases/cells and are not signed off yet. Their devices are "
        "sized as in INV_X1, with series devices widened by the depth of "
        "their stack, and keepers of DFFR_X1 at the INV_X1 widths. The "
        "tie cells hold no gate on a rail and use a diode-connected device "
        "and two inverting stages.",
        "",
        "| Cell | Release | Sites | Area (um2) |",
        "|---|---|---|---|",
    ]
    for name in RELEASE_01 + RELEASE_02:
        release = "0.1" if name in RELEASE_01 else "0.2"
        lines.append(f"| {name} | {release} | {chosen.sites[name]} | "
                     f"{chosen.areas[name]:.2f} |")
    return "\n".join(lines) + "\n"


def to_json(trials):
    return [dict(vars(t)) for t in trials]


def from_json(data):
    try:
        return [Trial(**item) for item in data]
    except TypeError as error:
        raise StudyError(f"unreadable trial record: {error}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="atvorn.study.row_height")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--json", default=str(ROOT / "build" / "study" /
                                              "row_height.json"))
    parser.add_argument("--doc", default=str(ROOT / "doc" / "template.md"))
    args = parser.parse_args(argv)
    try:
        trials = run(args.jobs)
        path = Path(args.json)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(to_json(trials), indent=1) + "\n")
        text = report(trials, templates.load(), describe_run())
        Path(args.doc).write_text(text)
        chosen = choose(trials)
    except (ValueError, RuntimeError, OSError) as error:
        print(f"row_height: {error}", file=sys.stderr)
        return 1
    print(f"chosen: N = {chosen.tracks}, limits {_limits(chosen)} um, "
          f"{chosen.total_area:.2f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
