# ----------------------------------------------------------------------------
# test_logic.py : cell functions, parsed and evaluated
# ----------------------------------------------------------------------------
import itertools
import re
from dataclasses import replace

import pytest

from atvorn import ROOT, logic
from atvorn.logic import LogicError
from atvorn.netlist import CELLS, read_info

CASES = ROOT / "tests" / "cases" / "cells"


def info(cell, folder=CELLS):
    return read_info(folder / cell / "cell.toml")


def three(function):
    return replace(info("NAND2_X1"), function=function, inputs=("A", "B", "C"),
                   pins=("A", "B", "C", "Y", "VDD", "VSS"))


def table(function):
    parsed = logic.parse(three(function))
    return [parsed(dict(zip("ABC", levels)))
            for levels in itertools.product((0, 1), repeat=3)]


# ---- truth tables ----------------------------------------------------------
@pytest.mark.parametrize("function, expected", [
    ("Y = !A",                     lambda a, b, c: 1 - a),
    ("Y = !(A & B)",               lambda a, b, c: 1 - (a & b)),
    ("Y = !(A | B)",               lambda a, b, c: 1 - (a | b)),
    ("Y = A ^ B",                  lambda a, b, c: a ^ b),
    ("Y = !((A & B) | C)",         lambda a, b, c: 1 - ((a & b) | c)),
    ("Y = C ? B : A",              lambda a, b, c: b if c else a),
    ("Y = A | B & C",              lambda a, b, c: a | (b & c)),
    ("Y = B & C | A",              lambda a, b, c: (b & c) | a),
    ("Y = A ^ B & C",              lambda a, b, c: a ^ (b & c)),
    ("Y = A | B ^ C",              lambda a, b, c: a | (b ^ c)),
    ("Y = !A & B",                 lambda a, b, c: (1 - a) & b),
    ("Y = !!A",                    lambda a, b, c: a),
    ("Y = A ? B ? C : A : !C",     lambda a, b, c: (c if b else a) if a
                                   else 1 - c),
    ("Y = A & B ? C : 0",          lambda a, b, c: c if a & b else 0),
    ("Y = 1",                      lambda a, b, c: 1),
    ("Y = !0 & A",                 lambda a, b, c: a),
])
def test_truth_table(function, expected):
    assert table(function) == [expected(*levels) for levels in
                               itertools.product((0, 1), repeat=3)]


# ---- refused functions -----------------------------------------------------
@pytest.mark.parametrize("function, says", [
    ("Y = (A",          "needs \\) at the end"),
    ("Y = A A",         "after its end"),
    ("Y = !",           "needs an operand"),
    ("Y = ()",          "where an operand belongs"),
    ("Y = A &",         "needs an operand"),
    ("Y = A ? B",       "needs : at the end"),
    ("Y = A + B",       "unknown operator"),
    ("Y = ~A",          "unknown operator"),
    ("Y = A == B",      "unknown operator"),
    ("Y = 2",           "unknown operator"),
    ("Y = 10",          "unknown operator"),
    ("Y = !(A & B))",   "after its end"),
    ("Y = !(A & D)",    "reads D"),
    ("Z = !A",          "drives Z"),
    ("Y !A",            "cannot read function"),
    ("",                "cannot read function"),
])
def test_garbled_function_is_refused(function, says):
    with pytest.raises(LogicError, match=says) as caught:
        logic.parse(three(function))
    assert "NAND2_X1" in str(caught.value)


@pytest.mark.parametrize("levels, says", [
    ({"A": 1}, "B has no level"),
    ({"A": 1, "B": 2}, "not 0 or 1"),
    ({"A": 1, "B": 1.0}, "not 0 or 1"),
])
def test_evaluation_refuses_levels_that_are_not_bits(levels, says):
    with pytest.raises(LogicError, match=says):
        logic.parse(info("NAND2_X1"))(levels)


def test_verilog_text_keeps_the_written_form():
    parsed = logic.parse(info("NAND2_X1"))
    assert (parsed.output, parsed.text, parsed.verilog()) == \
        ("Y", "!(A & B)", "~(A & B)")


# ---- Liberty text ----------------------------------------------------------
@pytest.mark.parametrize("function, text", [
    ("Y = !A",             "!A"),
    ("Y = !(A & B)",       "!(A & B)"),
    ("Y = !(A | B)",       "!(A | B)"),
    ("Y = !((A & B) | C)", "!((A & B) | C)"),
    ("Y = C ? B : A",      "(C & B) | (!C & A)"),
    ("Y = A & B ^ C",      "(A & B) ^ C"),
    ("Y = A ^ B & C",      "A ^ (B & C)"),
    ("Y = A | B | C",      "A | B | C"),
    ("Y = 1",              "1"),
])
def test_liberty_text(function, text):
    assert logic.parse(three(function)).liberty() == text


@pytest.mark.parametrize("function", [
    "Y = C ? B : A", "Y = A & B ^ C", "Y = A ^ B & C", "Y = !(C ? !B : A)",
    "Y = (A | B) ? C ^ A : !B & C", "Y = !((A & B) | C)"])
def test_liberty_text_means_the_same_whatever_the_precedence(function):
    text = logic.parse(three(function)).liberty()
    assert table(f"Y = {text}") == table(function)
    assert "?" not in text
    for first, second in (("&", "^"), ("^", "|"), ("&", "|")):
        assert not re.search(rf"\w\s*\{first}\s*\w+\s*\{second}", text)
        assert not re.search(rf"\w\s*\{second}\s*\w+\s*\{first}", text)


# ---- sensitised inputs -----------------------------------------------------
def test_nand2_side_inputs_are_high():
    assert list(logic.sensitised(info("NAND2_X1"))) == [
        ("A", (("B", 1),), -1), ("B", (("A", 1),), -1)]


def test_nor2_side_inputs_are_low():
    assert list(logic.sensitised(info("NOR2_X1"))) == [
        ("A", (("B", 0),), -1), ("B", (("A", 0),), -1)]


def test_mux_select_moves_the_output_both_ways():
    found = list(logic.sensitised(info("MUX2_X1", CASES)))
    assert ("S", (("A0", 0), ("A1", 1)), 1) in found
    assert ("S", (("A0", 1), ("A1", 0)), -1) in found
    assert len(found) == 6


def test_first_state_is_the_first_input_with_the_sides_counted_up():
    first = next(logic.sensitised(info("AOI21_X1", CASES)))
    assert first == ("A1", (("A2", 1), ("B", 0)), -1)


def test_aoi21_states_of_b():
    found = [item for item in logic.sensitised(info("AOI21_X1", CASES))
             if item[0] == "B"]
    assert [side for _, side, _ in found] == [
        (("A1", 0), ("A2", 0)), (("A1", 0), ("A2", 1)),
        (("A1", 1), ("A2", 0))]


@pytest.mark.parametrize("cell", ["TIEHI", "TIELO"])
def test_tie_cells_have_no_sensitised_input(cell):
    assert list(logic.sensitised(info(cell, CASES))) == []
