# ----------------------------------------------------------------------------
# test_fo4.py : FO4 bench deck, picks and failures
# ----------------------------------------------------------------------------
import math
import os
import re
import stat
from pathlib import Path

import pytest

from atvorn.bench import fo4
from atvorn.bench.fo4 import Arc, BenchError, CellResult
from atvorn.netlist import CELLS, read_info

KIT   = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
CASES = Path(__file__).resolve().parent / "cases" / "cells"


def info(cell, folder=CELLS):
    return read_info(folder / cell / "cell.toml")


def with_function(cell, function):
    data = info(cell)
    return type(data)(**{**data.__dict__, "function": function})


def deck_of(cell, ports=None):
    data = info(cell)
    return fo4.deck(data, ports or list(data.pins), "/x/header.spice",
                    "/x/cells.spice")


# ---- arcs and states -------------------------------------------------------
def test_nand2_side_inputs_are_high():
    found = fo4.arcs(info("NAND2_X1"))
    assert [(a.pin, a.side, a.edge) for a in found] == [
        ("A", (("B", 1),), 0), ("A", (("B", 1),), 1),
        ("B", (("A", 1),), 0), ("B", (("A", 1),), 1)]
    assert {a.sense for a in found} == {-1}


def test_nor2_side_inputs_are_low():
    found = fo4.arcs(info("NOR2_X1"))
    assert {a.side for a in found} == {(("B", 0),), (("A", 0),)}


def test_inverting_driver_makes_the_first_cell_edge_fall():
    first, second = fo4.arcs(info("INV_X1"))
    assert not first.rising and first.output_rising
    assert second.rising and not second.output_rising
    assert first.state(("A",), before=True) == (1,)
    assert first.state(("A",), before=False) == (0,)


def test_buffer_output_follows_the_input():
    first, second = fo4.arcs(info("BUF_X2", CASES))
    assert first.sense == 1 and second.sense == 1
    assert first.rising and first.output_rising
    assert not second.rising and not second.output_rising


def test_buffer_deck_measures_rising_output_first():
    data = info("BUF_X2", CASES)
    text, _ = fo4.deck(data, list(data.pins), "/x/header.spice",
                       "/x/cells.spice")
    lines = text.splitlines()
    assert ("meas tran m_delay_0_0 trig v(a_0) val=$&half td=1e-09 rise=1 "
            "targ v(y_0) val=$&half td=1e-09 rise=1") in lines
    assert ("meas tran m_settle_0_0 when v(y_0)=$&near_high from=1e-09 "
            "to=1.1e-08 cross=last") in lines
    assert ("meas tran m_settle_0_1 when v(y_0)=$&near_low from=1.1e-08 "
            "to=2.1e-08 cross=last") in lines


def test_mux_select_gives_two_chains_of_opposite_sense():
    found = [arc for arc in fo4.arcs(info("MUX2_X1", CASES))
             if arc.pin == "S"]
    assert sorted({(arc.side, arc.sense) for arc in found}) == [
        ((("A0", 0), ("A1", 1)), 1), ((("A0", 1), ("A1", 0)), -1)]


@pytest.mark.parametrize("function", ["Y = (A", "Y = A A", "Y = !", "Y = ()"])
def test_garbled_function_is_refused(function):
    with pytest.raises(BenchError, match="INV_X1: function"):
        fo4.arcs(with_function("INV_X1", function))


@pytest.mark.parametrize("data", [info("TIEHI", CASES),
                                  with_function("INV_X1", "Y = A | !A")],
                         ids=["TIEHI", "constant"])
def test_cell_whose_output_no_input_moves_is_refused(data):
    with pytest.raises(BenchError, match="no input moves the output"):
        fo4.arcs(data)


def test_cell_with_two_outputs_is_refused():
    data = info("INV_X1")
    data = type(data)(**{**data.__dict__, "outputs": ("Y", "Z")})
    with pytest.raises(BenchError, match="one output"):
        fo4.arcs(data)


# ---- deck ------------------------------------------------------------------
def test_deck_title_includes_and_threads():
    text, _ = deck_of("INV_X1")
    lines = text.splitlines()
    assert lines[0] == "* FO4 bench of INV_X1"
    assert ".include /x/header.spice" in lines
    assert ".include /x/cells.spice" in lines
    assert "set num_threads = 1" in lines


def test_deck_builds_fanout_of_four_loaded_by_four():
    text, _ = deck_of("NAND2_X1")
    lines = text.splitlines()
    for chain in (0, 1):
        assert sum(line.startswith(f"xload_{chain}_") for line in lines) == 4
        assert sum(line.startswith(f"xtail_{chain}_") for line in lines) == 16
    assert "xdut_0 a_0 vdd y_0 vdut_0 0 NAND2_X1" in lines
    assert "xdut_1 vdd a_1 y_1 vdut_1 0 NAND2_X1" in lines
    assert "xdrive_0 in_0 vdd a_0 vdd 0 NAND2_X1" in lines


def test_deck_follows_the_netlist_port_order():
    text, _ = deck_of("INV_X1", ["VDD", "VSS", "A", "Y"])
    assert "xdut_0 vdut_0 0 a_0 y_0 INV_X1" in text.splitlines()


def test_deck_holds_one_supply_per_leakage_state():
    text, names = deck_of("NOR2_X1")
    lines = text.splitlines()
    assert "xleak_2 vdd 0 q_2 vleak_2 0 NOR2_X1" in lines
    assert sum(line.startswith("vleak_") for line in lines) == 4
    assert [n for n in names if n.startswith("current")] == [
        "current_0", "current_1", "current_2", "current_3"]


def pwl_points(line):
    words = re.fullmatch(r"\S+ \S+ 0 pwl\((.*)\)", line).group(1).split()
    times = [float(word) for word in words[0::2]]
    return times, words[1::2]


def test_deck_input_ramps():
    text, _ = deck_of("NAND2_X1")
    sources = [line for line in text.splitlines() if line.startswith("vin_")]
    assert len(sources) == 2
    for line in sources:
        times, levels = pwl_points(line)
        assert times == pytest.approx([0, 1e-9, 1.1e-9, 11e-9, 11.1e-9],
                                      rel=1e-9, abs=0)
        assert levels == ["{vdd*0}", "{vdd*0}", "{vdd*1}", "{vdd*1}",
                          "{vdd*0}"]


def test_deck_refuses_ports_unlike_the_pins():
    with pytest.raises(BenchError, match="differ"):
        deck_of("INV_X1", ["A", "Z", "VDD", "VSS"])


def test_subckt_ports_of_a_missing_cell_fail():
    with pytest.raises(BenchError, match="no .subckt NOR2_X1"):
        fo4.subckt_ports(".subckt INV_X1 A Y VDD VSS\n.ends\n", "NOR2_X1")


# ---- picks -----------------------------------------------------------------
@pytest.mark.parametrize("values", [{"a": 1.0, "b": 2.0},
                                    {"b": 2.0, "a": 1.0}])
def test_greatest_in_either_order(values):
    assert fo4.greatest(values) == ("b", 2.0)


@pytest.mark.parametrize("bad", [math.nan, math.inf, None])
def test_greatest_refuses_a_value_that_is_not_a_number(bad):
    with pytest.raises(BenchError, match="not a finite number"):
        fo4.greatest({"a": 1.0, "b": bad})


def test_greatest_refuses_nothing():
    with pytest.raises(BenchError, match="nothing measured"):
        fo4.greatest({})


@pytest.mark.parametrize("order", [1, -1])
def test_leakiest_state_and_mean(order):
    result = CellResult("NAND2_X1")
    pairs = [((0, 0), 1e-13), ((0, 1), 4e-13), ((1, 0), 3e-13),
             ((1, 1), 2e-12)][::order]
    result.leakage = dict(pairs)
    assert result.leakiest() == ((1, 1), 2e-12)
    assert result.mean_leakage() == pytest.approx(2.8e-12 / 4, rel=1e-9, abs=0)


# ---- values printed by ngspice ---------------------------------------------
INV_NAMES = ["supply", "current_0", "current_1", "delay_0_0", "settle_0_0",
             "charge_0_0", "delay_0_1", "settle_0_1", "charge_0_1"]


def inverter_output(**changes):
    values = {"supply": 3.3, "current_0": -1e-13, "current_1": -2e-13,
              "delay_0_0": 1.2e-10, "settle_0_0": 1.6e-9,
              "charge_0_0": -8e-14, "delay_0_1": 1.3e-10,
              "settle_0_1": 11.5e-9, "charge_0_1": 2e-15}
    values.update(changes)
    return "\n".join(f"{name} = {value}" for name, value in values.items()
                     if value is not None)


def test_values_are_read_from_print_lines():
    text = "delay_0_0 = 1e-10 targ= 2e-9 trig= 1e-9\n" + inverter_output()
    values = fo4.read_values(text, INV_NAMES)
    assert values["delay_0_0"] == 1.2e-10
    assert values["current_1"] == -2e-13


def test_missing_measure_fails():
    with pytest.raises(BenchError, match="no value for settle_0_1"):
        fo4.read_values(inverter_output(settle_0_1=None), INV_NAMES)


@pytest.mark.parametrize("garbled", ["1.2e-1x0", "nan", "-inf"])
def test_garbled_measure_fails(garbled):
    with pytest.raises(BenchError, match="delay_0_0"):
        fo4.read_values(inverter_output(delay_0_0=garbled), INV_NAMES)


def test_measure_printed_twice_fails():
    text = inverter_output() + "\ndelay_0_0 = 1e-10"
    with pytest.raises(BenchError, match="printed twice"):
        fo4.read_values(text, INV_NAMES)


def test_energy_is_supply_charge_less_standing_leakage():
    values = fo4.read_values(inverter_output(), INV_NAMES)
    result = fo4.result(info("INV_X1"), values)
    first, second = fo4.arcs(info("INV_X1"))
    standing = 0.5 * (3.3e-13 + 6.6e-13) * 0.6e-9
    assert result.energies[first] == pytest.approx(3.3 * 8e-14 - standing, rel=1e-9, abs=0)
    assert result.worst_delay() == (second, 1.3e-10)
    assert result.worst_energy()[0] == first


def test_worst_delay_follows_the_larger_edge():
    values = fo4.read_values(inverter_output(delay_0_0=1.4e-10), INV_NAMES)
    result = fo4.result(info("INV_X1"), values)
    first, _ = fo4.arcs(info("INV_X1"))
    assert result.worst_delay() == (first, 1.4e-10)


@pytest.mark.parametrize("name, settle", [("settle_0_0", 0.9e-9),
                                          ("settle_0_0", 1e-9),
                                          ("settle_0_1", 11e-9)])
def test_settle_before_or_at_the_edge_fails(name, settle):
    values = fo4.read_values(inverter_output(**{name: settle}), INV_NAMES)
    with pytest.raises(BenchError, match="settled before the edge"):
        fo4.result(info("INV_X1"), values)


def test_settle_just_after_the_edge_is_kept():
    values = fo4.read_values(inverter_output(settle_0_0=1.001e-9), INV_NAMES)
    first, _ = fo4.arcs(info("INV_X1"))
    standing = 0.5 * (3.3e-13 + 6.6e-13) * 0.001e-9
    result = fo4.result(info("INV_X1"), values)
    assert result.energies[first] == pytest.approx(3.3 * 8e-14 - standing,
                                                   rel=1e-9, abs=0)


# ---- command ---------------------------------------------------------------
@pytest.fixture
def inputs(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(
        f".lib {KIT}/libs.tech/ngspice/models/cornerMOShv.lib mos_tt\n"
        ".temp 25\n.param vdd=3.3\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CELLS / "INV_X1" / "INV_X1.sp").read_text())
    return header, netlist


def fake_ngspice(tmp_path, body):
    path = tmp_path / "ngspice"
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return str(path)


def command(inputs, tmp_path, *extra):
    header, netlist = inputs
    return fo4.main(["INV_X1", "--header", str(header), "--netlist",
                     str(netlist), "--out", str(tmp_path / "out"), *extra])


def test_failed_simulation_exits_non_zero(inputs, tmp_path, capsys):
    ngspice = fake_ngspice(tmp_path, "echo 'timestep too small'; exit 1")
    assert command(inputs, tmp_path, "--ngspice", ngspice) == 1
    assert "exited with 1" in capsys.readouterr().err


def test_silent_simulation_exits_non_zero(inputs, tmp_path, capsys):
    ngspice = fake_ngspice(tmp_path, "echo 'supply = 3.3'")
    assert command(inputs, tmp_path, "--ngspice", ngspice) == 1
    assert "no value for current_0" in capsys.readouterr().err


def test_ngspice_error_line_exits_non_zero(inputs, tmp_path, capsys):
    body = "cat <<EOF\n" + inverter_output() + "\nError: measure failed\nEOF"
    assert command(inputs, tmp_path, "--ngspice",
                   fake_ngspice(tmp_path, body)) == 1
    assert "Error: measure failed" in capsys.readouterr().err


def test_missing_netlist_exits_non_zero(inputs, tmp_path, capsys):
    header, _ = inputs
    code = fo4.main(["INV_X1", "--header", str(header), "--netlist",
                     str(tmp_path / "none.spice"), "--out", str(tmp_path)])
    assert code == 1
    assert "file not found" in capsys.readouterr().err


def test_mux_bench_is_built_and_its_failed_run_exits_non_zero(
        inputs, tmp_path, capsys):
    header, _ = inputs
    ngspice = fake_ngspice(tmp_path, "exit 1")
    code = fo4.main(["MUX2_X1", "--header", str(header), "--netlist",
                     str(CASES / "MUX2_X1" / "MUX2_X1.sp"), "--out",
                     str(tmp_path / "out"), "--cells-dir", str(CASES),
                     "--ngspice", ngspice])
    assert code == 1
    assert "MUX2_X1: ngspice exited with 1" in capsys.readouterr().err
    deck = (tmp_path / "out" / "MUX2_X1" / "fo4.sp").read_text()
    assert sum(line.startswith("xdut_") for line in deck.splitlines()) == 6


def test_missing_kit_exits_non_zero(inputs, tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert command(inputs, tmp_path) == 1
    assert "kit model file not found" in capsys.readouterr().err


def test_inverter_schematic_in_ngspice(inputs, tmp_path, capsys):
    assert command(inputs, tmp_path) == 0
    printed = dict(line.split(" = ") for line in
                   capsys.readouterr().out.splitlines())
    assert list(printed) == ["INV_X1_delay_ps", "INV_X1_energy_fJ",
                             "INV_X1_leakage_pW", "INV_X1_leakage_mean_pW"]
    assert 50 < float(printed["INV_X1_delay_ps"]) < 300
    assert 50 < float(printed["INV_X1_energy_fJ"]) < 1000
    leakiest = float(printed["INV_X1_leakage_pW"])
    assert 0 < float(printed["INV_X1_leakage_mean_pW"]) < leakiest
    assert (tmp_path / "out" / "fo4.csv").is_file()
