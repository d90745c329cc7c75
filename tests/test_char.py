# ----------------------------------------------------------------------------
# test_char.py : characteriser runs, index and tables
# ----------------------------------------------------------------------------
import copy
import json
import math
import re
import shutil
import subprocess
import sys

import pytest

from atvorn import ROOT
from atvorn.char import characterise, decks, index, pick
from atvorn.char.data import (Arc, Corner, DataError, Index, Leakage,
                              cell_from_dict, load_cell)
from atvorn.char.decks import RunError
from atvorn.library import LibraryError
from atvorn.netlist import CELLS, CellInfo, read_info
from atvorn.spice import SimulationError, extracted, fo4
from atvorn.spice.pool import Result
from sources import imported

CASES = ROOT / "tests" / "cases" / "char"
MUX2  = ROOT / "tests" / "cases" / "cells" / "MUX2_X1" / "cell.toml"
TT    = Corner("tt", "tt", 3.3, 25.0)


def info(name):
    return read_info(CELLS / name / "cell.toml")


def netlist_file(folder, cell):
    path = folder / f"{cell.name}.spice"
    path.write_text(f".subckt {cell.name} {' '.join(cell.pins)}\n.ends\n")
    return path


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
    mux = read_info(MUX2)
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


def test_unknown_process_fails(tmp_path):
    nand = info("NAND2_X1")
    with pytest.raises(SimulationError, match="nokit"):
        decks.arc_task(nand, Corner("odd", "nokit", 3.3, 25),
                       netlist_file(tmp_path, nand), decks.arcs(nand)[0],
                       1e-10, 1e-14, "00")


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


def nand(name="NAND2_X1", drive=1):
    return CellInfo(name, "logic", "Y = !(A & B)",
                    ("A", "B", "Y", "VDD", "VSS"), ("A", "B"), ("Y",),
                    drive, 10)


UNIT = {"rising": 5e-15, "falling": 5e-15}


def slews(fast, slow):
    """Drive benches of two cells; fast leads at one load, slow at 16."""
    return {("INV_X1", "A", 1): {"rise": fast, "fall": fast + 1e-12},
            ("INV_X1", "A", 4): {"rise": 200e-12, "fall": 210e-12},
            ("INV_X1", "A", 16): {"rise": slow, "fall": slow - 1e-12},
            ("NOR2_X1", "A", 1): {"rise": fast + 20e-12,
                                  "fall": fast + 30e-12},
            ("NOR2_X1", "A", 4): {"rise": 250e-12, "fall": 260e-12},
            ("NOR2_X1", "A", 16): {"rise": slow + 50e-12, "fall": slow}}


def nand_slews(a_slow, b_slow, a_fast=150e-12, b_fast=160e-12):
    """Inverter and two-input benches with the given edges of each input
    at 16 and at one unit load."""
    return {**slews(100e-12, 800e-12),
            ("NAND2_X1", "A_B1", 1): {"rise": a_fast, "fall": 170e-12},
            ("NAND2_X1", "A_B1", 4): {"rise": 240e-12, "fall": 230e-12},
            ("NAND2_X1", "A_B1", 16): {"rise": 810e-12, "fall": a_slow},
            ("NAND2_X1", "B_A1", 1): {"rise": 175e-12, "fall": b_fast},
            ("NAND2_X1", "B_A1", 4): {"rise": 250e-12, "fall": 245e-12},
            ("NAND2_X1", "B_A1", 16): {"rise": b_slow, "fall": 815e-12}}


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
    benches["INV_X1", "A", 16] = {"rise": 900e-12, "fall": 880e-12}
    found = index.choose(UNIT, benches, [driver("INV_X1"),
                                         driver("NOR2_X1")], 5)
    assert found.slew[-1] == pytest.approx(900e-12, rel=1e-9, abs=0)


# The end of the slew index must follow whichever input of a cell gives
# the slower edge at the largest fanout, and the start the faster one at
# one unit load.
@pytest.mark.parametrize("a_slow, b_slow, named", [
    (900e-12, 950e-12, "NAND2_X1 input B (A=1) at 16 unit loads, output "
                       "rise, 950.00 ps"),
    (950e-12, 900e-12, "NAND2_X1 input A (B=1) at 16 unit loads, output "
                       "fall, 950.00 ps")], ids=["B-slower", "A-slower"])
def test_index_end_follows_the_slower_input(a_slow, b_slow, named):
    found = index.choose(UNIT, nand_slews(a_slow, b_slow),
                         [driver("INV_X1"), driver("NOR2_X1"), nand()], 5)
    assert found.slew[-1] == pytest.approx(950e-12, rel=1e-9, abs=0)
    assert found.anchors[2] == f"greatest slew: {named}"


@pytest.mark.parametrize("a_fast, b_fast, named", [
    (90e-12, 95e-12, "NAND2_X1 input A (B=1) at one unit load, output "
                     "rise, 90.00 ps"),
    (95e-12, 90e-12, "NAND2_X1 input B (A=1) at one unit load, output "
                     "fall, 90.00 ps")], ids=["A-faster", "B-faster"])
def test_index_start_follows_the_faster_input(a_fast, b_fast, named):
    found = index.choose(UNIT, nand_slews(900e-12, 900e-12, a_fast, b_fast),
                         [driver("INV_X1"), driver("NOR2_X1"), nand()], 5)
    assert found.slew[0] == pytest.approx(90e-12, rel=1e-9, abs=0)
    assert found.anchors[1] == f"least slew: {named}"


def test_index_fo4_point_of_a_drive_without_inverter_is_its_first_input():
    benches = {key: edges for key, edges in nand_slews(900e-12, 950e-12)
               .items() if key[0] == "NAND2_X1"}
    found = index.choose(UNIT, benches, [nand()], 5)
    assert found.fo4["1"] == {"slew": 235e-12, "load": 20e-15}


@pytest.mark.parametrize("key", [("NOR2_X1", "A", 16),
                                 ("NAND2_X1", "B_A1", 1),
                                 ("NAND2_X1", "B_A1", 4)])
def test_index_missing_bench_fails(key):
    benches = nand_slews(900e-12, 950e-12)
    del benches[key]
    with pytest.raises(RunError, match=re.escape(f"drive bench {key} was "
                                                 "not run")):
        index.choose(UNIT, benches, [driver("INV_X1"), driver("NOR2_X1"),
                                     nand()], 5)


def test_index_bad_unit_load_fails():
    with pytest.raises(RunError, match="not positive"):
        index.choose({"rising": 5e-15}, slews(1e-10, 8e-10),
                     [driver("INV_X1")], 5)


# A bad slew is placed where the index would not use it, so that only the
# bench check can stop it.
@pytest.mark.parametrize("key, edges, shown", [
    (("INV_X1", "A", 16),  {"rise": 800e-12, "fall": 0.0},     "0.0"),
    (("NOR2_X1", "A", 16), {"rise": 850e-12, "fall": -1e-12},  "-1e-12"),
    (("NOR2_X1", "A", 16), {"rise": 850e-12},                  "None"),
], ids=["zero", "negative", "missing"])
def test_index_bad_drive_slew_fails(key, edges, shown):
    benches = slews(100e-12, 800e-12)
    benches[key] = edges
    says = f"drive bench {key}: fall slew {shown} is not positive"
    with pytest.raises(RunError, match=re.escape(says)):
        index.choose(UNIT, benches, [driver("INV_X1"), driver("NOR2_X1")], 5)


def test_index_load_reaches_largest_fanout_of_drive_two():
    benches = {("INV_X1", "A", 1):  {"rise": 100e-12, "fall": 110e-12},
               ("INV_X1", "A", 4):  {"rise": 200e-12, "fall": 210e-12},
               ("INV_X1", "A", 16): {"rise": 800e-12, "fall": 790e-12},
               ("INV_X2", "A", 1):  {"rise": 90e-12,  "fall": 95e-12},
               ("INV_X2", "A", 8):  {"rise": 220e-12, "fall": 230e-12},
               ("INV_X2", "A", 32): {"rise": 780e-12, "fall": 770e-12}}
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
        self.benches = {index.bench_name(TT, *key): edges
                        for key, edges in benches.items()}
        self.tasks = []

    def map(self, tasks):
        found = []
        for task in tasks:
            self.tasks.append(task)
            if task.name == "tt_unit_load":
                found.append(Result(self.unit, {}))
                continue
            found.append(Result(self.benches[task.name], {}))
        return found


def test_derive_runs_unit_load_and_every_drive_bench(tmp_path):
    infos = [info(name) for name in ("INV_X1", "NAND2_X1", "NOR2_X1", "TAP",
                                     "FILL")]
    netlists = {item.name: netlist_file(tmp_path, item)
                for item in infos[:3]}
    benches = nand_slews(900e-12, 950e-12)
    benches.update({("NOR2_X1", "A_B0", fanout): edges for
                    (cell, _, fanout), edges in slews(100e-12, 800e-12)
                    .items() if cell == "NOR2_X1"})
    benches.update({("NOR2_X1", "B_A0", 1): {"rise": 140e-12,
                                             "fall": 150e-12},
                    ("NOR2_X1", "B_A0", 4): {"rise": 270e-12,
                                             "fall": 255e-12},
                    ("NOR2_X1", "B_A0", 16): {"rise": 990e-12,
                                              "fall": 700e-12}})
    del benches["NOR2_X1", "A", 1], benches["NOR2_X1", "A", 4], \
        benches["NOR2_X1", "A", 16]
    unit = {"rising": 5.1e-15, "falling": 5.3e-15}
    pool = BenchPool(unit, benches)

    found = index.derive(pool, TT, netlists, infos, 7)
    assert found.runs == len(pool.tasks) == 16
    expected = index.choose(unit, benches, infos[:3], 7)
    assert (found.slew, found.load, found.fo4) == \
        (expected.slew, expected.load, expected.fo4)
    assert found.slew[-1] == pytest.approx(990e-12, rel=1e-9, abs=0)

    # drive loads in units of 5.2 fF
    for task in pool.tasks[1:]:
        fanout = int(task.name.rsplit("_", 1)[1])
        assert f"cload y 0 {fanout * 5.2e-15:.6e}" in task.deck.splitlines()
    assert [task.name for task in pool.tasks if task.name.endswith("_16")] \
        == ["tt_drive_INV_X1_A_16", "tt_drive_NAND2_X1_A_B1_16",
            "tt_drive_NAND2_X1_B_A1_16", "tt_drive_NOR2_X1_A_B0_16",
            "tt_drive_NOR2_X1_B_A0_16"]


# The drive bench was a committed deck of STAGE subcircuits until the FO4
# chain of the simulation layer took its place, and these lines are the
# ones it held.
DRIVE_LINES = [
    ".lib cornerMOShv.lib mos_tt",
    ".temp 25",
    ".param vdd=3.3",
    "VDD vdd 0 {vdd}",
    "VIN in 0 PWL(0 0 50p 0 150p {vdd} 10n {vdd} 10.1n 0)",
    "set num_threads = 1",
    "tran 1p 20n 0 5p",
    "let low = 0.1 * v(vdd)[0]",
    "let high = 0.9 * v(vdd)[0]",
    "meas tran m_rise trig v(y) val=$&low rise=1 targ v(y) val=$&high "
    "rise=1",
    "meas tran m_fall trig v(y) val=$&high fall=1 targ v(y) val=$&low "
    "fall=1",
    "let rise = m_rise",
    "let fall = m_fall",
    "print rise fall"]


@pytest.mark.parametrize("name", ["INV_X1", "NAND2_X1", "NOR2_X1"])
def test_drive_deck_chain_is_the_fo4_chain(tmp_path, name):
    cell = info(name)
    path = netlist_file(tmp_path, cell)
    for stage in decks.drive_stages(cell, path):
        task = decks.drive_task(stage, TT, path, 2e-14, f"tt_drive_{name}_4")
        chain = fo4.Chain(stage, shaper_load=4, load=2e-14,
                          own_supply=False).lines()
        lines = task.deck.splitlines()
        start = lines.index(chain[0])
        assert lines[start:start + len(chain)] == chain
        assert sum(line.startswith("x") for line in lines) == 5
        assert stage.label() in lines[0]

        # one supply, as in the committed deck: a second ideal source moves
        # the solver's time points and the slews in their fifth digit
        assert not any("vdut" in line for line in lines)
        assert all(line in lines for line in DRIVE_LINES)
        assert task.values == ["rise", "fall"]


@pytest.mark.parametrize("path", [CELLS / "INV_X1" / "cell.toml",
                                  CELLS / "NAND2_X1" / "cell.toml",
                                  CELLS / "NOR2_X1" / "cell.toml", MUX2],
                         ids=["INV_X1", "NAND2_X1", "NOR2_X1", "MUX2_X1"])
def test_drive_stages_are_the_states_of_the_arcs(tmp_path, path):
    cell = read_info(path)
    states = [(arc.pin, arc.side) for arc in decks.arcs(cell)
              if arc.input == "rise"]
    stages = decks.drive_stages(cell, netlist_file(tmp_path, cell))
    assert [(stage.pin, stage.side) for stage in stages] == states
    assert [decks.stage_label(stage.pin, stage.side) for stage in stages] == \
        list(index.stage_names(cell))


# The committed unit-load bench had its stage from the first rising arc,
# and the index keeps it so that the unit load does not move.
@pytest.mark.parametrize("path", [CELLS / "INV_X1" / "cell.toml",
                                  CELLS / "NAND2_X1" / "cell.toml", MUX2],
                         ids=["INV_X1", "NAND2_X1", "MUX2_X1"])
def test_first_stage_is_the_first_rising_arc(tmp_path, path):
    cell = read_info(path)
    first = next(arc for arc in decks.arcs(cell) if arc.input == "rise")
    stage = decks.first_stage(cell, netlist_file(tmp_path, cell))
    assert (stage.pin, stage.output, stage.side) == \
        (first.pin, first.output, first.side)


def test_unit_load_stage_ties_sides_to_its_supply_port(tmp_path):
    nand = info("NAND2_X1")
    text = decks.stage(nand, netlist_file(tmp_path, nand))
    assert ".subckt STAGE in out supply" in text
    assert "xCELL in supply out supply 0 NAND2_X1" in text.splitlines()


def test_unit_load_bench_writes_its_header_and_stage():
    task = decks.bench_task("unit_load", "tt_unit_load", TT,
                            {"stage.sp": "* stage\n"}, ["rising", "falling"])
    assert task.files["corner.sp"].splitlines() == DRIVE_LINES[:3]
    assert task.files["stage.sp"] == "* stage\n"


@pytest.mark.parametrize("bench, files, says", [
    ("unit_load", {}, "includes stage.sp"),
    ("nobench", {"stage.sp": ""}, "bench not found"),
])
def test_bench_without_its_files_fails(bench, files, says):
    with pytest.raises(RunError, match=says):
        decks.bench_task(bench, "tt_unit_load", TT, files, ["rising"])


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
         "--out", str(out)], cwd=ROOT, capture_output=True, text=True)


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


# ---- command and corners ---------------------------------------------------
def logic_netlists(folder):
    folder.mkdir()
    for name in ("INV_X1", "NAND2_X1", "NOR2_X1"):
        netlist_file(folder, info(name))
    return folder


def test_command_without_a_cell_list_fails(tmp_path, capsys, monkeypatch):
    def garbled():
        raise LibraryError("atvorn.toml: no [library] cells")

    monkeypatch.setattr(characterise, "library_cells", garbled)
    code = characterise.main(["--netlists", str(tmp_path)])
    assert code == 1
    assert capsys.readouterr().err == \
        "characterise: atvorn.toml: no [library] cells\n"


def test_command_without_netlists_fails(tmp_path, capsys):
    code = characterise.main(["--netlists", str(tmp_path / "none"),
                              "--store", str(tmp_path / "store"), "INV_X1"])
    assert code == 1
    assert capsys.readouterr().err == (
        f"characterise: {tmp_path / 'none' / 'INV_X1.spice'}: no extracted "
        "netlist\n")


def test_command_of_an_unknown_corner_fails(tmp_path, capsys):
    code = characterise.main(["--netlists", str(logic_netlists(
        tmp_path / "netlists")), "--store", str(tmp_path / "store"),
        "--corner", "tt", "--corner", "nokit", "INV_X1"])
    assert code == 1
    assert capsys.readouterr().err == \
        "characterise: no corner named nokit in the limits\n"
    assert not (tmp_path / "store").exists()


def test_command_reports_a_failure_of_the_simulation_layer(tmp_path, capsys):
    netlists = logic_netlists(tmp_path / "netlists")
    (netlists / "INV_X1.spice").write_text(
        ".subckt INV_X1 A Y VDD VSS\nR0 A Y 10\n.ends\n")
    code = characterise.main(["--netlists", str(netlists), "--store",
                              str(tmp_path / "store"), "--jobs", "1",
                              "--corner", "tt", "INV_X1"])
    assert code == 1
    assert capsys.readouterr().err == (
        f"characterise: {netlists / 'INV_X1.spice'}:2: unparsed line "
        "'R0 A Y 10'\n")


# ---- import graph ----------------------------------------------------------
CHAR_MODULES = sorted((ROOT / "atvorn" / "char").glob("*.py"))


@pytest.mark.parametrize("path", CHAR_MODULES, ids=lambda path: path.stem)
def test_char_source_names_no_cli_or_bench(path):
    names = imported(path)
    assert not [name for name in names
                if re.match(r"atvorn\.(cli|bench)\b", name)]


def test_import_scan_sees_a_nested_import(tmp_path):
    path = tmp_path / "nested.py"
    path.write_text("def main():\n    from atvorn import cli\n")
    assert "atvorn.cli" in imported(path)


def test_index_and_characterise_form_no_circle():
    char = ROOT / "atvorn" / "char"
    assert "atvorn.char.index.derive" in imported(char / "characterise.py")
    assert not [name for name in imported(char / "index.py")
                if name.startswith("atvorn.char.characterise")]


LOADED = """\
import importlib, json, sys
for name in sys.argv[1:]:
    importlib.import_module(name)
print(json.dumps(sorted(sys.modules)))
"""


def loaded(*modules, script=LOADED):
    run = subprocess.run([sys.executable, "-c", script, *modules], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return set(json.loads(run.stdout.splitlines()[-1]))


def test_module_scan_sees_a_loaded_cli():
    assert "atvorn.cli" in loaded("atvorn.cli")


def test_char_modules_load_no_cli_or_bench():
    found = loaded(*[f"atvorn.char.{path.stem}" for path in CHAR_MODULES
                     if path.stem != "__init__"])
    assert "atvorn.char.characterise" in found
    assert not [name for name in found
                if re.match(r"atvorn\.(cli|bench)\b", name)]


REPORT = """\
import json, sys
from atvorn.char import index
code = index.main(sys.argv[1:])
print(json.dumps(sorted(sys.modules) + [f"exit {code}"]))
"""


def test_index_report_loads_no_characterise(tmp_path):
    for name in ("tt", "ss"):
        (tmp_path / name).mkdir()
        shutil.copy(CASES / "tt" / "index.json", tmp_path / name)
    out = tmp_path / "index.md"
    found = loaded("--store", str(tmp_path), "--out", str(out),
                   script=REPORT)
    assert "exit 0" in found and out.is_file()
    assert "atvorn.char.index" in found
    assert "atvorn.char.characterise" not in found
