# ----------------------------------------------------------------------------
# test_supply.py : supply study pickers, judgement and hand check
# ----------------------------------------------------------------------------
import json
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import asdict
from pathlib import Path

import pytest

from atvorn import ROOT
from atvorn.netlist import CELLS, read_info
from atvorn.spice import SimulationError, extracted, fo4, kit, session
from atvorn.spice.pool import Pool, Result, Task
from atvorn.study import supply
from atvorn.study.supply import StudyError

STEP     = supply.STEP
NETLISTS = Path(__file__).resolve().parent / "cases" / "supply"
NODES    = ("a", "y", "l1", "t1_1")


# ---- agreement of bisection and sweep ---------------------------------------
def sweep(lowest, low=0.10, high=0.20):
    return [(vdd, vdd >= lowest - 1e-9) for vdd in supply.grid(low, high)]


def test_agreement_same_value():
    assert supply.agreement(0.150, sweep(0.150))[0]


@pytest.mark.parametrize("offset", [STEP, -STEP])
def test_agreement_one_step_apart(offset):
    assert supply.agreement(round(0.150 + offset, 4), sweep(0.150))[0]


@pytest.mark.parametrize("offset", [2 * STEP, -2 * STEP])
def test_agreement_two_steps_apart(offset):
    assert not supply.agreement(round(0.150 + offset, 4), sweep(0.150))[0]


def test_agreement_failing_point_above():
    points = [(vdd, working if vdd != 0.180 else False)
              for vdd, working in sweep(0.150)]
    agrees, reason = supply.agreement(0.150, points)
    assert not agrees and "0.180" in reason


def test_agreement_top_fails():
    points = [(vdd, False) for vdd, _ in sweep(0.150)]
    assert not supply.agreement(0.150, points)[0]


@pytest.mark.parametrize("points", [
    [],
    [(0.15, None), (0.16, True)],
    [(0.15, "yes"), (0.16, True)],
    [("0.15", True)],
    [(float("nan"), True)],
])
def test_agreement_missing_or_garbled(points):
    with pytest.raises(StudyError):
        supply.agreement(0.150, points)


def test_agreement_missing_bisection():
    with pytest.raises(StudyError):
        supply.agreement(None, sweep(0.150))


# ---- corner, cell and worst pickers ------------------------------------------
@pytest.mark.parametrize("values, expected", [
    ({"tt": 0.130, "ss": 0.150}, ("ss", 0.150)),
    ({"tt": 0.150, "ss": 0.130}, ("tt", 0.150)),
    ({"INV_X1": 0.13, "NAND2_X1": 0.14, "NOR2_X1": 0.16}, ("NOR2_X1", 0.16)),
    ({"INV_X1": 0.16, "NAND2_X1": 0.14, "NOR2_X1": 0.13}, ("INV_X1", 0.16)),
])
def test_highest(values, expected):
    assert supply.highest(values) == expected


@pytest.mark.parametrize("values", [{}, {"tt": None, "ss": 0.15},
                                    {"tt": "0.13", "ss": 0.15}])
def test_highest_missing_or_garbled(values):
    with pytest.raises(StudyError):
        supply.highest(values)


@pytest.mark.parametrize("name", ["delay", "energy"])
def test_worst_both_orders(name):
    low, high = {name: 1.0e-10}, {name: 2.0e-10}
    assert supply.worst([low, high], name) == 2.0e-10
    assert supply.worst([high, low], name) == 2.0e-10


@pytest.mark.parametrize("items", [[], [{"delay": 1e-10}, {"delay": None}],
                                   [{"delay": 1e-10}, {}],
                                   [{"delay": "1e-10"}],
                                   [{"delay": float("inf")}]])
def test_worst_missing_or_garbled(items):
    with pytest.raises(StudyError):
        supply.worst(items, "delay")


def test_least_both_orders():
    cheap = supply.Point("INV_X1", "tt", 0.5, True, delay=2e-9, energy=1e-15)
    dear = supply.Point("INV_X1", "tt", 1.0, True, delay=1e-9, energy=4e-15)
    for points in ([cheap, dear], [dear, cheap]):
        assert supply.least(points, lambda p: supply.measure(p, "energy")) \
            is cheap
        assert supply.least(points, lambda p: p.energy * p.delay) is cheap


def test_least_garbled():
    broken = supply.Point("INV_X1", "tt", 0.5, True, delay=2e-9, energy=None)
    with pytest.raises(StudyError):
        supply.least([broken], lambda p: supply.measure(p, "energy"))


# ---- bisection -----------------------------------------------------------------
@pytest.mark.parametrize("threshold", [0.130, 0.135, 0.600, 3.300])
def test_bisect_finds_threshold(threshold):
    assert supply.bisect(lambda vdd: vdd >= threshold - 1e-9) == threshold


def test_bisect_not_working_at_top():
    with pytest.raises(StudyError):
        supply.bisect(lambda vdd: False)


@pytest.mark.parametrize("threshold", [3.305, 5.0])
def test_bisect_working_only_above_top(threshold):
    with pytest.raises(StudyError, match="not working at 3.300 V"):
        supply.bisect(lambda vdd: vdd >= threshold - 1e-9)


def test_sweep_supplies():
    supplies = supply.sweep_supplies(0.15)
    assert supplies[0] == 0.15 and supplies[-1] == 3.3
    assert all(b / a <= 1.1 + 1e-3 for a, b in zip(supplies, supplies[1:]))


# ---- judgement of an edge --------------------------------------------------
def trace(vdd=1.0, final=None, settle=0.2e-9, window=2e-9, drift=None,
          edge="rise", sense=-1):
    """Edge of the cell's output y, with a, l1 and t1_1 moving in turn."""
    times = [index * window / 100 for index in range(101)]
    high = edge == "rise"
    ends = {"a": high == (sense > 0), "y": high, "l1": high == (sense > 0),
            "t1_1": high}

    def ramp(node, at):
        bottom = 0.0 if ends[node] else vdd
        top = vdd - bottom
        if node == "y" and final is not None:
            top = final
        return [bottom + min(max((time - at) / settle, 0.0), 1.0)
                * (top - bottom) for time in times]

    columns = {"time": times, "v(a)": ramp("a", 0.0),
               "v(y)": ramp("y", 0.05e-9), "v(l1)": ramp("l1", 0.1e-9),
               "v(t1_1)": ramp("t1_1", 0.15e-9),
               "i(vvdut)": [-1e-6 if time < 0.4e-9 else -1e-12
                            for time in times]}
    if drift is not None:
        columns["v(y)"][-1] = drift
    return columns


def test_judge_working():
    edge, _ = supply.judge(trace(), 1.0, "A", -1, "rise", 2e-9)
    assert edge.working and edge.delay == pytest.approx(0.05e-9, rel=0.05,
                                                        abs=0)


def test_judge_just_outside_band():
    edge, longer = supply.judge(trace(final=0.899), 1.0, "A", -1, "rise",
                                2e-9)
    assert not edge.working and longer


def test_judge_just_inside_band():
    edge, _ = supply.judge(trace(final=0.901), 1.0, "A", -1, "rise", 2e-9)
    assert edge.working


def test_judge_drifts_off():
    edge, longer = supply.judge(trace(drift=0.85), 1.0, "A", -1, "rise",
                                2e-9)
    assert not edge.working and longer


def test_judge_wrong_start_is_final():
    columns = trace()
    columns["v(l1)"][0] = 0.5
    edge, longer = supply.judge(columns, 1.0, "A", -1, "rise", 2e-9)
    assert not edge.working and not longer


def test_judge_short_window():
    edge, longer = supply.judge(trace(window=0.4e-9, settle=0.02e-9), 1.0,
                                "A", -1, "rise", 0.4e-9)
    assert not edge.working and longer


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_judge_follows_the_sense_of_the_stage(edge):
    buffer = trace(edge=edge, sense=1)
    found, _ = supply.judge(buffer, 1.0, "A", 1, edge, 2e-9)
    assert found.working
    found, longer = supply.judge(buffer, 1.0, "A", -1, edge, 2e-9)
    assert not found.working and not longer and "a starts" in found.reason


@pytest.mark.parametrize("column", ["v(y)", "v(t1_1)", "i(vvdut)", "time"])
def test_judge_missing_column(column):
    columns = trace()
    del columns[column]
    with pytest.raises(StudyError):
        supply.judge(columns, 1.0, "A", -1, "rise", 2e-9)


def test_judge_truncated_run():
    columns = {name: values[:50] for name, values in trace().items()}
    with pytest.raises(StudyError):
        supply.judge(columns, 1.0, "A", -1, "rise", 2e-9)


@pytest.mark.parametrize("fraction, accepted", [(0.9995, True),
                                                 (0.998, False)])
def test_judge_run_end(fraction, accepted):
    columns = trace()
    columns["time"] = [time * fraction for time in columns["time"]]
    if not accepted:
        with pytest.raises(StudyError):
            supply.judge(columns, 1.0, "A", -1, "rise", 2e-9)
        return
    edge, _ = supply.judge(columns, 1.0, "A", -1, "rise", 2e-9)
    assert edge.working and edge.end == columns["time"][-1]


# ---- final levels ----------------------------------------------------------
def test_levels_of_an_inverting_and_a_following_stage():
    assert supply.levels("rise", -1) == {"a": False, "y": True,
                                         "l1": False, "t1_1": True}
    assert supply.levels("fall", 1) == dict.fromkeys(NODES, False)


@pytest.mark.parametrize("edge, sense, shaper, expected", [
    ("rise", -1, True,  True),
    ("rise", -1, False, False),
    ("fall", -1, False, True),
    ("rise", 1,  True,  True),
    ("rise", 1,  False, True),
    ("fall", 1,  True,  False),
])
def test_source_level(edge, sense, shaper, expected):
    assert supply.source_level(edge, sense, shaper) is expected


# ---- DC levels -------------------------------------------------------------
def dc_table(vdd=1.0, low=(1, 0, 1, 0)):
    """DC result with the source at 0 and at vdd; low holds the levels of
    a, y, l1 and t1_1 with the source at 0."""
    table = {"v-sweep": [0.0, vdd]}
    for node, level in zip(NODES, low):
        table[f"v({node})"] = [level * vdd, (1 - level) * vdd]
    return table


@pytest.mark.parametrize("sense, shaper, low", [(-1, True,  (1, 0, 1, 0)),
                                                (-1, False, (0, 1, 0, 1)),
                                                (1,  True,  (0, 0, 0, 0)),
                                                (1,  False, (0, 0, 0, 0))])
def test_dc_levels_at_their_rails(sense, shaper, low):
    assert supply.dc_levels(dc_table(3.3, low), 3.3, sense, shaper) == ""


def test_dc_levels_of_the_other_sense_fail():
    reason = supply.dc_levels(dc_table(), 1.0, 1, True)
    assert reason.startswith("DC level of a 1.000 V with the input at 0 V")


@pytest.mark.parametrize("row, node", [(0, "a"), (0, "t1_1"), (1, "y"),
                                       (1, "l1")])
@pytest.mark.parametrize("shift, fails", [(0.101, True), (0.099, False)])
def test_dc_level_band(row, node, shift, fails):
    table = dc_table()
    value = table[f"v({node})"][row]
    table[f"v({node})"][row] = value - shift if value else shift
    reason = supply.dc_levels(table, 1.0, -1)
    assert bool(reason) is fails
    if fails:
        assert f"DC level of {node}" in reason


@pytest.mark.parametrize("change", [
    lambda table: table.pop("v(l1)"),
    lambda table: table.pop("v-sweep"),
    lambda table: table.update({"v-sweep": [0.0, 0.5]}),
    lambda table: table.update({"v-sweep": [0.0, 0.5, 1.0]}),
])
def test_dc_result_missing_or_garbled(change):
    table = dc_table()
    change(table)
    with pytest.raises(StudyError):
        supply.dc_levels(table, 1.0, -1)


# ---- stand-in pool ---------------------------------------------------------
def deck_point(deck):
    """Supply, output edge and window of a supply study deck. A deck of the
    DC states alone has no window."""
    vdd = float(re.search(r"^\.param vdd=(\S+)$", deck, re.M).group(1))
    edge = re.search(r"output (rise|fall)", deck.splitlines()[0]).group(1)
    window = re.search(r"^tran \S+ (\S+)", deck, re.M)
    return vdd, edge, float(window.group(1)) if window else None


class Ladder:
    """Stand-in sessions whose edges settle from a window of
    settle_from(vdd) on, with the DC result dc(vdd)."""

    def __init__(self, settle_from=None, dc=dc_table, order=list):
        self.settle_from = settle_from
        self.dc = dc
        self.order = order
        self.tasks = []
        self.started = 0
        self.repeats = 0

    @property
    def count(self):
        return len(self.tasks)

    @property
    def windows(self):
        return [deck_point(task.deck)[2] for task in self.tasks
                if "bench.dat" in task.tables]

    def simulate(self, job):
        vdd, edge, window = deck_point(job.deck)
        self.tasks.append(job)
        tables = {}
        if "dc.dat" in job.tables:
            tables["dc.dat"] = self.dc(vdd)
        if "bench.dat" in job.tables:
            settles = self.settle_from is not None \
                and window >= self.settle_from(vdd) * (1 - 1e-6)
            drift = None if settles else (0.85 if edge == "rise"
                                          else 0.15) * vdd
            tables["bench.dat"] = trace(vdd, window=window, edge=edge,
                                        drift=drift)
        return Result({}, tables)

    def close(self):
        self.closed = True

    def each(self, function, items):
        """function on the items in the given order, results in theirs."""
        items = list(items)
        found = {}
        for index in self.order(range(len(items))):
            found[index] = function(items[index])
        return [found[index] for index in range(len(items))]


# ---- window ladder ---------------------------------------------------------
def test_ladder_doubles_once_to_settle():
    runner = Ladder(settle_from=lambda vdd: 4e-9)
    study = supply.Study(runner, NETLISTS, ["INV_X1"])
    stage = study.stages["INV_X1"][0]
    edge = study.edge("INV_X1", "tt", 1.0, stage, "rise", 0)
    assert edge.working and edge.rung == 1
    assert edge.window == 4e-9
    assert runner.windows == [2e-9, 4e-9]


def test_ladder_stops_after_28_doublings():
    runner = Ladder()
    study = supply.Study(runner, NETLISTS, ["INV_X1"])
    stage = study.stages["INV_X1"][0]
    edge = study.edge("INV_X1", "tt", 1.0, stage, "rise", 0)
    assert not edge.working and edge.rung == 28
    assert "limit of 28 doublings" in edge.reason
    assert runner.count == 30 and len(runner.windows) == 29
    assert edge.window == pytest.approx(0.536870912, rel=1e-12, abs=0)


def off_rail(shift, row=0, node="y"):
    """DC result with one node moved off its rail by shift times vdd."""
    def dc(vdd):
        table = dc_table(vdd)
        value = table[f"v({node})"][row]
        table[f"v({node})"][row] = value - shift * vdd if value \
            else shift * vdd
        return table
    return dc


def test_dc_level_just_outside_fails_the_point_at_once():
    runner = Ladder(settle_from=lambda vdd: 2e-9, dc=off_rail(0.101))
    study = supply.Study(runner, NETLISTS, ["INV_X1"])
    point = study.point("INV_X1", "tt", 1.0)
    assert not point.working
    assert point.reason.startswith("A rise: DC level of y 0.101 V")
    assert runner.count == 1 and point.edges[0].rung == 0


def test_dc_level_just_inside_lets_the_point_run():
    runner = Ladder(settle_from=lambda vdd: 2e-9, dc=off_rail(0.099))
    study = supply.Study(runner, NETLISTS, ["INV_X1"])
    point = study.point("INV_X1", "tt", 1.0)
    assert point.working
    assert runner.count == 3


def test_dc_level_fails_before_the_window_would_double():
    runner = Ladder(dc=off_rail(0.2, row=1, node="t1_1"))
    study = supply.Study(runner, NETLISTS, ["INV_X1"])
    point = study.point("INV_X1", "tt", 1.0)
    assert "DC level of t1_1" in point.reason and runner.count == 1


def test_dc_states_are_swept_once_per_stage():
    runner = Ladder(settle_from=lambda vdd: 2e-9)
    study = supply.Study(runner, NETLISTS, ["INV_X1"])
    assert study.point("INV_X1", "tt", 1.0).working
    assert [task.tables for task in runner.tasks] == [
        ["dc.dat"], ["dc.dat", "bench.dat"], ["bench.dat"]]
    assert ["dc vin" in task.deck for task in runner.tasks] == [
        True, True, False]
    assert ["tran " in task.deck for task in runner.tasks] == [
        False, True, True]


def test_doubled_window_runs_without_the_dc_sweep():
    runner = Ladder(settle_from=lambda vdd: 4e-9)
    study = supply.Study(runner, NETLISTS, ["INV_X1"])
    stage = study.stages["INV_X1"][0]
    edge = study.edge("INV_X1", "tt", 1.0, stage, "rise", 0)
    assert edge.working and runner.windows == [2e-9, 4e-9]
    assert ["dc vin" in task.deck for task in runner.tasks] == [
        True, True, False]


class Plain(Ladder):
    """Stand-in pool of batch decks, without sessions."""
    simulate = None

    def run(self, task):
        return Ladder.simulate(self, task)


@pytest.mark.parametrize("dc", [dc_table, off_rail(0.2)])
def test_plain_pool_sweeps_the_dc_states_in_the_first_deck(dc):
    sessions = Ladder(settle_from=lambda vdd: 4e-9, dc=dc)
    by_session = supply.Study(sessions, NETLISTS, ["INV_X1"]).point(
        "INV_X1", "tt", 1.0)
    plain = Plain(settle_from=lambda vdd: 4e-9, dc=dc)
    by_deck = supply.Study(plain, NETLISTS, ["INV_X1"]).point(
        "INV_X1", "tt", 1.0)
    assert asdict(by_session) == asdict(by_deck)
    assert all(isinstance(task, Task) for task in plain.tasks)
    tables = [["bench.dat", "dc.dat"], ["bench.dat"], ["bench.dat"]]
    if not by_deck.working:
        tables = tables[:1]
    assert [sorted(task.tables) for task in plain.tasks] == tables
    if by_deck.working:
        assert [task.deck for task in plain.tasks] == [
            job.deck for job in sessions.tasks[1:]]
    else:
        assert [job.tables for job in sessions.tasks] == [["dc.dat"]]


# ---- first rung of a point -------------------------------------------------
@pytest.mark.parametrize("rungs, vdd, expected", [
    ({}, 0.3, 0),
    ({0.5: 3}, 0.2, 3),
    ({0.5: 0, 0.2: 6, 0.1: 10}, 0.16, 7),
    ({0.1: 10, 0.2: 6, 0.5: 0}, 0.16, 7),
    ({0.2: 20, 0.1: 26}, 0.05, 28),
    ({0.2: 2, 0.3: 1}, 3.3, 0),
])
def test_hint_from_the_two_nearest_supplies(rungs, vdd, expected):
    assert supply.hint(supply.Record(rungs), vdd) == expected


def test_hint_without_a_record():
    assert supply.hint(None, 0.2) == 0


def needed(vdd):
    """Window that settles an edge at a supply, growing faster than
    exponentially towards low supplies."""
    return 2e-9 * 2 ** min(28, int(2.0 / vdd))


def working_from(lowest):
    return lambda vdd: dc_table(vdd) if vdd >= lowest - 1e-9 else \
        off_rail(0.5)(vdd)


def first_windows(jobs):
    """First window of every check sweep point, and every point, with the
    bisection and the sweep on the given number of workers."""
    runner = Ladder(settle_from=needed, dc=working_from(0.15))
    study = supply.Study(runner, NETLISTS, ["INV_X1"])
    _, swept = supply.search(study, jobs, lambda pair, value: (0.10, 0.30))
    first = {}
    for task in runner.tasks:
        vdd, _, window = deck_point(task.deck)
        if window is not None:
            first.setdefault(vdd, set()).add(window)
    return first, {pair: [asdict(point) for point in points]
                   for pair, points in swept.items()}


def test_first_rung_does_not_depend_on_the_order_points_finish():
    one, one_points = first_windows(1)
    three, three_points = first_windows(3)
    assert len(one_points[("INV_X1", "tt")]) == 41
    assert one == three
    assert one_points == three_points


def test_check_points_read_the_record_and_never_write_it():
    runner = Ladder(settle_from=needed, dc=working_from(0.15))
    study = supply.Study(runner, NETLISTS, ["INV_X1"])
    written = {}

    def window(pair, value):
        written[pair] = list(study.records[pair].rungs.items())
        return (0.10, 0.30)

    found, swept = supply.search(study, 2, window)
    assert found == {("INV_X1", "tt"): 0.15, ("INV_X1", "ss"): 0.15}
    for pair, record in study.records.items():
        assert record.closed and len(written[pair]) > 3
        assert list(record.rungs.items()) == written[pair]
        assert sum(point.working for point in swept[pair]) == 31
        assert [point.vdd for point in swept[pair]] == supply.grid(0.10, 0.30)


class Failing(Ladder):
    """Stand-in whose runs at one supply raise."""

    def __init__(self, supply_at):
        super().__init__(settle_from=lambda vdd: 2e-9)
        self.supply_at = supply_at

    def simulate(self, job):
        if deck_point(job.deck)[0] == self.supply_at:
            raise SimulationError(f"{job.name}: planted failure")
        return super().simulate(job)


@pytest.mark.parametrize("supply_at", [3.3, 0.1])
def test_search_raises_the_failure_of_a_run(supply_at):
    study = supply.Study(Failing(supply_at), NETLISTS, ["INV_X1"])
    with pytest.raises(SimulationError, match="planted failure"):
        supply.search(study, 2, lambda pair, value: (0.05, 0.15))


def test_closed_record_refuses_a_write():
    record = supply.Record({0.2: 4})
    record.write(0.3, 2)
    record.closed = True
    with pytest.raises(StudyError, match="closed"):
        record.write(0.25, 3)
    assert record.rungs == {0.2: 4, 0.3: 2}


def test_point_beside_an_open_bisection_fails():
    runner = Ladder(settle_from=lambda vdd: 2e-9)
    study = supply.Study(runner, NETLISTS, ["INV_X1"])
    study.records[("INV_X1", "tt")] = supply.Record()
    with pytest.raises(StudyError, match="bisection is still running"):
        study.point("INV_X1", "tt", 1.0)
    assert runner.count == 0


def test_second_bisection_of_a_pair_fails():
    runner = Ladder(settle_from=lambda vdd: 2e-9)
    study = supply.Study(runner, NETLISTS, ["INV_X1"])
    assert study.lowest("INV_X1", "tt") == 0.05
    with pytest.raises(StudyError, match="bisected twice"):
        study.lowest("INV_X1", "tt")


# ---- energy integral -------------------------------------------------------
@pytest.mark.parametrize("time, values, end, expected", [
    ([0, 1, 2], [1, 1, 1], 2,   2.0),
    ([0, 1, 2], [1, 1, 1], 3,   2.0),
    ([0, 1, 2], [0, 2, 4], 1.5, 2.25),
    ([0, 1, 2], [4, 2, 0], 0.5, 1.75),
])
def test_integral(time, values, end, expected):
    assert supply.integral(time, values, end) == expected


# ---- energy of an edge -----------------------------------------------------
STATIC = 1e-12


def charged(first, last):
    """Rising edge whose cell draws 1 uA from sample first to last."""
    columns = trace()
    columns["i(vvdut)"] = [-1e-6 if first <= index <= last else -STATIC
                           for index in range(len(columns["time"]))]
    rise, _ = supply.judge(columns, 1.0, "A", -1, "rise", 2e-9)
    fall = supply.Edge("A", "fall", True, delay=1e-10, end=2e-9, drawn=0.0,
                       power_before=STATIC)
    supply.attach_leakage(rise, fall)
    return rise, columns


def test_energy_counts_tail_after_settle():
    rise, columns = charged(2, 20)
    assert rise.settle == pytest.approx(0.24e-9, rel=1e-9, abs=0)
    assert rise.end == columns["time"][-1]
    assert rise.energy == pytest.approx(1e-6 * 0.38e-9, rel=1e-4, abs=0)
    to_settle = -supply.integral(columns["time"], columns["i(vvdut)"],
                                 rise.settle)
    assert to_settle < 0.6 * rise.energy


@pytest.mark.parametrize("index, expected", [(13, 1e-6 * 0.02e-9),
                                             (100, 1e-6 * 0.01e-9)])
def test_energy_counts_pulse_just_past_settle_and_at_end(index, expected):
    rise, _ = charged(index, index)
    assert rise.settle < index * 0.02e-9
    assert rise.energy == pytest.approx(expected, rel=1e-3, abs=0)


def test_leakage_over_whole_run():
    rise = supply.Edge("A", "rise", True, delay=1e-10, end=2e-9,
                       drawn=5e-14, power_before=1e-9)
    fall = supply.Edge("A", "fall", True, delay=2e-10, end=4e-9,
                       drawn=1e-15, power_before=3e-9)
    supply.attach_leakage(rise, fall)
    middle = 1e-10 + supply.RAMP / 2
    assert rise.energy == pytest.approx(
        5e-14 - 1e-9 * middle - 3e-9 * (2e-9 - middle), rel=1e-9, abs=0)
    middle = 2e-10 + supply.RAMP / 2
    assert fall.energy == pytest.approx(
        1e-15 - 3e-9 * middle - 1e-9 * (4e-9 - middle), rel=1e-9, abs=0)


def test_leakage_split_at_middle_of_given_ramp():
    rise = supply.Edge("A", "rise", True, delay=1e-10, end=2e-9,
                       drawn=5e-14, power_before=1e-9)
    fall = supply.Edge("A", "fall", True, delay=2e-10, end=4e-9,
                       drawn=1e-15, power_before=3e-9)
    supply.attach_leakage(rise, fall, 4e-10)
    middle = 1e-10 + 2e-10
    assert rise.energy == pytest.approx(
        5e-14 - 1e-9 * middle - 3e-9 * (2e-9 - middle), rel=1e-9, abs=0)


def test_leakage_taken_off():
    rise, _ = supply.judge(trace(), 1.0, "A", -1, "rise", 2e-9)
    fall = supply.Edge("A", "fall", True, delay=1e-10, end=2e-9,
                       drawn=1e-17, power_before=2e-12)
    supply.attach_leakage(rise, fall)
    assert rise.energy < rise.drawn


@pytest.mark.parametrize("missing", ["power_before", "end", "drawn"])
def test_leakage_missing_measure(missing):
    rise = supply.Edge("A", "rise", True, delay=1e-10, end=2e-9,
                       drawn=1e-13, power_before=1e-12)
    fall = supply.Edge("A", "fall", True, delay=1e-10, end=2e-9,
                       drawn=1e-17, power_before=2e-12)
    setattr(rise, missing, None)
    with pytest.raises(StudyError):
        supply.attach_leakage(rise, fall)


# ---- hand capacitance ------------------------------------------------------
INVERTER = """* INV_X1, extracted by Magic
.subckt INV_X1 A Y VDD VSS
X0 Y A VSS VSS sg13_hv_nmos ad=0.2p pd=2u as=0.2p ps=2u w=1u l=0.5u
X1 Y A VDD VDD sg13_hv_pmos ad=0.4p pd=3u as=0.4p ps=3u w=2u l=0.5u
Cw0 A VSS 1e-15
Cw1 VDD Y 2e-15
.ends INV_X1
"""


def test_load_capacitance(tmp_path):
    path = tmp_path / "INV_X1.spice"
    path.write_text(INVERTER)
    netlist = extracted.netlist(path, "INV_X1")
    gates = (1e-6 * 0.5e-6 * supply.EPS_OX / supply.OXIDE["nmos"]
        + 2e-6 * 0.5e-6 * supply.EPS_OX / supply.OXIDE["pmos"])
    drains = (0.2e-12 * supply.AREA_CJ["nmos"] + 2e-6 * supply.SIDE_CJ["nmos"]
              + 0.4e-12 * supply.AREA_CJ["pmos"]
              + 3e-6 * supply.SIDE_CJ["pmos"])
    expected = 2e-15 + drains + 4 * (gates + 1e-15)
    assert supply.load_capacitance(netlist, "A") == pytest.approx(expected, rel=1e-9, abs=0)


# ---- testbench -------------------------------------------------------------
def stages(cell, folder=NETLISTS, cells=CELLS):
    netlist = extracted.netlist(Path(folder) / f"{cell}.spice", cell)
    return fo4.stages(read_info(Path(cells) / cell / "cell.toml"), netlist)


TT = kit.corner("tt")


@pytest.mark.parametrize("edge, wave", [("rise", "PWL(0 0 5.000e-11 {vdd})"),
                                        ("fall", "PWL(0 {vdd} 5.000e-11 0)")])
def test_bench_driven_by_a_copy(edge, wave):
    deck = supply.bench(stages("INV_X1")[0], TT, 3.3, edge, 2e-9)
    lines = deck.splitlines()
    assert lines[:4] == [f"* INV_X1 FO4 supply point, tt, A switching, no "
                         f"side input, output {edge}",
                         ".lib cornerMOShv.lib mos_tt", ".temp 25",
                         ".param vdd=3.3"]
    assert f"vin in 0 {wave}" in lines
    assert "xshaper in a vdd 0 INV_X1" in lines
    assert "xdut a y vdut 0 INV_X1" in lines
    dc = lines.index("dc vin 0 3.3 3.3")
    assert lines[dc + 1] == "wrdata dc.dat v(a) v(y) v(l1) v(t1_1)"
    assert lines[dc + 2].startswith("tran ")
    assert lines[dc + 3] == ("wrdata bench.dat v(in) v(a) v(y) v(l1) "
                             "v(t1_1) i(vvdut)")


@pytest.mark.parametrize("edge, wave", [
    ("rise", "PWL(0 {vdd} 3.488750e-10 0)"),
    ("fall", "PWL(0 0 3.488750e-10 {vdd})")])
def test_bench_driven_by_a_ramp(edge, wave):
    deck = supply.bench(stages("INV_X1")[0], TT, 3.3, edge, 2e-9,
                        ramp=3.48875e-10)
    lines = deck.splitlines()
    assert f"vin a 0 {wave}" in lines
    assert "xshaper" not in deck and " in " not in deck
    assert "xdut a y vdut 0 INV_X1" in lines
    assert "dc vin 0 3.3 3.3" in lines
    assert "wrdata bench.dat v(a) v(y) v(l1) v(t1_1) i(vvdut)" in lines


@pytest.mark.parametrize("cell", ["INV_X1", "NAND2_X1"])
@pytest.mark.parametrize("ramp", [None, 3.48875e-10])
def test_bench_chain_is_the_signoff_chain(cell, ramp):
    for stage in stages(cell):
        lines = supply.bench(stage, TT, 0.2, "fall", 2e-9, ramp).splitlines()
        chain = fo4.Chain(stage, shaper=ramp is None).lines()
        start = lines.index(chain[0])
        assert lines[start:start + len(chain)] == chain
        assert sum(line.startswith("x") for line in lines) == \
            sum(line.startswith("x") for line in chain)


def test_bench_side_inputs_of_every_stage():
    first, second = stages("NAND2_X1")
    assert "xdut a vdd y vdut 0 NAND2_X1" in \
        supply.bench(first, TT, 3.3, "rise", 2e-9)
    assert "xdut vdd a y vdut 0 NAND2_X1" in \
        supply.bench(second, TT, 3.3, "rise", 2e-9)


@pytest.mark.parametrize("ramp, wave", [
    (None,       "vin in 0 PWL(0 0 5.000e-11 {vdd})"),
    (3.48875e-10, "vin a 0 PWL(0 0 3.488750e-10 {vdd})")])
def test_bench_source_follows_a_buffer(tmp_path, ramp, wave):
    shutil.copy(ROOT / "tests" / "cases" / "cells" / "BUF_X2" / "BUF_X2.sp",
                tmp_path / "BUF_X2.spice")
    stage, = stages("BUF_X2", tmp_path, ROOT / "tests" / "cases" / "cells")
    assert stage.sense == 1
    assert wave in supply.bench(stage, TT, 3.3, "rise", 2e-9,
                                ramp).splitlines()


def test_study_of_a_cell_without_description(tmp_path):
    with pytest.raises(StudyError, match="cell description not found"):
        supply.Study(None, NETLISTS, ["INV_X1"], descriptions=tmp_path)


# ---- ngspice sessions ------------------------------------------------------
@pytest.mark.parametrize("value", [0.17, 0.16999999999999998, 3.3, 5e-11,
                                   1.0, 0.0, 2.0 ** -70, 1.5e6,
                                   2.0 ** 53 - 1])
def test_exact_evaluates_to_the_double(value):
    expression = session.exact(value)
    integers = [int(word) for word in re.findall(r"\d+", expression)]
    assert all(integer < 2 ** 53 for integer in integers)
    assert eval(expression) == value


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "garbled",
                                   2.0 ** 53])
def test_exact_of_no_number(value):
    with pytest.raises((SimulationError, ValueError)):
        session.exact(value)


PRINTED = ("ngspice 12 -> print @vin[pwl]\n"
           "@vin[pwl] = (  0.00000000000000000e+00\t1.69999999999999984e-01"
           "\t5.00000000000000018e-11\n\t0.00000000000000000e+00\t)\n"
           "ngspice 13 -> print miss\n"
           "miss = 0.000000e+00\n")


def test_printed_value_and_list():
    assert session.printed(PRINTED, "miss", "x.sp") == [0.0]
    assert session.printed(PRINTED, "@vin[pwl]", "x.sp") == [
        0.0, 0.16999999999999998, 5e-11, 0.0]


@pytest.mark.parametrize("log", [
    "ngspice 13 -> print miss\n",
    "miss = 0.000000e+00\nmiss = 0.000000e+00\n",
    "miss = none\n",
    "miss = nan\n",
    "miss = \n",
    "@vin[pwl] = (  0.0e+00\t1.0e-01\n",
])
def test_printed_missing_or_garbled(log):
    name = "@vin[pwl]" if log.startswith("@vin") else "miss"
    with pytest.raises(SimulationError):
        session.printed(log, name, "x.sp")


def test_session_circuit_of_a_chain():
    stage = stages("NAND2_X1")[1]
    text = supply.session_circuit(stage, TT)
    lines = text.splitlines()
    assert lines[0] == ("* NAND2_X1 FO4 supply session, tt, B switching, "
                        "A=1")
    assert lines[1:] == supply.circuit(stage, TT, 3.3, "rise") + [".end"]
    assert ".control" not in text


def test_session_circuit_with_another_supply_reader(monkeypatch):
    lines = supply.circuit
    monkeypatch.setattr(supply, "circuit", lambda *args: lines(*args)
                        + ["rleak y 0 {vdd}"])
    with pytest.raises(StudyError, match="rleak"):
        supply.session_circuit(stages("INV_X1")[0], TT)


SS = kit.corner("ss")
RUNS = [(0.5, "rise", 6, True, False), (0.5, "rise", 6, False, True),
        (0.3, "fall", 10, False, True), (3.3, "rise", 0, True, True),
        (0.5, "rise", 6, False, True), (0.3, "rise", 10, True, False),
        (0.3, "fall", 10, False, True), (0.6, "fall", 10, False, True),
        (0.16, "rise", 0, True, False), (0.16, "rise", 20, True, True)]


def test_session_runs_equal_the_batch_decks(tmp_path):
    sessions = supply.Sessions(tmp_path / "sessions", 1)
    plain = Pool(tmp_path / "plain", 1)
    found = []
    try:
        for runner in (sessions, plain):
            study = supply.Study(runner, NETLISTS, ["INV_X1"])
            stage = study.stages["INV_X1"][0]
            found.append([study.simulate(
                f"run{index}", "INV_X1", "ss", vdd, stage, edge,
                supply.FIRST_WINDOW * 2 ** rung, dc, tran)
                for index, (vdd, edge, rung, dc, tran) in enumerate(RUNS)])
        processes = [session.process for waiting in sessions.idle.values()
                     for session in waiting]
    finally:
        sessions.close()
    assert found[0] == found[1]
    assert (sessions.started, sessions.simulated, sessions.repeats) == \
        (1, 8, 2)
    assert len(processes) == 1
    assert all(process.poll() is not None for process in processes)


def test_probe_reads_the_parsed_supply(tmp_path):
    sessions = supply.Sessions(tmp_path, 1)
    study = supply.Study(sessions, NETLISTS, ["INV_X1"])
    stage = study.stages["INV_X1"][0]
    session = supply.ChainSession(tmp_path / "probe", supply.session_circuit(
        stage, TT), sessions.pool.environment)
    try:
        vdd, length = session.probe("probe", "0.17", "5.000e-11")
    finally:
        session.close()
    assert vdd == 0.16999999999999998 and vdd != float("0.17")
    assert length == 5e-11


def session_job(study, vdd, commands, tables=("bench.dat",)):
    stage = study.stages["INV_X1"][0]
    return supply.Job("job", supply.session_circuit(stage, TT),
                      supply.supply_text(TT, vdd), ("5.000e-11", False, True),
                      list(commands), list(tables), "* job deck\n")


def test_failed_run_discards_its_session(tmp_path):
    sessions = supply.Sessions(tmp_path, 1)
    study = supply.Study(sessions, NETLISTS, ["INV_X1"])
    tran = supply.analyses(study.stages["INV_X1"][0], 3.3, 2e-9)
    try:
        with pytest.raises(SimulationError, match="no such vector"):
            sessions.simulate(session_job(study, 3.3, [
                tran[0], "wrdata bench.dat v(nowhere)"]))
        assert sessions.simulate(session_job(study, 3.3, tran)).tables
    finally:
        sessions.close()
    assert (sessions.started, sessions.simulated) == (2, 1)


FAKE = """
import json, sys
from pathlib import Path
for request in sys.stdin:
    order = json.loads(request)
    if "{mode}" == "exit":
        sys.exit(3)
    lines = []
    job = any(command.startswith("alter") for command in order["commands"])
    for command in order["commands"]:
        if command.startswith("source") and "{mode}" != "no circuit":
            lines.append("Circuit: * fake")
        elif command.startswith("print @vdd"):
            lines.append("@vdd[dc] = {vdd}")
        elif command.startswith("print @vin"):
            lines.append("@vin[pwl] = (  0.0e+00\\t0.0e+00\\t5.0e-11")
            lines.append("\\t{vdd}\\t)")
        elif command.startswith("print miss"):
            lines.append("miss = " + ("1.0e-17" if job and "{mode}" == "miss"
                                      else "0.0e+00"))
        elif command.startswith("alter") and "{mode}" == "error":
            lines.append("Error: no such device or model name vdd")
    if not (job and "{mode}" == "no log"):
        Path(order["log"]).write_text("\\n".join(lines) + "\\n")
    code = -11 if job and "{mode}" == "crash" else 0
    print("nonsense" if job and "{mode}" == "answer" else
          json.dumps({{"code": code}}), flush=True)
"""


@pytest.mark.parametrize("mode, vdd, message", [
    ("exit",       "1.7e-01", "ended with 3"),
    ("no circuit", "1.7e-01", "loaded no circuit"),
    ("garbled",    "1.7e-O1", "not a number"),
    ("miss",       "1.7e-01", "differ from the deck's"),
    ("error",      "1.7e-01", "no such device"),
    ("crash",      "1.7e-01", "ended with -11"),
    ("answer",     "1.7e-01", "answered 'nonsense'"),
    ("no log",     "1.7e-01", "wrote no log"),
])
def test_fake_session_fails_the_run(tmp_path, monkeypatch, mode, vdd,
                                    message):
    fake = tmp_path / "fake.py"
    fake.write_text(FAKE.format(mode=mode, vdd=vdd))
    monkeypatch.setattr(supply.ChainSession, "command", [sys.executable,
                                                    str(fake)])
    sessions = supply.Sessions(tmp_path / "runs", 1)
    study = supply.Study(sessions, NETLISTS, ["INV_X1"])
    try:
        with pytest.raises(SimulationError, match=message):
            sessions.simulate(session_job(study, 0.17, ["tran 1e-12 1e-9"]))
    finally:
        sessions.close()
    assert sessions.simulated == 0 and not sessions.idle


# ---- hand comparison ---------------------------------------------------------
HAND = {"delay_fall": 130e-12, "delay_rise": 125e-12, "cv2": 260e-15}
MEASURED = {"delay_fall": 133e-12, "delay_rise": 129e-12,
            "energy_rise": 227e-15, "energy_fall": -8e-15}


def test_hand_passes():
    assert supply.hand_check(MEASURED, HAND) == []


def test_hand_doubled_energy():
    measured = dict(MEASURED, energy_rise=2 * MEASURED["energy_rise"])
    assert supply.hand_check(measured, HAND)


def test_hand_swapped_edges():
    measured = dict(MEASURED, energy_rise=MEASURED["energy_fall"],
                    energy_fall=MEASURED["energy_rise"])
    assert supply.hand_check(measured, HAND)


@pytest.mark.parametrize("name, factor", [("delay_fall", 1.51),
                                          ("delay_rise", 1 / 1.51)])
def test_hand_delay_just_past(name, factor):
    measured = dict(MEASURED, **{name: HAND[name] * factor})
    assert supply.hand_check(measured, HAND)


def test_hand_falling_energy_at_limit():
    measured = dict(MEASURED, energy_fall=0.25 * HAND["cv2"])
    assert supply.hand_check(measured, HAND)


@pytest.mark.parametrize("name", ["delay_fall", "energy_rise"])
def test_hand_missing(name):
    measured = dict(MEASURED)
    del measured[name]
    with pytest.raises(StudyError):
        supply.hand_check(measured, HAND)


# ---- on-resistance ---------------------------------------------------------
class OnRun:
    """Stand-in pool that returns fixed i(vout) columns."""

    def __init__(self, columns):
        self.columns = columns
        self.tasks = []

    def run(self, task):
        self.tasks.append(task)
        return Result({}, {"on.dat": self.columns})


@pytest.fixture
def hand_inverter():
    return extracted.netlist(NETLISTS / "INV_X1.spice", "INV_X1")


@pytest.mark.parametrize("pull, currents, sweep, expected", [
    ("down", [-1e-3, -2e-3],  "dc vout 3.3000 1.6500 -1.6500", 2062.5),
    ("up",   [2e-3, 1.5e-3],  "dc vout 0.0000 1.6500 1.6500",  1375.0),
])
def test_on_resistance_from_two_points(hand_inverter, pull, currents, sweep,
                                       expected):
    runner = OnRun({"i(vout)": currents})
    resistance = supply.on_resistance(runner, hand_inverter, TT, 3.3, pull)
    assert resistance == pytest.approx(expected, rel=1e-12, abs=0)
    task, = runner.tasks
    assert task.tables == ["on.dat"]
    assert sweep in task.deck.splitlines()
    assert ".lib cornerMOShv.lib mos_tt" in task.deck.splitlines()


@pytest.mark.parametrize("columns", [
    {"i(vout)": []},
    {"i(vout)": [-1e-3]},
    {"i(vout)": [-1e-3, -2e-3, -3e-3]},
    {"v(out)": [0.0, 1.65]},
    {"i(vout)": [-1e-3, 0.0]},
])
def test_on_resistance_missing_or_garbled(hand_inverter, columns):
    with pytest.raises(StudyError):
        supply.on_resistance(OnRun(columns), hand_inverter, TT, 3.3, "down")


# ---- exit code of the CI run -----------------------------------------------
class Threshold:
    """Stand-in study whose points work from 0.150 V up, except at holes."""

    def __init__(self, holes=()):
        self.holes = holes
        self.corners = {"tt": None, "ss": None}

    def pairs(self):
        return [(cell, corner) for cell in supply.CELLS
                for corner in self.corners]

    def point(self, cell, corner, vdd):
        vdd = round(vdd, 4)
        working = vdd >= 0.150 - 1e-9 and vdd not in self.holes
        return supply.Point(cell, corner, vdd, working)

    def lowest(self, cell, corner):
        return supply.bisect(lambda vdd: self.point(cell, corner, vdd).working)


# A hole at 0.180 V lies inside the 50 mV check sweep but is never probed by
# the bisection, so only the sweep sees it.
@pytest.mark.parametrize("holes, hand_fails, code", [
    ((),       False, 0),
    ((0.180,), False, 1),
    ((),       True,  1),
    ((0.180,), True,  1),
])
def test_ci_exit_code(tmp_path, monkeypatch, holes, hand_fails, code):
    measured = dict(MEASURED)
    if hand_fails:
        measured["energy_rise"] *= 2
    hand = dict(HAND, capacitance=100e-15, resistance_down=2000.0,
                resistance_up=2500.0)
    monkeypatch.setattr(supply, "Sessions", lambda root, jobs: Ladder())
    monkeypatch.setattr(supply, "Study",
                        lambda pool, netlists: Threshold(holes))
    monkeypatch.setattr(supply, "hand_comparison", lambda study: (
        measured, hand, supply.hand_check(measured, hand)))

    out = tmp_path / "out"
    assert supply.main(["--netlists", str(tmp_path), "--ci", "--jobs", "1",
                        "--out", str(out)]) == code
    report = json.loads((out / "ci.json").read_text())
    agreeing = [row[3] for row in report["agreement"]]
    assert agreeing == [not holes] * 6
    assert bool(report["hand"]["failures"]) == hand_fails


def ci_with_pending(tmp_path, monkeypatch, text, energy=1.0):
    """Exit code of a CI run whose hand comparison takes the rising energy
    times energy, judged against a pending file of the text, or against
    no file when text is None."""
    measured = dict(MEASURED, energy_rise=MEASURED["energy_rise"] * energy)
    hand = dict(HAND, capacitance=100e-15, resistance_down=2000.0,
                resistance_up=2500.0)
    monkeypatch.setattr(supply, "Sessions", lambda root, jobs: Ladder())
    monkeypatch.setattr(supply, "Study",
                        lambda pool, netlists: Threshold())
    monkeypatch.setattr(supply, "hand_comparison", lambda study: (
        measured, hand, supply.hand_check(measured, hand)))
    path = tmp_path / "pending"
    if text is not None:
        path.write_text(text)
    return supply.main(["--netlists", str(tmp_path), "--ci", "--jobs", "1",
                        "--out", str(tmp_path / "out"), "--pending",
                        str(path)])


def test_hand_rows_have_one_key_each():
    rows = supply.hand_rows(MEASURED, HAND)
    assert [row.key for row in rows] == [
        "hand:supply:delay:fall", "hand:supply:delay:rise",
        "hand:supply:energy:rise", "hand:supply:energy:fall"]
    assert all(row.passed for row in rows)


def test_unlisted_hand_miss_fails(tmp_path, monkeypatch, capsys):
    assert ci_with_pending(tmp_path, monkeypatch, "# none\n", 2.0) == 1
    assert "UNLISTED hand:supply:energy:rise" in capsys.readouterr().out


def test_listed_hand_miss_passes(tmp_path, monkeypatch, capsys):
    text = "hand:supply:energy:rise  doubled in this test\n"
    assert ci_with_pending(tmp_path, monkeypatch, text, 2.0) == 0
    assert "listed   hand:supply:energy:rise" in capsys.readouterr().out


def test_stale_hand_row_fails(tmp_path, monkeypatch, capsys):
    text = "hand:supply:energy:rise  agrees again in this test\n"
    assert ci_with_pending(tmp_path, monkeypatch, text) == 1
    assert "STALE    hand:supply:energy:rise" in capsys.readouterr().out


@pytest.mark.parametrize("text", [None, "hand:supply:energy:rise\n",
                                  "not a key  reason\n"])
def test_missing_or_garbled_pending_fails(tmp_path, monkeypatch, capsys,
                                          text):
    assert ci_with_pending(tmp_path, monkeypatch, text) == 1
    assert capsys.readouterr().err.startswith("supply study: ")


def test_simulation_failure_exits_with_one(tmp_path, monkeypatch, capsys):
    sessions = supply.Sessions
    monkeypatch.setattr(supply, "Sessions", lambda root, jobs: sessions(
        root, jobs, ngspice=str(tmp_path / "no-ngspice")))
    assert supply.main(["--netlists", str(NETLISTS), "--ci", "--jobs", "1",
                        "--out", str(tmp_path / "out")]) == 1
    assert capsys.readouterr().err.startswith("supply study: ")


# ---- delay against energy plot ---------------------------------------------
SVG = "{http://www.w3.org/2000/svg}"


def sweeps():
    def series(cell, corner, rows):
        return [supply.Point(cell, corner, vdd, True, delay=delay,
                             energy=energy) for vdd, delay, energy in rows]
    return {("INV_X1", "tt"): series("INV_X1", "tt", [
                (0.5, 4e-10, 2e-15), (1.0, 1e-10, 1e-14),
                (3.3, 3e-11, 5e-14)]),
            ("NAND2_X1", "ss"): series("NAND2_X1", "ss", [
                (0.6, 2e-10, 3e-15), (3.3, 5e-11, 2e-14)])}


def test_plot_frame_and_ticks():
    text = supply.svg(sweeps(), "make study")
    lines = text.splitlines()
    assert lines[1] == "<!-- generated by atvorn/study/supply.py, make study -->"
    assert text.endswith("</svg>\n")
    root = ElementTree.fromstring(text)
    assert (root.get("width"), root.get("height")) == ("560", "380")
    frame = root.findall(f"{SVG}rect")[1]
    assert [frame.get(key) for key in ("x", "y", "width", "height")] == [
        "60", "60", "440", "260"]
    ticks = {label.text: (label.get("x"), label.get("y"))
             for label in root.findall(f"{SVG}text")}
    assert ticks["1e-15"] == ("60.0", "335")
    assert ticks["1e-14"] == ("280.0", "335")
    assert ticks["1e-13"] == ("500.0", "335")
    assert ticks["1e-11"] == ("55", "324.0")
    assert ticks["1e-10"] == ("55", "194.0")
    assert ticks["1e-9"] == ("55", "64.0")


def test_plot_points_and_legend():
    root = ElementTree.fromstring(supply.svg(sweeps(), "make study"))
    lines = [(line.get("points"), line.get("stroke"))
             for line in root.findall(f"{SVG}polyline")]
    assert lines == [("126.2,111.7 280.0,190.0 433.8,258.0", "#1f77b4"),
                     ("165.0,150.9 346.2,229.1", "#ff7f0e")]
    legend = {label.text: (label.get("x"), label.get("y"), label.get("fill"))
              for label in root.findall(f"{SVG}text")}
    assert legend["INV_X1 tt"] == ("390", "75", "#1f77b4")
    assert legend["NAND2_X1 ss"] == ("390", "89", "#ff7f0e")


def test_plot_of_one_decade():
    points = [supply.Point("INV_X1", "tt", 3.3, True, delay=1e-10,
                           energy=1e-14)] * 2
    root = ElementTree.fromstring(supply.svg({("INV_X1", "tt"): points},
                                             "make study"))
    assert root.find(f"{SVG}polyline").get("points") == "60.0,320.0 60.0,320.0"


@pytest.mark.parametrize("name, value", [("energy", None),
                                         ("delay",  "1e-10"),
                                         ("energy", 0.0),
                                         ("delay",  -1e-10),
                                         ("energy", float("nan"))])
def test_plot_missing_or_garbled(name, value):
    data = sweeps()
    setattr(data[("INV_X1", "tt")][1], name, value)
    with pytest.raises(StudyError):
        supply.svg(data, "make study")


def test_plot_of_nothing():
    with pytest.raises(StudyError):
        supply.svg({}, "make study")
    with pytest.raises(StudyError):
        supply.svg({("INV_X1", "tt"): []}, "make study")


# ---- report ----------------------------------------------------------------
def test_document_takes_the_corners_of_the_limits_file():
    found = {(cell, corner): 0.2 if corner == "tt" else 0.25
             for cell in supply.CELLS for corner in ("tt", "ss")}
    rows = [(*pair, value, True, "sweep's lowest") for pair, value
            in found.items()]
    hand = dict(HAND, capacitance=100e-15, resistance_down=2000.0,
                resistance_up=2500.0)
    lines = supply.document(found, rows, sweeps(), (MEASURED, hand, []),
                            "`make study`", kit.corners()).splitlines()
    assert any("The tt corner is run at 25 C and the ss corner at 125 C. "
               "The library's corners stay at 3.30 V (tt) and 2.97 V (ss)."
               in line for line in lines)
    table = lines.index("| Cell | tt (V) | ss (V) | Cell (V) | Sweep at tt "
                        "| Sweep at ss |")
    assert lines[table + 1] == "|---|---|---|---|---|---|"
    assert lines[table + 4] == ("| NOR2_X1 | 0.200 | 0.250 | 0.250 (ss) | "
                                "agrees, sweep's lowest | agrees, sweep's "
                                "lowest |")


# ---- one real ngspice run -------------------------------------------------
def test_inverter_at_nominal(tmp_path):
    subprocess.run(["signoff", "extract", str(ROOT / "signoff" /
                                              "atvorn.toml"), "INV_X1",
                    "--out", str(tmp_path / "signoff"), "--to",
                    str(tmp_path / "netlists")], check=True, cwd=ROOT,
                   capture_output=True)
    study = supply.Study(Pool(tmp_path / "runs", 1), tmp_path / "netlists",
                         ["INV_X1"])
    point = study.point("INV_X1", "tt", 3.3)
    assert point.working
    assert 50e-12 < point.delay < 300e-12
