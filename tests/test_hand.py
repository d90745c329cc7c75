# ----------------------------------------------------------------------------
# test_hand.py : hand comparison of characterised energy and capacitance
# ----------------------------------------------------------------------------
import json
import re
from pathlib import Path

import pytest

from atvorn import pending
from atvorn.char import decks, hand
from atvorn.char.data import (Arc, CellData, Corner, DataError, Index,
                              Leakage, save_cell, save_index)
from atvorn.char.hand import HandError
from atvorn.spice import extracted, kit
from atvorn.spice.pool import Result

# Figures of the INV_X1 run at tt, 3.3 V, at the sizes of spec/sizing.toml,
# in J, F and C
ENERGY      = {"rise": 36.734e-15, "fall": -1.658e-15}
ENERGY_HAND = {"rise": 36.738e-15, "fall": -1.657e-15}
PIN_CAP     = {"rise": 5.1408e-15, "fall": 5.1413e-15}
PIN_HAND    = {"rise": 5.1411e-15, "fall": 5.1411e-15}
GATE_CHARGE = (4.3712e-15, 5.5500e-15)

# Charges of the split bench run, C: VDD total, input source and load for
# each output edge, with the capacitor and with four INV_X1 inputs as load
SPLIT = {"rise": (59.4776e-15, -12.0951e-15, 48.3449e-15),
         "fall": (-0.5022e-15, 12.0941e-15, -48.3453e-15)}
SPLIT_FO4 = {"rise": (59.6428e-15, -12.0951e-15, 48.3785e-15),
             "fall": (-0.3311e-15, 12.0942e-15, -48.3790e-15)}
FO4_HAND = {"rise": 37.172e-15, "fall": -1.093e-15}

# First run, at slew[0] and load[3], with the study's energy cut where the
# output entered its 10 % band
FIRST_RUN   = {"rise": 47.095e-15, "fall": -6.726e-15}
SETTLE_CUT  = {"rise": 2.978e-15, "fall": -7.658e-15}

CASES = Path(__file__).parent / "cases" / "hand"


def passes(rows):
    return [row.passed for row in rows]


# record of a made-up characterisation run
STORE_RUN = {"command": "made up as a test store", "date": "2026-12-20",
             "commit": "unknown", "clean": None}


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


def test_four_inputs_in_place_of_the_capacitor_miss_the_fall():
    """With four INV_X1 inputs as load the pmos passes another crowbar
    charge, and the falling output's small net charge moves with it."""
    rows, _ = hand.compare_edges("internal energy", ENERGY, FO4_HAND, "fJ")
    assert passes(rows) == [True, False]
    assert rows[1].ratio == pytest.approx(1.517, abs=1e-3)


def test_swapped_energies_fail_the_gate():
    rows, _ = hand.compare_edges("internal energy", swapped(ENERGY),
                                 ENERGY_HAND, "fJ")
    verdict = pending.judge("hand:char", hand.gate_rows("energy", rows),
                            CASES / "empty.pending")
    assert not verdict.passed
    assert [row.key for row in verdict.unlisted] == \
        ["hand:char:energy:rise", "hand:char:energy:fall"]


def test_doubled_energy_fails_the_gate_when_listed_for_the_other_edge():
    rows, _ = hand.compare_edges("internal energy",
                                 dict(ENERGY, rise=2 * ENERGY["rise"]),
                                 ENERGY_HAND, "fJ")
    verdict = pending.judge("hand:char", hand.gate_rows("energy", rows),
                            CASES / "listed.pending")
    assert [row.key for row in verdict.unlisted] == ["hand:char:energy:rise"]
    assert [key for key, _ in verdict.stale] == ["hand:char:energy:fall"]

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
SLEWS  = [134.4e-12, 279.1e-12, 580.2e-12]
LOADS  = [5.142e-15, 20.57e-15, 82.28e-15]
CHARGE = {"rise": -12.0948e-15, "fall": 12.0941e-15}


def table(value):
    return [[value] * len(LOADS) for _ in SLEWS]


def store(tmp_path, vdd=3.3, arcs=("rise", "fall"), energy=ENERGY):
    corner = Corner("tt", "tt", vdd, 25.0)
    index = Index(SLEWS, LOADS, 5.142e-15,
                  {"1": {"slew": SLEWS[1], "load": LOADS[1]}})
    save_index(corner, index, tmp_path, STORE_RUN)
    data = CellData("INV_X1", corner, index, "INV_X1.spice",
                    leakage=[Leakage({"A": 0}, 2.4e-13),
                             Leakage({"A": 1}, 6.6e-13)])
    for edge in arcs:
        data.arcs.append(Arc("A", "Y", {}, "fall" if edge == "rise"
                             else "rise", edge, table(1e-10), table(1e-10),
                             table(energy[edge]), table(CHARGE[edge])))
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


# ---- split energy bench ----------------------------------------------------
def test_split_books_every_rail_terminal(tmp_path):
    lines, sources = hand.split(netlist(tmp_path))
    assert [(source.name, source.group, source.part, source.sign)
            for source in sources] == [
        ("vg0", "A", "nmos 0.6 x 0.45 um gate", 1),
        ("vs0", "VSS", "nmos 0.6 x 0.45 um source", -1),
        ("vb0", "VSS", "nmos 0.6 x 0.45 um bulk", -1),
        ("vg1", "A", "pmos 1.4 x 0.4 um gate", 1),
        ("vs1", "VDD", "pmos 1.4 x 0.4 um source", -1),
        ("vb1", "VDD", "pmos 1.4 x 0.4 um bulk", -1),
        ("vc0a", "A", "capacitor to VSS", 1),
        ("vc0b", "VSS", "capacitor to A", -1),
        ("vc1a", "A", "capacitor to Y", 1),
        ("vc2a", "VDD", "capacitor to Y", -1)]
    assert "vs1 ns1 0 {vdd}" in lines and "vs0 ns0 0 0" in lines
    assert "vg1 a ng1 0" in lines
    assert "xm1 y ng1 ns1 nb1 sg13_hv_pmos ad=4e-13 pd=3e-06 as=4e-13 " \
        "ps=3e-06 w=1.4e-06 l=4e-07" in lines
    assert "cw1 nc1a y 5.000000e-16" in lines


def test_split_skips_a_capacitor_on_one_node(tmp_path):
    text = INVERTER.replace("Cw2 VDD Y 2e-15", "Cw2 Y Y 2e-15")
    lines, sources = hand.split(netlist(tmp_path, text))
    assert not any(line.startswith("cw2") for line in lines)
    assert "vc2a" not in [source.name for source in sources]


def test_split_refuses_an_inner_node(tmp_path):
    text = INVERTER.replace("Cw2 VDD Y", "Cw2 VDD n1")
    with pytest.raises(HandError, match="node n1 is not a rail"):
        hand.split(netlist(tmp_path, text))


CORNER = kit.Corner("tt", "tt", 3.3, 25.0)


def test_energy_deck_with_the_capacitor(tmp_path):
    text, sources = hand.energy_deck(netlist(tmp_path), "fall", 279.1e-12,
                                     20.57e-15, CORNER)
    assert text.splitlines()[0].startswith("* INV_X1 split energy bench, "
                                           "tt, output fall")
    assert decks.ramp("vin", "a", True, 279.1e-12) in text
    assert "cload yl 0 2.057000e-14" in text and ".include" not in text
    assert f"tran 1e-12 {decks.stop_time(279.1e-12):.6e} 0 5e-12" in text
    assert "set num_threads = 1" in text
    assert [source.name for source in sources[-2:]] == ["vin", "vload"]
    assert re.search(r"^wrdata energy\.dat v\(y\) i\(vg0\) .* i\(vin\) "
                     r"i\(vload\)$", text, re.M)


def test_energy_deck_with_four_inputs(tmp_path):
    text, _ = hand.energy_deck(netlist(tmp_path), "rise", 279.1e-12,
                               20.57e-15, CORNER, fanout=4)
    assert decks.ramp("vin", "a", False, 279.1e-12) in text
    assert "cload" not in text and ".include" in text
    assert "xload1 yl l1 fan 0 INV_X1" in text
    assert "xtail4_4 l4 t4_4 fan 0 INV_X1" in text
    assert len(re.findall(r"^x(load|tail)", text, re.M)) == 20


def flat(charge, sign, times, first=20, last=99, standing=0.0):
    """Current of a flat pulse over samples first to last whose charge,
    by the source's sign, is the given one, on a standing current."""
    level = charge / ((times[1] - times[0]) * (last - first + 1))
    return [sign * ((level if first <= k <= last else 0.0) + standing)
            for k in range(len(times))]


def split_trace(sources, edge, charges, end, standing=0.0, output=None):
    """Trace of a split run: the given charge on each named source, zero
    on the others, and the output moving in the given edge."""
    times = [k * end / 400 for k in range(401)]
    up = edge == "rise"
    trace = {"time": times,
             "v(y)": output or wave(times, 0.3e-9, 0.2e-9, up)}
    for source in sources:
        trace[f"i({source.name})"] = flat(
            charges.get(source.name, 0.0), source.sign, times,
            standing=standing if source.group == "VDD" else 0.0)
    return trace


def balanced(vdd_charge, input_charge, load_charge):
    """Charges that balance: the pmos source the VDD figure, the nmos
    source the rest."""
    return {"vs1": vdd_charge, "vin": input_charge, "vload": load_charge,
            "vg0": input_charge,
            "vs0": load_charge - vdd_charge - input_charge}


END = decks.stop_time(279.1e-12)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_booked_charges(tmp_path, edge):
    _, sources = hand.energy_deck(netlist(tmp_path), edge, 279.1e-12,
                                  20.57e-15, CORNER)
    given = balanced(*SPLIT[edge])
    charges, standing = hand.booked(split_trace(sources, edge, given, END),
                                    sources, 3.3, END, edge)
    assert charges["vs1"] == pytest.approx(SPLIT[edge][0], rel=1e-9)
    assert charges["vload"] == pytest.approx(SPLIT[edge][2], rel=1e-9)
    assert hand.group_sum(charges, sources, "VDD") == \
        pytest.approx(SPLIT[edge][0], rel=1e-9)
    assert set(standing.values()) == {0.0}


@pytest.mark.parametrize("share, accepted", [(0.99, True), (1.01, False)])
def test_charge_balance_limit(tmp_path, share, accepted):
    """Charge lost off the nmos source, just inside and just past the
    limit of the largest charge."""
    _, sources = hand.energy_deck(netlist(tmp_path), "rise", 279.1e-12,
                                  20.57e-15, CORNER)
    given = balanced(*SPLIT["rise"])
    given["vs0"] += share * hand.BALANCE * SPLIT["rise"][0]
    trace = split_trace(sources, "rise", given, END)
    if accepted:
        hand.booked(trace, sources, 3.3, END, "rise")
        return
    with pytest.raises(HandError, match="the sources deliver"):
        hand.booked(trace, sources, 3.3, END, "rise")


def test_doubled_supply_column_breaks_the_balance(tmp_path):
    _, sources = hand.energy_deck(netlist(tmp_path), "rise", 279.1e-12,
                                  20.57e-15, CORNER)
    trace = split_trace(sources, "rise", balanced(*SPLIT["rise"]), END)
    trace["i(vs1)"] = [2 * value for value in trace["i(vs1)"]]
    with pytest.raises(HandError, match="the sources deliver"):
        hand.booked(trace, sources, 3.3, END, "rise")


@pytest.mark.parametrize("column", ["i(vs1)", "i(vload)", "v(y)", "time"])
def test_booked_missing_column(tmp_path, column):
    _, sources = hand.energy_deck(netlist(tmp_path), "rise", 279.1e-12,
                                  20.57e-15, CORNER)
    trace = split_trace(sources, "rise", balanced(*SPLIT["rise"]), END)
    del trace[column]
    with pytest.raises(HandError, match="split run: no"):
        hand.booked(trace, sources, 3.3, END, "rise")


@pytest.mark.parametrize("final, accepted", [(3.3 - 0.032, True),
                                             (3.3 - 0.034, False)])
def test_booked_output_settled(tmp_path, final, accepted):
    _, sources = hand.energy_deck(netlist(tmp_path), "rise", 279.1e-12,
                                  20.57e-15, CORNER)
    times = [k * END / 400 for k in range(401)]
    output = wave(times, 0.3e-9, 0.2e-9, True)
    output[-1] = final
    trace = split_trace(sources, "rise", balanced(*SPLIT["rise"]), END,
                        output=output)
    if accepted:
        hand.booked(trace, sources, 3.3, END, "rise")
        return
    with pytest.raises(HandError, match="does not rise"):
        hand.booked(trace, sources, 3.3, END, "rise")


def test_booked_output_the_wrong_way(tmp_path):
    _, sources = hand.energy_deck(netlist(tmp_path), "fall", 279.1e-12,
                                  20.57e-15, CORNER)
    trace = split_trace(sources, "rise", balanced(*SPLIT["fall"]), END)
    with pytest.raises(HandError, match="does not fall"):
        hand.booked(trace, sources, 3.3, END, "fall")


def test_booked_run_cut_short(tmp_path):
    _, sources = hand.energy_deck(netlist(tmp_path), "rise", 279.1e-12,
                                  20.57e-15, CORNER)
    trace = split_trace(sources, "rise", balanced(*SPLIT["rise"]), END / 2)
    with pytest.raises(HandError, match="split run ends"):
        hand.booked(trace, sources, 3.3, END, "rise")


def test_booked_garbled_sample(tmp_path):
    _, sources = hand.energy_deck(netlist(tmp_path), "rise", 279.1e-12,
                                  20.57e-15, CORNER)
    trace = split_trace(sources, "rise", balanced(*SPLIT["rise"]), END)
    trace["i(vb1)"][0] = float("nan")
    with pytest.raises(HandError, match="not a finite number"):
        hand.booked(trace, sources, 3.3, END, "rise")


# ---- internal energy of the split run ---------------------------------------
def sources_of(tmp_path):
    return hand.energy_deck(netlist(tmp_path), "rise", 279.1e-12, 20.57e-15,
                            CORNER)[1]


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_split_internal_of_the_run(tmp_path, edge):
    sources = sources_of(tmp_path)
    charges = dict.fromkeys([source.name for source in sources], 0.0)
    charges.update(vs1=SPLIT[edge][0], vload=SPLIT[edge][2])
    still = dict.fromkeys(charges, 0.0)
    energy = hand.split_internal(charges, still, still, sources, 3.3,
                                 0.2e-9, END, edge)
    assert energy == pytest.approx(ENERGY_HAND[edge], abs=5e-19)


def test_load_charge_taken_off_a_rising_output_only(tmp_path):
    sources = sources_of(tmp_path)
    charges = dict.fromkeys([source.name for source in sources], 0.0)
    charges.update(vs1=30e-15, vload=20e-15)
    still = dict.fromkeys(charges, 0.0)
    rise = hand.split_internal(charges, still, still, sources, 3.3, 0.2e-9,
                               END, "rise")
    fall = hand.split_internal(charges, still, still, sources, 3.3, 0.2e-9,
                               END, "fall")
    assert rise == pytest.approx(3.3 * 10e-15, rel=1e-12)
    assert fall == pytest.approx(3.3 * 30e-15, rel=1e-12)


def test_standing_power_of_each_state(tmp_path):
    """The state before up to the input's middle, the state after from
    there, on the VDD sources only."""
    sources = sources_of(tmp_path)
    charges = dict.fromkeys([source.name for source in sources], 0.0)
    before = dict(charges, vs1=1e-9, vb1=1e-9, vs0=5e-9)
    after = dict(charges, vs1=4e-9, vs0=7e-9)
    energy = hand.split_internal(charges, before, after, sources, 3.3, 1e-9,
                                 11e-9, "fall")
    assert energy == pytest.approx(-3.3 * (2e-9 * 1e-9 + 4e-9 * 10e-9),
                                   rel=1e-12)


# ---- the characteriser's own charges ---------------------------------------
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_characteriser_charges(tmp_path, edge):
    index, data, arcs = hand.characterised(store(tmp_path))
    vdd_charge, input_charge = hand.characteriser_charges(
        arcs[edge], data, 1, 1, LOADS[1], 3.3, 10e-9)
    expected = ENERGY[edge] + 0.5 * (2.4e-13 + 6.6e-13) * 10e-9
    if edge == "rise":
        expected += LOADS[1] * 3.3 ** 2
    assert vdd_charge == pytest.approx(expected / 3.3, rel=1e-12)
    assert input_charge == CHARGE[edge]


def test_characteriser_charges_without_a_leakage_state(tmp_path):
    index, data, arcs = hand.characterised(store(tmp_path))
    data.leakage = data.leakage[:1]
    with pytest.raises(HandError, match="no leakage of state"):
        hand.characteriser_charges(arcs["rise"], data, 1, 1, LOADS[1], 3.3,
                                   10e-9)


# ---- whole comparison on a stand-in pool ------------------------------------
class StandIn:
    """Pool of made tables: the split runs carry the charges given per
    edge, the gate charge run the fixture's charges."""

    def __init__(self, split=SPLIT, split_fo4=SPLIT_FO4):
        self.split = {"": split, "_fo4": split_fo4}
        self.tasks, self.count = [], 0

    def map(self, tasks):
        return [self.run(task) for task in tasks]

    def run(self, task):
        self.tasks.append(task)
        self.count += 1
        stop = float(re.search(r"^tran \S+ (\S+)", task.deck,
                               re.M).group(1))
        if task.tables == ["gate.dat"]:
            return Result({}, {"gate.dat": gate_trace(stop)})
        edge, suffix = re.fullmatch(r"INV_X1_energy_(rise|fall)(_fo4)?",
                                    task.name).groups()
        sources = made_sources(task.deck)
        given = balanced(*self.split[suffix or ""][edge])
        return Result({}, {hand.TABLE: split_trace(sources, edge, given,
                                                   stop)})


def made_sources(deck):
    """Sources of a split deck, read back from its lines: one to ground is
    a supply, one in series a probe."""
    names = re.search(r"^wrdata \S+ v\(y\) (.*)$", deck, re.M).group(1)
    found = []
    for name in re.findall(r"i\((\w+)\)", names):
        words = re.search(rf"^{name} .*$", deck, re.M).group(0).split()
        sign = -1 if words[2] == "0" else 1
        group = "VDD" if words[-1] == "{vdd}" and sign < 0 else "other"
        found.append(hand.Source(name, group, name, sign))
    return found


def compared(tmp_path, pool=None, listed="empty.pending", energy=ENERGY):
    store(tmp_path / "store", energy=energy)
    (tmp_path / "netlists").mkdir(exist_ok=True)
    (tmp_path / "netlists" / "INV_X1.spice").write_text(INVERTER)
    pool = pool or StandIn()
    lines, passed = hand.run(tmp_path / "store", tmp_path / "netlists",
                             tmp_path / "runs", pool, OLD_SCHEMATIC,
                             CASES / listed)
    return lines, passed, pool


def figures(lines):
    """Characterised and hand value of each gated report row."""
    found = {}
    for line in lines:
        match = re.match(r"(.+?) \((fJ|fF)\)\s+(rise|fall)\s+(\S+)\s+(\S+)"
                         r"\s+\S+\s+(PASS|MISS)$", line)
        if match:
            found[match.group(1), match.group(3)] = (float(match.group(4)),
                                                     float(match.group(5)))
    return found


def test_run_passes(tmp_path):
    lines, passed, pool = compared(tmp_path)
    assert passed and pool.count == 5
    rows = figures(lines)
    for edge in hand.EDGES:
        assert rows["internal energy", edge] == (
            pytest.approx(ENERGY[edge] * 1e15, abs=1e-3),
            pytest.approx(ENERGY_HAND[edge] * 1e15, abs=1e-3))
    assert "misses: 0" in lines
    assert lines[-1].startswith("pending hand:char: 4 agreed, 0 listed "
                                "misses, 0 unlisted misses, 0 stale rows")


def test_run_capacitance_hand(tmp_path):
    lines, _, _ = compared(tmp_path)
    expected = sum(GATE_CHARGE) / 3.3 + 1e-15 + 2 * 0.5e-15
    assert figures(lines)["capacitance of A", "fall"][1] == pytest.approx(
        expected * 1e15, abs=1e-3)


def test_run_at_the_grid_point(tmp_path):
    _, _, pool = compared(tmp_path)
    decks_run = [task.deck for task in pool.tasks
                 if task.tables == [hand.TABLE]]
    assert [task.name for task in pool.tasks] == [
        "INV_X1_energy_rise", "INV_X1_energy_fall", "INV_X1_energy_rise_fo4",
        "INV_X1_energy_fall_fo4", "INV_X1_gate_A"]
    assert all(decks.ramp("vin", "a", "output fall" in deck, SLEWS[1])
               in deck for deck in decks_run)
    assert sum(f"cload yl 0 {LOADS[1]:.6e}" in deck
               for deck in decks_run) == 2


def test_run_says_what_each_figure_holds(tmp_path):
    lines, _, _ = compared(tmp_path)
    text = "\n".join(lines)
    assert "holds the charge of the cell's VDD pin" in text
    assert "booked to VDD in both figures" in text
    assert re.search(r"^VDD total\s+59\.4776\s+-0\.5022\s+59\.6428\s+"
                     r"-0\.3311$", text, re.M)
    assert "internal energy, FO4 inputs (fJ) fall: -1.658 against -1.093, " \
        "1.517, not gated" in text


def test_run_four_inputs_are_not_gated(tmp_path):
    """The FO4 inputs rows miss the fall and still pass the comparison."""
    lines, passed, _ = compared(tmp_path)
    assert passed and "1.517, not gated" in "\n".join(lines)


def test_run_swapped_energies_fail(tmp_path):
    lines, passed, _ = compared(tmp_path, energy=swapped(ENERGY))
    assert not passed
    assert "  UNLISTED hand:char:energy:rise" in "\n".join(lines)
    assert "  UNLISTED hand:char:energy:fall" in "\n".join(lines)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_run_doubled_energy_fails(tmp_path, edge):
    doubled = dict(ENERGY, **{edge: 2 * ENERGY[edge]})
    lines, passed, _ = compared(tmp_path, energy=doubled)
    assert not passed
    assert [line.split()[1] for line in lines
            if line.startswith("  UNLISTED")] == [f"hand:char:energy:{edge}:"]


def test_run_doubled_hand_charge_fails(tmp_path):
    """A doubled VDD charge of the split run, balanced by the nmos, is a
    miss of the falling output."""
    split = dict(SPLIT, fall=(2 * SPLIT["fall"][0], *SPLIT["fall"][1:]))
    _, passed, _ = compared(tmp_path, StandIn(split=split))
    assert not passed


def test_run_listed_miss_passes(tmp_path):
    doubled = dict(ENERGY, fall=2 * ENERGY["fall"])
    lines, passed, _ = compared(tmp_path, listed="listed.pending",
                                energy=doubled)
    assert passed and "misses: 1" in lines
    assert "  listed   hand:char:energy:fall: falling output's internal " \
        "energy, listed for the test" in lines


def test_run_stale_row_fails(tmp_path):
    lines, passed, _ = compared(tmp_path, listed="listed.pending")
    assert not passed
    assert "  STALE    hand:char:energy:fall: listed, but the comparison " \
        "now agrees, remove the row" in lines


@pytest.mark.parametrize("listed, says", [
    ("no_reason.pending", "has no reason"),
    ("missing.pending",   "cannot be read")])
def test_run_garbled_or_missing_pending_file(tmp_path, listed, says):
    with pytest.raises(pending.PendingError, match=says):
        compared(tmp_path, listed=listed)


def test_run_reads_the_pending_file_before_any_run(tmp_path):
    pool = StandIn()
    with pytest.raises(pending.PendingError):
        compared(tmp_path, pool, listed="missing.pending")
    assert pool.count == 0


@pytest.mark.parametrize("name, value, says", [
    ("slew", SLEWS[2], r"slew\[2\] of 3, on the edge"),
    ("load", LOADS[0], r"load\[0\] of 3, on the edge")])
def test_run_point_on_the_edge_of_the_index(tmp_path, name, value, says):
    store(tmp_path / "store")
    path = tmp_path / "store" / "tt" / "index.json"
    raw = json.loads(path.read_text())
    raw["index"]["fo4"]["1"][name] = value
    path.write_text(json.dumps(raw))
    index, _, _ = hand.characterised(tmp_path / "store")
    i, j = hand.grid_point(index)
    with pytest.raises(HandError, match=says):
        hand.inside(index, i, j)


def test_main_exit_codes(tmp_path, monkeypatch, capsys):
    store(tmp_path / "store")
    store(tmp_path / "doubled", energy=dict(ENERGY, fall=2 * ENERGY["fall"]))
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "INV_X1.spice").write_text(INVERTER)
    monkeypatch.setattr(hand, "Pool", lambda root, jobs: StandIn())
    monkeypatch.setattr(hand, "SCHEMATIC", OLD_SCHEMATIC)
    monkeypatch.setattr(hand.run, "__defaults__",
                        (None, OLD_SCHEMATIC, hand.PENDING, hand.JOBS))
    common = ["--netlists", str(tmp_path / "netlists"), "--out",
              str(tmp_path / "runs"), "--pending"]
    assert hand.main(["--store", str(tmp_path / "store"), *common,
                      str(CASES / "empty.pending")]) == 0
    assert hand.main(["--store", str(tmp_path / "doubled"), *common,
                      str(CASES / "empty.pending")]) == 1
    assert "UNLISTED hand:char:energy:fall" in capsys.readouterr().out
    assert hand.main(["--store", str(tmp_path / "doubled"), *common,
                      str(CASES / "listed.pending")]) == 0
    assert hand.main(["--store", str(tmp_path / "store"), *common,
                      str(CASES / "listed.pending")]) == 1
    assert "STALE" in capsys.readouterr().out
    assert hand.main(["--store", str(tmp_path / "store"), *common,
                      str(CASES / "repeated.pending")]) == 1
    assert "listed twice" in capsys.readouterr().err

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
