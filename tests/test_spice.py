# ----------------------------------------------------------------------------
# test_spice.py : shared simulation layer, readers, pool and FO4 chain
# ----------------------------------------------------------------------------
import re
import textwrap
import time

import pytest

from atvorn import ROOT
from atvorn.netlist import CELLS, read_info
from atvorn.spice import SimulationError, extracted, fo4, kit, pool, read
from atvorn.spice.pool import Pool, Task
from sources import cycle, import_graph, imported, keywords

CASES = ROOT / "tests" / "cases" / "spice"
FAKE  = CASES / "fake_ngspice.py"
NAMES = ["delay", "settle"]


# ---- printed values --------------------------------------------------------
def test_values_read_once_each():
    text = "delay = 1.5e-10\nother = 3\nsettle = 2e-9\n"
    assert read.values(text, NAMES, "d.sp") == {"delay": 1.5e-10,
                                                "settle": 2e-9}


def test_values_skip_lines_without_one():
    text = "\nCircuit: * fake deck\n\ndelay = 1.5e-10\nsettle = 2e-9\n"
    assert read.values(text, NAMES, "d.sp") == {"delay": 1.5e-10,
                                                "settle": 2e-9}


@pytest.mark.parametrize("text, says", [
    ("delay = 1.5e-10\n", "no value printed for settle"),
    ("delay = 1.5e-10\nsettle = 2,0e-9\n", "is not a number"),
    ("delay = 1.5e-10\nsettle = 1.2e-1x0\n", "is not a number"),
    ("delay = 1.5e-10\nsettle = nan\n", "is not finite"),
    ("delay = 1.5e-10\nsettle = -inf\n", "is not finite"),
    ("delay = 1e-10\ndelay = 2e-10\nsettle = 1\n", "printed twice"),
])
def test_values_refuse_bad_output(text, says):
    with pytest.raises(SimulationError, match=says) as caught:
        read.values(text, NAMES, "arc_00.sp")
    assert "arc_00.sp" in str(caught.value)


@pytest.mark.parametrize("line", [
    "meas tran m_settle when v(out)=3 rise=last failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 1.73613e-09",
    "tran simulation(s) aborted",
    "op simulation(s) aborted",
    "Error: measure  m_delay  :",
    "error on line 12 : vin in 0 pwl(",
])
def test_log_error_or_failed_measure_fails(line):
    with pytest.raises(SimulationError, match="ngspice reported") as caught:
        read.check_log(f"delay = 1\n{line}\nsettle = 1\n", "arc_00.sp")
    assert "arc_00.sp" in str(caught.value)


def test_log_warning_is_not_an_error():
    read.check_log("Warning: vin: no DC value, transient time 0 value "
                   "used\nNote: Starting dynamic gmin stepping\n", "d.sp")


# ---- wrdata tables ---------------------------------------------------------
def test_table_columns_by_name(tmp_path):
    path = tmp_path / "bench.dat"
    path.write_text(" time v(Y)\n 0 1\n 1e-9 2\n 2e-9 3\n")
    assert read.table(path, "b.sp") == {"time": [0.0, 1e-9, 2e-9],
                                        "v(y)": [1.0, 2.0, 3.0]}


@pytest.mark.parametrize("text, says", [
    (" time v(y)\n 0 1\n 1e-9\n 2e-9 3\n", "has the row"),
    (" time v(y)\n 0 1\n 1e-9 x\n 2e-9 3\n", "has the row"),
    (" time v(y)\n 0 1\n 1e-9 nan\n 2e-9 3\n", "not finite"),
    (" time v(y)\n 0 1\n", "fewer than two rows"),
    ("", "fewer than two rows"),
    (" time time\n 0 1\n 1 2\n", "has the header"),
])
def test_table_refuses_garbled(tmp_path, text, says):
    path = tmp_path / "bench.dat"
    path.write_text(text)
    with pytest.raises(SimulationError, match=says) as caught:
        read.table(path, "b.sp")
    assert "b.sp" in str(caught.value)


def test_table_missing_fails(tmp_path):
    with pytest.raises(SimulationError, match="no table bench.dat"):
        read.table(tmp_path / "bench.dat", "b.sp")


# ---- corners and header ----------------------------------------------------
def test_corners_come_from_the_locked_file():
    found = kit.corners()
    assert [(c.name, c.process, c.vdd, c.temp) for c in found] == [
        ("tt", "tt", 3.3, 25.0), ("ss", "ss", 2.97, 125.0)]


@pytest.mark.parametrize("text, says", [
    ("", "no \\[\\[corner\\]\\]"),
    ("[[corner]]\nname = 'tt'\nprocess = 'tt'\nvdd = 3.3\n", "incomplete"),
    ("[[corner]]\nname = 'tt'\nprocess = 'tt'\nvdd = 'x'\ntemp = 25\n",
     "garbled"),
    ("[[corner]]\nname = 'tt'\nprocess = 'tt'\nvdd = -3.3\ntemp = 25\n",
     "supply -3.3 V"),
    ("[[corner]]\nname = 'tt'\nprocess = 'tt'\nvdd = nan\ntemp = 25\n",
     "supply nan V"),
    ("[[corner]]\nname = 'tt'\nprocess = 'tt'\nvdd = 3.3\ntemp = 25\n"
     "[[corner]]\nname = 'tt'\nprocess = 'ss'\nvdd = 3.0\ntemp = 125\n",
     "repeat"),
    ("[[corner]\n", "limits.toml"),
])
def test_corners_refuse_garbled_limits(tmp_path, text, says):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(SimulationError, match=says):
        kit.corners(path)


def corner_text(vdd):
    return (f"[[corner]]\nname = 'low'\nprocess = 'tt'\nvdd = {vdd}\n"
            "temp = 25\n")


def test_corner_at_zero_supply_is_refused(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(corner_text(0.0))
    with pytest.raises(SimulationError, match="low has supply 0.0 V"):
        kit.corners(path)


def test_corner_below_one_volt_is_read(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(corner_text(0.5))
    assert kit.corners(path) == [kit.Corner("low", "tt", 0.5, 25.0)]


def test_corners_of_a_missing_file_fail(tmp_path):
    with pytest.raises(SimulationError, match="none.toml"):
        kit.corners(tmp_path / "none.toml")


def test_corner_by_name():
    assert kit.corner("ss").temp == 125.0
    with pytest.raises(SimulationError, match="no corner named 'ff'"):
        kit.corner("ff")


def test_header_of_each_corner():
    tt, ss = kit.corners()
    assert kit.header(tt) == [".lib cornerMOShv.lib mos_tt", ".temp 25",
                              ".param vdd=3.3"]
    assert kit.header(ss, vdd=0.1175) == [".lib cornerMOShv.lib mos_ss",
                                          ".temp 125", ".param vdd=0.1175"]


def test_header_refuses_unknown_process():
    with pytest.raises(SimulationError, match="process 'ff'"):
        kit.header(kit.Corner("fast", "ff", 3.6, -40))


@pytest.mark.parametrize("vdd", [0.0, -1.0, float("nan"), "3.3"])
def test_header_refuses_bad_supply(vdd):
    with pytest.raises(SimulationError, match="not a positive number"):
        kit.header(kit.corner("tt"), vdd=vdd)


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SimulationError, match=".spiceinit is missing"):
        Pool(tmp_path / "runs", 1, ngspice=str(FAKE))


# ---- pool ------------------------------------------------------------------
def fake_task(name, *lines, exit_code=0, values=("delay",)):
    body = [f"* fake: {line}" for line in lines]
    if exit_code:
        body.append(f"* fake-exit: {exit_code}")
    deck = "\n".join(["* fake deck", *body, ".control",
                      "set num_threads = 1", ".endc", ".end"])
    return Task(name, deck, list(values))


def test_pool_runs_in_order(tmp_path):
    pool = Pool(tmp_path, 2, ngspice=str(FAKE))
    found = pool.map([fake_task(f"t{k}", f"delay = {k}e-12")
                      for k in range(5)])
    assert [result.values["delay"] for result in found] == \
        [k * 1e-12 for k in range(5)]
    assert pool.count == 5
    assert sorted(p.name for p in tmp_path.iterdir()) == \
        ["worker0", "worker1"]
    for worker in tmp_path.iterdir():
        assert (worker / ".spiceinit").read_text() == \
            kit.spiceinit().read_text()


def test_pool_of_one_worker(tmp_path):
    pool = Pool(tmp_path, 1, ngspice=str(FAKE))
    found = pool.map([fake_task("a", "delay = 1e-12"),
                      fake_task("b", "delay = 2e-12")])
    assert [result.values["delay"] for result in found] == [1e-12, 2e-12]
    assert [p.name for p in tmp_path.iterdir()] == ["worker0"]


@pytest.mark.parametrize("task, says", [
    (fake_task("crash", "delay = 1e-12", exit_code=1), "exited with 1"),
    (fake_task("silent"), "no value printed for delay"),
    (fake_task("garbled", "delay = 1.2.3e-12"), "is not a number"),
    (fake_task("erred", "delay = 1e-12", "Error: no such vector"),
     "ngspice reported"),
])
def test_pool_failure_names_the_deck(tmp_path, task, says):
    pool = Pool(tmp_path, 2, ngspice=str(FAKE))
    with pytest.raises(SimulationError, match=says) as caught:
        pool.map([fake_task("good", "delay = 1e-12"), task])
    assert f"{task.name}.sp" in str(caught.value)


def test_pool_reports_the_first_failure_in_task_order(tmp_path):
    pool = Pool(tmp_path, 1, ngspice=str(FAKE))
    with pytest.raises(SimulationError, match="first.sp"):
        pool.map([fake_task("first", exit_code=2),
                  fake_task("second", exit_code=3)])


@pytest.mark.parametrize("jobs", [0, -1, 1.5, True])
def test_pool_refuses_fewer_than_one_worker(tmp_path, jobs):
    with pytest.raises(SimulationError, match="below one"):
        Pool(tmp_path, jobs, ngspice=str(FAKE))


def test_pool_without_ngspice_fails(tmp_path):
    with pytest.raises(SimulationError, match="not found"):
        Pool(tmp_path, 1, ngspice="ngspice-nowhere")


def test_deck_without_one_thread_is_refused(tmp_path):
    task = fake_task("threads", "delay = 1e-12")
    task.deck = task.deck.replace("set num_threads = 1", "")
    with pytest.raises(SimulationError, match="num_threads"):
        Pool(tmp_path, 1, ngspice=str(FAKE)).run(task)


def test_task_asking_for_nothing_is_refused(tmp_path):
    with pytest.raises(SimulationError, match="asks for no value"):
        Pool(tmp_path, 1, ngspice=str(FAKE)).run(
            fake_task("quiet", "delay = 1e-12", values=()))


# The refusal is matched whole, because the test's own tmp_path holds
# "plain" and every later failure names the deck under it.
@pytest.mark.parametrize("name", ["../up", "a b", ""])
def test_task_name_must_be_a_plain_file_name(tmp_path, name):
    runner = Pool(tmp_path, 1, ngspice=str(FAKE))
    with pytest.raises(SimulationError, match=f"^deck name "
                       f"{re.escape(repr(name))} is not a plain file name$"):
        runner.run(fake_task(name, "delay = 1e-12"))
    assert runner.count == 0
    assert not (tmp_path / "up.sp").exists()


def test_ngspice_that_cannot_run_did_not_start(tmp_path):
    broken = tmp_path / "ngspice"
    broken.write_bytes(b"\x00\x01 not a program\n")
    broken.chmod(0o755)
    runner = Pool(tmp_path / "runs", 1, ngspice=str(broken))
    with pytest.raises(SimulationError, match="start.sp: .*ngspice did not "
                       "start"):
        runner.run(fake_task("start", "delay = 1e-12"))
    assert runner.folders.qsize() == 1


def test_stale_table_of_an_earlier_run_is_not_read(tmp_path):
    pool = Pool(tmp_path, 1, ngspice=str(FAKE))
    (tmp_path / "worker0" / "bench.dat").write_text(" time v(y)\n0 1\n1 2\n")
    task = Task("stale", fake_task("stale").deck, tables=["bench.dat"])
    with pytest.raises(SimulationError, match="no table bench.dat"):
        pool.run(task)


def test_each_keeps_the_order_of_the_items(tmp_path):
    pool = Pool(tmp_path, 3, ngspice=str(FAKE))
    found = pool.each(lambda k: pool.run(fake_task(
        f"k{k}", f"delay = {k}")).values["delay"] * 2, range(6))
    assert found == [0, 2, 4, 6, 8, 10]


class Recording(pool.ThreadPoolExecutor):
    futures = []

    def submit(self, *args, **kwargs):
        future = super().submit(*args, **kwargs)
        self.futures.append(future)
        return future


def test_each_raises_the_first_failure_over_cancelled_items(tmp_path,
                                                            monkeypatch):
    monkeypatch.setattr(Recording, "futures", [])
    monkeypatch.setattr(pool, "ThreadPoolExecutor", Recording)
    runner = Pool(tmp_path, 1, ngspice=str(FAKE))
    started = []

    # The second item holds the one worker until the items behind it are
    # cancelled, so that the cancelled futures are there on every run.
    def item(k):
        started.append(k)
        if k == 0:
            raise SimulationError("item 0 failed")
        for _ in range(10000):
            futures = Recording.futures
            if len(futures) == 6 and all(f.cancelled() for f in futures[2:]):
                break
            time.sleep(0.001)
        return k

    with pytest.raises(SimulationError, match="^item 0 failed$"):
        runner.each(item, range(6))
    assert started in ([0], [0, 1])
    assert all(future.cancelled() for future in Recording.futures[2:])


# ---- real ngspice ----------------------------------------------------------
SILENT = """\
* RC step that prints nothing
V1 in 0 PWL(0 0 1n 1)
R1 in out 1k
C1 out 0 1p
.control
set num_threads = 1
tran 10p 5n
meas tran m_delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
quit
.endc
.end
"""


def test_deck_that_never_prints_fails_and_frees_its_worker(tmp_path):
    pool = Pool(tmp_path, 2)
    printing = SILENT.replace("quit", "let delay = m_delay\nprint delay\n"
                              "quit")
    with pytest.raises(SimulationError, match="silent.sp: no value printed "
                       "for delay"):
        pool.map([Task("printing", printing, ["delay"]),
                  Task("silent", SILENT, ["delay"])])
    again = pool.map([Task(f"again{k}", printing, ["delay"])
                      for k in range(3)])
    # 1 ns ramp into 1 ns RC: out = 1 - (e - 1) exp(-t / RC) after the
    # ramp, half the swing at 1.2345 ns, 0.7345 ns after the input's
    assert [result.values["delay"] for result in again] == \
        pytest.approx([0.7345e-9] * 3, rel=0.01)
    assert pool.folders.qsize() == 2


def test_items_that_run_their_own_decks_do_not_wait_on_each_other(tmp_path):
    pool = Pool(tmp_path, 1, ngspice=str(FAKE))

    def item(k):
        return [pool.run(fake_task(f"i{k}_{run}", f"delay = {run}"))
                .values["delay"] for run in range(3)]

    assert pool.each(item, range(2)) == [[0, 1, 2], [0, 1, 2]]
    assert pool.count == 6


def test_aborted_transient_fails_though_it_prints_every_value(tmp_path):
    deck = (CASES / "aborted.sp").read_text()
    with pytest.raises(SimulationError, match="aborted.sp: ngspice reported "
                       "'doAnalyses: TRAN:  Timestep too small"):
        Pool(tmp_path, 1).run(Task("aborted", deck, ["up", "fin", "q"]))


def test_failed_measure_in_ngspice_fails(tmp_path):
    broken = SILENT.replace("val=0.5 rise=1\nquit",
                            "val=2 rise=1\nlet delay = m_delay\n"
                            "print delay\nquit")
    with pytest.raises(SimulationError) as caught:
        Pool(tmp_path, 1).run(Task("broken", broken, ["delay"]))
    assert "broken.sp" in str(caught.value)


# ---- extracted netlists ----------------------------------------------------
NETLIST = textwrap.dedent("""\
    * The cells of bench fo4
    * INV_X1, extracted by Magic
    .subckt INV_X1 A Y VDD VSS
    X0 Y A VSS VSS sg13_hv_nmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.45u pre_layout=0
    X1 Y A VDD VDD sg13_hv_pmos ad=0.476p pd=3.48u as=0.476p ps=3.48u w=1.4u l=0.4u pre_layout=0
    Cw0 A VDD 3.3177e-16
    .ends INV_X1

    .subckt NAND2_X1 A B Y VDD VSS
    X0 Y A n1 VSS sg13_hv_nmos w=0.6u l=0.45u
    X1 n1 B VSS VSS sg13_hv_nmos w=0.6u l=0.45u
    X2 Y A VDD VDD sg13_hv_pmos w=1.4u l=0.4u
    X3 Y B VDD VDD sg13_hv_pmos w=1.4u l=0.4u
    .ends NAND2_X1
    """)


def write(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


def test_netlist_reads_every_subckt(tmp_path):
    found = extracted.read(write(tmp_path, NETLIST))
    assert list(found) == ["INV_X1", "NAND2_X1"]
    inverter = found["INV_X1"]
    assert inverter.ports == ["A", "Y", "VDD", "VSS"]
    kind, drain, gate, source, values = inverter.devices[0]
    assert (kind, drain, gate, source) == ("nmos", "Y", "A", "VSS")
    assert values["w"] == pytest.approx(0.6e-6, rel=1e-12, abs=0)
    assert values["ad"] == pytest.approx(0.204e-12, rel=1e-12, abs=0)
    assert inverter.capacitors == [("A", "VDD", 3.3177e-16)]
    assert len(found["NAND2_X1"].devices) == 4


@pytest.mark.parametrize("text, value", [
    ("450n", 450e-9), ("0.204p", 0.204e-12), ("3.3f", 3.3e-15),
    ("1.4u", 1.4e-6), ("2m", 2e-3), ("7", 7.0)])
def test_number_with_scale_suffix(text, value):
    assert extracted.number(text, "w") == pytest.approx(value, rel=1e-12,
                                                         abs=0)


@pytest.mark.parametrize("text", ["1e999", "-1e999u"])
def test_number_that_overflows_is_refused(text):
    with pytest.raises(SimulationError, match=f"^x.sp:3: value "
                       f"{re.escape(repr(text))} is not finite$"):
        extracted.number(text, "x.sp:3")


def test_device_without_parameters_is_read(tmp_path):
    bare = NETLIST.replace(
        "X0 Y A VSS VSS sg13_hv_nmos ad=0.204p pd=1.88u as=0.204p ps=1.88u "
        "w=0.6u l=0.45u pre_layout=0", "X0 Y A VSS VSS sg13_hv_nmos")
    inverter = extracted.read(write(tmp_path, bare))["INV_X1"]
    assert inverter.devices[0] == ("nmos", "Y", "A", "VSS", {})
    assert len(inverter.devices) == 2


def test_netlist_reads_the_schematic_of_a_cell():
    inverter = extracted.netlist(CELLS / "INV_X1" / "INV_X1.sp", "INV_X1")
    assert [device[0] for device in inverter.devices] == ["nmos", "pmos"]


@pytest.mark.parametrize("change, says", [
    (("Cw0 A VDD 3.3177e-16", "R0 A VDD 10"), "unparsed line"),
    (("Cw0 A VDD 3.3177e-16", "Cw0 A VDD 3.3x"), "unreadable value"),
    (("w=0.6u l=0.45u\n", "w=0.6u l\n"), "unparsed line"),
    ((".ends INV_X1", ""), ".subckt inside INV_X1"),
    ((".subckt NAND2_X1", ".subckt INV_X1"), "defined twice"),
    (("* The cells", "vsupply vdd 0 3.3\n* The cells"), "unparsed line"),
])
def test_netlist_refuses_garbled(tmp_path, change, says):
    with pytest.raises(SimulationError, match=says):
        extracted.read(write(tmp_path, NETLIST.replace(*change, 1)))


def test_netlist_without_ends_fails(tmp_path):
    with pytest.raises(SimulationError, match="NAND2_X1 has no .ends"):
        extracted.read(write(tmp_path, NETLIST.replace(".ends NAND2_X1",
                                                       "")))


@pytest.mark.parametrize("text", ["", "* only a comment\n"])
def test_netlist_without_subckt_fails(tmp_path, text):
    with pytest.raises(SimulationError, match="no .subckt"):
        extracted.read(write(tmp_path, text))


def test_netlist_missing_fails(tmp_path):
    with pytest.raises(SimulationError, match="no netlist"):
        extracted.read(tmp_path / "INV_X1.spice")


def test_netlist_of_a_missing_cell_fails(tmp_path):
    with pytest.raises(SimulationError, match="no .subckt NOR2_X1"):
        extracted.netlist(write(tmp_path, NETLIST), "NOR2_X1")


def test_instance_follows_the_port_order(tmp_path):
    inverter = extracted.read(write(tmp_path, NETLIST))["INV_X1"]
    inverter.ports = ["VDD", "VSS", "A", "Y"]
    assert extracted.instance("dut", inverter, {
        "A": "a", "Y": "y", "VDD": "vdd", "VSS": "0"}) == \
        "xdut vdd 0 a y INV_X1"


@pytest.mark.parametrize("nodes, says", [
    ({"A": "a", "Y": "y", "VDD": "vdd"}, "no node for ports \\['VSS'\\]"),
    ({"A": "a", "Y": "y", "VDD": "vdd", "VSS": "0", "B": "b"}, "no port"),
])
def test_instance_refuses_wrong_nodes(tmp_path, nodes, says):
    inverter = extracted.read(write(tmp_path, NETLIST))["INV_X1"]
    with pytest.raises(SimulationError, match=says):
        extracted.instance("dut", inverter, nodes)


# ---- FO4 chain -------------------------------------------------------------
def nand2(tmp_path):
    return extracted.read(write(tmp_path, NETLIST))["NAND2_X1"]


@pytest.mark.parametrize("level, sense, output", [
    (0, 1, False), (1, 1, True), (0, -1, True), (1, -1, False),
    (True, -1, False), (False, 1, False)])
def test_follow_gives_the_output_level_of_a_stage(level, sense, output):
    assert fo4.follow(level, sense) is output


def test_stages_of_every_sensitised_state(tmp_path):
    found = fo4.stages(read_info(CELLS / "NAND2_X1" / "cell.toml"),
                       nand2(tmp_path))
    assert [(s.pin, s.side, s.sense) for s in found] == [
        ("A", (("B", 1),), -1), ("B", (("A", 1),), -1)]


def test_fo4_chain_of_shaper_cell_loads_and_tails(tmp_path):
    stage = fo4.stages(read_info(CELLS / "NAND2_X1" / "cell.toml"),
                       nand2(tmp_path))[1]
    lines = fo4.Chain(stage, "_1").lines()
    cells = [line for line in lines if line.startswith("x")]
    assert len(cells) == 1 + 1 + 4 + 16
    assert "vvdut_1 vdut_1 0 {vdd}" in lines
    assert "xshaper_1 vdd in_1 a_1 vdd 0 NAND2_X1" in lines
    assert "xdut_1 vdd a_1 y_1 vdut_1 0 NAND2_X1" in lines
    assert "xload4_1 vdd y_1 l4_1 vdd 0 NAND2_X1" in lines
    assert "xtail4_4_1 vdd l4_1 t4_4_1 vdd 0 NAND2_X1" in lines
    assert sum(" vdut_1 " in line for line in cells) == 1


def test_chain_with_capacitor_and_loaded_shaper(tmp_path):
    stage = fo4.stages(read_info(CELLS / "NAND2_X1" / "cell.toml"),
                       nand2(tmp_path))[0]
    lines = fo4.Chain(stage, shaper_load=4, load=2.5e-14).lines()
    cells = [line for line in lines if line.startswith("x")]
    assert cells == ["xshaper in vdd a vdd 0 NAND2_X1",
                     "xside1 a vdd s1 vdd 0 NAND2_X1",
                     "xside2 a vdd s2 vdd 0 NAND2_X1",
                     "xside3 a vdd s3 vdd 0 NAND2_X1",
                     "xdut a vdd y vdut 0 NAND2_X1"]
    assert "cload y 0 2.500000e-14" in lines


def test_chain_on_the_common_supply(tmp_path):
    stage = fo4.stages(read_info(CELLS / "NAND2_X1" / "cell.toml"),
                       nand2(tmp_path))[0]
    lines = fo4.Chain(stage, "_2", own_supply=False).lines()
    assert "xdut_2 a_2 vdd y_2 vdd 0 NAND2_X1" in lines
    assert not any("vdut" in line for line in lines)


def test_chain_without_shaper(tmp_path):
    stage = fo4.stages(read_info(CELLS / "NAND2_X1" / "cell.toml"),
                       nand2(tmp_path))[0]
    lines = fo4.Chain(stage, shaper=False).lines()
    assert not any(" in " in line or line.startswith("xshaper")
                   for line in lines)


@pytest.mark.parametrize("options", [{"load": 0.0}, {"load": -1e-15},
                                     {"fanout": 0}, {"shaper_load": 0}])
def test_chain_refuses_a_chain_that_is_not_one(tmp_path, options):
    stage = fo4.stages(read_info(CELLS / "NAND2_X1" / "cell.toml"),
                       nand2(tmp_path))[0]
    with pytest.raises(SimulationError):
        fo4.Chain(stage, **options).lines()


def test_chain_of_fanout_one(tmp_path):
    stage = fo4.stages(read_info(CELLS / "NAND2_X1" / "cell.toml"),
                       nand2(tmp_path))[0]
    lines = fo4.Chain(stage, fanout=1).lines()
    assert [line.split()[0] for line in lines if line.startswith("x")] == [
        "xshaper", "xdut", "xload1", "xtail1_1", "xtail1_2", "xtail1_3",
        "xtail1_4"]


def test_chain_without_tails(tmp_path):
    stage = fo4.stages(read_info(CELLS / "NAND2_X1" / "cell.toml"),
                       nand2(tmp_path))[0]
    lines = fo4.Chain(stage, tails=0).lines()
    assert [line.split()[0] for line in lines if line.startswith("x")] == [
        "xshaper", "xdut", "xload1", "xload2", "xload3", "xload4"]


@pytest.mark.parametrize("options", [{"tails": -1}, {"fanout": -1}])
def test_chain_refuses_negative_counts(tmp_path, options):
    stage = fo4.stages(read_info(CELLS / "NAND2_X1" / "cell.toml"),
                       nand2(tmp_path))[0]
    with pytest.raises(SimulationError, match="build no chain"):
        fo4.Chain(stage, **options).lines()


def test_stages_refuse_ports_unlike_the_pins(tmp_path):
    inverter = extracted.read(write(tmp_path, NETLIST))["INV_X1"]
    inverter.ports = ["A", "Z", "VDD", "VSS"]
    with pytest.raises(SimulationError, match="differ"):
        fo4.stages(read_info(CELLS / "INV_X1" / "cell.toml"), inverter)


# ---- layer boundaries ------------------------------------------------------
PACKAGE = ROOT / "atvorn"


SOURCES = sorted(PACKAGE.rglob("*.py"))


def test_ngspice_is_started_by_the_pool_and_sessions_alone():
    starters = [path.relative_to(ROOT).as_posix() for path in SOURCES
                if {"subprocess", "ctypes"} & imported(path)]
    assert starters == ["atvorn/runs.py", "atvorn/spice/pool.py",
                        "atvorn/spice/session.py"]
    assert "ngspice" not in (PACKAGE / "runs.py").read_text()


@pytest.mark.parametrize("path", SOURCES,
                         ids=[p.relative_to(PACKAGE).as_posix()
                              for p in SOURCES])
def test_no_limit_in_seconds(path):
    assert "timeout" not in keywords(path)


@pytest.mark.parametrize("path", sorted((PACKAGE / "spice").glob("*.py")),
                         ids=lambda p: p.name)
def test_layer_imports_nothing_above_it(path):
    above = [name for name in imported(path) if re.match(
        r"atvorn\.(bench|study|char|views|cli|layout|checks)\b", name)]
    assert above == []


@pytest.mark.parametrize("module", ["bench/fo4.py", "study/supply.py",
                                    "char/decks.py", "char/hand.py"])
def test_benches_stand_on_the_layer(module):
    assert any(name.startswith("atvorn.spice")
               for name in imported(PACKAGE / module))


# ---- import graph ----------------------------------------------------------
def test_characteriser_imports_no_study():
    upward = {name: [other for other in imports
                     if other.startswith("atvorn.study")]
              for name, imports in import_graph(PACKAGE).items()
              if name.startswith("atvorn.char")}
    assert {name: found for name, found in upward.items() if found} == {}


def test_package_has_no_import_cycle():
    assert cycle(import_graph(PACKAGE)) is None


def test_ring_of_three_is_a_cycle():
    ring = {"a": ["b"], "b": ["c"], "c": ["a"], "d": ["a"]}
    assert cycle(ring) == ["a", "b", "c", "a"]
    assert cycle({"a": ["b"], "b": ["c"], "c": [], "d": ["a", "c"]}) is None


def test_ring_of_three_modules_is_found_in_files(tmp_path):
    package = tmp_path / "made_up"
    package.mkdir()
    (package / "__init__.py").write_text("")
    (package / "first.py").write_text("from made_up import second\n")
    (package / "second.py").write_text("import made_up.third\n")
    (package / "third.py").write_text(
        "def late():\n    from made_up.first import value\n")
    found = cycle(import_graph(package))
    assert found is not None and len(found) == 4
    assert set(found) == {"made_up.first", "made_up.second",
                          "made_up.third"}


def test_boundary_scan_sees_a_timeout_and_a_subprocess(tmp_path):
    path = tmp_path / "runner.py"
    path.write_text("def go():\n    import subprocess\n"
                    "    subprocess.run(['ngspice'], timeout=600)\n")
    assert "subprocess" in imported(path) and "timeout" in keywords(path)
