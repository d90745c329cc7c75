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
from atvorn.bench.fo4 import BenchError, CellResult
from atvorn.netlist import CELLS, read_info
from atvorn.spice import SimulationError, extracted, kit, read
from atvorn.spice.fo4 import Chain

KIT   = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
ROOT  = Path(__file__).resolve().parent
CASES = ROOT / "cases" / "cells"
FAKE  = ROOT / "cases" / "spice" / "fake_ngspice.py"


def info(cell, folder=CELLS):
    return read_info(folder / cell / "cell.toml")


def with_field(cell, **changes):
    data = info(cell)
    return type(data)(**{**data.__dict__, **changes})


def subckt(cell, folder=CELLS):
    return extracted.netlist(folder / cell / f"{cell}.sp", cell)


def arcs_of(cell, folder=CELLS, data=None):
    return fo4.arcs(fo4.chains(data or info(cell, folder),
                               subckt(cell, folder)))


def deck_of(cell, ports=None, folder=CELLS):
    netlist = subckt(cell, folder)
    if ports:
        netlist.ports = ports
    return fo4.deck(info(cell, folder), netlist, "/x/header.spice",
                    "/x/cells.spice")


# ---- arcs and states -------------------------------------------------------
def test_nand2_side_inputs_are_high():
    found = arcs_of("NAND2_X1")
    assert [(a.pin, a.side, a.edge) for a in found] == [
        ("A", (("B", 1),), 0), ("A", (("B", 1),), 1),
        ("B", (("A", 1),), 0), ("B", (("A", 1),), 1)]
    assert {a.sense for a in found} == {-1}


def test_nor2_side_inputs_are_low():
    found = arcs_of("NOR2_X1")
    assert {a.side for a in found} == {(("B", 0),), (("A", 0),)}


def test_inverting_shaper_makes_the_first_cell_edge_fall():
    first, second = arcs_of("INV_X1")
    assert not first.rising and first.output_rising
    assert second.rising and not second.output_rising
    assert first.state(("A",), before=True) == (1,)
    assert first.state(("A",), before=False) == (0,)


def test_buffer_output_follows_the_input():
    first, second = arcs_of("BUF_X2", CASES)
    assert first.sense == 1 and second.sense == 1
    assert first.rising and first.output_rising
    assert not second.rising and not second.output_rising


def test_buffer_deck_measures_rising_output_first():
    text, _ = deck_of("BUF_X2", folder=CASES)
    lines = text.splitlines()
    assert ("meas tran m_delay_0_0 trig v(a_0) val=$&half td=1e-09 rise=1 "
            "targ v(y_0) val=$&half td=1e-09 rise=1") in lines
    assert ("meas tran m_settle_0_0 when v(y_0)=$&near_high from=1e-09 "
            "to=1.1e-08 cross=last") in lines
    assert ("meas tran m_settle_0_1 when v(y_0)=$&near_low from=1.1e-08 "
            "to=2.1e-08 cross=last") in lines


def test_mux_select_gives_two_chains_of_opposite_sense():
    found = [arc for arc in arcs_of("MUX2_X1", CASES) if arc.pin == "S"]
    assert sorted({(arc.side, arc.sense) for arc in found}) == [
        ((("A0", 0), ("A1", 1)), 1), ((("A0", 1), ("A1", 0)), -1)]


@pytest.mark.parametrize("function", ["Y = (A", "Y = A A", "Y = !", "Y = ()"])
def test_garbled_function_is_refused(function):
    data = with_field("INV_X1", function=function)
    with pytest.raises(SimulationError, match="INV_X1: function"):
        arcs_of("INV_X1", data=data)


@pytest.mark.parametrize("cell, folder, data", [
    ("TIEHI", CASES, None),
    ("INV_X1", CELLS, with_field("INV_X1", function="Y = A | !A"))],
    ids=["TIEHI", "constant"])
def test_cell_whose_output_no_input_moves_is_refused(cell, folder, data):
    with pytest.raises(SimulationError, match="no input moves the output"):
        arcs_of(cell, folder, data)


def test_cell_with_two_outputs_is_refused():
    data = with_field("INV_X1", outputs=("Y", "Z"))
    with pytest.raises(SimulationError, match="one output"):
        arcs_of("INV_X1", data=data)


def test_cell_that_is_not_logic_is_refused():
    with pytest.raises(BenchError, match="INV_X1: the FO4 bench needs a "
                       "logic cell"):
        arcs_of("INV_X1", data=with_field("INV_X1", kind="tap"))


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
        loads = [line for line in lines
                 if re.match(rf"xload\d+_{chain} ", line)]
        tails = [line for line in lines
                 if re.match(rf"xtail\d+_\d+_{chain} ", line)]
        assert len(loads) == 4 and len(tails) == 16
    assert "xshaper_0 in_0 vdd a_0 vdd 0 NAND2_X1" in lines
    assert "xdut_0 a_0 vdd y_0 vdut_0 0 NAND2_X1" in lines
    assert "xdut_1 vdd a_1 y_1 vdut_1 0 NAND2_X1" in lines
    assert "xload1_0 y_0 vdd l1_0 vdd 0 NAND2_X1" in lines
    assert "xtail1_1_1 vdd l1_1 t1_1_1 vdd 0 NAND2_X1" in lines


def test_deck_measures_the_charge_of_the_cell_supply():
    text, _ = deck_of("INV_X1")
    lines = text.splitlines()
    assert "vvdut_0 vdut_0 0 {vdd}" in lines
    assert ("meas tran m_charge_0_1 integ i(vvdut_0) from=1.1e-08 "
            "to=$&m_settle_0_1") in lines


def test_deck_chains_are_those_of_the_shared_builder():
    netlist = subckt("NAND2_X1")
    text, _ = fo4.deck(info("NAND2_X1"), netlist, "/x/header.spice",
                       "/x/cells.spice")
    lines = text.splitlines()
    found = fo4.chains(info("NAND2_X1"), netlist)
    shared = []
    for chain, stage in enumerate(found):
        block = Chain(stage, suffix=f"_{chain}").lines()
        start = lines.index(block[0])
        assert lines[start:start + len(block)] == block
        shared += block
    cells = [line for line in lines
             if line.startswith("x") and not line.startswith("xleak_")]
    assert cells == [line for line in shared if line.startswith("x")]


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
    assert [line.split()[1] for line in sources] == ["in_0", "in_1"]
    for line in sources:
        times, levels = pwl_points(line)
        assert times == pytest.approx([0, 1e-9, 1.1e-9, 11e-9, 11.1e-9],
                                      rel=1e-9, abs=0)
        assert levels == ["{vdd*0}", "{vdd*0}", "{vdd*1}", "{vdd*1}",
                          "{vdd*0}"]


def test_deck_transient_step_and_settle_band():
    text, _ = deck_of("INV_X1")
    lines = text.splitlines()
    assert "tran 1e-12 2.1e-08 0 1e-11" in lines
    assert "let near_high = 0.999 * v(vdd)[0]" in lines
    assert "let near_low = 0.001 * v(vdd)[0]" in lines


@pytest.mark.parametrize("cell, folder, labels", [
    ("NAND2_X1", CELLS, ["A fall (B=1)", "A rise (B=1)", "B fall (A=1)",
                         "B rise (A=1)"]),
    ("INV_X1", CELLS, ["A fall", "A rise"]),
    ("MUX2_X1", CASES, ["A0 rise (A1=0 S=0)", "A0 fall (A1=0 S=0)"])])
def test_arc_labels(cell, folder, labels):
    found = [arc.label() for arc in arcs_of(cell, folder)]
    assert found[:len(labels)] == labels


def test_deck_refuses_ports_unlike_the_pins():
    with pytest.raises(SimulationError, match="differ"):
        deck_of("INV_X1", ["A", "Z", "VDD", "VSS"])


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


def test_mean_leakage_of_no_state_fails():
    with pytest.raises(BenchError, match="^NAND2_X1: no leakage state "
                       "measured$"):
        CellResult("NAND2_X1").mean_leakage()


# ---- results from printed values -------------------------------------------
INV_NAMES = ["supply", "current_0", "current_1", "delay_0_0", "settle_0_0",
             "charge_0_0", "delay_0_1", "settle_0_1", "charge_0_1"]


def inverter_values(**changes):
    values = {"supply": 3.3, "current_0": -1e-13, "current_1": -2e-13,
              "delay_0_0": 1.2e-10, "settle_0_0": 1.6e-9,
              "charge_0_0": -8e-14, "delay_0_1": 1.3e-10,
              "settle_0_1": 11.5e-9, "charge_0_1": 2e-15}
    values.update(changes)
    return values


def inverter_output(**changes):
    return "\n".join(f"{name} = {value}" for name, value
                     in inverter_values(**changes).items())


def inverter_result(**changes):
    return fo4.result(info("INV_X1"), subckt("INV_X1"),
                      inverter_values(**changes))


def test_values_are_read_from_print_lines():
    _, names = deck_of("INV_X1")
    assert names == INV_NAMES
    text = "delay_0_0 = 1e-10 targ= 2e-9 trig= 1e-9\n" + inverter_output()
    values = read.values(text, names, "INV_X1.sp")
    assert values["delay_0_0"] == 1.2e-10
    assert values["current_1"] == -2e-13


def test_energy_is_supply_charge_less_standing_leakage():
    result = inverter_result()
    first, second = arcs_of("INV_X1")
    standing = 0.5 * (3.3e-13 + 6.6e-13) * 0.6e-9
    assert result.energies[first] == pytest.approx(3.3 * 8e-14 - standing, rel=1e-9, abs=0)
    assert result.worst_delay() == (second, 1.3e-10)
    assert result.worst_energy()[0] == first


def test_worst_delay_follows_the_larger_edge():
    result = inverter_result(delay_0_0=1.4e-10)
    first, _ = arcs_of("INV_X1")
    assert result.worst_delay() == (first, 1.4e-10)


@pytest.mark.parametrize("name, settle", [("settle_0_0", 0.9e-9),
                                          ("settle_0_0", 1e-9),
                                          ("settle_0_1", 11e-9)])
def test_settle_before_or_at_the_edge_fails(name, settle):
    with pytest.raises(BenchError, match="settled before the edge"):
        inverter_result(**{name: settle})


def test_settle_just_after_the_edge_is_kept():
    first, _ = arcs_of("INV_X1")
    standing = 0.5 * (3.3e-13 + 6.6e-13) * 0.001e-9
    result = inverter_result(settle_0_0=1.001e-9)
    assert result.energies[first] == pytest.approx(3.3 * 8e-14 - standing,
                                                   rel=1e-9, abs=0)


# ---- command ---------------------------------------------------------------
@pytest.fixture
def inputs(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(
        f".lib {KIT}/libs.tech/ngspice/models/cornerMOShv.lib mos_tt\n"
        ".temp 25\n.param vdd=3.3\n")
    return header, netlist_of(tmp_path, "INV_X1")


def netlist_of(tmp_path, *cells):
    path = tmp_path / "cells.spice"
    path.write_text("".join((CELLS / cell / f"{cell}.sp").read_text()
                            for cell in cells))
    return path


def fake_ngspice(tmp_path, body):
    path = tmp_path / "ngspice"
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return str(path)


def command(inputs, tmp_path, *extra, cells=("INV_X1",)):
    header, netlist = inputs
    return fo4.main([*cells, "--header", str(header), "--netlist",
                     str(netlist), "--out", str(tmp_path / "out"), *extra])


def printed(capsys):
    return [tuple(line.split(" = ")) for line in
            capsys.readouterr().out.splitlines()]


# fake prints, one delay per cell
DELAYS = {"INV_X1": 1.2e-10, "NAND2_X1": 2.0e-10}


def fake_values(names, delay):
    lines = []
    for name in names:
        kind = name.split("_")[0]
        value = {"supply": 3.3, "current": -1e-13, "delay": delay,
                 "charge": -8e-14}.get(kind)
        if kind == "settle":
            value = 1.6e-9 if name.endswith("_0") else 11.5e-9
        lines.append(f"{name} = {value!r}")
    return lines


@pytest.fixture
def fake_prints(monkeypatch):
    build = fo4.deck

    def deck(info, subckt, header, netlist):
        text, names = build(info, subckt, header, netlist)
        title, rest = text.split("\n", 1)
        fake = [f"* fake: {line}"
                for line in fake_values(names, DELAYS[info.name])]
        return "\n".join([title, *fake, rest]), names

    monkeypatch.setattr(fo4, "deck", deck)


def test_failed_simulation_exits_non_zero(inputs, tmp_path, capsys):
    ngspice = fake_ngspice(tmp_path, "echo 'timestep too small'; exit 1")
    assert command(inputs, tmp_path, "--ngspice", ngspice) == 1
    assert "INV_X1.sp: ngspice exited with 1" in capsys.readouterr().err


def test_silent_simulation_exits_non_zero(inputs, tmp_path, capsys):
    ngspice = fake_ngspice(tmp_path, "echo 'supply = 3.3'")
    assert command(inputs, tmp_path, "--ngspice", ngspice) == 1
    assert "no value printed for current_0" in capsys.readouterr().err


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


def test_garbled_netlist_exits_non_zero(inputs, tmp_path, capsys):
    header, netlist = inputs
    netlist.write_text(netlist.read_text().replace(".ends", "R0 A Y 10\n"
                                                   ".ends"))
    assert command(inputs, tmp_path, "--ngspice", str(FAKE)) == 1
    assert "unparsed line" in capsys.readouterr().err


def test_cell_missing_from_the_netlist_exits_non_zero(inputs, tmp_path,
                                                      capsys):
    code = command(inputs, tmp_path, "--ngspice", str(FAKE),
                   cells=("INV_X1", "NAND2_X1"))
    assert code == 1
    assert "no .subckt NAND2_X1" in capsys.readouterr().err
    assert not (tmp_path / "out" / "runs").exists()


def test_mux_bench_is_built_and_its_failed_run_exits_non_zero(
        inputs, tmp_path, capsys):
    header, _ = inputs
    ngspice = fake_ngspice(tmp_path, "exit 1")
    code = fo4.main(["MUX2_X1", "--header", str(header), "--netlist",
                     str(CASES / "MUX2_X1" / "MUX2_X1.sp"), "--out",
                     str(tmp_path / "out"), "--cells-dir", str(CASES),
                     "--ngspice", ngspice])
    assert code == 1
    assert "MUX2_X1.sp: ngspice exited with 1" in capsys.readouterr().err
    deck = tmp_path / "out" / "runs" / "worker0" / "MUX2_X1.sp"
    assert sum(line.startswith("xdut_")
               for line in deck.read_text().splitlines()) == 6


def test_missing_kit_exits_non_zero(inputs, tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert command(inputs, tmp_path, "--ngspice", str(FAKE)) == 1
    assert ".spiceinit is missing" in capsys.readouterr().err


def test_kit_spiceinit_is_copied_beside_the_deck(inputs, tmp_path,
                                                 fake_prints):
    assert command(inputs, tmp_path, "--ngspice", str(FAKE)) == 0
    decks = list((tmp_path / "out" / "runs").glob("worker*/INV_X1.sp"))
    assert len(decks) == 1
    assert (decks[0].parent / ".spiceinit").read_text() == \
        kit.spiceinit().read_text()


@pytest.mark.parametrize("cores, workers", [(1, 1), (2, 2), (8, 2)])
def test_workers_are_the_fewer_of_cells_and_cores(
        inputs, tmp_path, fake_prints, monkeypatch, cores, workers):
    monkeypatch.setattr(fo4.os, "sched_getaffinity",
                        lambda pid: set(range(cores)))
    netlist_of(tmp_path, "INV_X1", "NAND2_X1")
    assert command(inputs, tmp_path, "--ngspice", str(FAKE),
                   cells=("INV_X1", "NAND2_X1")) == 0
    found = sorted(path.name for path in (tmp_path / "out" / "runs").iterdir())
    assert found == [f"worker{k}" for k in range(workers)]


def test_cells_print_in_their_order_when_the_second_finishes_first(
        inputs, tmp_path, fake_prints, capsys, monkeypatch):
    monkeypatch.setattr(fo4.os, "sched_getaffinity", lambda pid: {0, 1, 2})
    netlist_of(tmp_path, "INV_X1", "NAND2_X1")

    # INV_X1 polls for NAND2_X1's mark, 500 times at most, before it prints
    mark, order = tmp_path / "nand2.done", tmp_path / "order"
    ngspice = fake_ngspice(tmp_path, f"""\
if [ "$2" = INV_X1.sp ]; then
    count=0
    while [ ! -f {mark} ] && [ $count -lt 500 ]; do
        sleep 0.01
        count=$((count + 1))
    done
fi
{FAKE} "$@"
code=$?
echo "$2" >> {order}
[ "$2" = NAND2_X1.sp ] && touch {mark}
exit $code""")

    assert command(inputs, tmp_path, "--ngspice", ngspice,
                   cells=("INV_X1", "NAND2_X1")) == 0
    assert order.read_text().split() == ["NAND2_X1.sp", "INV_X1.sp"]
    figures = printed(capsys)
    assert [name for name, _ in figures] == [
        f"{cell}_{figure}" for cell in ("INV_X1", "NAND2_X1")
        for figure in ("delay_ps", "energy_fJ", "leakage_pW",
                       "leakage_mean_pW")]
    assert figures[0] == ("INV_X1_delay_ps", "120")
    assert figures[4] == ("NAND2_X1_delay_ps", "200")
    rows = (tmp_path / "out" / "fo4.csv").read_text().splitlines()
    assert rows[0] == "cell,figure,condition,value,unit"
    cells = [row.split(",")[0] for row in rows[1:]]
    assert cells == sorted(cells, key=("INV_X1", "NAND2_X1").index)
    assert cells.count("INV_X1") == 2 + 2 + 2


def test_inverter_schematic_in_ngspice(inputs, tmp_path, capsys):
    assert command(inputs, tmp_path) == 0
    figures = dict(printed(capsys))
    assert list(figures) == ["INV_X1_delay_ps", "INV_X1_energy_fJ",
                             "INV_X1_leakage_pW", "INV_X1_leakage_mean_pW"]
    assert 50 < float(figures["INV_X1_delay_ps"]) < 300
    assert 50 < float(figures["INV_X1_energy_fJ"]) < 1000
    leakiest = float(figures["INV_X1_leakage_pW"])
    assert 0 < float(figures["INV_X1_leakage_mean_pW"]) < leakiest
    assert (tmp_path / "out" / "fo4.csv").is_file()
