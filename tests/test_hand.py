# ----------------------------------------------------------------------------
# test_hand.py : hand comparison of characterised energy and capacitance
# ----------------------------------------------------------------------------
import json

import pytest

from atvorn.char import hand
from atvorn.char.data import (Arc, CellData, Corner, DataError, Index,
                              Leakage, save_cell, save_index)
from atvorn.char.hand import HandError
from atvorn.study import supply
from atvorn.study.supply import StudyError

# Figures of the INV_X1 run at tt, 3.3 V, in J and F.
ENERGY      = {"rise": 47.095e-15, "fall": -6.726e-15}
ENERGY_HAND = {"rise": 47.046e-15, "fall": -7.006e-15}
SETTLE_CUT  = {"rise": 2.978e-15, "fall": -7.658e-15}
PIN_CAP     = {"rise": 5.1408e-15, "fall": 5.1413e-15}
PIN_HAND    = {"rise": 5.498e-15, "fall": 5.498e-15}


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
    rows, _ = hand.compare_edges("internal energy", ENERGY, SETTLE_CUT,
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


@pytest.mark.parametrize("value, expected", [(60e-12, 0), (134e-12, 0),
                                             (165e-12, 1), (1e-9, 2)])
def test_nearest_by_ratio(value, expected):
    assert hand.nearest([134.4e-12, 193.7e-12, 279.1e-12], value,
                        "slew") == expected


@pytest.mark.parametrize("value", [0.0, -1e-12, None, float("nan")])
def test_nearest_garbled(value):
    with pytest.raises(HandError):
        hand.nearest([1e-12, 2e-12], value, "slew")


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


# ---- netlist ---------------------------------------------------------------
INVERTER = """* INV_X1, extracted by Magic
.subckt INV_X1 A Y VDD VSS
X0 Y A VSS VSS sg13_hv_nmos ad=0.2p pd=2u as=0.2p ps=2u w=1u l=0.5u
X1 Y A VDD VDD sg13_hv_pmos ad=0.4p pd=3u as=0.4p ps=3u w=2u l=0.5u
Cw0 A VSS 1e-15
Cw1 A Y 0.5e-15
Cw2 VDD Y 2e-15
.ends INV_X1
"""


def netlist(tmp_path, text=INVERTER):
    path = tmp_path / "INV_X1.spice"
    path.write_text(text)
    return supply.read_netlist(path)


def test_pin_hand(tmp_path):
    gates = (1e-6 * 0.5e-6 * supply.EPS_OX / supply.OXIDE["nmos"]
             + 2e-6 * 0.5e-6 * supply.EPS_OX / supply.OXIDE["pmos"])
    assert hand.pin_hand(netlist(tmp_path), "A") == \
        pytest.approx(gates + 1.5e-15, rel=1e-9, abs=0)


def test_pin_hand_no_gate(tmp_path):
    with pytest.raises(HandError):
        hand.pin_hand(netlist(tmp_path), "B")


def test_pin_hand_no_width(tmp_path):
    text = INVERTER.replace(" w=1u", "")
    with pytest.raises(HandError):
        hand.pin_hand(netlist(tmp_path, text), "A")


@pytest.mark.parametrize("old, new", [("Cw0 A VSS 1e-15", "R0 A VSS 10"),
                                      ("w=1u", "w=wide")])
def test_netlist_garbled(tmp_path, old, new):
    with pytest.raises(StudyError):
        netlist(tmp_path, INVERTER.replace(old, new))


def test_netlist_missing(tmp_path):
    with pytest.raises(StudyError, match="no extracted netlist"):
        supply.read_netlist(tmp_path / "INV_X1.spice")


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
    assert "no extracted netlist" in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()


def test_cli_garbled_netlist(tmp_path, capsys):
    store(tmp_path / "store")
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "INV_X1.spice").write_text(
        INVERTER.replace("Cw0 A VSS 1e-15", "Cw0 A VSS"))
    assert hand.main(["--store", str(tmp_path / "store"), "--netlists",
                      str(tmp_path / "netlists"), "--out",
                      str(tmp_path / "runs")]) == 1
    assert "unparsed line" in capsys.readouterr().err
