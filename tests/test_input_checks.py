# ----------------------------------------------------------------------------
# test_input_checks.py : limits of the template, netlist, device and router
# ----------------------------------------------------------------------------
import re
from dataclasses import replace

import pytest

from atvorn.layout import route
from atvorn.layout import template as templates
from atvorn.layout.device import Access, Device, DeviceError
from atvorn.layout.geometry import Rect, Shapes
from atvorn.layout.route import RouteError
from atvorn.layout.template import DEFAULT, TemplateError
from atvorn.netlist import NetlistError, load_cell, read_spice

EPS = 1e-6


def device(plan, dims, template, kind, w, l, nets, gate_x=1.2):
    row = plan.nmos if kind == "nmos" else plan.pmos
    return Device("XM0", kind, w, l, nets, gate_x, row, dims, template)


# ---- template.py -----------------------------------------------------------
def with_height(tmp_path, height):
    text, count = re.subn(r"(?m)^height(\s*)=\s*[0-9.]+",
                          rf"height\g<1>= {height}", DEFAULT.read_text())
    assert count == 1
    path = tmp_path / "template.toml"
    path.write_text(text)
    return path


def test_height_within_grid_tolerance(tmp_path):
    assert templates.load(with_height(tmp_path, "6.72000001")).tracks == 16


def test_height_past_grid_tolerance(tmp_path):
    with pytest.raises(TemplateError, match=r"site\.height"):
        templates.load(with_height(tmp_path, "6.7200005"))


# ---- netlist.py ------------------------------------------------------------
def test_width_in_millimetres(cases):
    _, pmos = read_spice(cases / "input_checks" / "milli_width.sp").devices
    assert pmos.w == 1.4


def test_continuation_without_space(cases):
    path = cases / "input_checks" / "joined_parameters.sp"
    nmos, _ = read_spice(path).devices
    assert (nmos.w, nmos.l, nmos.ng, nmos.m) == (0.6, 0.45, 1, 1)


def test_second_equals_sign(cases):
    with pytest.raises(NetlistError, match=r"XMN0: cannot read length "
                       r"'0\.6u=1'"):
        read_spice(cases / "input_checks" / "double_equals.sp")


def test_name_changed_in_description_only(cases):
    with pytest.raises(NetlistError, match="cell name differs"):
        load_cell("RENAMED_X1", cases / "input_checks")


# ---- device.py -------------------------------------------------------------
SIGNAL = {"S": "VSS", "D": "Y", "G": "A", "B": "VSS"}
PULL_UP = {"S": "VDD", "D": "Y", "G": "A", "B": "VDD"}


@pytest.mark.parametrize("kind, w, l, nets", [("nmos", 0.6, 0.45, SIGNAL),
                                              ("pmos", 1.4, 0.4, PULL_UP)])
def test_contacts_are_square(plan, dims, template, kind, w, l, nets):
    unit = device(plan, dims, template, kind, w, l, nets)
    contacts = unit.local.on("Cont")
    assert contacts
    for contact in contacts:
        assert (contact.width, contact.height) == (dims.cont, dims.cont)


def test_pmos_implant_encloses_activ(plan, dims, template):
    unit = device(plan, dims, template, "pmos", 1.4, 0.4, PULL_UP)
    (implant,) = unit.local.on("pSD")
    x0, y0, x1, y1 = unit.act
    side, end = dims.psd_encl_pact_nwell, dims.psd_encl_pgate
    assert implant.x0 <= x0 - side + EPS and implant.x1 >= x1 + side - EPS
    assert implant.y0 <= y0 - end + EPS and implant.y1 >= y1 + end - EPS


# Gate at 1.23 um puts the source column exactly at its reach from the
# track at 0.72 um. A longer gate moves the column to 0.685 um, whose
# nearest outward track lies 0.445 um away.
@pytest.mark.parametrize("gate_x, l, column, track", [
    (1.23, 0.45, 0.815, 0.72),
    (1.235, 0.45, 0.82, None),
    (1.2, 0.65, 0.685, None),
])
def test_source_reach(plan, dims, template, gate_x, l, column, track):
    unit = device(plan, dims, template, "nmos", 0.6, l, SIGNAL, gate_x)
    assert unit.columns[0][1] == column
    if track is None:
        with pytest.raises(DeviceError, match="no track within reach"):
            unit.access("S")
        return
    (point,) = unit.access("S")
    assert point.x == track


def test_both_diffusions_tie_to_the_ring(rules, plan, dims, template):
    nets = {"S": "VSS", "D": "VSS", "G": "A", "B": "VSS"}
    unit = device(plan, dims, template, "nmos", 0.6, 0.45, nets)
    routing = route.route([unit], ["A", "VDD", "VSS"], rules, template,
                          plan, dims)
    ties = sorted((w.rect for w in routing.wires if w.kind == "tie"),
                  key=lambda rect: rect.x0)
    assert len(ties) == 2 and {tie.net for tie in ties} == {"VSS"}

    # ties reach column and ring
    _, _, left, right = unit.ring_metal()
    columns = [r for r in unit.inner_metal() if r.net == "VSS"]
    assert len(columns) == 2
    for tie, column, side in zip(ties, sorted(columns, key=lambda r: r.x0),
                                 (left, right)):
        assert tie.x0 <= column.x0 + EPS and tie.x1 >= column.x1 - EPS
        assert tie.y0 <= column.y0 + EPS and tie.y1 >= column.y1 - EPS
        assert tie.x0 < side.x1 and side.x0 < tie.x1
        assert side.y0 <= tie.y0 and tie.y1 <= side.y1
    recorded = sorted((entry[1], entry[4]) for entry in routing.terminals)
    assert recorded == [("D", "ring"), ("G", "near"), ("S", "ring")]


# ---- route.py --------------------------------------------------------------
# Ringed device reduced to the Via1 points of one gate net
class GateStub:
    kind = "nmos"

    def __init__(self, name, net, x, *ys):
        self.name = name
        self.nets = {"G": net, "B": "VSS"}
        self.points = [(x, y) for y in ys]

    def shapes(self):
        return Shapes()

    def ring_ties(self, terminal):
        return []

    def access(self, terminal, side="near"):
        net, half = self.nets[terminal], 0.095
        return [Access(self.name, terminal, net, x, y, side,
                       (Rect("Via1", x - half, y - half, x + half, y + half,
                             net),))
                for x, y in self.points]


def test_gate_on_supply(rules, plan, dims, template):
    nets = {"S": "VSS", "D": "Y", "G": "VSS", "B": "VSS"}
    unit = device(plan, dims, template, "nmos", 0.6, 0.45, nets)
    with pytest.raises(RouteError, match="XM0: gate tied to VSS is not "
                       "drawn yet"):
        route.route([unit], ["Y", "VDD", "VSS"], rules, template, plan, dims)


# A keep-out of 0.61 um puts the upper edge at 6.949999999999999 in floating
# point, just below the 6.95 um that a snapped Metal2 end can reach.
@pytest.mark.parametrize("y, clear", [(6.805, True), (6.81, False)])
def test_upper_keepout_edge(rules, plan, dims, template, y, clear):
    narrow = replace(template, rail_keepout=0.61)
    units = [GateStub("XM0", "A", 1.2, 3.0, y)]
    if clear:
        routing = route.route(units, [], rules, narrow, plan, dims)
        (branch,) = [w.rect for w in routing.wires if w.kind == "branch"]
        assert branch.y1 == 6.95
        return
    with pytest.raises(RouteError, match=r"net A: Metal2 .* keep-out"):
        route.route(units, [], rules, narrow, plan, dims)
