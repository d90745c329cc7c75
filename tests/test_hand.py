# ----------------------------------------------------------------------------
# test_hand.py : hand comparison of characterised energy and capacitance
# ----------------------------------------------------------------------------
import json
import re
from pathlib import Path

import pytest

from atvorn.char import hand
from atvorn.char.data import (Arc, CellData, Corner, DataError, Index,
                              Leakage, save_cell, save_index)
from atvorn.char.hand import HandError
from atvorn.spice import extracted
from atvorn.spice.pool import Result, Task
from atvorn.study import supply

# Figures of the INV_X1 run at tt, 3.3 V, in J, F and C.
ENERGY      = {"rise": 50.555e-15, "fall": -3.057e-15}
ENERGY_HAND = {"rise": 51.204e-15, "fall": -2.379e-15}
STUDY_DRAWN = {"rise": 275.14e-15, "fall": -2.38e-15}
PIN_CAP     = {"rise": 5.1408e-15, "fall": 5.1413e-15}
PIN_HAND    = {"rise": 5.1411e-15, "fall": 5.1411e-15}
GATE_CHARGE = (4.3712e-15, 5.5500e-15)

# First run, at slew[0] and load[3], with the study's energy cut where the
# output entered its 10 % band
FIRST_RUN   = {"rise": 47.095e-15, "fall": -6.726e-15}
SETTLE_CUT  = {"rise": 2.978e-15, "fall": -7.658e-15}


def passes(rows):
    return [row.passed for row in rows]


# ---- one figure against its hand value -------------------------------------
def test_equal_passes():
    row = hand.compare("capacitance of A", "rise", 5e-15, 5e-15, "fF")
    assert row.passed and row.ratio == pytest.approx(1.0)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_doubled_or_halved_value_misses(factor):
    row = hand.compare("capacitance of A", "rise", factor * 5e-15, 5e-15,
                       "fF")
    assert not row.passed and "times the hand value" in row.reason


@pytest.mark.parametrize("ratio, passed", [(1.49, True), (1.51, False),
                                           (1 / 1.49, True),
                                           (1 / 1.51, False)])
def test_tolerance_edges(ratio, passed):
    row = hand.compare("internal energy", "fall", ratio * -7e-15, -7e-15,
                       "fJ")
    assert row.passed is passed


@pytest.mark.parametrize("value, hand_value", [(1.5, 1.0), (1.0, 1.5)])
def test_ratio_of_exactly_the_factor_passes(value, hand_value):
    row = hand.compare("internal energy", "rise", value * 1e-15,
                       hand_value * 1e-15, "fJ")
    assert row.passed, row.reason


@pytest.mark.parametrize("value, hand_value, reason", [
    (3e-15, -3e-15, "differ in sign"),
    (-3e-15, 3e-15, "differ in sign"),
    (3e-15, 0.0, "hand value is zero"),
    (0.0, 3e-15, "characterised value is zero"),
])
def test_zero_or_sign_change_is_a_miss(value, hand_value, reason):
    row = hand.compare("internal energy", "fall", value, hand_value, "fJ")
    assert not row.passed and reason in row.reason


@pytest.mark.parametrize("value", [None, "5e-15", float("nan"),
                                   float("inf"), True])
def test_garbled_figure_is_an_error(value):
    with pytest.raises(HandError):
        hand.compare("capacitance of A", "rise", value, 5e-15, "fF")
    with pytest.raises(HandError):
        hand.compare("capacitance of A", "rise", 5e-15, value, "fF")


# ---- both edges ------------------------------------------------------------
def swapped(values):
    return {"rise": values["fall"], "fall": values["rise"]}


def test_swapped_energies_miss():
    rows, note = hand.compare_edges("internal energy", swapped(ENERGY),
                                    ENERGY_HAND, "fJ")
    assert passes(rows) == [False, False] and note is None


def test_swap_shows_beyond_the_tolerance():
    values = {"rise": 3.1e-15, "fall": 2.1e-15}
    hands = {"rise": 3.2e-15, "fall": 2.0e-15}
    rows, note = hand.compare_edges("capacitance of A", values, hands, "fF")
    assert all(passes(rows)) and note is None
    rows, _ = hand.compare_edges("capacitance of A", swapped(values), hands,
                                 "fF")
    assert passes(rows) == [False, False]


def test_swap_shows_on_one_crossing_pair():
    """Rise against the fall hand value misses, fall against the rise hand
    value passes, so a swap still shows."""
    values = {"rise": 0.7e-15, "fall": 1.0e-15}
    hands = {"rise": 1.0e-15, "fall": 1.45e-15}
    rows, note = hand.compare_edges("capacitance of A", values, hands, "fF")
    assert all(passes(rows)) and note is None


def test_swap_cannot_show_on_equal_capacitances():
    rows, note = hand.compare_edges("capacitance of A", swapped(PIN_CAP),
                                    PIN_HAND, "fF")
    assert all(passes(rows))
    text = "\n".join(hand.report([], rows, [note], []))
    assert f"capacitance of A: {hand.SWAP}" in text


def test_doubled_energy_misses():
    values = dict(ENERGY, fall=2 * ENERGY["fall"])
    rows, _ = hand.compare_edges("internal energy", values, ENERGY_HAND,
                                 "fJ")
    assert passes(rows)[1] is False


@pytest.mark.parametrize("table", ["values", "hands"])
def test_missing_edge_is_an_error(table):
    tables = {"values": dict(PIN_CAP), "hands": dict(PIN_HAND)}
    del tables[table]["fall"]
    with pytest.raises(HandError):
        hand.compare_edges("capacitance of A", tables["values"],
                           tables["hands"], "fF")


def test_energies_of_the_run_pass():
    rows, note = hand.compare_edges("internal energy", ENERGY, ENERGY_HAND,
                                    "fJ")
    assert passes(rows) == [True, True] and note is None


def test_energy_cut_at_settling_is_a_listed_miss():
    """A study energy that stops where the output enters its 10 % band
    leaves too little once the full C V^2 is taken off."""
    rows, _ = hand.compare_edges("internal energy", FIRST_RUN, SETTLE_CUT,
                                 "fJ")
    assert passes(rows) == [False, True]
    text = hand.report([], rows, [], [])
    assert "misses: 1" in text
    assert any(line.startswith("  MISS internal energy rise") for line in
               text)


# ---- hand values -----------------------------------------------------------
def test_load_taken_off_a_rising_output_only():
    assert hand.study_internal(230e-15, 20e-15, 3.3, "rise") == \
        pytest.approx(230e-15 - 20e-15 * 3.3 ** 2, rel=1e-9, abs=0)
    assert hand.study_internal(-7e-15, 20e-15, 3.3, "fall") == -7e-15


@pytest.mark.parametrize("edge", ["rising", None])
def test_unknown_edge_is_an_error(edge):
    with pytest.raises(HandError):
        hand.study_internal(230e-15, 20e-15, 3.3, edge)


def ramp_trace(rising, vdd=3.3, slew=80e-12):
    times = [k * 5e-12 for k in range(201)]
    full = slew / 0.8
    values = []
    for time in times:
        share = min(max((time - 100e-12) / full, 0.0), 1.0)
        values.append(vdd * (share if rising else 1 - share))
    return {"time": times, "v(a)": values}


@pytest.mark.parametrize("rising", [True, False])
def test_input_slew(rising):
    slew = hand.input_slew(ramp_trace(rising), 3.3, rising)
    assert slew == pytest.approx(80e-12, rel=1e-6, abs=0)


def test_input_slew_wrong_direction():
    with pytest.raises(HandError):
        hand.input_slew(ramp_trace(True), 3.3, rising=False)


def test_input_slew_missing_column():
    with pytest.raises(HandError):
        hand.input_slew({"time": [0.0, 1e-9]}, 3.3, True)


# ---- bench point against the grid point ------------------------------------
@pytest.mark.parametrize("ratio", [1.0099, 0.9901, 1.0])
def test_bench_point_within_match(ratio):
    assert hand.same_point(ratio * 279.1e-12, 279.1e-12, "slew") == \
        ratio * 279.1e-12


@pytest.mark.parametrize("ratio", [1.0101, 0.9899])
def test_bench_point_just_outside_match(ratio):
    with pytest.raises(HandError, match="not within 1%"):
        hand.same_point(ratio * 20.57e-15, 20.57e-15, "load")


@pytest.mark.parametrize("bench, grid", [(None, 1e-12), (float("nan"), 1e-12),
                                         (0.0, 1e-12), (-1e-12, -1e-12),
                                         (1e-12, "1p")])
def test_bench_point_garbled(bench, grid):
    with pytest.raises(HandError):
        hand.same_point(bench, grid, "slew")


# ---- netlist ---------------------------------------------------------------
INVERTER = """* INV_X1, extracted by Magic
.subckt INV_X1 A Y VDD VSS
X0 Y A VSS VSS sg13_hv_nmos ad=0.2p pd=2u as=0.2p ps=2u w=0.6u l=0.45u
X1 Y A VDD VDD sg13_hv_pmos ad=0.4p pd=3u as=0.4p ps=3u w=1.4u l=0.4u
Cw0 A VSS 1e-15
Cw1 A Y 0.5e-15
Cw2 VDD Y 2e-15
.ends INV_X1
"""

SCHEMATIC = """.subckt INV_X1 A Y VDD VSS
XMN0 Y A VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XMP0 Y A VDD VDD sg13_hv_pmos w=1.4u l=0.4u ng=1 m=1
.ends INV_X1
"""


def netlist(tmp_path, text=INVERTER, name="INV_X1.spice"):
    path = tmp_path / name
    path.write_text(text)
    return extracted.netlist(path, "INV_X1")


# The fixtures are extracted at the sizes before the sizing study, so the
# runs take the schematic of those sizes, not the cell's own.
OLD_SCHEMATIC = Path(__file__).parent / "cases" / "char" / "INV_X1.sp"


def schematic():
    return extracted.netlist(OLD_SCHEMATIC, "INV_X1")


@pytest.mark.parametrize("order", ["Cw1 A Y 0.5e-15", "Cw1 Y A 0.5e-15"])
def test_output_capacitor_doubled(tmp_path, order):
    text = INVERTER.replace("Cw1 A Y 0.5e-15", order)
    assert sorted(hand.coupled(netlist(tmp_path, text), "A")) == \
        [("VSS", 1e-15, 1), ("Y", 0.5e-15, 2)]


def test_pin_hand(tmp_path):
    charges = [("nmos", 0.6e-6, 0.45e-6, GATE_CHARGE[0]),
               ("pmos", 1.4e-6, 0.4e-6, GATE_CHARGE[1])]
    capacitors = hand.coupled(netlist(tmp_path), "A")
    assert hand.pin_hand(charges, capacitors, 3.3) == pytest.approx(
        sum(GATE_CHARGE) / 3.3 + 1e-15 + 2 * 0.5e-15, rel=1e-9, abs=0)


def test_same_devices(tmp_path):
    hand.same_devices(netlist(tmp_path, SCHEMATIC, "INV_X1.sp"),
                      netlist(tmp_path), "A")


@pytest.mark.parametrize("old, new", [("w=1.4u", "w=2.8u"),
                                      ("sg13_hv_pmos", "sg13_hv_nmos")])
def test_other_devices_are_an_error(tmp_path, old, new):
    with pytest.raises(HandError, match="devices on A"):
        hand.same_devices(netlist(tmp_path, SCHEMATIC, "INV_X1.sp"),
                          netlist(tmp_path, INVERTER.replace(old, new)), "A")


def test_no_gate_on_pin(tmp_path):
    with pytest.raises(HandError):
        hand.gated(netlist(tmp_path), "B")


def test_no_width(tmp_path):
    with pytest.raises(HandError):
        hand.gated(netlist(tmp_path, INVERTER.replace(" w=0.6u", "")), "A")


# ---- gate charge run -------------------------------------------------------
def test_gate_deck():
    deck = hand.gate_deck(schematic(), "A", 279.1e-12)
    assert deck.splitlines()[:4] == ["* INV_X1 gate charge of A, tt",
                                     ".lib cornerMOShv.lib mos_tt",
                                     ".temp 25", ".param vdd=3.3"]
    assert "set num_threads = 1" in deck
    assert "XM0 y g0 0 0 sg13_hv_nmos w=6e-07 l=4.5e-07 ng=1 m=1 " \
        "pre_layout=0" in deck
    assert "XM1 y g1 vdd vdd sg13_hv_pmos w=1.4e-06 l=4e-07 ng=1 m=1 " \
        "pre_layout=0" in deck
    assert "wrdata gate.dat v(y) i(VG0) i(VG1)" in deck


def test_gate_deck_at_another_supply():
    deck = hand.gate_deck(schematic(), "A", 279.1e-12, vdd=2.5)
    assert ".param vdd=2.5" in deck.splitlines()


def test_gate_deck_overrides_pre_layout(tmp_path):
    text = SCHEMATIC.replace("m=1\nXMP0", "m=1 pre_layout=1\nXMP0")
    deck = hand.gate_deck(netlist(tmp_path, text, "INV_X1.sp"), "A",
                          279.1e-12)
    assert "pre_layout=1" not in deck and deck.count("pre_layout=0") == 2


def test_gate_deck_not_an_inverter(tmp_path):
    text = SCHEMATIC.replace("XMN0 Y A VSS", "XMN0 Y A N1")
    with pytest.raises(HandError, match="not from Y to a rail"):
        hand.gate_deck(netlist(tmp_path, text, "INV_X1.sp"), "A", 279.1e-12)


def wave(times, start, length, rising, vdd=3.3):
    shares = [min(max((time - start) / length, 0.0), 1.0) for time in times]
    return [vdd * (share if rising else 1 - share) for share in shares]


def pulse(times, charge, first=20, last=99):
    """Source current of a flat pulse over samples first to last that
    delivers the charge into the circuit."""
    level = charge / ((times[1] - times[0]) * (last - first + 1))
    return [-level if first <= k <= last else 0.0 for k in range(len(times))]


def gate_trace(stop=2.4e-9, charges=GATE_CHARGE, final=0.0):
    times = [k * stop / 400 for k in range(401)]
    output = wave(times, 0.2e-9, 0.1e-9, False)
    output[-1] = final
    return {"time": times, "v(y)": output,
            **{f"i(vg{number})": pulse(times, charge)
               for number, charge in enumerate(charges)}}


def test_gate_charges():
    charges = hand.gate_charges(gate_trace(), schematic(), "A")
    assert [charge[:3] for charge in charges] == [
        ("nmos", pytest.approx(0.6e-6), pytest.approx(0.45e-6)),
        ("pmos", pytest.approx(1.4e-6), pytest.approx(0.4e-6))]
    assert [charge[3] for charge in charges] == [
        pytest.approx(value, rel=1e-9, abs=0) for value in GATE_CHARGE]


@pytest.mark.parametrize("final, accepted", [(0.032, True), (0.034, False)])
def test_gate_charge_output_settled(final, accepted):
    if accepted:
        hand.gate_charges(gate_trace(final=final), schematic(), "A")
        return
    with pytest.raises(HandError, match="does not swing"):
        hand.gate_charges(gate_trace(final=final), schematic(), "A")


@pytest.mark.parametrize("charges", [(0.0, 5e-15), (4e-15, -1e-16)])
def test_gate_charge_not_positive(charges):
    with pytest.raises(HandError, match="takes"):
        hand.gate_charges(gate_trace(charges=charges), schematic(), "A")


@pytest.mark.parametrize("column", ["v(y)", "i(vg1)", "time"])
def test_gate_charge_missing_column(column):
    trace = gate_trace()
    del trace[column]
    with pytest.raises(HandError, match="has no"):
        hand.gate_charges(trace, schematic(), "A")


# ---- stored results --------------------------------------------------------
SLEWS = [134.4e-12, 279.1e-12]
LOADS = [5.142e-15, 20.57e-15]


def table(value):
    return [[value] * len(LOADS) for _ in SLEWS]


def store(tmp_path, vdd=3.3, arcs=("rise", "fall")):
    corner = Corner("tt", "tt", vdd, 25.0)
    index = Index(SLEWS, LOADS, 5.142e-15,
                  {"1": {"slew": SLEWS[1], "load": LOADS[1]}})
    save_index(corner, index, tmp_path)
    data = CellData("INV_X1", corner, index, "INV_X1.spice",
                    leakage=[Leakage({"A": 0}, 2.4e-13),
                             Leakage({"A": 1}, 6.6e-13)])
    for edge in arcs:
        data.arcs.append(Arc("A", "Y", {}, "fall" if edge == "rise"
                             else "rise", edge, table(1e-10), table(1e-10),
                             table(ENERGY[edge]), table(1.7e-14)))
    data.capacitance = {"A": dict(PIN_CAP)}
    save_cell(data, tmp_path)
    return tmp_path


def test_stored_results(tmp_path):
    index, data, arcs = hand.characterised(store(tmp_path))
    assert index.slew == SLEWS
    assert arcs["rise"].energy[0][1] == ENERGY["rise"]
    assert data.capacitance["A"]["fall"] == PIN_CAP["fall"]


def test_no_stored_results(tmp_path):
    with pytest.raises(DataError, match="no stored results"):
        hand.characterised(tmp_path)


def test_stored_results_garbled_json(tmp_path):
    store(tmp_path)
    (tmp_path / "tt" / "INV_X1.json").write_text('{"cell": "INV_X1", ')
    with pytest.raises(DataError):
        hand.characterised(tmp_path)


def test_stored_results_garbled_table(tmp_path):
    store(tmp_path)
    path = tmp_path / "tt" / "INV_X1.json"
    raw = json.loads(path.read_text())
    raw["arcs"][0]["energy"][0][1] = "47 fJ"
    path.write_text(json.dumps(raw))
    with pytest.raises(DataError):
        hand.characterised(tmp_path)


def test_stored_results_other_supply(tmp_path):
    with pytest.raises(HandError, match="2.97 V"):
        hand.characterised(store(tmp_path, vdd=2.97))


def test_stored_results_missing_arc(tmp_path):
    with pytest.raises(HandError, match="no A arc to an output fall"):
        hand.characterised(store(tmp_path, arcs=("rise",)))


# ---- grid point ------------------------------------------------------------
def test_grid_point_is_the_fo4_point(tmp_path):
    index, _, _ = hand.characterised(store(tmp_path))
    assert hand.grid_point(index) == (1, 1)


def test_no_fo4_point(tmp_path):
    index, _, _ = hand.characterised(store(tmp_path))
    with pytest.raises(HandError, match="no FO4 point of drive 2"):
        hand.grid_point(index, "2")


@pytest.mark.parametrize("name, value", [("slew", 280e-12),
                                         ("load", 20.5e-15),
                                         ("load", None)])
def test_fo4_point_off_the_axes(tmp_path, name, value):
    index, _, _ = hand.characterised(store(tmp_path))
    index.fo4["1"][name] = value
    with pytest.raises(HandError):
        hand.grid_point(index)


# ---- study runs ------------------------------------------------------------
class Study:
    """Stands in for the supply study: one point, as given."""

    def __init__(self, point):
        self.given = point

    def point(self, cell, corner, vdd):
        return self.given


def test_study_point_not_working():
    study = Study(supply.Point("INV_X1", "tt", 3.3, False,
                               "A rise: y not settled and held"))
    with pytest.raises(HandError, match="not working"):
        hand.study_edges(study, None)


def bench_trace(deck, vdd=3.3):
    """Ideal edges of the fanout-of-four bench, timed from the deck's own
    ramp and window, drawing STUDY_DRAWN from the cell's supply."""
    title = deck.splitlines()[0]
    edge = "rise" if "output rise" in title else "fall"
    window = float(re.search(r"^tran \S+ (\S+)", deck, re.M).group(1))
    ramp = float(re.search(r"^vin a 0 PWL\(0 \S+ (\S+) ", deck,
                           re.M).group(1))
    times = [k * window / 400 for k in range(401)]
    up = edge == "rise"
    return {"time": times,
            "v(a)": wave(times, 0.0, ramp, not up),
            "v(y)": wave(times, ramp / 2, 0.1e-9, up),
            "v(l1)": wave(times, ramp / 2 + 0.1e-9, 0.1e-9, not up),
            "v(t1_1)": wave(times, ramp / 2 + 0.2e-9, 0.1e-9, up),
            "i(vvdut)": pulse(times, STUDY_DRAWN[edge] / vdd)}


def dc_table(vdd=3.3):
    """Inverter chain without shaper, input at 0 and at VDD."""
    return {"v-sweep": [0.0, vdd], "v(a)": [0.0, vdd], "v(y)": [vdd, 0.0],
            "v(l1)": [0.0, vdd], "v(t1_1)": [vdd, 0.0]}


class Runner:
    """Stands in for the pool, with the Recorder's traces and count."""

    def __init__(self):
        self.traces, self.count = {}, 0

    def run(self, task):
        if task.tables == ["gate.dat"]:
            stop = float(re.search(r"^tran \S+ (\S+)", task.deck,
                                   re.M).group(1))
            tables = {"gate.dat": gate_trace(stop)}
        else:
            tables = {"bench.dat": bench_trace(task.deck),
                      "dc.dat": dc_table()}
        self.count += 1
        self.traces[task.deck] = tables
        return Result({}, tables)


class Pool:
    """Stands in for the shared pool, one fixed table per run."""

    def __init__(self):
        self.count = 0

    def run(self, task):
        self.count += 1
        return Result({}, {"gate.dat": {"time": [0.0, float(self.count)]}})


def test_recorder_keeps_tables_by_deck():
    recorder = hand.Recorder(Pool())
    first = recorder.run(Task("one", "* first", tables=["gate.dat"]))
    recorder.run(Task("two", "* second", tables=["gate.dat"]))
    recorder.run(Task("one", "* first", tables=["gate.dat"]))
    assert recorder.count == 3
    assert first.tables["gate.dat"]["time"] == [0.0, 1.0]
    assert recorder.traces == {"* first": {"gate.dat": {"time": [0.0, 3.0]}},
                               "* second": {"gate.dat": {"time": [0.0, 2.0]}}}


def figures(lines):
    """Characterised and hand value of each report row, in fJ or fF."""
    found = {}
    for line in lines:
        match = re.match(r"(.+?) \((fJ|fF)\)\s+(rise|fall)\s+(\S+)\s+(\S+)",
                         line)
        if match:
            found[match.group(1), match.group(3)] = (float(match.group(4)),
                                                     float(match.group(5)))
    return found


def run_with_fakes(tmp_path):
    store(tmp_path / "store")
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "INV_X1.spice").write_text(INVERTER)
    runner = Runner()
    lines = hand.run(tmp_path / "store", tmp_path / "netlists",
                     tmp_path / "runs", runner, OLD_SCHEMATIC)
    return lines, runner


def test_run_takes_load_energy_off_the_rise(tmp_path):
    lines, _ = run_with_fakes(tmp_path)
    rows = figures(lines)
    load = hand.FANOUT * PIN_CAP["rise"]
    assert rows["internal energy", "rise"] == (
        pytest.approx(ENERGY["rise"] * 1e15, abs=1e-3),
        pytest.approx((STUDY_DRAWN["rise"] - load * 3.3 ** 2) * 1e15,
                      abs=1e-3))
    assert rows["internal energy", "fall"][1] == pytest.approx(
        STUDY_DRAWN["fall"] * 1e15, abs=1e-3)


def test_run_capacitance_hand(tmp_path):
    lines, runner = run_with_fakes(tmp_path)
    expected = sum(GATE_CHARGE) / 3.3 + 1e-15 + 2 * 0.5e-15
    assert figures(lines)["capacitance of A", "fall"][1] == pytest.approx(
        expected * 1e15, abs=1e-3)
    assert "misses: 0" in lines and runner.count == 3


def test_run_bench_at_the_grid_slew(tmp_path):
    lines, runner = run_with_fakes(tmp_path)
    decks = [deck for deck in runner.traces if "FO4 supply point" in deck]
    assert len(decks) == 2
    assert all("ramp 3.488750e-10 s on a" in deck and "xshaper" not in deck
               for deck in decks)
    assert any(line.startswith("output rise") and "279.1 ps" in line
               and "slew[1]" in line and "load[1]" in line
               for line in lines)


def test_run_finds_the_rise_deck_with_and_the_fall_deck_without_dc(tmp_path):
    _, runner = run_with_fakes(tmp_path)
    decks = [deck for deck in runner.traces if "FO4 supply point" in deck]
    assert [("output rise" in deck, "dc vin" in deck) for deck in decks] == \
        [(True, True), (False, False)]


class Twice(Runner):
    """Records every study run under both deck forms, so the edge's last
    run cannot be told apart."""

    def run(self, task):
        result = super().run(task)
        if "dc vin" in task.deck:
            deck = re.sub(r"^(dc vin|wrdata dc\.dat) .*\n", "", task.deck,
                          flags=re.M)
            self.traces[deck] = result.tables
        return result


def test_run_refuses_an_edge_whose_last_deck_is_not_one(tmp_path):
    store(tmp_path / "store")
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "INV_X1.spice").write_text(INVERTER)
    with pytest.raises(hand.HandError, match="2 run results of the output "
                       "rise at its window, expected one"):
        hand.run(tmp_path / "store", tmp_path / "netlists",
                 tmp_path / "runs", Twice(), OLD_SCHEMATIC)


# ---- command line, up to the first ngspice run -----------------------------
def test_cli_no_stored_results(tmp_path, capsys):
    assert hand.main(["--store", str(tmp_path / "store"), "--netlists",
                      str(tmp_path), "--out", str(tmp_path / "runs")]) == 1
    assert "no stored results" in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()


def test_cli_no_netlist(tmp_path, capsys):
    store(tmp_path / "store")
    assert hand.main(["--store", str(tmp_path / "store"), "--netlists",
                      str(tmp_path / "netlists"), "--out",
                      str(tmp_path / "runs")]) == 1
    assert "INV_X1.spice: no netlist" in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()


@pytest.mark.parametrize("old, new, says", [
    ("Cw0 A VSS 1e-15", "Cw0 A VSS",    "unparsed line"),
    ("Cw0 A VSS 1e-15", "R0 A VSS 10",  "unparsed line"),
    ("w=0.6u",          "w=wide",       "unreadable value"),
])
def test_cli_garbled_netlist(tmp_path, capsys, old, new, says):
    store(tmp_path / "store")
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "INV_X1.spice").write_text(
        INVERTER.replace(old, new))
    assert hand.main(["--store", str(tmp_path / "store"), "--netlists",
                      str(tmp_path / "netlists"), "--out",
                      str(tmp_path / "runs")]) == 1
    assert says in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()
