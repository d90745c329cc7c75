# ----------------------------------------------------------------------------
# supply.py : lowest working supply, delay and energy sweep
# ----------------------------------------------------------------------------
"""python -m atvorn.study.supply --netlists DIR [--ci] [--jobs N]

Every cell is run in a fanout-of-four testbench on the netlists written by
signoff extract, at the tt and ss corners.
"""

import argparse
import json
import math
import os
import queue
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

from atvorn import ROOT, runs

# ---- kit and corners -------------------------------------------------------
PDK_ROOT  = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT       = "ihp-sg13g2"
SPICEINIT = Path(PDK_ROOT) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
CORNERS   = {"tt": ("mos_tt", 25), "ss": ("mos_ss", 125)}
LIMITS    = ROOT / "signoff" / "atvorn.limits.toml"

# ---- cells under test ------------------------------------------------------
# Inputs that do not switch are tied to the rail named here (1 is VDD).
CELLS = {
    "INV_X1":   {"pins": ("A",),     "quiet": 1},
    "NAND2_X1": {"pins": ("A", "B"), "quiet": 1},
    "NOR2_X1":  {"pins": ("A", "B"), "quiet": 0},
}
OUTPUT = "Y"
FANOUT = 4

# ---- judgement and search --------------------------------------------------
BAND         = 0.10            # of the supply, around each rail
RAMP         = 50e-12          # ideal input edge
FIRST_WINDOW = 2e-9
DOUBLINGS    = 28              # 2 ns to 0.54 s
DELAYS       = 10              # least window in delays
STEP         = 0.005
SEARCH_LOW   = 0.05
SEARCH_HIGH  = 3.3
DENSE_SIDE   = 0.05
FULL_WINDOW  = (0.05, 0.60)
SWEEP_RATIO  = 1.10
SWEEP_TOP    = 3.3

# ---- hand comparison -------------------------------------------------------
# Oxide thickness and zero-bias junction capacitance of sg13g2_hv_*_psp in
# sg13g2_moshv_parm.lib (toxo, cjorbot, cjorsti).
EPS_OX   = 3.9 * 8.854e-12
OXIDE    = {"nmos": 7.4256e-9, "pmos": 6.945e-9}
AREA_CJ  = {"nmos": 0.00085856, "pmos": 0.0008095}
SIDE_CJ  = {"nmos": 2.4557e-11, "pmos": 4.2583e-11}
FACTOR   = 1.5
FALL_MAX = 0.25
HAND_CELL, HAND_CORNER, HAND_SUPPLY = "INV_X1", "tt", 3.3

STUDY = ROOT / "build" / "study" / "supply"
DOC   = ROOT / "doc" / "supply.md"
SVG   = ROOT / "doc" / "supply.svg"


class StudyError(ValueError):
    pass


@dataclass
class Edge:
    pin: str
    edge: str                    # of the cell's output
    working: bool
    reason: str = ""
    window: float = 0.0
    rung: int = 0
    delay: float = None
    settle: float = None
    end: float = None            # last instant of the run
    drawn: float = None          # supply energy from 0 to end
    power_before: float = None   # static supply power before the edge
    energy: float = None         # drawn less leakage


@dataclass
class Point:
    cell: str
    corner: str
    vdd: float
    working: bool
    reason: str = ""
    delay: float = None
    energy: float = None
    edges: list = field(default_factory=list)


# ---- netlists --------------------------------------------------------------
@dataclass
class Netlist:
    name: str
    ports: list
    devices: list                # (kind, drain, gate, source, values)
    capacitors: list             # (node, node, farads)
    path: Path = None


SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", text)
    if not match:
        raise StudyError(f"unreadable value {text!r}")
    try:
        return float(match.group(1)) * SI[match.group(2)]
    except ValueError:
        raise StudyError(f"unreadable value {text!r}") from None


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no extracted netlist")
    name, ports, devices, capacitors = None, None, [], []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            name, ports = words[1], words[2:]
        elif head == ".ends":
            break
        elif head.startswith("x") and len(words) > 5 and "mos" in words[5]:
            values = dict(word.split("=", 1) for word in words[6:])
            values = {key: number(value) for key, value in values.items()}
            kind = "nmos" if "nmos" in words[5] else "pmos"
            devices.append((kind, words[1], words[2], words[3], values))
        elif head.startswith("c") and len(words) == 4:
            capacitors.append((words[1], words[2], number(words[3])))
        else:
            raise StudyError(f"{path}: unparsed line {line!r}")
    if name is None or ports is None:
        raise StudyError(f"{path}: no .subckt")
    return Netlist(name, ports, devices, capacitors, path)


# ---- testbench -------------------------------------------------------------
def levels(edge):
    """Final level of input, driver, cell and both load ranks."""
    high = edge == "rise"
    return {"in": high, "a": not high, "y": high, "l": not high, "m": high}


def instance(name, netlist, pin, quiet, wires):
    nets = []
    for port in netlist.ports:
        if port == pin:
            nets.append(wires["in"])
        elif port == OUTPUT:
            nets.append(wires["out"])
        elif port == "VDD":
            nets.append(wires["vdd"])
        elif port == "VSS":
            nets.append("0")
        else:
            nets.append("vdd" if quiet else "0")
    return f"X{name} {' '.join(nets)} {netlist.name}"


def bench(netlist, corner, vdd, pin, edge, window, ramp=None):
    """Fanout-of-four bench. With a ramp length the cell's input is driven
    straight by an ideal ramp of that length and the driver copy is left
    out."""
    library, temp = CORNERS[corner]
    quiet = CELLS[netlist.name]["quiet"]
    start, end = (0, "{vdd}") if edge == "rise" else ("{vdd}", 0)
    title = f"* {netlist.name} fanout-of-four, {corner}, {pin} {edge}"
    if ramp is None:
        source = [f"VIN in 0 PWL(0 {start} {RAMP:.3e} {end})", "",
                  instance("DRIVE", netlist, pin, quiet,
                           {"in": "in", "out": "a", "vdd": "vdd"})]
        probes = "v(in) v(a)"
    else:
        title += f", ramp {ramp:.6e} s on a"
        source = [f"VIN a 0 PWL(0 {end} {ramp:.6e} {start})", ""]
        probes = "v(a)"
    lines = [
        title,
        f".lib cornerMOShv.lib {library}",
        f".include {netlist.path.resolve()}",
        f".temp {temp}",
        f".param vdd={vdd:.4f}",
        "",
        "VDD vdd 0 {vdd}",
        "VCELL vcell 0 {vdd}",
        *source,
        instance("CELL", netlist, pin, quiet,
                 {"in": "a", "out": "y", "vdd": "vcell"}),
    ]
    for load in range(1, FANOUT + 1):
        lines.append(instance(f"LOAD{load}", netlist, pin, quiet,
                              {"in": "y", "out": f"l{load}", "vdd": "vdd"}))
        for far in range(1, FANOUT + 1):
            lines.append(instance(f"FAR{load}{far}", netlist, pin, quiet,
                                  {"in": f"l{load}", "out": f"m{load}{far}",
                                   "vdd": "vdd"}))
    lines += [
        "",
        ".control",
        "set num_threads = 1",
        f"tran {window / 1000:.4e} {window:.4e} 0 {window / 200:.4e}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata bench.dat {probes} v(y) v(l1) v(m11) i(VCELL)",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# ---- ngspice runs ----------------------------------------------------------
class Runner:
    """ngspice runs, each in the run folder of the worker it is given."""

    def __init__(self, root, jobs):
        if shutil.which("ngspice") is None:
            raise StudyError("ngspice not found")
        if not SPICEINIT.is_file():
            raise StudyError(f"{SPICEINIT}: no .spiceinit")
        self.jobs = jobs
        self.folders = queue.Queue()
        for worker in range(jobs):
            folder = Path(root) / f"worker{worker}"
            folder.mkdir(parents=True, exist_ok=True)
            shutil.copy(SPICEINIT, folder / ".spiceinit")
            self.folders.put(folder)
        self.environment = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK=KIT,
                                OMP_NUM_THREADS="1")
        self.count = 0

    def run(self, deck, output="bench.dat"):
        folder = self.folders.get()
        try:
            (folder / output).unlink(missing_ok=True)
            (folder / "bench.sp").write_text(deck)
            done = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder,
                                  env=self.environment, capture_output=True,
                                  text=True)
            (folder / "bench.log").write_text(done.stdout + done.stderr)
            self.count += 1
            if done.returncode != 0:
                raise StudyError(f"ngspice failed in {folder}: "
                                 f"{done.stderr.strip()[-300:]}")
            return read_table(folder / output)
        finally:
            self.folders.put(folder)


def read_table(path):
    """Columns of an ngspice wrdata file, by vector name."""
    if not Path(path).is_file():
        raise StudyError(f"{path}: no run result")
    rows = Path(path).read_text().splitlines()
    if len(rows) < 3:
        raise StudyError(f"{path}: run result too short")
    names = rows[0].lower().split()
    columns = {name: [] for name in names}
    for row in rows[1:]:
        words = row.split()
        if len(words) != len(names):
            raise StudyError(f"{path}: unparsed line {row!r}")
        try:
            for name, word in zip(names, words):
                columns[name].append(float(word))
        except ValueError:
            raise StudyError(f"{path}: unparsed line {row!r}") from None
    for name, values in columns.items():
        if any(not math.isfinite(value) for value in values):
            raise StudyError(f"{path}: {name} is not finite")
    return columns


# ---- judgement of one edge -------------------------------------------------
def crossing(time, values, level, rising):
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before > level >= after):
            share = (level - before) / (after - before)
            return time[index - 1] + share * (time[index] - time[index - 1])
    return None


def settling(time, values, target, band):
    """Time after which the trace stays within band of target."""
    outside = [index for index, value in enumerate(values)
               if abs(value - target) > band]
    if not outside:
        return 0.0
    if outside[-1] == len(values) - 1:
        return None
    return time[outside[-1] + 1]


def integral(time, values, end):
    total = 0.0
    for index in range(1, len(time)):
        if time[index - 1] >= end:
            break
        right = min(time[index], end)
        share = (right - time[index - 1]) / (time[index] - time[index - 1])
        upper = values[index - 1] + share * (values[index] - values[index - 1])
        total += 0.5 * (values[index - 1] + upper) * (right - time[index - 1])
    return total


NODES = {"a": "v(a)", "y": "v(y)", "l": "v(l1)", "m": "v(m11)"}


def judge(trace, vdd, pin, edge, window):
    """One edge: working, or the reason a doubled window will or won't help.

    Returns the Edge and whether a longer window can change the verdict.
    """
    for name in ("time", "i(vcell)", *NODES.values()):
        if name not in trace:
            raise StudyError(f"run result has no {name}")
    time = trace["time"]
    if len(time) < 3 or abs(time[-1] - window) > 1e-3 * window:
        raise StudyError(f"run result ends at {time[-1]:.3e} s, "
                         f"not {window:.3e} s")
    band = BAND * vdd
    final = levels(edge)

    for node, column in NODES.items():
        initial = 0.0 if final[node] else vdd
        if abs(trace[column][0] - initial) > band:
            return Edge(pin, edge, False, f"{node} starts "
                        f"{trace[column][0]:.3f} V, not at its rail",
                        window), False

    times = []
    for node, column in NODES.items():
        settled = settling(time, trace[column], vdd if final[node] else 0.0,
                           band)
        if settled is None or settled > window / 2:
            return Edge(pin, edge, False, f"{node} not settled and held "
                        f"within {window:.3e} s", window), True
        times.append(settled)

    half = vdd / 2
    start = crossing(time, trace["v(a)"], half, not final["y"])
    stop = crossing(time, trace["v(y)"], half, final["y"])
    if start is None or stop is None:
        return Edge(pin, edge, False, "no 50 % crossing", window), True
    delay = stop - start
    if window < DELAYS * delay:
        return Edge(pin, edge, False, f"window under {DELAYS} delays",
                    window), True

    # The energy runs to the last simulated instant, not to the settling
    # point, because the charging current still flows inside the 10 % band.
    settle = settling(time, trace["v(y)"], vdd if final["y"] else 0.0, band)
    end = time[-1]
    drawn = -vdd * integral(time, trace["i(vcell)"], end)
    return Edge(pin, edge, True, "", window, delay=delay, settle=settle,
                end=end, drawn=drawn,
                power_before=-vdd * trace["i(vcell)"][0]), False


def attach_leakage(rise, fall, ramp=RAMP):
    """Energy of each edge less the static power of the states it joins,
    the state before up to the middle of the edge and the state after from
    there to the end of the run.

    The state after an edge is the state before the other edge, so its
    static power is read from that run's operating point.
    """
    for edge, other in ((rise, fall), (fall, rise)):
        if None in (edge.drawn, edge.end, edge.delay, edge.power_before,
                    other.power_before):
            raise StudyError(f"{edge.pin} {edge.edge}: missing measure")
        middle = edge.delay + ramp / 2
        leak = (edge.power_before * min(middle, edge.end)
                + other.power_before * max(edge.end - middle, 0.0))
        edge.energy = edge.drawn - leak


# ---- one supply point ------------------------------------------------------
class Study:
    def __init__(self, runner, netlists, cells=tuple(CELLS), ramp=None):
        self.runner = runner
        self.netlists = {name: read_netlist(Path(netlists) / f"{name}.spice")
                         for name in cells}
        self.ramp = ramp
        self.rungs = {}

    def hint(self, cell, corner, vdd):
        """First rung of the window ladder, from the rungs that worked at
        the nearest supplies, extrapolated in log of the window."""
        known = sorted(self.rungs.get((cell, corner), {}).items(),
                       key=lambda item: abs(item[0] - vdd))[:2]
        if not known:
            return 0
        if len(known) == 1 or known[0][0] == known[1][0]:
            return known[0][1]
        (near, first), (far, second) = known
        slope = (first - second) / (near - far)
        guess = math.floor(first + slope * (vdd - near))
        return max(0, min(DOUBLINGS, guess))

    def edge(self, cell, corner, vdd, pin, edge, rung):
        netlist = self.netlists[cell]
        while True:
            window = FIRST_WINDOW * 2 ** rung
            trace = self.runner.run(bench(netlist, corner, vdd, pin, edge,
                                          window, self.ramp))
            result, longer = judge(trace, vdd, pin, edge, window)
            result.rung = rung
            if result.working or not longer:
                return result
            if rung == DOUBLINGS:
                result.reason += f" (window at its limit of {DOUBLINGS} doublings)"
                return result
            rung += 1

    def point(self, cell, corner, vdd):
        vdd = round(vdd, 4)
        rung = self.hint(cell, corner, vdd)
        edges = []
        for pin in CELLS[cell]["pins"]:
            pair = []
            for edge in ("rise", "fall"):
                result = self.edge(cell, corner, vdd, pin, edge, rung)
                edges.append(result)
                if not result.working:
                    return Point(cell, corner, vdd, False,
                                 f"{pin} {edge}: {result.reason}",
                                 edges=edges)
                rung = max(rung, result.rung)
                pair.append(result)
            attach_leakage(*pair, RAMP if self.ramp is None else self.ramp)
        self.rungs.setdefault((cell, corner), {})[vdd] = min(
            result.rung for result in edges)
        return Point(cell, corner, vdd, True, "", worst(edges, "delay"),
                     worst(edges, "energy"), edges)

    def lowest(self, cell, corner):
        return bisect(lambda vdd: self.point(cell, corner, vdd).working)


# ---- pickers ---------------------------------------------------------------
def measure(item, name):
    value = item.get(name) if isinstance(item, dict) else getattr(item, name,
                                                                  None)
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value):
        raise StudyError(f"missing or unreadable {name}: {value!r}")
    return value


def worst(items, name):
    if not items:
        raise StudyError(f"no {name} to pick from")
    return max(measure(item, name) for item in items)


def least(points, key):
    """Point with the least key(point)."""
    if not points:
        raise StudyError("no points to pick from")
    return min(points, key=key)


def highest(values):
    """Name and value of the greatest of a mapping of lowest supplies."""
    if not values:
        raise StudyError("no lowest supplies to pick from")
    for name, value in values.items():
        measure({"vdd": value}, "vdd")
    name = max(values, key=values.get)
    return name, values[name]


def bisect(works, low=SEARCH_LOW, high=SEARCH_HIGH, step=STEP):
    """Lowest working supply on the step grid, assuming one crossing."""
    lower, upper = round(low / step), round(high / step)
    if not works(upper * step):
        raise StudyError(f"not working at {high:.3f} V")
    if works(lower * step):
        return round(lower * step, 4)
    while upper - lower > 1:
        middle = (lower + upper) // 2
        if works(middle * step):
            upper = middle
        else:
            lower = middle
    return round(upper * step, 4)


def grid(low, high, step=STEP):
    count = round((high - low) / step)
    return [round(low + index * step, 4) for index in range(count + 1)]


def agreement(bisected, swept, step=STEP):
    """Whether the bisected supply is the sweep's lowest, within one step.

    The sweep's lowest is the least supply from which every swept point up
    to the top of the window works. Returns (agrees, reason).
    """
    measure({"vdd": bisected}, "vdd")
    if not swept:
        raise StudyError("no swept points")
    points = []
    for vdd, working in swept:
        measure({"vdd": vdd}, "vdd")
        if not isinstance(working, bool):
            raise StudyError(f"{vdd} V: undecided result {working!r}")
        points.append((vdd, working))
    points.sort()

    slack = step * 1.001
    above = [vdd for vdd, working in points
             if not working and vdd > bisected + slack]
    if above:
        return False, f"fails at {above[0]:.3f} V, above {bisected:.3f} V"
    lowest = None
    for vdd, working in reversed(points):
        if not working:
            break
        lowest = vdd
    if lowest is None:
        return False, f"top of the sweep fails ({points[-1][0]:.3f} V)"
    if abs(lowest - bisected) > slack:
        return False, (f"sweep's lowest {lowest:.3f} V, bisected "
                       f"{bisected:.3f} V")
    return True, f"sweep's lowest {lowest:.3f} V"


def sweep_supplies(lowest, top=SWEEP_TOP, ratio=SWEEP_RATIO):
    supplies = [lowest]
    while supplies[-1] * ratio < top - 1e-9:
        supplies.append(round(supplies[-1] * ratio, 4))
    supplies.append(top)
    return supplies


# ---- hand comparison -------------------------------------------------------
def gate_capacitance(netlist, pin):
    total = 0.0
    for kind, _, gate, _, values in netlist.devices:
        if gate == pin:
            total += values["w"] * values["l"] * EPS_OX / OXIDE[kind]
    return total


def junction_capacitance(netlist, node):
    total = 0.0
    for kind, drain, _, source, values in netlist.devices:
        for terminal, area, side in ((drain, "ad", "pd"), (source, "as",
                                                           "ps")):
            if terminal == node:
                total += (values[area] * AREA_CJ[kind]
                          + values[side] * SIDE_CJ[kind])
    return total


def wiring_capacitance(netlist, node):
    return sum(farads for first, second, farads in netlist.capacitors
               if node in (first, second))


def load_capacitance(netlist, pin):
    """Output node of the cell under test: own drains and wiring, and the
    gates and input wiring of the four loads."""
    return (wiring_capacitance(netlist, OUTPUT)
            + junction_capacitance(netlist, OUTPUT)
            + FANOUT * (gate_capacitance(netlist, pin)
                        + wiring_capacitance(netlist, pin)))


def on_resistance(runner, netlist, corner, vdd, pull):
    """Mean of V/I at the start and middle of the output swing, from a DC
    run of the inverter with its output held by a source."""
    if netlist.ports != ["A", OUTPUT, "VDD", "VSS"]:
        raise StudyError(f"{netlist.name}: not an inverter's ports")
    library, temp = CORNERS[corner]
    gate, start = ("{vdd}", vdd) if pull == "down" else (0, 0.0)
    middle = vdd / 2
    deck = "\n".join([
        f"* {netlist.name} pull-{pull} on-current, {corner}",
        f".lib cornerMOShv.lib {library}",
        f".include {netlist.path.resolve()}",
        f".temp {temp}",
        f".param vdd={vdd:.4f}",
        "VDD vdd 0 {vdd}",
        f"VIN in 0 {gate}",
        "VOUT out 0 0",
        f"XON in out vdd 0 {netlist.name}",
        ".control",
        "set num_threads = 1",
        f"dc VOUT {start:.4f} {middle:.4f} {middle - start:.4f}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata on.dat i(VOUT)",
        "quit",
        ".endc",
        ".end",
        "",
    ])
    columns = runner.run(deck, "on.dat")
    if "i(vout)" not in columns or len(columns["i(vout)"]) != 2:
        raise StudyError(f"pull-{pull} run has no two points of i(VOUT)")
    current = [abs(value) for value in columns["i(vout)"]]
    if min(current) <= 0:
        raise StudyError(f"no pull-{pull} on-current")
    across = [abs(vdd - start), abs(vdd - middle)] if pull == "up" \
        else [start, middle]
    return sum(volts / amps for volts, amps in zip(across, current)) / 2


def hand_check(measured, hand, factor=FACTOR, fall_max=FALL_MAX):
    """Failures of measured delays and edge energies against hand values.

    measured: delay_fall, delay_rise, energy_rise, energy_fall
    hand:     delay_fall, delay_rise, cv2
    """
    failures = []
    for name in ("delay_fall", "delay_rise", "energy_rise", "energy_fall"):
        measure(measured, name)
    for name in ("delay_fall", "delay_rise", "cv2"):
        if measure(hand, name) <= 0:
            raise StudyError(f"hand {name} is not positive")
    for name in ("delay_fall", "delay_rise"):
        ratio = measured[name] / hand[name]
        if not 1 / factor <= ratio <= factor:
            failures.append(f"{name} {ratio:.2f} times the hand value")
    ratio = measured["energy_rise"] / hand["cv2"]
    if not 1 / factor <= ratio <= factor:
        failures.append(f"rising energy {ratio:.2f} times C V^2")
    ratio = measured["energy_fall"] / hand["cv2"]
    if not ratio < fall_max:
        failures.append(f"falling energy {ratio:.2f} times C V^2, "
                        f"not under {fall_max}")
    return failures


def hand_comparison(study):
    netlist = study.netlists[HAND_CELL]
    vdd = HAND_SUPPLY
    point = study.point(HAND_CELL, HAND_CORNER, vdd)
    if not point.working:
        raise StudyError(f"{HAND_CELL} not working at {vdd} V: "
                         f"{point.reason}")
    edges = {edge.edge: edge for edge in point.edges}
    capacitance = load_capacitance(netlist, "A")
    down = on_resistance(study.runner, netlist, HAND_CORNER, vdd, "down")
    up = on_resistance(study.runner, netlist, HAND_CORNER, vdd, "up")
    measured = {"delay_fall": edges["fall"].delay,
                "delay_rise": edges["rise"].delay,
                "energy_rise": edges["rise"].energy,
                "energy_fall": edges["fall"].energy}
    hand = {"delay_fall": 0.69 * down * capacitance,
            "delay_rise": 0.69 * up * capacitance,
            "cv2": capacitance * vdd ** 2,
            "capacitance": capacitance,
            "resistance_down": down,
            "resistance_up": up}
    return measured, hand, hand_check(measured, hand)


# ---- parallel work ---------------------------------------------------------
def pairs():
    return [(cell, corner) for cell in CELLS for corner in CORNERS]


def search(study, pool):
    found = dict(zip(pairs(), pool.map(lambda pair: study.lowest(*pair),
                                       pairs())))
    return found


def dense(study, pool, windows):
    jobs = [(cell, corner, vdd) for (cell, corner), (low, high)
            in windows.items() for vdd in grid(low, high)]
    points = list(pool.map(lambda job: study.point(*job), jobs))
    swept = {}
    for point in points:
        swept.setdefault((point.cell, point.corner), []).append(point)
    return swept


def check_agreement(found, swept):
    rows, failed = [], False
    for pair in pairs():
        agrees, reason = agreement(found[pair], [(point.vdd, point.working)
                                                 for point in swept[pair]])
        failed |= not agrees
        rows.append((*pair, found[pair], agrees, reason))
    return rows, failed


def locked_corners():
    import tomllib
    corners = tomllib.loads(LIMITS.read_text())["corner"]
    return {corner["name"]: (corner["vdd"], corner["temp"])
            for corner in corners}


# ---- reports ---------------------------------------------------------------
def ps(seconds):
    return f"{seconds * 1e12:.0f}"


def fj(joules):
    return f"{joules * 1e15:.1f}"


def print_summary(found, rows, hand_result, runner, out=sys.stdout):
    print("cell      corner  lowest (V)  dense sweep", file=out)
    for cell, corner, lowest, agrees, reason in rows:
        print(f"{cell:<9} {corner:<7} {lowest:>9.3f}   "
              f"{'agrees' if agrees else 'DISAGREES'}, {reason}", file=out)
    per_cell = {cell: highest({corner: found[(cell, corner)]
                               for corner in CORNERS})
                for cell in CELLS}
    library = highest({cell: value for cell, (_, value) in per_cell.items()})
    for cell, (corner, value) in per_cell.items():
        print(f"{cell}: lowest working supply {value:.3f} V ({corner})",
              file=out)
    print(f"library: {library[1]:.3f} V ({library[0]})", file=out)
    measured, hand, failures = hand_result
    print(f"hand comparison {HAND_CELL} {HAND_CORNER} {HAND_SUPPLY} V: "
          f"C {hand['capacitance'] * 1e15:.2f} fF, "
          f"R down {hand['resistance_down']:.0f} ohm, "
          f"R up {hand['resistance_up']:.0f} ohm", file=out)
    print(f"  tphl {ps(measured['delay_fall'])} ps (hand "
          f"{ps(hand['delay_fall'])}), tplh {ps(measured['delay_rise'])} ps "
          f"(hand {ps(hand['delay_rise'])})", file=out)
    print(f"  rising {fj(measured['energy_rise'])} fJ, falling "
          f"{fj(measured['energy_fall'])} fJ, C V^2 {fj(hand['cv2'])} fJ",
          file=out)
    for failure in failures:
        print(f"  FAIL {failure}", file=out)
    print(f"{runner.count} ngspice runs", file=out)
    return per_cell, library


def svg(sweeps, source):
    """Delay against energy per transition, log axes."""
    width, height, margin = 560, 380, 60
    points = [point for series in sweeps.values() for point in series]
    if not points:
        raise StudyError("no swept points to plot")
    delays = [measure(point, "delay") for point in points]
    energies = [measure(point, "energy") for point in points]
    if min(delays) <= 0 or min(energies) <= 0:
        raise StudyError("a delay or energy is not positive, no log axis")

    # Values that all sit on one exact power of ten would give an axis of
    # no span, so every axis covers at least one decade.
    low_x = math.floor(math.log10(min(energies)))
    high_x = max(math.ceil(math.log10(max(energies))), low_x + 1)
    low_y = math.floor(math.log10(min(delays)))
    high_y = max(math.ceil(math.log10(max(delays))), low_y + 1)

    def x(value):
        share = (math.log10(value) - low_x) / (high_x - low_x)
        return margin + share * (width - 2 * margin)

    def y(value):
        share = (math.log10(value) - low_y) / (high_y - low_y)
        return height - margin - share * (height - 2 * margin)

    colours = ["#1f77b4", "#ff7f0e", "#2ca02c", "#d62728", "#9467bd",
               "#8c564b"]
    lines = [
        f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" '
        f'height="{height}" font-family="sans-serif" font-size="11">',
        f"<!-- generated by atvorn/study/supply.py, {source} -->",
        f'<rect width="{width}" height="{height}" fill="white"/>',
        f'<rect x="{margin}" y="{margin}" width="{width - 2 * margin}" '
        f'height="{height - 2 * margin}" fill="none" stroke="black"/>',
    ]
    for power in range(low_x, high_x + 1):
        lines.append(f'<text x="{x(10 ** power):.1f}" y="{height - margin + 15}" '
                     f'text-anchor="middle">1e{power}</text>')
    for power in range(low_y, high_y + 1):
        lines.append(f'<text x="{margin - 5}" y="{y(10 ** power) + 4:.1f}" '
                     f'text-anchor="end">1e{power}</text>')
    lines.append(f'<text x="{width / 2}" y="{height - 20}" '
                 f'text-anchor="middle">energy per transition (J)</text>')
    lines.append(f'<text x="15" y="{height / 2}" text-anchor="middle" '
                 f'transform="rotate(-90 15 {height / 2})">worst delay (s)'
                 f'</text>')
    for index, ((cell, corner), series) in enumerate(sweeps.items()):
        colour = colours[index % len(colours)]
        path = " ".join(f"{x(point.energy):.1f},{y(point.delay):.1f}"
                        for point in series)
        lines.append(f'<polyline points="{path}" fill="none" '
                     f'stroke="{colour}"/>')
        lines.append(f'<text x="{width - margin - 110}" '
                     f'y="{margin + 15 + 14 * index}" fill="{colour}">'
                     f'{cell} {corner}</text>')
    lines.append("</svg>")
    return "\n".join(lines) + "\n"


def document(found, rows, full_rows, sweeps, hand_result, source):
    per_cell = {cell: highest({corner: found[(cell, corner)]
                               for corner in CORNERS}) for cell in CELLS}
    library = highest({cell: value for cell, (_, value) in per_cell.items()})
    corners = locked_corners()
    text = [
        "<!-- generated by atvorn/study/supply.py (make study); "
        "do not edit -->",
        "# Atvorn Supply Study",
        "",
        "Each cell is run in a fanout-of-four testbench on the netlist "
        "written by `signoff extract`. An ideal 50 ps ramp drives a copy of "
        "the cell, which drives the cell under test, and its output drives "
        "four copies, each loaded by four more. Inputs that do not switch "
        "are held at their non-controlling level. The tt corner is run at "
        f"25 C and the ss corner at 125 C. The library's corners stay at "
        f"{corners['tt'][0]:.2f} V (tt) and {corners['ss'][0]:.2f} V (ss).",
        "",
        f"Every figure below comes from {source}.",
        "",
        "## 1 Lowest Working Supply",
        "",
        "A supply is working when, for every input and both edges, the "
        "driver, the cell and both load ranks settle within 10 % of their "
        "rails and hold there for the second half of the run. A run lasts "
        f"at least {DELAYS} delays and is doubled until the outputs settle, "
        f"at most {DOUBLINGS} times from {FIRST_WINDOW * 1e9:.0f} ns. The "
        "lowest working supply is bisected to 5 mV between 0.05 V and "
        "3.3 V, and a sweep in 5 mV steps from "
        f"{FULL_WINDOW[0]:.2f} V to {FULL_WINDOW[1]:.2f} V checks it. Both "
        "agree when the bisected value is the least supply from which every "
        "swept point to the top of the sweep works, within one step.",
        "",
        "The lowest working supplies are given in the table below.",
        "",
        "| Cell | tt (V) | ss (V) | Cell (V) | Sweep at tt | Sweep at ss |",
        "|---|---|---|---|---|---|",
    ]
    verdict = {(cell, corner): ("agrees" if agrees else "disagrees")
               + f", {reason}" for cell, corner, _, agrees, reason
               in full_rows}
    for cell in CELLS:
        text.append(f"| {cell} | {found[(cell, 'tt')]:.3f} | "
                    f"{found[(cell, 'ss')]:.3f} | {per_cell[cell][1]:.3f} "
                    f"({per_cell[cell][0]}) | {verdict[(cell, 'tt')]} | "
                    f"{verdict[(cell, 'ss')]} |")
    text += [
        "",
        f"The library's lowest working supply is {library[1]:.3f} V, set by "
        f"{library[0]}.",
        "",
        "## 2 Delay and Energy",
        "",
        "From the lowest working supply to 3.3 V the supply is raised in "
        "steps of 10 % of its value. The delay is the worst 50 % to 50 % "
        "delay of the cell under test over its inputs and both edges. The "
        "energy is the worst energy drawn from the cell's own supply over "
        "one edge, from the start of the input ramp to the end of the run. "
        "The static power of the state before the edge is taken off up to "
        "one delay after the middle of the input ramp, and that of the "
        "state after the edge for the rest of the run. The integral does "
        "not stop where the output enters its 10 % band, because the "
        "charging current still flows there.",
        "",
    ]
    best = []
    for (cell, corner), series in sweeps.items():
        energy = least(series, lambda point: measure(point, "energy"))
        product = least(series, lambda point: measure(point, "energy")
                        * measure(point, "delay"))
        best.append((cell, corner, energy, product))
        text += [f"The sweep of {cell} at {corner} is given in the table "
                 "below.", "",
                 "| Supply (V) | Delay (ps) | Energy (fJ) |",
                 "|---|---|---|"]
        for point in series:
            text.append(f"| {point.vdd:.3f} | {point.delay * 1e12:.4g} | "
                        f"{point.energy * 1e15:.4g} |")
        text.append("")
    text += [
        "The operating points of least energy per transition and of least "
        "energy-delay product are given in the table below.",
        "",
        "| Cell | Corner | Least energy (V) | Energy (fJ) | "
        "Least energy-delay (V) | Delay (ps) | Energy (fJ) |",
        "|---|---|---|---|---|---|---|",
    ]
    for cell, corner, energy, product in best:
        text.append(f"| {cell} | {corner} | {energy.vdd:.3f} | "
                    f"{energy.energy * 1e15:.4g} | {product.vdd:.3f} | "
                    f"{product.delay * 1e12:.4g} | "
                    f"{product.energy * 1e15:.4g} |")
    measured, hand, failures = hand_result
    text += [
        "",
        "Delay is plotted against energy in supply.svg.",
        "",
        "![Delay against energy](supply.svg)",
        "",
        "## 3 Hand Comparison",
        "",
        f"{HAND_CELL} at {HAND_CORNER} and {HAND_SUPPLY} V is compared with "
        "0.69 R_eff C and C V^2. R_eff is the mean of V/I at the start and "
        "middle of the output swing from a DC on-current run. C is summed "
        "from the extracted netlists: the wiring and zero-bias drain "
        "junctions of the output, and the gate oxide and input wiring of "
        "the four loads. Each delay and the rising energy must agree within "
        f"a factor of {FACTOR}, and the falling output must draw less than "
        f"{FALL_MAX} C V^2, so swapped edges are caught on energy.",
        "",
        "The comparison is given in the table below.",
        "",
        "| Quantity | Measured | Hand |",
        "|---|---|---|",
        f"| tphl (ps) | {ps(measured['delay_fall'])} | "
        f"{ps(hand['delay_fall'])} |",
        f"| tplh (ps) | {ps(measured['delay_rise'])} | "
        f"{ps(hand['delay_rise'])} |",
        f"| Rising output energy (fJ) | {fj(measured['energy_rise'])} | "
        f"{fj(hand['cv2'])} |",
        f"| Falling output energy (fJ) | {fj(measured['energy_fall'])} | "
        f"under {fj(FALL_MAX * hand['cv2'])} |",
        "",
        f"C is {hand['capacitance'] * 1e15:.2f} fF, R_eff is "
        f"{hand['resistance_down']:.0f} ohm pulling down and "
        f"{hand['resistance_up']:.0f} ohm pulling up. The comparison "
        + ("passes." if not failures else "fails: " + "; ".join(failures)
           + "."),
        "",
    ]
    return "\n".join(text)


# ---- main ------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="atvorn.study.supply")
    parser.add_argument("--netlists", required=True)
    parser.add_argument("--ci", action="store_true",
                        help="bisection, 50 mV sweep and hand comparison")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", default=str(STUDY))
    parser.add_argument("--doc", default=str(DOC))
    parser.add_argument("--svg", default=str(SVG))
    options = parser.parse_args(argv)

    jobs = max(1, min(options.jobs, 3, len(os.sched_getaffinity(0))))
    out = Path(options.out)
    try:
        runner = Runner(out / "runs", jobs)
        study = Study(runner, options.netlists)
        with ThreadPoolExecutor(jobs) as pool:
            found = search(study, pool)
            if options.ci:
                windows = {pair: (round(value - DENSE_SIDE, 4),
                                  round(value + DENSE_SIDE, 4))
                           for pair, value in found.items()}
            else:
                windows = {pair: FULL_WINDOW for pair in found}
            swept = dense(study, pool, windows)
            rows, disagrees = check_agreement(found, swept)
            hand_result = hand_comparison(study)
            sweeps = {}
            if not options.ci:
                jobs_list = [(cell, corner, vdd) for (cell, corner), value
                             in found.items()
                             for vdd in sweep_supplies(value)]
                points = list(pool.map(lambda job: study.point(*job),
                                       jobs_list))
                for point in points:
                    if not point.working:
                        raise StudyError(f"{point.cell} {point.corner} "
                                         f"{point.vdd} V: {point.reason}")
                    sweeps.setdefault((point.cell, point.corner),
                                      []).append(point)
    except StudyError as error:
        print(f"supply study: {error}", file=sys.stderr)
        return 1

    print_summary(found, rows, hand_result, runner)
    report = {
        "lowest": {f"{cell} {corner}": value
                   for (cell, corner), value in found.items()},
        "agreement": [list(row) for row in rows],
        "dense": {f"{cell} {corner}": [asdict(point) for point in points]
                  for (cell, corner), points in swept.items()},
        "hand": {"measured": hand_result[0], "hand": hand_result[1],
                 "failures": hand_result[2]},
        "sweeps": {f"{cell} {corner}": [asdict(point) for point in points]
                   for (cell, corner), points in sweeps.items()},
    }
    out.mkdir(parents=True, exist_ok=True)
    (out / ("ci.json" if options.ci else "study.json")).write_text(
        json.dumps(report, indent=1))

    if not options.ci:
        source = runs.describe("make study", ["atvorn/study/supply.py",
                                              "cells"])
        Path(options.svg).write_text(svg(sweeps, source))
        Path(options.doc).write_text(document(found, rows, rows, sweeps,
                                              hand_result, source))
    return 1 if disagrees or hand_result[2] else 0


if __name__ == "__main__":
    sys.exit(main())
