# ----------------------------------------------------------------------------
# test_supply.py : supply study pickers, judgement and hand check
# ----------------------------------------------------------------------------
import json
import re
import subprocess
import xml.etree.ElementTree as ElementTree
from pathlib import Path
from types import SimpleNamespace

import pytest

from atvorn import ROOT
from atvorn.study import supply
from atvorn.study.supply import StudyError

STEP     = supply.STEP
NETLISTS = Path(__file__).resolve().parent / "cases" / "supply"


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
def trace(vdd=1.0, final=1.0, settle=0.2e-9, window=2e-9, drift=None):
    """Rising cell output, falling driver and first load rank."""
    times = [index * window / 100 for index in range(101)]

    def ramp(high, at):
        values = []
        for time in times:
            share = min(max((time - at) / settle, 0.0), 1.0)
            values.append(share * high if high else vdd - share * vdd)
        return values

    columns = {"time": times, "v(a)": ramp(0.0, 0.0),
               "v(y)": ramp(final, 0.05e-9), "v(l1)": ramp(0.0, 0.1e-9),
               "v(m11)": ramp(vdd, 0.15e-9),
               "i(vcell)": [-1e-6 if time < 0.4e-9 else -1e-12
                            for time in times]}
    if drift is not None:
        columns["v(y)"][-1] = drift
    return columns


def test_judge_working():
    edge, _ = supply.judge(trace(), 1.0, "A", "rise", 2e-9)
    assert edge.working and edge.delay == pytest.approx(0.05e-9, rel=0.05, abs=0)


def test_judge_just_outside_band():
    edge, longer = supply.judge(trace(final=0.899), 1.0, "A", "rise", 2e-9)
    assert not edge.working and longer


def test_judge_just_inside_band():
    edge, _ = supply.judge(trace(final=0.901), 1.0, "A", "rise", 2e-9)
    assert edge.working


def test_judge_drifts_off():
    edge, longer = supply.judge(trace(drift=0.85), 1.0, "A", "rise", 2e-9)
    assert not edge.working and longer


def test_judge_wrong_start_is_final():
    columns = trace()
    columns["v(l1)"][0] = 0.5
    edge, longer = supply.judge(columns, 1.0, "A", "rise", 2e-9)
    assert not edge.working and not longer


def test_judge_short_window():
    edge, longer = supply.judge(trace(window=0.4e-9, settle=0.02e-9), 1.0,
                                "A", "rise", 0.4e-9)
    assert not edge.working and longer


@pytest.mark.parametrize("column", ["v(y)", "i(vcell)", "time"])
def test_judge_missing_column(column):
    columns = trace()
    del columns[column]
    with pytest.raises(StudyError):
        supply.judge(columns, 1.0, "A", "rise", 2e-9)


def test_judge_truncated_run():
    columns = {name: values[:50] for name, values in trace().items()}
    with pytest.raises(StudyError):
        supply.judge(columns, 1.0, "A", "rise", 2e-9)


@pytest.mark.parametrize("fraction, accepted", [(0.9995, True),
                                                 (0.998, False)])
def test_judge_run_end(fraction, accepted):
    columns = trace()
    columns["time"] = [time * fraction for time in columns["time"]]
    if not accepted:
        with pytest.raises(StudyError):
            supply.judge(columns, 1.0, "A", "rise", 2e-9)
        return
    edge, _ = supply.judge(columns, 1.0, "A", "rise", 2e-9)
    assert edge.working and edge.end == columns["time"][-1]


# ---- window ladder ---------------------------------------------------------
class Ladder:
    """Stand-in runner whose edges settle from a window of settle_from on."""

    def __init__(self, settle_from=None):
        self.settle_from = settle_from
        self.windows = []
        self.count = 0

    def run(self, deck, output="bench.dat"):
        window = float(re.search(r"^tran \S+ (\S+)", deck, re.M).group(1))
        self.windows.append(window)
        self.count += 1
        if self.settle_from and window >= self.settle_from * (1 - 1e-6):
            return trace(window=window)
        return trace(window=window, drift=0.85)


def test_ladder_doubles_once_to_settle():
    runner = Ladder(settle_from=4e-9)
    study = supply.Study(runner, NETLISTS, ["INV_X1"])
    edge = study.edge("INV_X1", "tt", 1.0, "A", "rise", 0)
    assert edge.working and edge.rung == 1
    assert edge.window == 4e-9
    assert runner.windows == [2e-9, 4e-9]


def test_ladder_stops_after_28_doublings():
    runner = Ladder()
    study = supply.Study(runner, NETLISTS, ["INV_X1"])
    edge = study.edge("INV_X1", "tt", 1.0, "A", "rise", 0)
    assert not edge.working and edge.rung == 28
    assert "limit of 28 doublings" in edge.reason
    assert runner.count == 29
    assert edge.window == pytest.approx(0.536870912, rel=1e-12, abs=0)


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
    columns["i(vcell)"] = [-1e-6 if first <= index <= last else -STATIC
                           for index in range(len(columns["time"]))]
    rise, _ = supply.judge(columns, 1.0, "A", "rise", 2e-9)
    fall = supply.Edge("A", "fall", True, delay=1e-10, end=2e-9, drawn=0.0,
                       power_before=STATIC)
    supply.attach_leakage(rise, fall)
    return rise, columns


def test_energy_counts_tail_after_settle():
    rise, columns = charged(2, 20)
    assert rise.settle == pytest.approx(0.24e-9, rel=1e-9, abs=0)
    assert rise.end == columns["time"][-1]
    assert rise.energy == pytest.approx(1e-6 * 0.38e-9, rel=1e-4, abs=0)
    to_settle = -supply.integral(columns["time"], columns["i(vcell)"],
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
    rise, _ = supply.judge(trace(), 1.0, "A", "rise", 2e-9)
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


# ---- run results and netlists ----------------------------------------------
def test_read_table(tmp_path):
    path = tmp_path / "bench.dat"
    path.write_text(" time v(y)\n 0 1\n 1e-9 2\n 2e-9 3\n")
    assert supply.read_table(path)["v(y)"] == [1.0, 2.0, 3.0]


@pytest.mark.parametrize("text", [" time v(y)\n 0 1\n 1e-9\n 2e-9 3\n",
                                  " time v(y)\n 0 1\n 1e-9 x\n 2e-9 3\n",
                                  " time v(y)\n 0 1\n 1e-9 nan\n 2e-9 3\n",
                                  ""])
def test_read_table_garbled(tmp_path, text):
    path = tmp_path / "bench.dat"
    path.write_text(text)
    with pytest.raises(StudyError):
        supply.read_table(path)


def test_read_table_missing(tmp_path):
    with pytest.raises(StudyError):
        supply.read_table(tmp_path / "bench.dat")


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
    netlist = supply.read_netlist(path)
    gates = (1e-6 * 0.5e-6 * supply.EPS_OX / supply.OXIDE["nmos"]
        + 2e-6 * 0.5e-6 * supply.EPS_OX / supply.OXIDE["pmos"])
    drains = (0.2e-12 * supply.AREA_CJ["nmos"] + 2e-6 * supply.SIDE_CJ["nmos"]
              + 0.4e-12 * supply.AREA_CJ["pmos"]
              + 3e-6 * supply.SIDE_CJ["pmos"])
    expected = 2e-15 + drains + 4 * (gates + 1e-15)
    assert supply.load_capacitance(netlist, "A") == pytest.approx(expected, rel=1e-9, abs=0)


# ---- testbench -------------------------------------------------------------
def bench_netlist(tmp_path):
    path = tmp_path / "INV_X1.spice"
    path.write_text(INVERTER)
    return supply.read_netlist(path)


@pytest.mark.parametrize("edge, wave", [("rise", "PWL(0 0 5.000e-11 {vdd})"),
                                        ("fall", "PWL(0 {vdd} 5.000e-11 0)")])
def test_bench_driven_by_a_copy(tmp_path, edge, wave):
    deck = supply.bench(bench_netlist(tmp_path), "tt", 3.3, "A", edge, 2e-9)
    assert f"VIN in 0 {wave}" in deck
    assert "XDRIVE in a vdd 0 INV_X1" in deck
    assert "wrdata bench.dat v(in) v(a) v(y)" in deck


@pytest.mark.parametrize("edge, wave", [
    ("rise", "PWL(0 {vdd} 3.488750e-10 0)"),
    ("fall", "PWL(0 0 3.488750e-10 {vdd})")])
def test_bench_driven_by_a_ramp(tmp_path, edge, wave):
    deck = supply.bench(bench_netlist(tmp_path), "tt", 3.3, "A", edge, 2e-9,
                        ramp=3.48875e-10)
    assert f"VIN a 0 {wave}" in deck
    assert "XDRIVE" not in deck and " in " not in deck
    assert "XCELL a y vcell 0 INV_X1" in deck
    assert "wrdata bench.dat v(a) v(y)" in deck


def test_netlist_unparsed_line(tmp_path):
    path = tmp_path / "INV_X1.spice"
    path.write_text(INVERTER.replace("Cw1 VDD Y 2e-15", "R0 VDD Y 10"))
    with pytest.raises(StudyError):
        supply.read_netlist(path)


def test_netlist_missing(tmp_path):
    with pytest.raises(StudyError):
        supply.read_netlist(tmp_path / "INV_X1.spice")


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
    """Stand-in runner that returns fixed i(VOUT) columns."""

    def __init__(self, columns):
        self.columns = columns
        self.decks = []

    def run(self, deck, output="bench.dat"):
        self.decks.append((deck, output))
        return self.columns


@pytest.fixture
def hand_inverter():
    return supply.read_netlist(NETLISTS / "INV_X1.spice")


@pytest.mark.parametrize("pull, currents, sweep, expected", [
    ("down", [-1e-3, -2e-3],  "dc VOUT 3.3000 1.6500 -1.6500", 2062.5),
    ("up",   [2e-3, 1.5e-3],  "dc VOUT 0.0000 1.6500 1.6500",  1375.0),
])
def test_on_resistance_from_two_points(hand_inverter, pull, currents, sweep,
                                       expected):
    runner = OnRun({"i(vout)": currents})
    resistance = supply.on_resistance(runner, hand_inverter, "tt", 3.3, pull)
    assert resistance == pytest.approx(expected, rel=1e-12, abs=0)
    deck, output = runner.decks[0]
    assert output == "on.dat"
    assert sweep in deck.splitlines()


@pytest.mark.parametrize("columns", [
    {"i(vout)": []},
    {"i(vout)": [-1e-3]},
    {"i(vout)": [-1e-3, -2e-3, -3e-3]},
    {"v(out)": [0.0, 1.65]},
    {"i(vout)": [-1e-3, 0.0]},
])
def test_on_resistance_missing_or_garbled(hand_inverter, columns):
    with pytest.raises(StudyError):
        supply.on_resistance(OnRun(columns), hand_inverter, "tt", 3.3, "down")


# ---- exit code of the CI run -----------------------------------------------
class Threshold:
    """Stand-in study whose points work from 0.150 V up, except at holes."""

    def __init__(self, holes=()):
        self.holes = holes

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
    monkeypatch.setattr(supply, "Runner",
                        lambda root, jobs: SimpleNamespace(count=0))
    monkeypatch.setattr(supply, "Study",
                        lambda runner, netlists: Threshold(holes))
    monkeypatch.setattr(supply, "hand_comparison", lambda study: (
        measured, hand, supply.hand_check(measured, hand)))

    out = tmp_path / "out"
    assert supply.main(["--netlists", str(tmp_path), "--ci", "--jobs", "1",
                        "--out", str(out)]) == code
    report = json.loads((out / "ci.json").read_text())
    agreeing = [row[3] for row in report["agreement"]]
    assert agreeing == [not holes] * 6
    assert bool(report["hand"]["failures"]) == hand_fails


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


# ---- one real ngspice run -------------------------------------------------
def test_inverter_at_nominal(tmp_path):
    subprocess.run(["signoff", "extract", str(ROOT / "signoff" /
                                              "atvorn.toml"), "INV_X1",
                    "--out", str(tmp_path / "signoff"), "--to",
                    str(tmp_path / "netlists")], check=True, cwd=ROOT,
                   capture_output=True)
    study = supply.Study(supply.Runner(tmp_path / "runs", 1),
                         tmp_path / "netlists", ["INV_X1"])
    point = study.point("INV_X1", "tt", 3.3)
    assert point.working
    assert 50e-12 < point.delay < 300e-12
