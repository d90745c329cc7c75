# ----------------------------------------------------------------------------
# test_reff_hand.py : inverter R_eff against RC model and DC sweep
# ----------------------------------------------------------------------------
import json
import math
from pathlib import Path

import pytest

from atvorn import pending
from atvorn.char import hand
from atvorn.char.data import (Arc, CellData, Corner, DataError, Index,
                              Leakage, save_cell, save_index)
from atvorn.char.hand import HandError
from atvorn.layout import template as templates
from atvorn.layout.device import DeviceRules
from atvorn.layout.rules import Rules
from atvorn.spice import SimulationError, extracted, kit
from atvorn.spice.pool import Pool, Result
from atvorn.study import reff, reff_hand, sizing, supply

# Figures of the sizing table's choice at tt, ohm and um
REFF   = {"nmos": 14676.2, "pmos": 16080.9}
WIDTH  = {"nmos": 0.3, "pmos": 0.63}
CHOICE = {"wn": 0.3, "wp": 0.63, "l_nmos": 0.45, "l_pmos": 0.4}
VDD    = 3.3

CASES  = Path(__file__).parent / "cases" / "hand"

SLEWS  = [134.4e-12, 279.1e-12]
LOADS  = [5.142e-15, 20.57e-15]

INVERTER = """.subckt INV_X1 A Y VDD VSS
X0 Y A VSS VSS sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.45u pre_layout=0
X1 Y A VDD VDD sg13_hv_pmos ad=0.2142p pd=1.94u as=0.2142p ps=1.94u w=0.63u l=0.4u pre_layout=0
Cw0 A VDD 2.8649e-16
Cw2 A Y 6.6287e-16
.ends INV_X1
"""

# Own capacitance at Y of INVERTER, F
OWN = (2 * 6.6287e-16
       + 0.102e-12 * supply.AREA_CJ["nmos"] + 1.28e-6 * supply.SIDE_CJ["nmos"]
       + 0.2142e-12 * supply.AREA_CJ["pmos"]
       + 1.94e-6 * supply.SIDE_CJ["pmos"])
TOTAL = LOADS[1] + OWN

# Y on the drain of one device and the source of the other, and wiring on
# Y to both rails, to A, to itself and a capacitor off Y
OUTPUT_NODE = """.subckt INV_X1 A Y VDD VSS
X0 Y A VSS VSS sg13_hv_nmos ad=0.1p pd=1u as=0.3p ps=3u w=0.3u l=0.45u
X1 VDD A Y VDD sg13_hv_pmos ad=0.4p pd=4u as=0.2p ps=2u w=0.63u l=0.4u
C0 A Y 1f
C1 Y VSS 0.5f
C2 VDD Y 0.25f
C3 Y Y 8f
C4 A VDD 16f
.ends INV_X1
"""

SIZING = """[choice]
wn     = 0.3
wp     = 0.63
l_nmos = 0.45
l_pmos = 0.4

[cell.INV_X1]
XMN0 = { w = 0.3, l = 0.45, ng = 1 }
"""


def delay_of(resistance, capacitance=TOTAL):
    return resistance * capacitance


# record of a made-up characterisation run
STORE_RUN = {"command": "made up as a test store", "date": "2026-12-20",
             "commit": "unknown", "clean": None}


# ---- output capacitance ----------------------------------------------------
def test_own_capacitance_by_hand(tmp_path):
    cell = netlist(tmp_path, OUTPUT_NODE)
    capacitors = reff_hand.output_capacitors(cell)
    assert capacitors == [("A", 1e-15, 2), ("VSS", 0.5e-15, 1),
                          ("VDD", 0.25e-15, 1)]
    junctions = reff_hand.output_junctions(cell)
    assert [kind for kind, _, _ in junctions] == ["nmos", "pmos"]
    # nmos drain: 0.1 um2 and 1 um, pmos source: 0.2 um2 and 2 um
    assert junctions[0][1] == pytest.approx(0.1e-12 * 0.00085856)
    assert junctions[0][2] == pytest.approx(1e-6 * 2.4557e-11)
    assert junctions[1][1] == pytest.approx(0.2e-12 * 0.0008095)
    assert junctions[1][2] == pytest.approx(2e-6 * 4.2583e-11)
    expected = (2 * 1e-15 + 0.5e-15 + 0.25e-15
                + 0.1e-12 * 0.00085856 + 1e-6 * 2.4557e-11
                + 0.2e-12 * 0.0008095 + 2e-6 * 4.2583e-11)
    assert reff_hand.own_capacitance(capacitors, junctions) == \
        pytest.approx(expected, rel=1e-12)


def test_own_capacitance_of_the_inverter(tmp_path):
    cell = netlist(tmp_path)
    assert reff_hand.own_capacitance(reff_hand.output_capacitors(cell),
                                     reff_hand.output_junctions(cell)) == \
        pytest.approx(OWN, rel=1e-12)


def test_no_capacitor_on_the_output(tmp_path):
    text = INVERTER.replace("Cw2 A Y", "Cw2 A VSS")
    with pytest.raises(HandError, match="no extracted capacitor on Y"):
        reff_hand.output_capacitors(netlist(tmp_path, text))


@pytest.mark.parametrize("old, new, match", [
    ("ad=0.102p ", "", "no ad"),
    ("pd=1.94u ", "", "no pd"),
    ("ad=0.2142p pd=1.94u ", "", "no ad or pd"),
    ("ad=0.102p", "ad=-0.102p", "has ad")])
def test_no_junction_figures(tmp_path, old, new, match):
    with pytest.raises(HandError, match=match):
        reff_hand.output_junctions(netlist(tmp_path,
                                           INVERTER.replace(old, new)))


def test_no_device_on_the_output(tmp_path):
    text = INVERTER.replace("X0 Y A", "X0 Z A").replace("X1 Y A", "X1 Z A")
    with pytest.raises(HandError, match="no device diffusion on Y"):
        reff_hand.output_junctions(netlist(tmp_path, text))


# ---- RC model --------------------------------------------------------------
def test_rc_model_inverts_the_delay():
    assert reff_hand.rc_model(delay_of(REFF["nmos"]), TOTAL) == \
        pytest.approx(REFF["nmos"], rel=1e-12)
    assert reff_hand.rc_model(delay_of(REFF["nmos"]), TOTAL,
                              reff_hand.DELAY) == \
        pytest.approx(REFF["nmos"] / 0.69, rel=1e-12)


@pytest.mark.parametrize("delay, capacitance", [
    (0.0, 2e-14), (2e-10, 0.0), (-2e-10, 2e-14), (float("nan"), 2e-14),
    (None, 2e-14), (2e-10, "20 fF")])
def test_rc_model_garbled(delay, capacitance):
    with pytest.raises(HandError):
        reff_hand.rc_model(delay, capacitance)


def model_values(scale_n=1.0, scale_p=1.0):
    values = {"fall": scale_n * REFF["nmos"], "rise": scale_p * REFF["pmos"]}
    hands = {edge: reff_hand.rc_model(delay_of(REFF[reff_hand.KIND_OF[edge]]),
                                      TOTAL)
             for edge in reff_hand.EDGES}
    return values, hands


def test_right_values_pass_the_rc_model():
    values, hands = model_values()
    rows, _, note = reff_hand.compare_pair(
        "R_eff", values, hands, "ohm", reff_hand.FACTOR, reff_hand.EDGES)
    assert all(row.passed for row in rows)
    # the two R_eff differ by about 10 %, well inside a factor of 1.5
    assert reff_hand.SWAP in note


@pytest.mark.parametrize("scale_n, scale_p", [(2.0, 1.0), (1.0, 2.0)])
def test_doubled_reff_misses_the_rc_model(scale_n, scale_p):
    values, hands = model_values(scale_n, scale_p)
    rows, _, _ = reff_hand.compare_pair(
        "R_eff", values, hands, "ohm", reff_hand.FACTOR, reff_hand.EDGES)
    assert [row.passed for row in rows] == [scale_n == 1.0, scale_p == 1.0]


@pytest.mark.parametrize("factor, limit, passed", [
    (1.49, "FACTOR", True), (1.51, "FACTOR", False),
    (1 / 1.49, "FACTOR", True), (1 / 1.51, "FACTOR", False),
    (1.029, "DC_FACTOR", True), (1.031, "DC_FACTOR", False),
    (1 / 1.029, "DC_FACTOR", True), (1 / 1.031, "DC_FACTOR", False)])
def test_tolerance_edges(factor, limit, passed):
    row = hand.compare("R_eff", "fall", factor * 14.7, 14.7, "kohm",
                       getattr(reff_hand, limit))
    assert row.passed is passed


def test_missing_value_is_an_error():
    values, hands = model_values()
    del hands["rise"]
    with pytest.raises(HandError, match="no hand value for rise"):
        reff_hand.compare_pair("R_eff", values, hands, "ohm",
                               reff_hand.FACTOR, reff_hand.EDGES)


# ---- R x W per device ------------------------------------------------------
def device_values():
    values = {kind: REFF[kind] * WIDTH[kind] for kind in reff_hand.DEVICES}
    sweeps = {kind: 0.99 * values[kind] for kind in reff_hand.DEVICES}
    return values, sweeps


def test_right_devices_pass():
    values, sweeps = device_values()
    rows, crossed, note = reff_hand.compare_pair(
        "R x W", values, sweeps, "ohm um", reff_hand.DC_FACTOR,
        reff_hand.DEVICES)
    assert all(row.passed for row in rows) and note is None
    assert not any(row.passed for row in crossed)


def test_swapped_devices_miss():
    values, sweeps = device_values()
    swapped = {"nmos": values["pmos"], "pmos": values["nmos"]}
    rows, _, _ = reff_hand.compare_pair(
        "R x W", swapped, sweeps, "ohm um", reff_hand.DC_FACTOR,
        reff_hand.DEVICES)
    assert [row.passed for row in rows] == [False, False]


def test_swap_is_outside_the_dc_factor():
    ratio = (REFF["pmos"] * WIDTH["pmos"]) / (REFF["nmos"] * WIDTH["nmos"])
    assert ratio > reff_hand.DC_FACTOR ** 2


# ---- DC average ------------------------------------------------------------
def linear(resistance, points=200, vdd=VDD):
    volts = [vdd * step / points for step in range(points + 1)]
    return volts, [volt / resistance for volt in volts]


@pytest.mark.parametrize("points", [200, 7])
def test_dc_average_of_a_resistor(points):
    volts, amps = linear(4400.0, points)
    assert reff_hand.dc_average(volts, amps, VDD) == \
        pytest.approx(4400.0, rel=1e-12)
    volts.reverse(), amps.reverse()
    assert reff_hand.dc_average(volts, amps, VDD) == \
        pytest.approx(4400.0, rel=1e-12)


def curved(points=50):
    """A saturating I-V, V from VDD down to 0 V."""
    volts = [VDD * (1 - step / points) for step in range(points + 1)]
    amps = [1e-4 * math.tanh(volt / 0.8) for volt in volts]
    return volts, amps


def test_dc_average_is_the_transient_trapezoid():
    volts, amps = curved()
    times = [1e-12 * step for step in range(len(volts))]
    expected = reff.average(times, volts, amps, VDD, "nmos", start=0.0)
    assert reff_hand.dc_average(volts, amps, VDD) == \
        pytest.approx(expected, rel=1e-12)


def test_dc_average_interpolates_at_the_rail():
    volts, amps = linear(4400.0, 10, vdd=1.05 * VDD)
    assert reff_hand.dc_average(volts, amps, VDD) == \
        pytest.approx(4400.0, rel=1e-12)


@pytest.mark.parametrize("change, match", [
    ("short", "fewer than two"),
    ("nan", "not a finite"),
    ("text", "not a finite"),
    ("below", "not at the"),
    ("half", "does not reach"),
    ("zero", "no current"),
    ("length", "differ in length"),
    ("order", "one way")])
def test_dc_average_garbled(change, match):
    volts, amps = linear(4400.0, 20)
    if change == "short":
        volts, amps = volts[-1:], amps[-1:]
    elif change == "nan":
        amps[15] = float("nan")
    elif change == "text":
        volts[15] = "2.4"
    elif change == "below":
        volts, amps = volts[:-2], amps[:-2]
    elif change == "half":
        volts, amps = volts[12:], amps[12:]
    elif change == "zero":
        amps[18] = 0.0
    elif change == "length":
        amps.pop()
    elif change == "order":
        volts[17], volts[18] = volts[18], volts[17]
    with pytest.raises(SimulationError, match=match):
        reff_hand.dc_average(volts, amps, VDD)


def sweep_table(kind, resistance, points=40, vdd=VDD):
    across, amps = linear(resistance, points, vdd)
    if kind == "nmos":
        return {"v-sweep": across, "v(d)": across,
                "i(vdrain)": [-amp for amp in amps]}
    drain = [vdd - volt for volt in across]
    return {"v-sweep": drain, "v(d)": drain, "i(vdrain)": amps}


@pytest.mark.parametrize("kind", reff_hand.DEVICES)
def test_sweep_average_mirrors_the_pmos(kind):
    table = sweep_table(kind, 9000.0)
    assert reff_hand.sweep_average(table, kind, VDD) == \
        pytest.approx(9000.0, rel=1e-12)


@pytest.mark.parametrize("column", ["v(d)", "i(vdrain)"])
def test_sweep_average_missing_column(column):
    table = sweep_table("nmos", 9000.0)
    del table[column]
    with pytest.raises(SimulationError, match="no column"):
        reff_hand.sweep_average(table, "nmos", VDD)


# ---- deck ------------------------------------------------------------------
@pytest.fixture(scope="module")
def kit_parts():
    rules = Rules()
    return kit.corner("tt"), DeviceRules.from_rules(rules), templates.load()


@pytest.mark.parametrize("kind, gate, rail", [("nmos", "{vdd}", "0"),
                                              ("pmos", "0", "vdd")])
def test_sweep_deck(kit_parts, kind, gate, rail):
    corner, dims, template = kit_parts
    text = reff_hand.sweep_deck(corner, kind, WIDTH[kind],
                                CHOICE[f"l_{kind}"], dims, template)
    lines = text.splitlines()
    assert lines[0].startswith(f"* Id-Vds of the {kind}")
    assert lines[1:4] == kit.header(corner)
    assert "set num_threads = 1" in lines
    assert f"vgate g 0 {gate}" in lines
    device, = [line for line in lines if line.startswith("XM")]
    assert device.split()[1:5] == ["d", "g", rail, rail]
    assert f"sg13_hv_{kind}" in device and "pre_layout=0" in device
    assert f"w={WIDTH[kind]:g}u" in device
    assert f"dc vdrain 0 {corner.vdd:g} {corner.vdd / 200:.6g}" in lines
    assert f"wrdata {reff_hand.TABLE} v(d) i(vdrain)" in lines


# ---- inputs ----------------------------------------------------------------
def table_of(tmp_path, text=SIZING):
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    return sizing.read_table(path)


def test_chosen_sizes(tmp_path):
    assert reff_hand.chosen(table_of(tmp_path)) == CHOICE


@pytest.mark.parametrize("old, new", [("wn     = 0.3\n", ""),
                                      ("wp     = 0.63", 'wp = "0.63"'),
                                      ("l_pmos = 0.4", "l_pmos = 0.0")])
def test_chosen_sizes_garbled(tmp_path, old, new):
    with pytest.raises(HandError):
        reff_hand.chosen(table_of(tmp_path, SIZING.replace(old, new)))


def netlist(tmp_path, text=INVERTER):
    path = tmp_path / "INV_X1.spice"
    path.write_text(text)
    return extracted.netlist(path, "INV_X1")


def test_extracted_sizes_match(tmp_path):
    reff_hand.same_sizes(netlist(tmp_path), CHOICE)


@pytest.mark.parametrize("old, new", [("w=0.3u", "w=0.6u"),
                                      ("l=0.4u", "l=0.45u")])
def test_extracted_sizes_differ(tmp_path, old, new):
    with pytest.raises(HandError, match="choice"):
        reff_hand.same_sizes(netlist(tmp_path, INVERTER.replace(old, new)),
                             CHOICE)


# ---- stored results --------------------------------------------------------
def table(value):
    return [[value] * len(LOADS) for _ in SLEWS]


def store(tmp_path, delays=None):
    delays = delays or {edge: delay_of(REFF[reff_hand.KIND_OF[edge]])
                        for edge in reff_hand.EDGES}
    corner = Corner("tt", "tt", VDD, 25.0)
    index = Index(SLEWS, LOADS, 5.142e-15,
                  {"1": {"slew": SLEWS[1], "load": LOADS[1]}})
    save_index(corner, index, tmp_path, STORE_RUN)
    data = CellData("INV_X1", corner, index, "INV_X1.spice",
                    leakage=[Leakage({"A": 0}, 2.4e-13),
                             Leakage({"A": 1}, 6.6e-13)])
    for edge in ("rise", "fall"):
        delay = table(1e-12)
        delay[1][1] = delays[edge]
        data.arcs.append(Arc("A", "Y", {}, "fall" if edge == "rise"
                             else "rise", edge, delay, table(1e-10),
                             table(1e-15), table(1.7e-14)))
    data.capacitance = {"A": {"rise": 5.14e-15, "fall": 5.14e-15}}
    save_cell(data, tmp_path)
    return tmp_path


def test_fo4_point(tmp_path):
    delays, slew, load, point = reff_hand.fo4_point(store(tmp_path))
    assert point == (1, 1) and slew == SLEWS[1] and load == LOADS[1]
    assert delays["fall"] == pytest.approx(delay_of(REFF["nmos"]))


def test_no_store(tmp_path):
    with pytest.raises(DataError, match="no stored results"):
        reff_hand.fo4_point(tmp_path)


def test_garbled_delay_table(tmp_path):
    store(tmp_path)
    path = tmp_path / "tt" / "INV_X1.json"
    raw = json.loads(path.read_text())
    raw["arcs"][0]["delay"][1][1] = "208 ps"
    path.write_text(json.dumps(raw))
    with pytest.raises(DataError):
        reff_hand.fo4_point(tmp_path)


def test_short_delay_table(tmp_path):
    store(tmp_path)
    path = tmp_path / "tt" / "INV_X1.json"
    raw = json.loads(path.read_text())
    raw["arcs"][1]["delay"].pop()
    path.write_text(json.dumps(raw))
    with pytest.raises(DataError):
        reff_hand.fo4_point(tmp_path)


# ---- whole comparison on a stand-in pool -----------------------------------
class StandIn:
    """Pool of made tables: an RC discharge of the R_eff given per kind
    and a resistor of the sweep's R."""

    def __init__(self, reffs, sweeps, fail=None):
        self.reffs, self.sweeps, self.fail = reffs, sweeps, fail
        self.count = 0

    def map(self, tasks):
        return [self.run(task) for task in tasks]

    def run(self, task):
        self.count += 1
        if task.name == self.fail:
            raise SimulationError(f"{task.name}.sp: ngspice exited with 1")
        if task.name.startswith("sweep_"):
            kind = task.name[len("sweep_"):]
            return Result({"supply": VDD},
                          {reff_hand.TABLE: sweep_table(kind,
                                                        self.sweeps[kind])})
        name = task.name[len("reff_"):]
        kind = reff.NETWORKS[name].kind
        resistance = self.reffs[kind]
        times = [step * 1e-12 for step in range(2000)]
        falling = [VDD if time < reff.RAMP else
                   VDD * math.exp(-(time - reff.RAMP)
                                  / (resistance * reff.CAPACITOR))
                   for time in times]
        output = falling if kind == "nmos" else [VDD - v for v in falling]
        return Result({"supply": VDD},
                      {"reff.dat": {"time": times,
                                    f"v(out_{name}_0)": output,
                                    f"i(vsense_{name}_0)":
                                        [v / resistance for v in falling]}})


@pytest.fixture
def inputs(tmp_path):
    netlists = tmp_path / "extracted"
    netlists.mkdir()
    (netlists / "INV_X1.spice").write_text(INVERTER)
    sizing_table = tmp_path / "sizing.toml"
    sizing_table.write_text(SIZING)
    return store(tmp_path / "char"), netlists, sizing_table


def sweeps_of(scale=1.0):
    return {kind: 0.99 * scale * REFF[kind] for kind in reff_hand.DEVICES}


def compared(inputs, tmp_path, pool, listed="empty.pending"):
    store_path, netlists, sizing_table = inputs
    return reff_hand.run(store_path, netlists, tmp_path / "runs", pool,
                         sizing_table, CASES / listed)


def row_of(lines, quantity, edge):
    found = [line.split() for line in lines
             if line.startswith(quantity + " (") and line.split()[-1]
             in ("PASS", "MISS", "gated")]
    found = [words for words in found if edge in words]
    assert len(found) == 1, found
    return found[0]


def test_run_passes(inputs, tmp_path):
    pool = StandIn(REFF, sweeps_of())
    lines, passed = compared(inputs, tmp_path, pool)
    assert passed and "misses: 0" in lines
    assert lines[-1].startswith("pending hand:reff: 4 agreed, 0 listed "
                                "misses, 0 unlisted misses, 0 stale rows")
    assert pool.count == 4
    rows = [line for line in lines if line.endswith("PASS")]
    assert len(rows) == 4
    assert len([line for line in lines if line.endswith("not gated")]) == 2
    words = row_of(lines, "R_eff against t_p = R C", "fall")
    assert float(words[-4]) == pytest.approx(REFF["nmos"] / 1e3, abs=1e-3)
    assert float(words[-3]) == pytest.approx(REFF["nmos"] / 1e3, abs=1e-3)
    assert f"  {'total':<28} {TOTAL * 1e15:8.3f}" in lines
    assert f"  {'capacitor to A x 2':<28} {2 * 0.66287:8.3f}" in lines
    assert any("not gated" in line and "279.1 ps" in line
               for line in lines)


def scaled_store(inputs, tmp_path, factors):
    """Delays that put R_eff at the given factor times t_p / C on each
    edge named."""
    _, netlists, sizing_table = inputs
    delays = {edge: delay_of(REFF[reff_hand.KIND_OF[edge]])
              / factors.get(edge, 1.0) for edge in reff_hand.EDGES}
    return store(tmp_path / "scaled", delays), netlists, sizing_table


@pytest.mark.parametrize("edge", reff_hand.EDGES)
@pytest.mark.parametrize("factor, passed", [(1.49, True), (1.51, False),
                                            (1 / 1.49, True),
                                            (1 / 1.51, False)])
def test_run_tolerance_of_the_rc_model(inputs, tmp_path, edge, factor,
                                       passed):
    scaled = scaled_store(inputs, tmp_path, {edge: factor})
    lines, result = compared(scaled, tmp_path, StandIn(REFF, sweeps_of()))
    words = row_of(lines, "R_eff against t_p = R C", edge)
    assert float(words[-2]) == pytest.approx(factor, abs=1e-3)
    assert words[-1] == ("PASS" if passed else "MISS")
    assert result is passed
    assert f"misses: {0 if passed else 1}" in lines


@pytest.mark.parametrize("factor, code", [(1 / 1.45, 0), (1.6, 1)])
def test_run_step_rows_are_not_gated(inputs, tmp_path, monkeypatch,
                                     factor, code):
    """At 1 / 1.45 the 0.69 rows are outside the factor and the gated rows
    inside, at 1.6 the other way round. Only the gated rows decide."""
    scaled = scaled_store(inputs, tmp_path,
                          {edge: factor for edge in reff_hand.EDGES})
    lines, passed = compared(scaled, tmp_path, StandIn(REFF, sweeps_of()))
    for edge in reff_hand.EDGES:
        words = row_of(lines, "R_eff against t_p = 0.69 R C", edge)
        ratio = float(words[-3])
        assert ratio == pytest.approx(factor * 0.69, abs=1e-3)
        inside = 1 / reff_hand.FACTOR <= ratio <= reff_hand.FACTOR
        assert inside is (code == 1)
    assert passed is (code == 0)
    assert f"misses: {2 * code}" in lines

    # ---- through main
    store_path, netlists, sizing_table = scaled
    monkeypatch.setattr(reff_hand, "Pool",
                        lambda root, jobs: StandIn(REFF, sweeps_of()))
    monkeypatch.setattr(sizing, "TABLE", sizing_table)
    assert reff_hand.main(["--store", str(store_path), "--netlists",
                           str(netlists), "--out",
                           str(tmp_path / "runs")]) == code


def test_run_doubled_reff_misses(inputs, tmp_path):
    doubled = {kind: 2 * value for kind, value in REFF.items()}
    lines, passed = compared(inputs, tmp_path,
                             StandIn(doubled, sweeps_of()))
    # the doubled R_eff is also twice the DC sweep
    assert not passed and "misses: 4" in lines


def test_run_sweeps_apart_miss(inputs, tmp_path):
    lines, passed = compared(inputs, tmp_path,
                             StandIn(REFF, sweeps_of(1.3)))
    assert not passed and "misses: 2" in lines


def test_run_unlisted_miss_is_named(inputs, tmp_path):
    doubled = {"nmos": REFF["nmos"], "pmos": 2 * REFF["pmos"]}
    lines, passed = compared(inputs, tmp_path,
                             StandIn(doubled, sweeps_of()))
    assert not passed
    assert [line.split()[1] for line in lines
            if line.startswith("  UNLISTED")] == \
        ["hand:reff:rc:rise:", "hand:reff:dc:pmos:"]


def test_run_listed_miss_passes(inputs, tmp_path):
    """The pmos R_eff at 1.6 times misses the RC model and is listed, the
    DC sweep is scaled along so that it agrees."""
    reffs = {"nmos": REFF["nmos"], "pmos": 1.6 * REFF["pmos"]}
    sweeps = dict(sweeps_of(), pmos=0.99 * reffs["pmos"])
    lines, passed = compared(inputs, tmp_path, StandIn(reffs, sweeps),
                             "listed.pending")
    assert passed and "misses: 1" in lines
    assert any(line.startswith("  listed   hand:reff:rc:rise: pmos")
               for line in lines)


def test_run_stale_row_fails(inputs, tmp_path):
    lines, passed = compared(inputs, tmp_path, StandIn(REFF, sweeps_of()),
                             "listed.pending")
    assert not passed
    assert "  STALE    hand:reff:rc:rise: listed, but the comparison now " \
        "agrees, remove the row" in lines


@pytest.mark.parametrize("listed, says", [
    ("bad_key.pending", "not words joined by colons"),
    ("missing.pending", "cannot be read")])
def test_run_garbled_or_missing_pending_file(inputs, tmp_path, listed,
                                             says):
    with pytest.raises(pending.PendingError, match=says):
        compared(inputs, tmp_path, StandIn(REFF, sweeps_of()), listed)


def test_main_garbled_pending_file(inputs, tmp_path, monkeypatch, capsys):
    store_path, netlists, sizing_table = inputs
    monkeypatch.setattr(reff_hand, "Pool",
                        lambda root, jobs: StandIn(REFF, sweeps_of()))
    monkeypatch.setattr(sizing, "TABLE", sizing_table)
    assert reff_hand.main(["--store", str(store_path), "--netlists",
                           str(netlists), "--out", str(tmp_path / "runs"),
                           "--pending",
                           str(CASES / "repeated.pending")]) == 1
    assert "listed twice" in capsys.readouterr().err


def test_run_ngspice_failure(inputs, tmp_path):
    with pytest.raises(SimulationError, match="exited"):
        compared(inputs, tmp_path,
                 StandIn(REFF, sweeps_of(), fail="sweep_pmos"))


@pytest.mark.parametrize("reffs, sweeps, code", [
    (REFF, sweeps_of(), 0),
    ({"nmos": 2 * REFF["nmos"], "pmos": REFF["pmos"]}, sweeps_of(), 1)])
def test_main_exit_code(inputs, tmp_path, monkeypatch, reffs, sweeps, code):
    store_path, netlists, sizing_table = inputs
    monkeypatch.setattr(reff_hand, "Pool",
                        lambda root, jobs: StandIn(reffs, sweeps))
    monkeypatch.setattr(sizing, "TABLE", sizing_table)
    assert reff_hand.main(["--store", str(store_path), "--netlists",
                           str(netlists), "--out",
                           str(tmp_path / "runs")]) == code


@pytest.mark.parametrize("old, new, match", [
    ("Cw2 A Y", "Cw2 A VSS", "no extracted capacitor on Y"),
    ("ad=0.2142p pd=1.94u ", "", "has no ad or pd")])
def test_main_missing_output_figures(inputs, tmp_path, monkeypatch, capsys,
                                     old, new, match):
    store_path, netlists, sizing_table = inputs
    (netlists / "INV_X1.spice").write_text(INVERTER.replace(old, new))
    monkeypatch.setattr(reff_hand, "Pool",
                        lambda root, jobs: StandIn(REFF, sweeps_of()))
    monkeypatch.setattr(sizing, "TABLE", sizing_table)
    assert reff_hand.main(["--store", str(store_path), "--netlists",
                           str(netlists), "--out",
                           str(tmp_path / "runs")]) == 1
    assert match in capsys.readouterr().err


def test_main_missing_store(inputs, tmp_path, monkeypatch, capsys):
    _, netlists, sizing_table = inputs
    monkeypatch.setattr(sizing, "TABLE", sizing_table)
    assert reff_hand.main(["--store", str(tmp_path / "none"), "--netlists",
                           str(netlists), "--out",
                           str(tmp_path / "runs")]) == 1
    assert "no stored results" in capsys.readouterr().err


# ---- real run --------------------------------------------------------------
def test_real_sweep_of_the_nmos(kit_parts, tmp_path):
    """One DC sweep of the 0.3 um nmos and the two R_eff runs at tt. A
    missing ngspice fails here, through the pool."""
    corner, dims, template = kit_parts
    choice = reff_hand.chosen(sizing.read_table())
    choice["wn"] = 0.3
    pool = Pool(tmp_path, 2)
    reffs = reff_hand.measured(pool, corner, choice, dims, template)
    sweeps = reff_hand.swept(pool, corner, choice, dims, template,
                             kinds=("nmos",))
    row = hand.compare("R_eff x W", "nmos", reffs["nmos"] * 0.3,
                       sweeps["nmos"] * 0.3, "ohm um", reff_hand.DC_FACTOR)
    assert row.passed, row.reason
