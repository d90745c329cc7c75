# ----------------------------------------------------------------------------
# test_char.py : characteriser runs, index and tables
# ----------------------------------------------------------------------------
import copy
import json
import math
import re
import subprocess
import sys

import pytest

from atvorn import ROOT
from atvorn.char import characterise, decks, index, pick
from atvorn.char.data import (Arc, Corner, DataError, Index, Leakage,
                              cell_from_dict, load_cell)
from atvorn.char.run import Pool, RunError, Task, read_values
from atvorn.netlist import CELLS, CellInfo, read_info

CASES = ROOT / "tests" / "cases" / "char"
FAKE  = ROOT / "tests" / "cases" / "spice" / "fake_ngspice.py"
TT    = Corner("tt", "tt", 3.3, 25.0)


def info(name):
    return read_info(CELLS / name / "cell.toml")


# ---- printed values --------------------------------------------------------
def test_values_read_once_each():
    text = "delay = 1.5e-10\nother = 3\nsettle = 2e-9\n"
    assert read_values(text, ["delay", "settle"], "d.sp") == \
        {"delay": 1.5e-10, "settle": 2e-9}


def test_values_skip_lines_without_one():
    text = "\nCircuit: * fake deck\n\ndelay = 1.5e-10\nsettle = 2e-9\n"
    assert read_values(text, ["delay", "settle"], "d.sp") == \
        {"delay": 1.5e-10, "settle": 2e-9}


@pytest.mark.parametrize("text, says", [
    ("delay = 1.5e-10\n", "no value printed for settle"),
    ("delay = 1.5e-10\nsettle = 2,0e-9\n", "is not a number"),
    ("delay = 1.5e-10\nsettle = nan\n", "is not finite"),
    ("delay = 1e-10\ndelay = 2e-10\nsettle = 1\n", "printed twice"),
    ("meas tran m_settle when v(out)=3 rise=last failed!\ndelay = 1\n"
     "settle = 1\n", "failed!"),
    ("Error: measure  m_delay  :\ndelay = 1\nsettle = 1\n", "Error"),
])
def test_values_refuse_bad_output(text, says):
    with pytest.raises(RunError, match=says) as caught:
        read_values(text, ["delay", "settle"], "arc_00.sp")
    assert "arc_00.sp" in str(caught.value)


# ---- worker pool -----------------------------------------------------------
def fake_task(name, *lines, exit_code=0):
    body = [f"* fake: {line}" for line in lines]
    if exit_code:
        body.append(f"* fake-exit: {exit_code}")
    return Task(name, "\n".join(["* fake deck", *body, ".end"]), ["delay"])


def test_pool_runs_in_order(tmp_path):
    pool = Pool(tmp_path, 2, ngspice=str(FAKE))
    found = pool.map([fake_task(f"t{k}", f"delay = {k}e-12")
                      for k in range(5)])
    assert [values["delay"] for values in found] == \
        [k * 1e-12 for k in range(5)]
    assert pool.count == 5
    assert sorted(p.name for p in tmp_path.iterdir()) == \
        ["worker0", "worker1"]


@pytest.mark.parametrize("task, says", [
    (fake_task("crash", "delay = 1e-12", exit_code=1), "exited with 1"),
    (fake_task("silent"), "no value printed for delay"),
    (fake_task("garbled", "delay = 1.2.3e-12"), "is not a number"),
])
def test_pool_failure_names_the_deck(tmp_path, task, says):
    pool = Pool(tmp_path, 2, ngspice=str(FAKE))
    with pytest.raises(RunError, match=says) as caught:
        pool.map([fake_task("good", "delay = 1e-12"), task])
    assert f"{task.name}.sp" in str(caught.value)


def test_pool_of_one_worker(tmp_path):
    pool = Pool(tmp_path, 1, ngspice=str(FAKE))
    found = pool.map([fake_task("a", "delay = 1e-12"),
                      fake_task("b", "delay = 2e-12")])
    assert [values["delay"] for values in found] == [1e-12, 2e-12]
    assert [p.name for p in tmp_path.iterdir()] == ["worker0"]


@pytest.mark.parametrize("jobs", [0, -1])
def test_pool_refuses_fewer_than_one_worker(tmp_path, jobs):
    with pytest.raises(RunError, match=f"worker count {jobs} is below one"):
        Pool(tmp_path, jobs, ngspice=str(FAKE))


def test_pool_without_ngspice_fails(tmp_path):
    with pytest.raises(RunError, match="not found"):
        Pool(tmp_path, 1, ngspice="ngspice-nowhere")


# ---- arcs and decks --------------------------------------------------------
def test_nand2_arcs_and_senses():
    found = decks.arcs(info("NAND2_X1"))
    assert {(arc.pin, arc.side, arc.input, arc.output_edge)
            for arc in found} == {
        ("A", (("B", 1),), "rise", "fall"), ("A", (("B", 1),), "fall", "rise"),
        ("B", (("A", 1),), "rise", "fall"), ("B", (("A", 1),), "fall", "rise")}


def test_nor2_side_inputs_low():
    found = decks.arcs(info("NOR2_X1"))
    assert {arc.side for arc in found} == {(("B", 0),), (("A", 0),)}


def test_function_that_does_not_parse_is_a_run_error():
    mux = read_info(ROOT / "tests" / "cases" / "cells" / "MUX2_X1" / "cell.toml")
    mux = type(mux)(**{**mux.__dict__, "function": "Y = S ? A1"})
    with pytest.raises(RunError, match="MUX2_X1"):
        decks.arcs(mux)


def test_ramp_slew_is_ten_to_ninety():
    line = decks.ramp("VIN", "in", True, 80e-12, start=0.0)
    times = [float(word) for word in
             line.split("PWL(")[1].rstrip(")").split()[0::2]]
    assert times[-1] - times[-2] == pytest.approx(100e-12, rel=1e-9, abs=0)


def test_arc_deck_holds_one_thread_and_corner(tmp_path):
    netlist = tmp_path / "NAND2_X1.spice"
    netlist.write_text(".subckt NAND2_X1 A B Y VDD VSS\n.ends\n")
    arc = decks.arcs(info("NAND2_X1"))[0]
    task = decks.arc_task(info("NAND2_X1"), TT, netlist, arc, 1e-10,
                          1e-14, "00")
    assert "set num_threads = 1" in task.deck
    assert ".lib cornerMOShv.lib mos_tt" in task.deck
    assert "xDUT in vside out vdd 0 NAND2_X1" in task.deck


def test_unknown_process_fails():
    with pytest.raises(RunError, match="nokit"):
        decks.corner_lines(Corner("odd", "nokit", 3.3, 25))


# ---- index -----------------------------------------------------------------
def test_fill_keeps_anchors_and_count():
    axis = index.fill([1e-12, 4e-12, 64e-12], 7)
    assert len(axis) == 7
    assert {1e-12, 4e-12, 64e-12} <= set(axis)
    assert axis == sorted(axis)


def test_fill_refuses_too_many_anchors():
    with pytest.raises(RunError, match="do not fit"):
        index.fill([1.0, 2.0, 3.0, 4.0], 3)


def test_fill_refuses_non_positive_anchor():
    with pytest.raises(RunError, match="positive"):
        index.fill([0.0, 2.0], 3)


def test_fill_between_two_anchors():
    assert index.fill([8e-12, 1e-12], 4) == [1e-12, 2e-12, 4e-12, 8e-12]


def test_fill_refuses_one_anchor():
    with pytest.raises(RunError, match="two different anchors"):
        index.fill([1e-12, 1e-12], 3)


def driver(name, drive=1):
    return CellInfo(name, "logic", "Y = !A", ("A", "Y", "VDD", "VSS"),
                    ("A",), ("Y",), drive, 5)


UNIT = {"rising": 5e-15, "falling": 5e-15}


def slews(fast, slow):
    """Drive benches of two cells; fast leads at one load, slow at 16."""
    return {("INV_X1", 1): {"rise": fast, "fall": fast + 1e-12},
            ("INV_X1", 4): {"rise": 200e-12, "fall": 210e-12},
            ("INV_X1", 16): {"rise": slow, "fall": slow - 1e-12},
            ("NOR2_X1", 1): {"rise": fast + 20e-12, "fall": fast + 30e-12},
            ("NOR2_X1", 4): {"rise": 250e-12, "fall": 260e-12},
            ("NOR2_X1", 16): {"rise": slow + 50e-12, "fall": slow}}


@pytest.mark.parametrize("order", [("INV_X1", "NOR2_X1"),
                                   ("NOR2_X1", "INV_X1")])
def test_index_ends_from_strongest_and_weakest(order):
    drivers = [driver(name) for name in order]
    found = index.choose(UNIT, slews(100e-12, 800e-12), drivers, 5)
    assert found.slew[0] == pytest.approx(100e-12, rel=1e-9, abs=0)
    assert found.slew[-1] == pytest.approx(850e-12, rel=1e-9, abs=0)
    assert found.load == [5e-15, *found.load[1:-1], 80e-15]
    assert found.fo4["1"] == {"slew": 205e-12, "load": 20e-15}
    assert 205e-12 in found.slew and 20e-15 in found.load


def test_index_weakest_follows_the_slower_cell():
    benches = slews(100e-12, 800e-12)
    benches["INV_X1", 16] = {"rise": 900e-12, "fall": 880e-12}
    found = index.choose(UNIT, benches, [driver("INV_X1"),
                                         driver("NOR2_X1")], 5)
    assert found.slew[-1] == pytest.approx(900e-12, rel=1e-9, abs=0)


def test_index_missing_bench_fails():
    benches = slews(100e-12, 800e-12)
    del benches["NOR2_X1", 16]
    with pytest.raises(RunError, match="was not run"):
        index.choose(UNIT, benches, [driver("INV_X1"), driver("NOR2_X1")], 5)


def test_index_bad_unit_load_fails():
    with pytest.raises(RunError, match="not positive"):
        index.choose({"rising": 5e-15}, slews(1e-10, 8e-10),
                     [driver("INV_X1")], 5)


# A bad slew is placed where the index would not use it, so that only the
# bench check can stop it.
@pytest.mark.parametrize("key, edges, shown", [
    (("INV_X1", 16),  {"rise": 800e-12, "fall": 0.0},     "0.0"),
    (("NOR2_X1", 16), {"rise": 850e-12, "fall": -1e-12},  "-1e-12"),
    (("NOR2_X1", 16), {"rise": 850e-12},                  "None"),
], ids=["zero", "negative", "missing"])
def test_index_bad_drive_slew_fails(key, edges, shown):
    benches = slews(100e-12, 800e-12)
    benches[key] = edges
    says = f"drive bench {key}: fall slew {shown} is not positive"
    with pytest.raises(RunError, match=re.escape(says)):
        index.choose(UNIT, benches, [driver("INV_X1"), driver("NOR2_X1")], 5)


def test_index_load_reaches_largest_fanout_of_drive_two():
    benches = {("INV_X1", 1):  {"rise": 100e-12, "fall": 110e-12},
               ("INV_X1", 4):  {"rise": 200e-12, "fall": 210e-12},
               ("INV_X1", 16): {"rise": 800e-12, "fall": 790e-12},
               ("INV_X2", 1):  {"rise": 90e-12,  "fall": 95e-12},
               ("INV_X2", 8):  {"rise": 220e-12, "fall": 230e-12},
               ("INV_X2", 32): {"rise": 780e-12, "fall": 770e-12}}
    found = index.choose(UNIT, benches, [driver("INV_X1"),
                                         driver("INV_X2", 2)], 7)
    assert found.load[0] == 5e-15
    assert found.load[-1] == 160e-15
    assert found.fo4["2"] == {"slew": 225e-12, "load": 40e-15}
    assert 40e-15 in found.load


# ---- index benches ---------------------------------------------------------
class BenchPool:
    """Answers the unit-load and drive benches from tables."""

    def __init__(self, unit, benches):
        self.unit = unit
        self.benches = benches
        self.tasks = []

    def map(self, tasks):
        found = []
        for task in tasks:
            self.tasks.append(task)
            if task.name == "tt_unit_load":
                found.append(self.unit)
                continue
            cell, fanout = task.name.removeprefix("tt_drive_").rsplit("_", 1)
            found.append(self.benches[cell, int(fanout)])
        return found


def test_derive_runs_unit_load_and_every_drive_bench(tmp_path):
    infos = [info(name) for name in ("INV_X1", "NAND2_X1", "NOR2_X1", "TAP",
                                     "FILL")]
    netlists = {}
    for item in infos[:3]:
        netlists[item.name] = tmp_path / f"{item.name}.spice"
        netlists[item.name].write_text(
            f".subckt {item.name} {' '.join(item.pins)}\n.ends\n")
    benches = slews(100e-12, 800e-12)
    benches.update({("NAND2_X1", 1):  {"rise": 130e-12, "fall": 140e-12},
                    ("NAND2_X1", 4):  {"rise": 240e-12, "fall": 230e-12},
                    ("NAND2_X1", 16): {"rise": 820e-12, "fall": 810e-12}})
    pool = BenchPool(UNIT, benches)

    found = index.derive(pool, TT, netlists, infos, 7)
    assert found.runs == len(pool.tasks) == 10
    expected = index.choose(UNIT, benches, infos[:3], 7)
    assert (found.slew, found.load, found.fo4) == \
        (expected.slew, expected.load, expected.fo4)

    (fo4,) = [task for task in pool.tasks if task.name == "tt_drive_INV_X1_4"]
    assert ".param load=2.000000e-14" in fo4.files["point.sp"]


# ---- index report ----------------------------------------------------------
def report_index(scale, runs):
    return Index([1e-10 * scale, 2e-10 * scale], [5e-15, 2e-14], 5e-15,
                 {"1": {"slew": 2e-10 * scale, "load": 2e-14}},
                 [f"least slew: INV_X1 at one unit load, {100 * scale:.2f} "
                  "ps"], runs)


def test_document_gives_each_corner():
    slow = Corner("ss", "ss", 2.97, 125.0)
    text = index.document([(TT, report_index(1, 10)),
                           (slow, report_index(1.5, 12))], "a test run")
    lines = text.splitlines()
    assert lines[0].startswith("<!-- generated by atvorn.char.index")
    assert "The figures below come from a test run." in lines
    assert lines.index("## 1 Corner tt (3.30 V, 25 C)") < \
        lines.index("## 2 Corner ss (2.97 V, 125 C)")
    assert "The index at ss holds the points below. The unit load is " \
        "5.000 fF. The FO4 point of drive 1 is 300.0 ps and 20.000 fF." \
        in lines
    tables = [line for line in lines if line.startswith("| ")]
    assert tables == ["| Point | Slew (ps) | Load (fF) |",
                      "| 1 | 100.0 | 5.000 |", "| 2 | 200.0 | 20.000 |",
                      "| Point | Slew (ps) | Load (fF) |",
                      "| 1 | 150.0 | 5.000 |", "| 2 | 300.0 | 20.000 |"]
    assert [line for line in lines if line.startswith("- ")] == [
        "- least slew: INV_X1 at one unit load, 100.00 ps",
        "- least slew: INV_X1 at one unit load, 150.00 ps"]
    assert "ends and FO4 points were taken (12 ngspice runs)." in text


def run_report(store, out):
    return subprocess.run(
        [sys.executable, "-m", "atvorn.char.index", "--store", str(store),
         "--out", str(out)], cwd=ROOT, capture_output=True, text=True,
        timeout=60)


def test_report_command_writes_every_corner(tmp_path):
    for name, vdd, temp in (("tt", 3.3, 25), ("ss", 2.97, 125)):
        raw = json.loads((CASES / "tt" / "index.json").read_text())
        raw["corner"].update(name=name, process=name, vdd=vdd, temp=temp)
        (tmp_path / name).mkdir()
        (tmp_path / name / "index.json").write_text(json.dumps(raw))
    out = tmp_path / "index.md"
    run = run_report(tmp_path, out)
    assert run.returncode == 0, run.stderr
    text = out.read_text()
    assert "## 1 Corner tt (3.30 V, 25 C)" in text
    assert "## 2 Corner ss (2.97 V, 125 C)" in text


def test_report_command_fails_on_garbled_index(tmp_path):
    path = tmp_path / "tt" / "index.json"
    path.parent.mkdir()
    raw = json.loads((CASES / "tt" / "index.json").read_text())
    raw["index"]["fo4"] = [1]
    path.write_text(json.dumps(raw))
    run = run_report(tmp_path, tmp_path / "index.md")
    assert run.returncode == 1
    assert f"index: {path}.fo4: [1] is not a JSON object" in run.stderr


def test_report_command_fails_on_empty_store(tmp_path):
    (tmp_path / "char").mkdir()
    out = tmp_path / "index.md"
    run = run_report(tmp_path / "char", out)
    assert run.returncode == 1
    assert f"index: {tmp_path / 'char' / 'tt' / 'index.json'}: no stored " \
        "results" in run.stderr
    assert not out.exists()


# ---- energy and capacitance ------------------------------------------------
def test_energy_rising_output_less_load_charge():
    values = {"supply": -100e-15 / 3.3}
    rising = characterise.energy(values, TT, 10e-15, True, 1e-9, 1e-8)
    falling = characterise.energy(values, TT, 10e-15, False, 1e-9, 1e-8)
    assert falling == pytest.approx(100e-15 - 1e-17, rel=1e-9, abs=0)
    assert rising == pytest.approx(falling - 10e-15 * 3.3 ** 2, rel=1e-9, abs=0)


def arc(pin, edge, side, charge):
    table = [[charge] * 2 for _ in range(2)]
    return Arc(pin, "Y", side, edge, "fall" if edge == "rise" else "rise",
               table, table, table, table)


GRID = Index([1e-10, 2e-10], [5e-15, 2e-14], 5e-15,
             {"1": {"slew": 2e-10, "load": 2e-14}})


@pytest.mark.parametrize("first, second", [(6.6e-15, 3.3e-15),
                                           (3.3e-15, 6.6e-15)])
def test_capacitance_greatest_side_state(first, second):
    arcs = [arc("A", "rise", {"B": 1}, first * 3.3),
            arc("A", "rise", {"B": 0}, second * 3.3),
            arc("A", "fall", {"B": 1}, -first * 3.3)]
    single = CellInfo("X", "logic", "", (), ("A",), ("Y",), 1, 1)
    found = characterise.capacitance(single, TT, GRID, arcs)
    assert found["A"]["rise"] == pytest.approx(6.6e-15, rel=1e-9, abs=0)
    assert found["A"]["fall"] == pytest.approx(first, rel=1e-9, abs=0)


def test_capacitance_without_fo4_point_fails():
    single = CellInfo("X", "logic", "", (), ("A",), ("Y",), 2, 1)
    with pytest.raises(RunError, match="no FO4 point for drive 2"):
        characterise.capacitance(single, TT, GRID, [])


def test_output_settling_before_its_delay_fails():
    nand = info("NAND2_X1")
    spec = decks.arcs(nand)[0]
    leak = [Leakage(state, 1e-12) for state in decks.states(nand)]
    values = {"delay": 2e-10, "transition": 1e-10, "settle": 1e-10,
              "supply": -1e-14, "input": -1e-14}
    with pytest.raises(RunError, match="settled before"):
        characterise.cell_data(nand, TT, "n.spice", GRID, leak,
                               [((spec, 0, 0, 5e-15, 1e-8), values)])


# ---- stored data -----------------------------------------------------------
def stored():
    table = [[1e-10, 2e-10], [1.5e-10, 2.5e-10]]
    return {"cell": "INV_X1", "netlist": "INV_X1.spice",
            "corner": {"name": "tt", "process": "tt", "vdd": 3.3,
                       "temp": 25},
            "index": {"slew": [1e-10, 2e-10], "load": [5e-15, 2e-14],
                      "unit_load": 5e-15,
                      "fo4": {"1": {"slew": 2e-10, "load": 2e-14}}},
            "arcs": [{"pin": "A", "output": "Y", "side": {}, "input": "rise",
                      "output_edge": "fall", "delay": table,
                      "transition": table, "energy": table,
                      "charge": table}],
            "capacitance": {"A": {"rise": 5e-15, "fall": 5e-15}},
            "leakage": [{"state": {"A": 0}, "power": 2e-13}]}


def test_stored_data_reads():
    data = cell_from_dict(stored())
    assert data.arcs[0].delay[1][1] == 2.5e-10


@pytest.mark.parametrize("change, says", [
    (lambda raw: raw["arcs"][0]["delay"][0].__setitem__(1, "fast"),
     "not a finite number"),
    (lambda raw: raw["arcs"][0]["delay"][0].__setitem__(1, math.nan),
     "not a finite number"),
    (lambda raw: raw["arcs"][0]["delay"].pop(), "needs 2 rows"),
    (lambda raw: raw.pop("leakage"), "missing 'leakage'"),
    (lambda raw: raw["index"]["slew"].reverse(), "positive and rising"),
    (lambda raw: raw["arcs"][0].__setitem__("input", "up"),
     "not rise or fall"),
    (lambda raw: raw["index"].__setitem__("load", [5e-15]),
     "load: needs a list of at least two values"),
    (lambda raw: raw["index"]["slew"].__setitem__(0, 0.0),
     "slew: values must be positive and rising"),
    (lambda raw: raw["arcs"][0]["charge"][1].pop(),
     r"charge\[1\]: needs 2 values"),
    (lambda raw: raw.__setitem__("arcs", []), "no arc"),
    (lambda raw: raw["arcs"][0].__setitem__("side", []),
     r"arcs\[0\].side: \[\] is not a JSON object"),
    (lambda raw: raw.__setitem__("capacitance", []),
     r"capacitance: \[\] is not a JSON object"),
    (lambda raw: raw["leakage"][0].__setitem__("state", []),
     r"leakage\[0\].state: \[\] is not a JSON object"),
    (lambda raw: raw["index"].__setitem__("fo4", [1]),
     r"fo4: \[1\] is not a JSON object"),
    (lambda raw: raw.__setitem__("runs", "x"), "runs: 'x' is not a run count"),
])
def test_stored_data_refuses_garbled(change, says):
    raw = json.loads(json.dumps(stored()))
    change(raw)
    with pytest.raises(DataError, match=says):
        cell_from_dict(raw, "INV_X1.json")


def test_garbled_json_names_the_error(tmp_path):
    path = tmp_path / "tt" / "INV_X1.json"
    path.parent.mkdir()
    path.write_text('{"cell": "INV_X1",')
    says = f"{path}: Expecting property name enclosed in double quotes: " \
        "line 1 column 19 (char 18)"
    with pytest.raises(DataError) as caught:
        load_cell("tt", "INV_X1", tmp_path)
    assert str(caught.value) == says


def test_fill_shares_equal_gaps_equally():
    axis = index.fill([5.142e-15, 20.57e-15, 82.27e-15], 7)
    assert axis.index(20.57e-15) == 3
    ratios = [b / a for a, b in zip(axis, axis[1:])]
    assert max(ratios) / min(ratios) < 1.01


# ---- side state and pin picks ----------------------------------------------
@pytest.mark.parametrize("picker, says", [
    (pick.slowest,         "no side state to pick from"),
    (pick.sense,           "no arc to take a sense from"),
    (pick.worst_leakage,   "no leakage state to pick from"),
    (pick.pin_capacitance, "no capacitance to pick from"),
], ids=["slowest", "sense", "leakage", "capacitance"])
def test_pick_from_nothing_fails(picker, says):
    with pytest.raises(DataError, match=says):
        picker([])


@pytest.mark.parametrize("reverse", [False, True])
def test_slowest_refuses_mixed_output_edges(reverse):
    falling = arc("A", "rise", {"B": 1}, 1e-14)
    rising = copy.deepcopy(falling)
    rising.side, rising.output_edge = {"B": 0}, "rise"
    with pytest.raises(DataError, match="does not belong with"):
        pick.slowest([falling, rising][::-1 if reverse else 1])


@pytest.mark.parametrize("limit, slew, load, says", [
    (pick.max_transition,  [],      [5e-15], "empty slew index"),
    (pick.max_capacitance, [1e-10], [],      "empty load index"),
], ids=["slew", "load"])
def test_pin_limit_of_empty_axis_fails(limit, slew, load, says):
    with pytest.raises(DataError, match=says):
        limit(Index(slew, load, 5e-15, GRID.fo4))
