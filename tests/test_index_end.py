# ----------------------------------------------------------------------------
# test_index_end.py : slew index end against every input's drive bench
# ----------------------------------------------------------------------------
import os
import re
from pathlib import Path

import pytest

from atvorn import ROOT
from atvorn.char import index, liberty
from atvorn.char.decks import RunError
from atvorn.library import library_cells
from atvorn.netlist import CELLS, read_info
from atvorn.spice.kit import corners
from atvorn.spice.pool import Pool

EXTRACTED = ROOT / "build" / "char" / "extracted"
CASE_STORE = ROOT / "tests" / "cases" / "char"
END = index.rounded(1.931e-9)


def bench(rise, fall, cell="NOR2_X1", label="B_A0"):
    return {(cell, label, 16): {"rise": rise, "fall": fall}}


# ---- judging the end -------------------------------------------------------
def test_slew_just_past_the_rounding_misses():
    greatest, misses = index.past_end(END, bench(1.93151e-9, 1.0e-9))
    assert greatest == (1.93151e-9, ("NOR2_X1", "B_A0", 16), "rise")
    assert misses == [greatest]


def test_slew_inside_the_rounding_holds():
    greatest, misses = index.past_end(END, bench(1.0e-9, 1.93149e-9))
    assert greatest == (1.93149e-9, ("NOR2_X1", "B_A0", 16), "fall")
    assert misses == []


@pytest.mark.parametrize("first, second", [(1.95e-9, 1.94e-9),
                                           (1.94e-9, 1.95e-9)])
def test_greatest_over_the_inputs_in_either_order(first, second):
    slews = {**bench(first, 1.0e-9, label="A_B0"),
             **bench(1.0e-9, second, label="B_A0")}
    greatest, misses = index.past_end(END, slews)
    assert greatest[0] == 1.95e-9
    assert greatest[1][1] == ("A_B0" if first > second else "B_A0")
    assert [miss[0] for miss in misses] == [1.95e-9, 1.94e-9]


@pytest.mark.parametrize("slews, says", [
    ({("NOR2_X1", "B_A0", 16): {"rise": 1e-9}}, "fall slew None"),
    (bench(1e-9, 0.0), "fall slew 0.0"),
    (bench(-1e-9, 1e-9), "rise slew -1e-09"),
    ({}, "no drive bench"),
], ids=["missing-edge", "zero", "negative", "no-bench"])
def test_bad_bench_fails(slews, says):
    with pytest.raises(RunError, match=re.escape(says)):
        index.past_end(END, slews)


# ---- reading the end from Liberty ------------------------------------------
@pytest.fixture(scope="module")
def case_liberty():
    names = ["INV_X1", "NAND2_X1", "NOR2_X1", "TAP", "FILL"]
    return liberty.text(liberty.build("tt", names, CASE_STORE, ROOT / "lef"))


def written(tmp_path, text):
    path = tmp_path / "case.lib"
    path.write_text(text)
    return path


def test_liberty_end_and_least_load(tmp_path, case_liberty):
    stored = index.load_index("tt", CASE_STORE)[1]
    end, least = index.liberty_ends(written(tmp_path, case_liberty))
    assert end == stored.slew[-1]
    assert least == stored.load[0]


def test_pin_limit_off_the_end_fails(tmp_path, case_liberty):
    limit = re.search(r"\n\s*max_transition : ([0-9.]+);", case_liberty)
    moved = float(limit.group(1)) * 1.001
    text = case_liberty[:limit.start(1)] + f"{moved:g}" + \
        case_liberty[limit.end(1):]
    with pytest.raises(RunError, match="is not the slew index end"):
        index.liberty_ends(written(tmp_path, text))


def test_other_time_unit_fails(tmp_path, case_liberty):
    text = case_liberty.replace('time_unit : "1ns"', 'time_unit : "1ps"')
    with pytest.raises(RunError, match="units"):
        index.liberty_ends(written(tmp_path, text))


def test_garbled_liberty_fails(tmp_path, case_liberty):
    with pytest.raises(RunError, match="case.lib"):
        index.liberty_ends(written(tmp_path, case_liberty[:3000]))


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(RunError, match="none.lib"):
        index.liberty_ends(tmp_path / "none.lib")


# ---- every input of every logic cell at the largest fanout -----------------
# Runs the drive bench at 16 unit loads per drive for every sensitised
# stage on the extracted netlists of make characterise, and holds the
# greatest output slew to the end of the committed Liberty's slew index.
@pytest.mark.parametrize("name", [corner.name for corner in corners()])
def test_every_stage_at_the_largest_fanout_is_inside_the_index(tmp_path,
                                                               name):
    corner = next(entry for entry in corners() if entry.name == name)
    infos = [read_info(CELLS / cell / "cell.toml")
             for cell in library_cells()]
    netlists = {info.name: EXTRACTED / f"{info.name}.spice"
                for info in index.drivers_of(infos)}
    missing = [str(path) for path in netlists.values() if not path.is_file()]
    if missing:
        pytest.fail(f"{', '.join(missing)} missing: run make characterise")
    lib = ROOT / "lib" / f"{liberty.library_name(corner)}.lib"
    end, unit_load = index.liberty_ends(lib)

    tasks, keys = index.largest_tasks(corner, netlists, infos, unit_load)
    assert len(tasks) == sum(len(index.stage_names(info))
                             for info in index.drivers_of(infos))
    pool = Pool(tmp_path / "run", min(len(tasks),
                                           len(os.sched_getaffinity(0))))
    slews = dict(zip(keys, [result.values for result in pool.map(tasks)]))
    greatest, misses = index.past_end(end, slews)
    assert not misses, (
        f"{name}: slew index end {end * 1e12:.1f} ps, greatest slew "
        f"{greatest[0] * 1e12:.2f} ps ({greatest[1]}, output {greatest[2]})")
