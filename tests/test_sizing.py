# ----------------------------------------------------------------------------
# test_sizing.py : sizing study choice, sweep, R_eff and schematics
# ----------------------------------------------------------------------------
import json
import math

import pytest

from atvorn import ROOT
from atvorn.layout.device import least_fingers
from atvorn.layout.geometry import GRID
from atvorn.netlist import CELLS, Transistor, load_cell
from atvorn.spice import SimulationError, extracted, kit
from atvorn.spice.pool import Pool
from atvorn.study import reff, sizing, sizing_rules
from atvorn.study.schematic import (SizingError, check_length, fingers,
                                    on_grid, sized, subckt, wiring)
from atvorn.study.sizing import Point

CASES     = ROOT / "tests" / "cases"
FAKE      = CASES / "spice" / "fake_ngspice.py"
INVERTER  = CASES / "sizing" / "INV_X1.spice"
SUPPLY    = CASES / "supply"
CORNERS   = ["tt", "ss"]
LIMITS    = {(cell, corner): limit for cell in sizing.LOGIC
             for corner, limit in (("tt", 300.0), ("ss", 450.0))}
BOUND     = {corner: sizing.MARGIN * LIMITS[("INV_X1", corner)]
             for corner in CORNERS}
NAN       = float("nan")


# ---- hand-built points -----------------------------------------------------
def figures(leak=1.0, delays=None):
    """FO4 figures of the three logic cells well inside the bound, with
    delays[(cell, corner)] taking the place of any given."""
    delays = delays or {}
    found = {}
    for cell in sizing.LOGIC:
        for corner in CORNERS:
            delay = delays.get((cell, corner), 0.5 * BOUND[corner])
            found.setdefault(cell, {})[corner] = {
                "delay": delay, "rise": delay, "fall": 0.9 * delay,
                "energy": 20.0, "leakage_mean": leak if cell == "INV_X1"
                else 2.0, "leakage_max": 3.0}
    return found


def point(step, leak=1.0, area=100.0, feasible=True, delays=None):
    return Point(step, *sizing.lengths(step), wn=0.3, wp=0.63, ratio=1.0,
                 feasible=feasible, figures=figures(leak, delays),
                 areas={"INV_X1": area / 2, "NAND2_X1": area / 2})


def no_ratio(step):
    return Point(step, *sizing.lengths(step), feasible=False,
                 reason="no Wn and Wp give a rise/fall ratio in the band")


def chosen(points, least_area=None):
    return sizing.choose(points, LIMITS, CORNERS, least_area)[0].step


# ---- choice ----------------------------------------------------------------
def test_choose_first_step():
    assert chosen([point(0, 1.0), point(1, 2.0), point(2, 3.0)]) == 0


def test_choose_last_feasible_step():
    points = [point(0, 3.0), point(1, 2.0), point(2, 1.0),
              point(3, 0.5, feasible=False)]
    best, verdicts, _ = sizing.choose(points, LIMITS, CORNERS)
    assert best.step == 2
    assert verdicts[3] != "chosen"


def test_choose_skips_step_without_ratio_point():
    points = [point(0, 2.0), no_ratio(1), point(2, 1.0)]
    best, verdicts, least = sizing.choose(points, LIMITS, CORNERS)
    assert best.step == 2
    assert least == 100.0
    assert "rise/fall" in verdicts[1]


@pytest.mark.parametrize("points", [
    [point(0, feasible=False), point(1, feasible=False)],
    [no_ratio(0), no_ratio(1)],
    [no_ratio(0), point(1, feasible=False)],
    [],
])
def test_choose_nothing_feasible(points):
    with pytest.raises(SizingError):
        sizing.choose(points, LIMITS, CORNERS)


@pytest.mark.parametrize("cell", ["NAND2_X1", "NOR2_X1"])
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("factor, wins", [(1.0001, False), (0.9999, True)])
def test_choose_margin(cell, corner, factor, wins):
    delays = {(cell, corner): factor * BOUND[corner]}
    points = [point(0, 1.0, delays=delays), point(1, 2.0)]
    assert (chosen(points) == 0) is wins


@pytest.mark.parametrize("area, wins", [(125.01, False), (125.0, True),
                                        (124.99, True)])
def test_choose_area_bound(area, wins):
    points = [point(0, 2.0, area=100.0), point(1, 1.0, area=area)]
    assert (chosen(points) == 1) is wins


@pytest.mark.parametrize("leaks, expected", [((1.0, 1.1), 0), ((1.1, 1.0), 1)])
def test_choose_least_leakage(leaks, expected):
    points = [point(step, leak) for step, leak in enumerate(leaks)]
    assert chosen(points) == expected


@pytest.mark.parametrize("areas, expected", [((100.0, 110.0), 0),
                                             ((110.0, 100.0), 1)])
def test_choose_leakage_tie_to_less_area(areas, expected):
    points = [point(step, 1.0, area) for step, area in enumerate(areas)]
    best, verdicts, _ = sizing.choose(points, LIMITS, CORNERS)
    assert best.step == expected
    assert "more area" in verdicts[1 - expected]


@pytest.mark.parametrize("position", [0, 1])
@pytest.mark.parametrize("leak", [NAN, float("inf"), 1])
def test_choose_garbled_leakage(position, leak):
    points = [point(0, 1.0), point(1, 2.0)]
    points[position].figures["INV_X1"]["ss"]["leakage_mean"] = leak
    with pytest.raises(SizingError):
        sizing.choose(points, LIMITS, CORNERS)


@pytest.mark.parametrize("cell, corner", [("NAND2_X1", "ss"),
                                          ("NOR2_X1", "tt")])
def test_choose_missing_figure(cell, corner):
    points = [point(0, 1.0), point(1, 2.0)]
    del points[0].figures[cell][corner]
    with pytest.raises(SizingError):
        sizing.choose(points, LIMITS, CORNERS)


def test_choose_nan_delay():
    points = [point(0, 1.0, delays={("NOR2_X1", "ss"): NAN})]
    with pytest.raises(SizingError):
        sizing.choose(points, LIMITS, CORNERS)


# ---- sweep end -------------------------------------------------------------
def flags(*feasible):
    return [point(step, feasible=value) for step, value in enumerate(feasible)]


@pytest.mark.parametrize("feasible, kept, ended", [
    ((True, True, False, True), 3, True),
    ((False, True, False, True), 3, True),
    ((False, False, True, True), 4, False),
    ((False, False, False), 3, False),
    ((True, True, True), 3, False),
])
def test_swept_and_ended(feasible, kept, ended):
    points = flags(*feasible)
    assert [p.step for p in sizing.swept(points)] == list(range(kept))
    assert sizing.ended(points) is ended


# ---- ratio band ------------------------------------------------------------
LOW, HIGH = sizing.RATIO_BAND


@pytest.mark.parametrize("ratios, expected", [
    ([1.08, 1.0], 0),
    ([1.0, 1.08], 0),
    ([1.5, 1.09, 1.0], 1),
    ([0.5, 0.91, 1.0], 1),
    ([1.5, 0.5], None),
    ([], None),
])
def test_first_in_band(ratios, expected):
    assert sizing.first_in_band(ratios) == expected


@pytest.mark.parametrize("ratio, inside", [
    (LOW, True), (LOW + 1e-9, True), (LOW - 1e-9, False),
    (HIGH, True), (HIGH - 1e-9, True), (HIGH + 1e-9, False),
])
def test_first_in_band_edges(ratio, inside):
    assert sizing.first_in_band([2.0, ratio]) == (1 if inside else None)


GARBLED = [NAN, float("inf"), 0.0, -1.0, 1, "1.0", None]


@pytest.mark.parametrize("ratio", GARBLED)
@pytest.mark.parametrize("before", [[], [1.5]])
def test_first_in_band_refuses(ratio, before):
    with pytest.raises(SizingError):
        sizing.first_in_band([*before, ratio])


def test_first_in_band_refuses_after_band():
    with pytest.raises(SizingError):
        sizing.first_in_band([1.0, NAN])


# ---- worst -----------------------------------------------------------------
@pytest.mark.parametrize("values", [[1.0, 2.0], [2.0, 1.0]])
def test_worst(values):
    assert sizing.worst(values) == 2.0


@pytest.mark.parametrize("values", [[], [NAN, 1.0], [1.0, NAN],
                                    [1.0, float("inf")], [1.0, 2]])
def test_worst_refuses(values):
    with pytest.raises(SizingError):
        sizing.worst(values)


# ---- lengths and widths ----------------------------------------------------
@pytest.mark.parametrize("step", range(1, sizing.L_STEPS + 1))
def test_lengths(step):
    for kind, l, before in zip(("nmos", "pmos"), sizing.lengths(step),
                               sizing.lengths(step - 1)):
        least = sizing_rules.L_MIN[kind]
        unrounded = least * (1 + 0.1 * step)
        assert abs(l / 0.01 - round(l / 0.01)) < 1e-6
        assert l >= least * (1 + 0.1 * (step - 1)) + 0.1 * least - 1e-9
        assert unrounded - 1e-9 <= l < unrounded + 0.01
        assert l > before
        check_length(l)


def test_lengths_first_step():
    assert sizing.lengths(0) == (0.45, 0.40)


@pytest.mark.parametrize("step", [-1, sizing.L_STEPS + 1])
def test_lengths_outside(step):
    with pytest.raises(SizingError):
        sizing.lengths(step)


def test_check_length_off_grid():
    with pytest.raises(SizingError):
        check_length(0.455)


# Only values this small give a quotient whose distance from the grid is
# exactly 1e-6 in floating point.
@pytest.mark.parametrize("share, on", [(1e-6, False), (0.5e-6, True),
                                       (0.0, True)])
def test_grid_tolerance_edge(share, on):
    assert abs(share * GRID / GRID - round(share * GRID / GRID)) == share
    assert on_grid(share * GRID) is on
    if on:
        check_length(2 * share * GRID)
    else:
        with pytest.raises(SizingError, match="off the 0.005 um grid"):
            check_length(2 * share * GRID)


def test_width_values(template):
    for values, top in ((sizing.wn_values(template), template.nmos_finger_max),
                        (sizing.wp_values(), 6 * sizing_rules.W_MIN)):
        assert values[0] == sizing_rules.W_MIN
        assert values == sorted(set(values))
        assert values[-1] <= top + 1e-9
        assert all(abs(w / GRID - round(w / GRID)) < 1e-6 for w in values)


# ---- neighbours ------------------------------------------------------------
@pytest.mark.parametrize("step, expected", [(0, [0, 1]), (2, [1, 2, 3]),
                                            (4, [3, 4])])
def test_neighbours(step, expected):
    assert sizing.neighbours(step, [0, 1, 2, 3, 4]) == expected


def test_neighbours_unknown_step():
    with pytest.raises(SizingError):
        sizing.neighbours(5, [0, 1, 2, 3, 4])


# ---- specification and table files ------------------------------------------
def test_delay_limits():
    limits = sizing.delay_limits()
    assert limits == LIMITS


def test_delay_limits_row_removed(tmp_path):
    text = sizing.SPEC.read_text()
    row = text.index('name    = "NOR2_X1_delay_ss"')
    start = text.rindex("[[spec]]", 0, row)
    end = text.index("[[spec]]", row)
    path = tmp_path / "atvorn.toml"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(SizingError, match="NOR2_X1"):
        sizing.delay_limits(path)


@pytest.mark.parametrize("reader", [sizing.delay_limits, sizing.read_table])
def test_garbled_or_missing_file(tmp_path, reader):
    with pytest.raises(SizingError):
        reader(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[choice\nstep = \n")
    with pytest.raises(SizingError):
        reader(garbled)


def test_read_table_without_cells(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text("[choice]\nstep = 0\n")
    with pytest.raises(SizingError, match="cell"):
        sizing.read_table(path)


def test_json_round_trip():
    points = [point(0, 1.0), no_ratio(1)]
    text = json.dumps(sizing.to_json(points))
    again = sizing.from_json(json.loads(text))
    assert again == points
    assert [p.total_area for p in again] == [100.0, None]


# ---- roles -----------------------------------------------------------------
@pytest.mark.parametrize("name", [*sizing.RELEASE_01, *sizing.RELEASE_02])
def test_roles(name):
    folder = CELLS if name in sizing.RELEASE_01 else sizing.CASES
    _, netlist = load_cell(name, folder)
    roles = sizing.ROLES.get(name, {})
    assert {device.name for device in netlist.devices} == set(roles)
    for device in netlist.devices:
        assert reff.NETWORKS[roles[device.name]].kind == device.kind


@pytest.fixture(scope="module")
def library():
    return sizing.library(INVERTER)


def test_library_loads(library):
    assert set(library.loaded) == {*sizing.RELEASE_01, *sizing.RELEASE_02}
    assert library.limits == LIMITS


@pytest.mark.parametrize("cell, device, role", [
    ("INV_X1", "XMN0", "p1"),
    ("NOR2_X1", "XMP1", None),
    ("NAND2_X1", "XMN9", "n1"),
])
def test_library_refuses_wrong_roles(monkeypatch, cell, device, role):
    roles = dict(sizing.ROLES[cell])
    if role is None:
        del roles[device]
    else:
        roles[device] = role
    monkeypatch.setitem(sizing.ROLES, cell, roles)
    with pytest.raises(SizingError, match=cell):
        sizing.library(INVERTER)


# ---- R_eff average ---------------------------------------------------------
RESISTANCE = 10e3
TAU        = RESISTANCE * reff.CAPACITOR
VDD        = 3.3
DT         = 0.1e-12


def discharge(kind, start=VDD, count=20000, overshoot=0, lead=0):
    """A resistor and the bench capacitor from the rail, sampled every
    0.1 ps. The output rises 5 % past the rail on a small current from
    lead samples before the end of the gate ramp to overshoot samples
    after it, and the discharge starts there."""
    times, volts, amps = [], [], []
    ramp = round(reff.RAMP / DT)
    for index in range(count):
        times.append(index * DT)
        if ramp - lead <= index < ramp + overshoot:
            share = (index - ramp + lead) / (lead + overshoot)
            across = start * (1 + 0.05 * math.sin(math.pi * share))
            current = 1e-7
        elif index < ramp:
            across, current = start, 0.0
        else:
            across = start * math.exp(-(index - ramp - overshoot) * DT / TAU)
            current = across / RESISTANCE
        volts.append(across if kind == "nmos" else VDD - across)
        amps.append(current)
    return times, volts, amps


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_average_resistor(kind):
    value = reff.average(*discharge(kind), VDD, kind)
    assert value == pytest.approx(RESISTANCE, rel=0.005)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_average_trims_overshoot(kind):
    value = reff.average(*discharge(kind, overshoot=200, lead=50), VDD, kind)
    assert value == pytest.approx(RESISTANCE, rel=0.005)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_average_trims_overshoot_from_ramp_end(kind):
    value = reff.average(*discharge(kind, overshoot=200), VDD, kind)
    assert value == pytest.approx(RESISTANCE, rel=0.005)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_average_never_back_on_rail(kind):
    times, volts, amps = discharge(kind, overshoot=200, lead=50)
    cut = round(reff.RAMP / DT) + 100
    with pytest.raises(SimulationError):
        reff.average(times[:cut], volts[:cut], amps[:cut], VDD, kind)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_average_starts_off_rail(kind):
    with pytest.raises(SimulationError, match="rail"):
        reff.average(*discharge(kind, start=0.95 * VDD), VDD, kind)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_average_short_of_half(kind):
    # 0.6 tau takes the output to 0.55 VDD
    count = round(reff.RAMP / DT) + round(0.6 * TAU / DT)
    with pytest.raises(SimulationError, match="VDD/2"):
        reff.average(*discharge(kind, count=count), VDD, kind)


def test_average_no_current():
    times, volts, amps = discharge("nmos")
    with pytest.raises(SimulationError, match="current"):
        reff.average(times, volts, [0.0] * len(amps), VDD, "nmos")


@pytest.mark.parametrize("table", [0, 1, 2])
def test_average_tables_differ(table):
    tables = list(discharge("nmos"))
    tables[table] = tables[table][:-1]
    with pytest.raises(SimulationError, match="length"):
        reff.average(*tables, VDD, "nmos")


def test_average_nan_sample():
    times, volts, amps = discharge("nmos")
    volts[len(volts) // 2] = NAN
    with pytest.raises(SimulationError):
        reff.average(times, volts, amps, VDD, "nmos")


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_average_of_two_samples_after_the_ramp(kind):
    times = [0.0, reff.RAMP, reff.RAMP + 1e-9]
    across = [VDD, VDD, 1.0]
    volts = [volt if kind == "nmos" else VDD - volt for volt in across]
    amps = [0.0, VDD / RESISTANCE, 1.0 / RESISTANCE]
    assert reff.average(times, volts, amps, VDD, kind) == \
        pytest.approx(RESISTANCE, rel=1e-12)


def test_average_of_one_sample_after_the_ramp():
    with pytest.raises(SimulationError, match="fewer than two samples"):
        reff.average([0.0, reff.RAMP], [VDD, VDD], [0.0, 1e-4], VDD, "nmos")


@pytest.mark.parametrize("rise, turned", [(2e-6, True), (0.5e-6, False),
                                          (0.0, False)])
def test_average_turning_back_before_half(rise, turned):
    times = [reff.RAMP + step * 1e-12 for step in range(4)]
    volts = [VDD, 2.5, 2.5 + rise * VDD, 0.0]
    amps = [volt / RESISTANCE if volt else 1e-9 for volt in volts]
    if turned:
        with pytest.raises(SimulationError, match="R_eff: the voltage "
                           "turned back before VDD/2"):
            reff.average(times, volts, amps, VDD, "nmos")
    else:
        assert reff.average(times, volts, amps, VDD, "nmos") > 0


# ---- R_eff pickers and widths ----------------------------------------------
@pytest.mark.parametrize("values, expected", [
    ([3.0, 2.0, 1.0], 1),
    ([1.0, 2.0, 3.0], 0),
    ([3.0, 1.5, 2.0], 1),
    ([3.0, 2.5], None),
])
def test_first_within(values, expected):
    assert reff.first_within(values, 2.0) == expected


@pytest.mark.parametrize("values", [[NAN], [3.0, NAN], [3.0, float("inf")]])
def test_first_within_refuses(values):
    with pytest.raises(SimulationError):
        reff.first_within(values, 2.0)


def test_first_within_refuses_after_target():
    with pytest.raises(SimulationError):
        reff.first_within([1.0, NAN], 2.0)


def test_between():
    assert reff.between((3.0, 2.0), (1.0, 4.0), 2.0) == (2.0, 3.0)


@pytest.mark.parametrize("limit", ["nmos_finger_max", "pmos_finger_max"])
def test_widths_drawable(template, dims, limit):
    limit = getattr(template, limit)
    for base in sorted({*sizing.wn_values(template), *sizing.wp_values()}):
        candidates = reff.widths(base, limit, dims.least_w)
        assert len(candidates) == reff.STEPS + 1
        assert candidates == sorted(candidates)
        for step, w in enumerate(candidates):
            assert w >= base * (1 + reff.WIDEN * step) - 1e-9
            split = least_fingers(w, limit, dims.least_w)
            assert split.w == w
            ng = split.ng
            finger = w / ng
            assert ng == max(1, math.ceil(w / limit - 1e-9))
            assert abs(finger / GRID - round(finger / GRID)) < 1e-6
            assert finger <= limit + 1e-9
            assert reff.drawable(w, limit, dims.least_w) == w


@pytest.mark.parametrize("w, limit, expected", [
    (0.3, 0.6, 0.3), (0.601, 0.6, 0.61), (1.21, 0.6, 1.215),
    (1.401, 1.4, 1.41), (2.59, 1.4, 2.59)])
def test_drawable_cases(dims, w, limit, expected):
    assert reff.drawable(w, limit, dims.least_w) == expected


# ---- diffusion figures -----------------------------------------------------
def extracted_figures(values):
    """(ad, pd, as, ps) of one extracted device line, in um2 and um."""
    return (values["ad"] * 1e12, values["pd"] * 1e6,
            values["as"] * 1e12, values["ps"] * 1e6)


@pytest.fixture(scope="module")
def nand2():
    devices = extracted.netlist(SUPPLY / "NAND2_X1.spice", "NAND2_X1").devices
    return [extracted_figures(values) for kind, *_, values in devices
            if kind == "nmos"]


def test_fingers_single(dims, template, nand2):
    ad, pd, as_, ps = nand2[0]
    transistor = Transistor("XMN0", "sg13_hv_nmos", "Y", "A", "VSS", "VSS",
                            0.6, 0.45, 1, 1)
    [(drain, source, width, (ad_, pd_), (as__, ps_))] = fingers(
        transistor, dims, template)
    assert (drain, source, width) == ("Y", "VSS", 0.6)
    assert (as__, ps_) == pytest.approx((as_, ps))
    assert (ad_, pd_) == pytest.approx((as_, ps))
    assert (as_, ps) == pytest.approx((0.204, 1.88))


def test_fingers_inner_column(dims, template, nand2):
    ad, pd, as_, ps = nand2[0]
    transistor = Transistor("XMN0", "sg13_hv_nmos", "Y", "A", "VSS", "VSS",
                            1.2, 0.45, 2, 1)
    found = fingers(transistor, dims, template)
    assert len(found) == 2
    for drain, source, width, drain_figures, source_figures in found:
        assert width == 0.6
        assert drain_figures == pytest.approx((ad, pd))
        assert source_figures == pytest.approx((as_, ps))
    assert (ad, pd) == pytest.approx((0.153, 1.11))


def test_fingers_need_rules(template):
    transistor = Transistor("XMN0", "sg13_hv_nmos", "Y", "A", "VSS", "VSS",
                            0.6, 0.45, 1, 1)
    with pytest.raises(SizingError):
        fingers(transistor, None, template)


# ---- wiring ----------------------------------------------------------------
def test_wiring_case():
    found = wiring(extracted.netlist(INVERTER, "INV_X1"))
    assert found.input_output == pytest.approx(6.8e-16)
    assert found.node_vss == pytest.approx(3.6e-16)


@pytest.mark.xfail(strict=True, raises=SizingError,
                   reason="the supply case INV_X1 holds no A-VDD and no "
                   "Y-VSS capacitor, and wiring() needs all five pairs")
def test_wiring_supply_case():
    wiring(extracted.netlist(SUPPLY / "INV_X1.spice", "INV_X1"))


@pytest.mark.parametrize("line, replacement", [
    ("Cw2 A Y 6.8e-16\n", ""),
    ("Cw2 A Y 6.8e-16\n", "Cw2 A Y 0\n"),
    ("Cw0 A VDD 3.3e-16\n", ""),
])
def test_wiring_missing_pair(tmp_path, line, replacement):
    text = INVERTER.read_text()
    assert line in text
    path = tmp_path / "INV_X1.spice"
    path.write_text(text.replace(line, replacement))
    with pytest.raises(SizingError):
        wiring(extracted.netlist(path, "INV_X1"))


# ---- sized cells -----------------------------------------------------------
def table_point():
    table = sizing.read_table()
    choice = table["choice"]
    return Point(choice["step"], choice["l_nmos"], choice["l_pmos"],
                 choice["wn"], choice["wp"], choice["ratio"], feasible=True,
                 networks=table["network"])


def test_sized_refuses_unknown_or_missing(template, dims):
    _, netlist = load_cell("INV_X1")
    with pytest.raises(SizingError, match="XMP0"):
        sized(netlist, {"XMN0": (0.3, 0.45)}, template, dims)
    with pytest.raises(SizingError, match="XMN1"):
        sized(netlist, {"XMN0": (0.3, 0.45), "XMP0": (0.63, 0.4),
                        "XMN1": (0.3, 0.45)}, template, dims)


@pytest.mark.parametrize("name", [cell for cell in sizing.ROLES])
def test_subckt_reads_back(tmp_path, library, name):
    info, netlist = sizing.sized_netlist(library, table_point(), name)
    path = tmp_path / f"{name}.spice"
    path.write_text(subckt(info, netlist, library.wiring, library.dims,
                           library.template))
    found = extracted.read(path)[name]
    assert found.ports == list(info.pins)
    assert len(found.devices) == sum(device.ng for device in netlist.devices)
    for kind, drain, gate, source, values in found.devices:
        assert values["pre_layout"] == 0
        assert values["w"] > 0 and values["ad"] > 0 and values["ps"] > 0
    inner = netlist.nets() - set(info.pins)
    assert len(found.capacitors) == 3 * len(info.inputs) + 2 * (1 + len(inner))


# ---- R_eff in ngspice ------------------------------------------------------
# Runs in the normal suite with no skip, so that a missing ngspice fails.
def test_reff_size(tmp_path, dims, template):
    corner = {corner.name: corner for corner in kit.corners()}["tt"]
    pool = Pool(tmp_path, 2)
    found = reff.size(pool, corner, 0.3, 0.63, 0.45, 0.40, dims, template,
                      names=["n1", "p1", "n2"])
    assert found["n2"].w > 0.3
    assert found["n2"].reff <= found["n1"].reff
    ratio = found["p1"].reff * 0.63 / (found["n1"].reff * 0.3)
    assert 1.8 <= ratio <= 3.0


# ---- recheck in CI ---------------------------------------------------------
@pytest.fixture
def library():
    return sizing.library(INVERTER)


def recheck_table(library, step, swept):
    """A sizing table whose choice is the point that point() builds."""
    chosen_point = point(step, area=100.0)
    chosen_point.networks = {name: {"w": 0.3 if network.kind == "nmos"
                                    else 0.63}
                             for name, network in reff.NETWORKS.items()}
    cell = sizing.cell_table(library, chosen_point)
    return {"choice": {"step": step, "swept": swept, "wn": 0.3, "wp": 0.63,
                       "least_area": 100.0},
            "cell": {name: {device: {"w": w, "l": l, "ng": ng}
                            for device, (w, l, ng) in devices.items()}
                     for name, devices in cell.items()}}


def fake_evaluate(leaks, run):
    def evaluate(library, pool, step):
        run.append(step)
        found = point(step, leak=leaks[step], area=100.0)
        found.networks = {name: {"w": 0.3 if network.kind == "nmos"
                                 else 0.63}
                          for name, network in reff.NETWORKS.items()}
        return found
    return evaluate


class OneWorker:
    jobs = 1


@pytest.mark.parametrize("step, swept, expected", [
    (0, [0, 1, 2, 3], [0, 1]), (2, [0, 1, 2, 3], [1, 2, 3]),
    (3, [0, 1, 2, 3], [2, 3])])
def test_recheck_runs_the_neighbours(monkeypatch, library, step, swept,
                                     expected):
    run = []
    leaks = {index: 10.0 + abs(index - step) for index in swept}
    monkeypatch.setattr(sizing, "evaluate", fake_evaluate(leaks, run))
    _, _, problems = sizing.recheck(library, OneWorker(),
                                    recheck_table(library, step, swept))
    assert run == expected and problems == []


def test_recheck_fails_when_a_neighbour_wins(monkeypatch, library):
    leaks = {0: 12.0, 1: 10.0, 2: 11.0}
    monkeypatch.setattr(sizing, "evaluate", fake_evaluate(leaks, []))
    _, _, problems = sizing.recheck(library, OneWorker(),
                                    recheck_table(library, 1, [0, 1, 2]))
    assert problems == []
    leaks[2] = 9.0
    _, _, problems = sizing.recheck(library, OneWorker(),
                                    recheck_table(library, 1, [0, 1, 2]))
    assert problems and "step 2 wins" in problems[0]


def test_recheck_fails_on_other_sizes(monkeypatch, library):
    leaks = {0: 10.0, 1: 11.0}
    monkeypatch.setattr(sizing, "evaluate", fake_evaluate(leaks, []))
    table = recheck_table(library, 0, [0, 1])
    table["cell"]["NAND2_X1"]["XMN0"]["w"] = 0.54
    _, _, problems = sizing.recheck(library, OneWorker(), table)
    assert problems == ["the device sizes differ from spec/sizing.toml"]


# ---- sweep in waves ---------------------------------------------------------
class FourWorkers:
    jobs = 4


@pytest.mark.parametrize("pool, evaluated", [(OneWorker(), [0, 1, 2]),
                                             (FourWorkers(), [0, 1, 2, 3])],
                         ids=["one", "four"])
def test_sweep_waves_follow_the_workers(monkeypatch, pool, evaluated):
    run = []

    def evaluate(library, pool, step):
        run.append(step)
        return point(step, feasible=step != 2)

    monkeypatch.setattr(sizing, "evaluate", evaluate)
    found = sizing.sweep(None, pool, steps=range(5))
    assert sorted(run) == evaluated
    assert [(p.step, p.feasible) for p in found] == [(0, True), (1, True),
                                                     (2, False)]


# ---- command line ----------------------------------------------------------
@pytest.mark.parametrize("problems, code, says", [
    (["step 2 wins, not step 1", "the device sizes differ"], 1,
     "sizing: the choice does not hold: step 2 wins, not step 1; the "
     "device sizes differ\n"),
    ([], 0, "")])
def test_main_ci_reports_the_recheck(tmp_path, monkeypatch, capsys,
                                     problems, code, says):
    monkeypatch.setattr(sizing, "STUDY", tmp_path / "study")
    monkeypatch.setattr(sizing, "read_table", lambda: {"choice": {}})
    monkeypatch.setattr(sizing, "recheck", lambda library, pool, table:
                        ([point(1)], {1: "chosen"}, problems))
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "INV_X1.spice").write_text(INVERTER.read_text())
    assert sizing.main(["--ci", "--jobs", "1", "--ngspice", str(FAKE),
                        "--netlists", str(tmp_path / "netlists")]) == code
    printed = capsys.readouterr()
    assert printed.err == says
    assert ("sizing choice holds" in printed.out) == (code == 0)
    assert "step  1 " in printed.out


def test_main_fails_when_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sizing, "STUDY", tmp_path / "study")
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "INV_X1.spice").write_text(INVERTER.read_text())
    assert sizing.main(["--ci", "--jobs", "1", "--ngspice", "false",
                        "--netlists", str(tmp_path / "netlists")]) == 1


def test_main_fails_without_netlists(tmp_path, monkeypatch):
    monkeypatch.setattr(sizing, "STUDY", tmp_path / "study")
    assert sizing.main(["--ci", "--jobs", "1",
                        "--netlists", str(tmp_path / "none")]) == 1


# ---- an L without a ratio point --------------------------------------------
@pytest.mark.parametrize("tries, expected", [
    ([[0.3, 0.3, 2.0], [0.3, 0.6, 1.15], [0.3, 0.9, 0.85]], 1),
    ([[0.3, 0.3, 2.0], [0.3, 0.6, 0.85], [0.3, 0.9, 1.15]], 2),
    ([[0.3, 0.3, 0.8], [0.3, 0.6, 1.3]], 0),
    ([[0.3, 0.3, 1.3], [0.3, 0.6, 0.8]], 1)])
def test_closest_try(tries, expected):
    assert sizing.closest(tries) == tries[expected]


def test_closest_without_tries():
    with pytest.raises(SizingError, match="no width"):
        sizing.closest([])


@pytest.mark.parametrize("key", ["delay", "leakage_mean"])
def test_figure_refuses_zero(key):
    found = point(0)
    found.figures["INV_X1"]["ss"][key] = 0.0
    with pytest.raises(SizingError, match="not positive"):
        sizing.figure(found, "INV_X1", "ss", key)
