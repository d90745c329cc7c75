# ----------------------------------------------------------------------------
# test_route.py : channel router, pins and the route record
# ----------------------------------------------------------------------------
import json
from dataclasses import replace

import pytest

from atvorn.layout import cell as cells
from atvorn.layout import place, route
from atvorn.layout.geometry import Rect
from atvorn.layout.route import RouteError
from atvorn.netlist import load_cell

EPS = 1e-6
ROUTED = ["INV_X1", "CHAIN_X1", "FORKLEFT", "FORKRIGHT"]


@pytest.fixture(params=ROUTED)
def routed(request, build_cell, cases):
    if request.param == "INV_X1":
        return build_cell("INV_X1")
    return build_cell(request.param, cases / "cells")


def boxes(rects):
    return sorted((r.layer, r.x0, r.y0, r.x1, r.y1) for r in rects)


def drawn(cell, layer):
    return boxes(cell.shapes.on(layer))


def recorded(cell, layer):
    return boxes(w.rect for w in cell.routing.wires if w.rect.layer == layer)


def route_case(name, cases, rules, template, plan, dims, ports=None):
    info, netlist = load_cell(name, cases / "cells")
    devices, _, _ = place.place(netlist, rules, template, plan)
    return route.route(devices, netlist.ports if ports is None else ports,
                       rules, template, plan, dims)


# Stands in for a ringed device: one gate Via1 at a chosen point.
class GateOnly:
    def __init__(self, name, net, x, y):
        self.name = name
        self.nets = {"G": net, "S": "VSS", "D": "VSS", "B": "VSS"}
        self.gate_x = x
        self.point = (x, y)

    def ring_tie(self, terminal):
        return Rect("Metal1", 0, 0, 0.16, 0.16, "VSS")

    def via_point(self, terminal, track_x):
        return (*self.point, [])


# ---- route record ----------------------------------------------------------
def test_record_holds_every_metal2(routed):
    assert recorded(routed, "Metal2") == drawn(routed, "Metal2")
    assert recorded(routed, "Metal2")


def test_record_keeps_trunk_vias(build_cell, cases, plan):
    chain = build_cell("CHAIN_X1", cases / "cells")
    vias = [w for w in chain.routing.wires if w.kind == "via" and
            round((w.rect.y0 + w.rect.y1) / 2, 4) in plan.trunks]
    assert sorted({w.net for w in vias}) == ["n1", "n2"]
    assert set(boxes(w.rect for w in vias)) <= set(drawn(chain, "Via1"))


def test_record_holds_every_via1(routed):
    assert recorded(routed, "Via1") == drawn(routed, "Via1")


def test_record_file_matches_routing(inverter, tmp_path):
    path = tmp_path / "route" / "INV_X1.json"
    cells.write_route_record(inverter, path)
    data = json.loads(path.read_text())
    assert data["cell"] == "INV_X1"
    assert data["wires"] == [w.record() for w in inverter.routing.wires]
    metal2 = sorted(("Metal2", *w["box"]) for w in data["wires"]
                    if w["layer"] == "Metal2")
    assert metal2 == drawn(inverter, "Metal2")
    assert {(t[0], t[1]) for t in data["terminals"]} == {
        (unit.name, terminal) for unit in inverter.devices
        for terminal in "GSD"}


def test_record_file_holds_every_via1(inverter, tmp_path):
    path = tmp_path / "INV_X1.json"
    cells.write_route_record(inverter, path)
    data = json.loads(path.read_text())
    vias = sorted(("Via1", *w["box"]) for w in data["wires"]
                  if w["layer"] == "Via1")
    assert vias == drawn(inverter, "Via1")


def test_record_of_tap_is_empty(build_cell, tmp_path):
    path = tmp_path / "TAP.json"
    cells.write_route_record(build_cell("TAP"), path)
    assert json.loads(path.read_text())["wires"] == []


# ---- pins ------------------------------------------------------------------
def test_pins_on_tracks(routed, template):
    signals = [net for net in routed.pins if net not in ("VDD", "VSS")]
    assert signals
    for net in signals:
        (pin,) = routed.pins[net]
        assert pin.layer == "Metal2.pin"
        centre = round((pin.x0 + pin.x1) / 2, 4)
        track = (centre - 0.24) / 0.48
        assert track >= -EPS and track == pytest.approx(round(track)), net
        assert pin.height >= 0.84 - EPS, net
        assert pin.height >= template.pin_min_length - EPS, net


@pytest.mark.parametrize("name, x", [("FORKLEFT", 1.68), ("FORKRIGHT", 4.08)])
def test_pin_on_longest_branch(build_cell, cases, name, x):
    cell = build_cell(name, cases / "cells")
    branches = [w.rect for w in cell.routing.wires
                if w.net == "Y" and w.kind == "branch"]
    longest = max(branches, key=lambda r: r.height)
    assert [r.height for r in branches].count(longest.height) == 1
    pin = cell.routing.pins["Y"]
    assert pin == longest
    assert round((pin.x0 + pin.x1) / 2, 4) == x


def test_short_pin_is_stretched(build_cell, cases, template):
    cell = build_cell("FORKLEFT", cases / "cells")
    (branch,) = [w.rect for w in cell.routing.wires
                 if w.net == "B" and w.kind == "branch"]
    pin = cell.routing.pins["B"]
    assert branch.height < template.pin_min_length
    assert pin.height == pytest.approx(template.pin_min_length)
    assert pin.y0 <= branch.y0 and pin.y1 >= branch.y1
    assert pin.x0 == branch.x0 and pin.x1 == branch.x1


def test_pin_stretch_limit(build_cell, cases, template):
    exact = replace(template, pin_min_length=0.29)
    cell = build_cell("FORKLEFT", cases / "cells", exact)
    assert not [w for w in cell.routing.wires if w.kind == "pin"]
    assert cell.routing.pins["B"].height == 0.29

    longer = replace(template, pin_min_length=0.295)
    cell = build_cell("FORKLEFT", cases / "cells", longer)
    (pin,) = [w.rect for w in cell.routing.wires if w.kind == "pin"]
    assert pin.height == 0.295
    assert cell.routing.pins["B"] == pin


# ---- rail keep-out ---------------------------------------------------------
def test_inverter_keepout_limit(build_cell, template):
    build_cell("INV_X1", variant=replace(template, rail_keepout=1.145))
    with pytest.raises(RouteError, match=r"net Y: Via1 .* rail keep-out"):
        build_cell("INV_X1", variant=replace(template, rail_keepout=1.15))


@pytest.mark.parametrize("edge", ["bottom", "top"])
def test_via_keepout_limit(rules, template, plan, dims, edge):
    cap = dims.via / 2 + dims.m2_endcap_via
    low = template.rail_keepout + cap
    high = template.height - template.rail_keepout - cap
    limit, past = (low, low - 0.005) if edge == "bottom" else \
        (high, high + 0.005)
    route.route([GateOnly("XM0", "A", 1.2, limit)], [], rules, template,
                plan, dims)
    with pytest.raises(RouteError, match="net A: Via1"):
        route.route([GateOnly("XM0", "A", 1.2, past)], [], rules, template,
                    plan, dims)


@pytest.mark.parametrize("bad", ["A", "B"])
def test_keepout_names_its_net(rules, template, plan, dims, bad):
    good = "B" if bad == "A" else "A"
    units = [GateOnly("XM0", good, 1.2, 3.0), GateOnly("XM1", bad, 2.16, 0.3)]
    with pytest.raises(RouteError, match=f"net {bad}: Via1"):
        route.route(units, [], rules, template, plan, dims)


# ---- Metal2 branches on one track ------------------------------------------
@pytest.mark.parametrize("long, short", [("A", "B"), ("B", "A")])
@pytest.mark.parametrize("y, clear", [(4.5, True), (4.495, False),
                                      (2.5, True), (2.505, False)])
def test_branches_keep_metal2_space(rules, template, plan, dims, long, short,
                                    y, clear):
    units = [GateOnly("XM0", long, 1.2, 3.0), GateOnly("XM1", long, 1.2, 4.0),
             GateOnly("XM2", short, 1.2, y)]
    if clear:
        routing = route.route(units, [], rules, template, plan, dims)
        assert len([w for w in routing.wires
                    if w.rect.layer == "Metal2"]) == 2
        return
    with pytest.raises(RouteError, match=r"net B: Metal2 at x = 1.2 um "
                       "meets net A"):
        route.route(units, [], rules, template, plan, dims)


# ---- channel trunks --------------------------------------------------------
def test_chain_uses_two_trunks(cases, rules, template, plan, dims):
    routing = route_case("CHAIN_X1", cases, rules, template, plan, dims)
    trunks = {w.net: w.rect for w in routing.wires if w.kind == "trunk"}
    assert sorted(trunks) == ["n1", "n2"]
    centres = sorted(round((r.y0 + r.y1) / 2, 4) for r in trunks.values())
    assert centres == sorted(plan.trunks[:2])


@pytest.mark.parametrize("free, net", [(0, "n1"), (1, "n2")])
def test_no_free_trunk(cases, rules, template, plan, dims, free, net):
    short = replace(plan, trunks=plan.trunks[:free])
    with pytest.raises(RouteError, match=f"net {net}: no free channel"):
        route_case("CHAIN_X1", cases, rules, template, short, dims)


def test_no_trunk_for_fork(cases, rules, template, plan, dims):
    short = replace(plan, trunks=())
    with pytest.raises(RouteError, match="net Y: no free channel"):
        route_case("FORKLEFT", cases, rules, template, short, dims)


def test_port_without_terminal(cases, rules, template, plan, dims):
    with pytest.raises(RouteError, match="port Z reaches no terminal"):
        route_case("FORKLEFT", cases, rules, template, plan, dims,
                   ports=["A", "B", "Y", "Z", "VDD", "VSS"])
