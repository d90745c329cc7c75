# ----------------------------------------------------------------------------
# supply.py : lowest working supply, delay and energy sweep
# ----------------------------------------------------------------------------
"""python -m atvorn.study.supply --netlists DIR [--ci] [--jobs N]"""

import argparse
import json
import math
import os
import shutil
import sys
import threading
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import asdict, dataclass, field
from pathlib import Path

from atvorn import ROOT, pending, runs
from atvorn.netlist import NetlistError, read_info
from atvorn.pending import PendingError, Row
from atvorn.spice import SimulationError, extracted, fo4, kit, read, session
from atvorn.spice.pool import Pool, Result, Task
from atvorn.spice.session import exact, printed
from atvorn.spice.wave import crossing, integral, settling

CELLS = ("INV_X1", "NAND2_X1", "NOR2_X1")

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
NODES        = ("a", "y", "l1", "t1_1")

# ---- hand comparison -------------------------------------------------------
# Oxide thickness and zero-bias junction capacitance of sg13g2_hv_*_psp in
# sg13g2_moshv_parm.lib (toxo, cjorbot, cjorsti).
EPS_OX   = 3.9 * 8.854e-12
OXIDE    = {"nmos": 7.4256e-9, "pmos": 6.945e-9}
AREA_CJ  = {"nmos": 0.00085856, "pmos": 0.0008095}
SIDE_CJ  = {"nmos": 2.4557e-11, "pmos": 4.2583e-11}
FACTOR   = 1.5
FALL_MAX = 0.25
OUTPUT   = "Y"
HAND_CELL, HAND_CORNER, HAND_SUPPLY = "INV_X1", "tt", 3.3
HAND_PREFIX = "hand:supply"

STUDY   = ROOT / "build" / "study" / "supply"
DOC     = ROOT / "doc" / "supply.md"
SVG     = ROOT / "doc" / "supply.svg"
SOURCES = ["atvorn/study/supply.py", "atvorn/spice", "cells"]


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


@dataclass
class Record:
    """Least rung of every working supply a bisection tried, in search
    order. Only the bisection writes it, and it is closed when the
    bisection ends."""
    rungs: dict = field(default_factory=dict)
    closed: bool = False

    def write(self, vdd, rung):
        if self.closed:
            raise StudyError(f"{vdd:.4f} V: the bisection's record is "
                             "closed")
        self.rungs[vdd] = rung


# ---- levels ----------------------------------------------------------------
def levels(edge, sense):
    """Final logic level of a, y, l1 and t1_1 after an edge of y."""
    high = edge == "rise"
    other = fo4.follow(high, sense)
    return {"a": other, "y": high, "l1": other, "t1_1": high}


def source_level(edge, sense, shaper=True):
    """Final level of the input source for an edge of y."""
    level = fo4.follow(edge == "rise", sense)
    return fo4.follow(level, sense) if shaper else level


def rails(source, sense, shaper=True):
    """Logic level of a, y, l1 and t1_1 with the input source held."""
    level = fo4.follow(source, sense) if shaper else source
    found = {}
    for node in NODES:
        found[node] = level
        level = fo4.follow(level, sense)
    return found


# ---- testbench -------------------------------------------------------------
def wave(stage, edge, ramp=None):
    """Node, ramp length and the two levels of the input source, each level
    0 or the supply."""
    shaper = ramp is None
    high = source_level(edge, stage.sense, shaper)
    levels = (False, True) if high else (True, False)
    if shaper:
        return "in", f"{RAMP:.3e}", levels
    return "a", f"{ramp:.6e}", levels


def supply_text(corner, vdd):
    """The supply as the deck header writes it."""
    lines = [line for line in kit.header(corner, vdd)
             if line.startswith(".param vdd=")]
    if len(lines) != 1:
        raise StudyError(f"deck header sets the supply {len(lines)} times")
    return lines[0][len(".param vdd="):]


def circuit(stage, corner, vdd, edge, ramp=None):
    """Netlist of the FO4 chain of the stage, without title and control."""
    node, length, (start, end) = wave(stage, edge, ramp)
    level = {False: "0", True: "{vdd}"}
    chain = fo4.Chain(stage, shaper=ramp is None)
    return [
        *kit.header(corner, vdd),
        f".include {stage.netlist.path.resolve()}",
        "",
        "vdd vdd 0 {vdd}",
        f"vin {node} 0 PWL(0 {level[start]} {length} {level[end]})",
        *chain.lines(),
    ]


def analyses(stage, vdd, window, ramp=None, dc=True, tran=True):
    """Control lines of one run: the DC states, the transient or both."""
    nodes = " ".join(f"v({node})" for node in NODES)
    probes = f"v(in) {nodes}" if ramp is None else nodes
    lines = []
    if dc:
        lines += [f"dc vin 0 {vdd:g} {vdd:g}", f"wrdata dc.dat {nodes}"]
    if tran:
        lines += [f"tran {window / 1000:.4e} {window:.4e} 0 "
                  f"{window / 200:.4e}",
                  f"wrdata bench.dat {probes} i(vvdut)"]
    return lines


def bench(stage, corner, vdd, edge, window, ramp=None, dc=True, tran=True):
    """FO4 chain of the stage at one supply. With a ramp length the cell's
    input a is driven straight by an ideal ramp of that length and the
    shaper is left out. With dc, a DC sweep of the source to 0 and to VDD
    runs ahead of the transient."""
    title = (f"* {stage.netlist.name} FO4 supply point, {corner.name}, "
             f"{stage.label()}, output {edge}")
    if ramp is not None:
        title += f", ramp {ramp:.6e} s on a"
    lines = [
        title,
        *circuit(stage, corner, vdd, edge, ramp),
        "",
        ".control",
        "set num_threads = 1",
        "set wr_singlescale",
        "set wr_vecnames",
        *analyses(stage, vdd, window, ramp, dc, tran),
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# ---- judgement of one edge -------------------------------------------------
def dc_levels(table, vdd, sense, shaper=True):
    """Reason the chain's two DC states fail the band, or an empty
    string."""
    for name in ("v-sweep", *(f"v({node})" for node in NODES)):
        if name not in table:
            raise StudyError(f"DC result has no {name}")
    sweep = table["v-sweep"]
    if len(sweep) != 2 or abs(sweep[0]) > 1e-9 \
            or abs(sweep[1] - vdd) > 1e-9:
        raise StudyError(f"DC result holds the input levels {sweep}, not "
                         f"0 and {vdd:g} V")
    band = BAND * vdd
    for row, source in enumerate((False, True)):
        for node, high in rails(source, sense, shaper).items():
            value = table[f"v({node})"][row]
            if abs(value - (vdd if high else 0.0)) > band:
                return (f"DC level of {node} {value:.3f} V with the input "
                        f"at {sweep[row]:g} V, not at its rail")
    return ""


def judge(trace, vdd, pin, sense, edge, window):
    """One edge: working, or the reason a doubled window will or won't help.

    Returns the Edge and whether a longer window can change the verdict.
    """
    for name in ("time", "i(vvdut)", *(f"v({node})" for node in NODES)):
        if name not in trace:
            raise StudyError(f"run result has no {name}")
    time = trace["time"]
    if len(time) < 3 or abs(time[-1] - window) > 1e-3 * window:
        raise StudyError(f"run result ends at {time[-1]:.3e} s, "
                         f"not {window:.3e} s")
    band = BAND * vdd
    final = levels(edge, sense)

    for node in NODES:
        first = trace[f"v({node})"][0]
        if abs(first - (0.0 if final[node] else vdd)) > band:
            return Edge(pin, edge, False, f"{node} starts {first:.3f} V, "
                        "not at its rail", window), False

    for node in NODES:
        settled = settling(time, trace[f"v({node})"],
                           vdd if final[node] else 0.0, band)
        if settled is None or settled > window / 2:
            return Edge(pin, edge, False, f"{node} not settled and held "
                        f"within {window:.3e} s", window), True

    half = vdd / 2
    start = crossing(time, trace["v(a)"], half, final["a"])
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
    drawn = -vdd * integral(time, trace["i(vvdut)"], end)
    return Edge(pin, edge, True, "", window, delay=delay, settle=settle,
                end=end, drawn=drawn,
                power_before=-vdd * trace["i(vvdut)"][0]), False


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


# ---- window ladder ---------------------------------------------------------
def hint(record, vdd):
    """First rung of a point's ladder, from the two recorded supplies
    nearest to it, extrapolated in log of the window."""
    if record is None:
        return 0
    known = sorted(record.rungs.items(),
                   key=lambda item: abs(item[0] - vdd))[:2]
    if not known:
        return 0
    if len(known) == 1 or known[0][0] == known[1][0]:
        return known[0][1]
    (near, first), (far, second) = known
    slope = (first - second) / (near - far)
    guess = math.floor(first + slope * (vdd - near))
    return max(0, min(DOUBLINGS, guess))


# ---- ngspice sessions ------------------------------------------------------
@dataclass
class Job:
    name: str                    # of its deck and log
    circuit: str                 # chain a session loads once
    supply: str                  # .param vdd as the deck writes it
    wave: tuple                  # ramp length, and each level True at VDD
    commands: list               # analyses of this run
    tables: list                 # wrdata files it writes
    deck: str                    # the same run as a batch deck


def session_circuit(stage, corner, ramp=None):
    """The chain of a stage as a session loads it. Only the supply sources
    and the input source may read the supply, because a session moves
    nothing else."""
    lines = circuit(stage, corner, corner.vdd, "rise", ramp)
    readers = sorted(line.split()[0] for line in lines if "{vdd}" in line)
    if readers != ["vdd", "vin", "vvdut"]:
        raise StudyError(f"{stage.netlist.name} {stage.label()}: the supply "
                         f"is read by {readers}, not only by vdd, vvdut and "
                         "vin")
    title = (f"* {stage.netlist.name} FO4 supply session, {corner.name}, "
             f"{stage.label()}")
    if ramp is not None:
        title += f", ramp {ramp:.6e} s on a"
    return "\n".join([title, *lines, ".end", ""])


class ChainSession(session.Session):
    """A session holding one chain of the study, moved to a supply and
    ramp by alter."""

    def probe(self, name, supply, length):
        """Doubles that the netlist parser makes of a supply and a ramp
        length, read from a deck of the two sources alone in a copy of the
        session."""
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join([
            "* supply and ramp as a bench deck writes them",
            f".param vdd={supply}",
            "vdd vdd 0 {vdd}",
            f"vin in 0 PWL(0 0 {length} {{vdd}})",
            "rdd vdd 0 1",
            "rin in 0 1",
            ".end",
            ""]))
        log = self.order([f"source {deck.name}", "set numdgt = 17",
                          "print @vdd[dc]", "print @vin[pwl]"], deck)
        vdd, = printed(log, "@vdd[dc]", deck)
        wave = printed(log, "@vin[pwl]", deck)
        if len(wave) != 4 or wave[:2] != [0.0, 0.0] or wave[3] != vdd:
            raise SimulationError(f"{deck}: ramp {wave} is not 0 to "
                                  f"{vdd!r} V")

        # the front end must evaluate both expressions to the parsed doubles
        log = self.order([
            f"source {deck.name}", "let probed = @vin[pwl]",
            f"let miss = abs(@vdd[dc] - {exact(vdd)}) "
            f"+ abs(probed[2] - {exact(wave[2])})",
            "print miss"], deck)
        if printed(log, "miss", deck) != [0.0]:
            raise SimulationError(f"{deck}: {exact(vdd)} and "
                                  f"{exact(wave[2])} miss the parsed values")
        return vdd, wave[2]

    def run(self, job, vdd, length):
        """One job, with the supply and ramp length as the probe read
        them from a deck."""
        for name in job.tables:
            (self.folder / name).unlink(missing_ok=True)
        deck = self.folder / f"{job.name}.sp"
        deck.write_text(job.deck)
        first, second = (exact(vdd) if level else "0"
                         for level in job.wave[1:])
        supply = exact(vdd)
        log = self.order([
            f"alter vdd dc = {supply}",
            f"alter vvdut dc = {supply}",
            "let ramp = vector(4)",
            "let ramp[0] = 0",
            f"let ramp[1] = {first}",
            f"let ramp[2] = {exact(length)}",
            f"let ramp[3] = {second}",
            "alter @vin[pwl] = ramp",
            f"let miss = abs(@vdd[dc] - {supply}) "
            f"+ abs(@vvdut[dc] - {supply}) "
            "+ vecmax(abs(@vin[pwl] - ramp))",
            "print miss",
            *job.commands], deck)
        if printed(log, "miss", deck) != [0.0]:
            raise SimulationError(f"{deck}: the session's sources differ "
                                  "from the deck's")
        return Result({}, {name: read.table(self.folder / name, deck)
                           for name in job.tables})


class Sessions:
    """Sessions of every chain in use, on the workers of a pool that also
    runs the plain decks. A job already run, with the same chain and the
    same commands, is answered from its first result, because every run
    starts from the freshly loaded chain."""

    def __init__(self, root, jobs, ngspice="ngspice"):
        self.pool = Pool(Path(root) / "decks", jobs, ngspice)
        self.root = Path(root) / "sessions"
        if self.root.exists():
            shutil.rmtree(self.root)
        self.idle = {}
        self.results = {}
        self.values = {}
        self.started = 0
        self.simulated = 0
        self.repeats = 0
        self.lock = threading.Lock()

    @property
    def count(self):
        return self.pool.count + self.simulated

    def run(self, task):
        return self.pool.run(task)

    def each(self, function, items):
        return self.pool.each(function, items)

    def simulate(self, job):
        key = (job.circuit, job.supply, job.wave, tuple(job.commands),
               tuple(job.tables))
        session = None
        with self.lock:
            if key in self.results:
                self.repeats += 1
                return self.results[key]
            waiting = self.idle.get(job.circuit)
            if waiting:
                session = waiting.pop()
            else:
                self.started += 1
                number = self.started
            probed = (job.supply, job.wave[0])
            values = self.values.get(probed)
        try:
            if session is None:
                session = ChainSession(self.root / f"session{number}",
                                  job.circuit, self.pool.environment)
            if values is None:
                values = session.probe(f"{job.name}_probe", *probed)
            result = session.run(job, *values)
        except BaseException:
            if session is not None:
                session.close()
            raise
        with self.lock:
            self.simulated += 1
            self.values[probed] = values
            self.results[key] = result
            self.idle.setdefault(job.circuit, []).append(session)
        return result

    def close(self):
        with self.lock:
            sessions = [session for waiting in self.idle.values()
                        for session in waiting]
            self.idle = {}
        for session in sessions:
            session.close()


# ---- one supply point ------------------------------------------------------
class Study:
    def __init__(self, runner, netlists, cells=CELLS, ramp=None,
                 descriptions=ROOT / "cells"):
        self.runner = runner
        self.corners = {corner.name: corner for corner in kit.corners()}
        self.netlists, self.stages = {}, {}
        for cell in cells:
            found = extracted.netlist(Path(netlists) / f"{cell}.spice", cell)
            try:
                info = read_info(Path(descriptions) / cell / "cell.toml")
            except NetlistError as error:
                raise StudyError(str(error)) from None
            self.netlists[cell] = found
            self.stages[cell] = fo4.stages(info, found)
        self.ramp = ramp
        self.records = {}
        self.circuits = {}

    def pairs(self):
        return [(cell, corner) for cell in self.netlists
                for corner in self.corners]

    def deck(self, corner, vdd, stage, edge, window, dc=True, tran=True):
        return bench(stage, self.corners[corner], vdd, edge, window,
                     self.ramp, dc, tran)

    def simulate(self, name, cell, corner, vdd, stage, edge, window,
                 dc=False, tran=True):
        """Tables of one run, in a session when the runner keeps them and
        as a batch deck otherwise."""
        deck = self.deck(corner, vdd, stage, edge, window, dc, tran)
        tables = ["dc.dat"] * dc + ["bench.dat"] * tran
        simulate = getattr(self.runner, "simulate", None)
        if simulate is None:
            return self.runner.run(Task(name, deck, tables=tables)).tables
        key = (cell, corner, stage.pin, stage.label())
        if key not in self.circuits:
            self.circuits[key] = session_circuit(
                stage, self.corners[corner], self.ramp)
        _, length, levels = wave(stage, edge, self.ramp)
        return simulate(Job(name, self.circuits[key],
                            supply_text(self.corners[corner], vdd),
                            (length, *levels),
                            analyses(stage, vdd, window, self.ramp, dc,
                                     tran), tables, deck)).tables

    def edge(self, cell, corner, vdd, stage, edge, rung, dc=True):
        """The ladder of one edge. With dc, its first run sweeps the DC
        states ahead of the transient. They do not depend on the edge or
        the window, so the point sweeps them once per stage. Sessions sweep
        them alone first, so that a state off its rail fails the point
        before any transient runs, and sweep them again ahead of the first
        transient, whose operating point starts from the swept one in a
        batch deck too."""
        name = f"{cell}_{corner}_{vdd:.4f}_{stage.pin}_{edge}"
        if dc and getattr(self.runner, "simulate", None) is not None:
            window = FIRST_WINDOW * 2 ** rung
            tables = self.simulate(f"{name}_dc", cell, corner, vdd, stage,
                                   edge, window, dc=True, tran=False)
            reason = dc_levels(tables["dc.dat"], vdd, stage.sense,
                               self.ramp is None)
            if reason:
                return Edge(stage.pin, edge, False, reason, window, rung)

        while True:
            window = FIRST_WINDOW * 2 ** rung
            tables = self.simulate(f"{name}_{rung}", cell, corner, vdd,
                                   stage, edge, window, dc=dc)
            if dc:
                reason = dc_levels(tables["dc.dat"], vdd, stage.sense,
                                   self.ramp is None)
                if reason:
                    return Edge(stage.pin, edge, False, reason, window, rung)
                dc = False

            result, longer = judge(tables["bench.dat"], vdd, stage.pin,
                                   stage.sense, edge, window)
            result.rung = rung
            if result.working or not longer:
                return result
            if rung == DOUBLINGS:
                result.reason += (f" (window at its limit of {DOUBLINGS} "
                                  "doublings)")
                return result
            rung += 1

    def point(self, cell, corner, vdd, search=None):
        """One supply. The bisection passes its own open record, which the
        point writes. Every other point reads the closed record."""
        vdd = round(vdd, 4)
        record = self.records.get((cell, corner)) if search is None \
            else search
        if record is not None and not record.closed and record is not search:
            raise StudyError(f"{cell} {corner} {vdd:.4f} V: the bisection "
                             "is still running")
        rung = hint(record, vdd)
        edges = []
        for stage in self.stages[cell]:
            pair = []
            for edge in ("rise", "fall"):
                result = self.edge(cell, corner, vdd, stage, edge, rung,
                                   dc=edge == "rise")
                edges.append(result)
                if not result.working:
                    return Point(cell, corner, vdd, False,
                                 f"{stage.pin} {edge}: {result.reason}",
                                 edges=edges)
                rung = max(rung, result.rung)
                pair.append(result)
            attach_leakage(*pair, RAMP if self.ramp is None else self.ramp)
        if search is not None:
            search.write(vdd, min(result.rung for result in edges))
        return Point(cell, corner, vdd, True, "", worst(edges, "delay"),
                     worst(edges, "energy"), edges)

    def lowest(self, cell, corner):
        if (cell, corner) in self.records:
            raise StudyError(f"{cell} {corner}: bisected twice")
        record = self.records[(cell, corner)] = Record()
        try:
            return bisect(lambda vdd: self.point(cell, corner, vdd,
                                                 record).working)
        finally:
            record.closed = True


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
            + fo4.FANOUT * (gate_capacitance(netlist, pin)
                        + wiring_capacitance(netlist, pin)))


def on_resistance(runner, netlist, corner, vdd, pull):
    """Mean of V/I at the start and middle of the output swing, from a DC
    run of the inverter with its output held by a source."""
    if netlist.ports != ["A", OUTPUT, "VDD", "VSS"]:
        raise StudyError(f"{netlist.name}: not an inverter's ports")
    gate, start = ("{vdd}", vdd) if pull == "down" else (0, 0.0)
    middle = vdd / 2
    deck = "\n".join([
        f"* {netlist.name} pull-{pull} on-current, {corner.name}",
        *kit.header(corner, vdd),
        f".include {netlist.path.resolve()}",
        "vdd vdd 0 {vdd}",
        f"vin in 0 {gate}",
        "vout out 0 0",
        f"xon in out vdd 0 {netlist.name}",
        ".control",
        "set num_threads = 1",
        f"dc vout {start:.4f} {middle:.4f} {middle - start:.4f}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata on.dat i(vout)",
        "quit",
        ".endc",
        ".end",
        "",
    ])
    task = Task(f"{netlist.name}_{corner.name}_pull_{pull}", deck,
                tables=["on.dat"])
    columns = runner.run(task).tables["on.dat"]
    if "i(vout)" not in columns or len(columns["i(vout)"]) != 2:
        raise StudyError(f"pull-{pull} run has no two points of i(vout)")
    current = [abs(value) for value in columns["i(vout)"]]
    if min(current) <= 0:
        raise StudyError(f"no pull-{pull} on-current")
    across = [abs(vdd - start), abs(vdd - middle)] if pull == "up" \
        else [start, middle]
    return sum(volts / amps for volts, amps in zip(across, current)) / 2


def hand_rows(measured, hand, factor=FACTOR, fall_max=FALL_MAX):
    """Gated rows of the delays and edge energies against hand values,
    each under its own key of the pending file.

    measured: delay_fall, delay_rise, energy_rise, energy_fall
    hand:     delay_fall, delay_rise, cv2
    """
    for name in ("delay_fall", "delay_rise", "energy_rise", "energy_fall"):
        measure(measured, name)
    for name in ("delay_fall", "delay_rise", "cv2"):
        if measure(hand, name) <= 0:
            raise StudyError(f"hand {name} is not positive")
    rows = []
    for edge in ("fall", "rise"):
        ratio = measured[f"delay_{edge}"] / hand[f"delay_{edge}"]
        rows.append(Row(f"{HAND_PREFIX}:delay:{edge}",
                        1 / factor <= ratio <= factor,
                        f"delay_{edge} {ratio:.2f} times the hand value"))
    ratio = measured["energy_rise"] / hand["cv2"]
    rows.append(Row(f"{HAND_PREFIX}:energy:rise",
                    1 / factor <= ratio <= factor,
                    f"rising energy {ratio:.2f} times C V^2"))
    ratio = measured["energy_fall"] / hand["cv2"]
    rows.append(Row(f"{HAND_PREFIX}:energy:fall", ratio < fall_max,
                    f"falling energy {ratio:.2f} times C V^2, not under "
                    f"{fall_max}"))
    return rows


def hand_check(measured, hand, factor=FACTOR, fall_max=FALL_MAX):
    """Failures of measured delays and edge energies against hand values."""
    return [row.reason for row in hand_rows(measured, hand, factor, fall_max)
            if not row.passed]


def hand_comparison(study):
    netlist = study.netlists[HAND_CELL]
    corner = study.corners[HAND_CORNER]
    vdd = HAND_SUPPLY
    point = study.point(HAND_CELL, HAND_CORNER, vdd)
    if not point.working:
        raise StudyError(f"{HAND_CELL} not working at {vdd} V: "
                         f"{point.reason}")
    edges = {edge.edge: edge for edge in point.edges}
    capacitance = load_capacitance(netlist, "A")
    down = on_resistance(study.runner, netlist, corner, vdd, "down")
    up = on_resistance(study.runner, netlist, corner, vdd, "up")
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
# A pair's check sweep starts as soon as its own bisection has closed its
# record, while the other bisections still run. Every sweep point reads
# that closed record only, so the order in which the runs finish changes
# no window.
def search(study, jobs, window):
    """Bisected supply and check sweep of every pair. window(pair, value)
    gives the ends of the pair's sweep."""
    found, points = {}, {}
    with ThreadPoolExecutor(jobs) as executor:
        items = {executor.submit(study.lowest, *pair): pair
                 for pair in study.pairs()}
        order = list(items)
        running = set(items)
        while running:
            done, running = wait(running, return_when=FIRST_COMPLETED)
            if any(future.exception() is not None for future in done):
                break
            for future in done:
                item = items[future]
                if len(item) == 3:
                    points[item] = future.result()
                    continue
                found[item] = future.result()
                for vdd in grid(*window(item, found[item])):
                    point = executor.submit(study.point, *item, vdd)
                    items[point] = (*item, vdd)
                    order.append(point)
                    running.add(point)

        # the first failure in submission order is raised once the runs
        # already started have ended, and the rest are not started
        for future in order:
            future.cancel()
        wait(order)
        for future in order:
            if not future.cancelled() and future.exception() is not None:
                raise future.exception()

    pairs = study.pairs()
    swept = {pair: sorted((point for item, point in points.items()
                           if item[:2] == pair), key=lambda point: point.vdd)
             for pair in pairs}
    return {pair: found[pair] for pair in pairs}, swept


def each_point(study, pool, jobs):
    return pool.each(lambda job: study.point(*job), jobs)


def supply_sweep(study, pool, found):
    jobs = [(cell, corner, vdd) for (cell, corner), value in found.items()
            for vdd in sweep_supplies(value)]
    sweeps = {}
    for point in each_point(study, pool, jobs):
        if not point.working:
            raise StudyError(f"{point.cell} {point.corner} {point.vdd} V: "
                             f"{point.reason}")
        sweeps.setdefault((point.cell, point.corner), []).append(point)
    return sweeps


def check_agreement(found, swept):
    rows, failed = [], False
    for pair in found:
        agrees, reason = agreement(found[pair], [(point.vdd, point.working)
                                                 for point in swept[pair]])
        failed |= not agrees
        rows.append((*pair, found[pair], agrees, reason))
    return rows, failed


# ---- reports ---------------------------------------------------------------
def ps(seconds):
    return f"{seconds * 1e12:.0f}"


def fj(joules):
    return f"{joules * 1e15:.1f}"


def by_cell(found):
    """Worst corner of each cell, and the worst cell of the library."""
    cells = {}
    for (cell, corner), value in found.items():
        cells.setdefault(cell, {})[corner] = value
    per_cell = {cell: highest(values) for cell, values in cells.items()}
    library = highest({cell: value for cell, (_, value) in per_cell.items()})
    return per_cell, library


def print_summary(found, rows, hand_result, runner, out=sys.stdout):
    print("cell      corner  lowest (V)  dense sweep", file=out)
    for cell, corner, lowest, agrees, reason in rows:
        print(f"{cell:<9} {corner:<7} {lowest:>9.3f}   "
              f"{'agrees' if agrees else 'DISAGREES'}, {reason}", file=out)
    per_cell, library = by_cell(found)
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
    print(f"{runner.count} ngspice runs, {runner.started} sessions, "
          f"{runner.repeats} repeats taken from the first run", file=out)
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


def document(found, rows, sweeps, hand_result, source, corners):
    per_cell, library = by_cell(found)
    names = [corner.name for corner in corners]
    first, *others = corners
    runs_at = (f"The {first.name} corner is run at {first.temp:g} C"
               + "".join(f" and the {corner.name} corner at "
                         f"{corner.temp:g} C" for corner in others))
    stays_at = " and ".join(f"{corner.vdd:.2f} V ({corner.name})"
                            for corner in corners)
    text = [
        "<!-- generated by atvorn/study/supply.py (make study); "
        "do not edit -->",
        "# Atvorn Supply Study",
        "",
        "Each cell is run in the FO4 chain of the signoff bench (Atvorn "
        "Simulation Layer, section 4) on the netlist written by `signoff "
        "extract`. An ideal 50 ps ramp drives a copy of the cell, which "
        "drives the cell under test, and its output drives four copies, "
        "each loaded by four more. Inputs that do not switch are tied to "
        "the level at which the switching input moves the output. The "
        "signoff bench uses 100 ps ramps, and the copy between the ramp "
        "and the cell under test makes the cell's own input edge differ "
        f"little between the two. {runs_at}. The library's corners stay "
        f"at {stays_at}.",
        "",
        f"Every figure below comes from {source}.",
        "",
        "## 1 Lowest Working Supply",
        "",
        "A supply is working when, for every input and both edges, the "
        "driver, the cell and both load ranks settle within 10 % of their "
        "rails and hold there for the second half of the run. A run lasts "
        f"at least {DELAYS} delays and is doubled until the outputs settle, "
        f"at most {DOUBLINGS} times from {FIRST_WINDOW * 1e9:.0f} ns. Each "
        "run first holds its input source at 0 and at VDD, and a point "
        "whose DC levels already lie outside the band fails at once. The "
        "lowest working supply is bisected to 5 mV between 0.05 V and "
        "3.3 V, and a sweep in 5 mV steps from "
        f"{FULL_WINDOW[0]:.2f} V to {FULL_WINDOW[1]:.2f} V checks it. Both "
        "agree when the bisected value is the least supply from which every "
        "swept point to the top of the sweep works, within one step.",
        "",
        "Every point after the bisection starts its window at the rung "
        "that worked at the two nearest supplies of its own cell and "
        "corner's bisection, extrapolated in the log of the window. The "
        "figures therefore do not depend on the order in which the runs "
        "finish.",
        "",
        "The lowest working supplies are given in the table below.",
        "",
        "| Cell | " + " | ".join(f"{name} (V)" for name in names)
        + " | Cell (V) | " + " | ".join(f"Sweep at {name}" for name in names)
        + " |",
        "|---|" + "---|" * (2 * len(names) + 1),
    ]
    verdict = {(cell, corner): ("agrees" if agrees else "disagrees")
               + f", {reason}" for cell, corner, _, agrees, reason in rows}
    for cell, (corner, value) in per_cell.items():
        text.append(f"| {cell} | "
                    + " | ".join(f"{found[(cell, name)]:.3f}"
                                 for name in names)
                    + f" | {value:.3f} ({corner}) | "
                    + " | ".join(verdict[(cell, name)] for name in names)
                    + " |")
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
    parser.add_argument("--pending", default=str(pending.PENDING),
                        help="listed misses of the hand comparison")
    options = parser.parse_args(argv)

    jobs = max(1, min(options.jobs, 3, len(os.sched_getaffinity(0))))
    out = Path(options.out)
    pool = None
    try:
        listed = pending.read(options.pending)
        pool = Sessions(out / "runs", jobs)
        study = Study(pool, options.netlists)
        if options.ci:
            def window(pair, value):
                return (round(value - DENSE_SIDE, 4),
                        round(value + DENSE_SIDE, 4))
        else:
            def window(pair, value):
                return FULL_WINDOW
        found, swept = search(study, jobs, window)
        rows, disagrees = check_agreement(found, swept)
        hand_result = hand_comparison(study)
        verdict = pending.judge(HAND_PREFIX, hand_rows(*hand_result[:2]),
                                options.pending, listed)
        sweeps = {} if options.ci else supply_sweep(study, pool, found)
    except (StudyError, SimulationError, PendingError) as error:
        print(f"supply study: {error}", file=sys.stderr)
        return 1
    finally:
        if pool is not None:
            pool.close()

    print_summary(found, rows, hand_result, pool)
    print("\n".join(verdict.lines()))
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
        source = runs.describe("make study", SOURCES)
        Path(options.svg).write_text(svg(sweeps, source))
        Path(options.doc).write_text(document(found, rows, sweeps,
                                              hand_result, source,
                                              list(study.corners.values())))
    return 1 if disagrees or not verdict.passed else 0


if __name__ == "__main__":
    sys.exit(main())
