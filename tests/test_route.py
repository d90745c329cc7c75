# ----------------------------------------------------------------------------
# test_route.py : channel router, pins and the route record
# ----------------------------------------------------------------------------
import json
from dataclasses import replace

import pytest

from atvorn.layout import cell as cells
from atvorn.layout import place, route
from atvorn.layout.device import Access
from atvorn.layout.geometry import Rect, Shapes
from atvorn.layout.route import RouteError
from atvorn.netlist import load_cell

EPS = 1e-6
LIBRARY = ["INV_X1", "NAND2_X1", "NOR2_X1"]
ROUTED = LIBRARY + ["CHAIN_X1", "CROSS_X1", "FORKLEFT", "FORKRIGHT"]


@pytest.fixture(params=ROUTED)
def routed(request, build_cell, cases):
    if request.param in LIBRARY:
        return build_cell(request.param)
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


# Stands in for a ringed device: chosen Via1 points, nothing else drawn.
class Stub:
    def __init__(self, name, nets, near, far=None, kind="nmos"):
        self.name, self.kind = name, kind
        self.nets = {"B": "VSS", **nets}
        self.points = {"near": near, "far": far or {}}

    def shapes(self):
        return Shapes()

    def ring_ties(self, terminal):
        return []

    def access(self, terminal, side="near"):
        net = self.nets[terminal]
        hv = 0.095
        return [Access(self.name, terminal, net, x, y, side,
                       (Rect("Via1", x - hv, y - hv, x + hv, y + hv, net),))
                for x, y in self.points[side][terminal]]


def gate_only(name, net, x, *ys):
    """A gate net reached at one x, once for each height given."""
    return Stub(name, {"G": net}, {"G": [(x, y) for y in ys]})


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
def test_pin_on_longest_branch(cases, rules, template, plan, dims, name, x):
    routing = route_case(name, cases, rules, template, plan, dims)
    branches = [w.rect for w in routing.wires
                if w.net == "Y" and w.kind == "branch"]
    longest = max(branches, key=lambda r: r.height)
    assert [r.height for r in branches].count(longest.height) == 1
    pin = routing.pins["Y"]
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


def test_pin_meets_another_net(rules, template, plan, dims):
    units = [gate_only("XM0", "P", 1.2, 3.0),
             gate_only("XM1", "Q", 1.2, 3.77, 4.5)]
    with pytest.raises(RouteError, match="net Q: Metal2 at x = 1.2 um meets "
                       "net P"):
        route.route(units, ["P"], rules, template, plan, dims)
    units[1] = gate_only("XM1", "Q", 1.2, 3.775, 4.5)
    routing = route.route(units, ["P"], rules, template, plan, dims)
    assert routing.pins["P"].y1 == pytest.approx(3.42)


def test_pin_off_track(rules, template, plan, dims):
    units = [gate_only("XM0", "P", 1.0, 3.0, 4.0)]
    with pytest.raises(RouteError, match="net P: pin at x = 1.0 um is off"):
        route.route(units, ["P"], rules, template, plan, dims)


# ---- rail keep-out ---------------------------------------------------------
def test_inverter_keepout_limit(build_cell, template):
    build_cell("INV_X1", variant=replace(template, rail_keepout=1.145))
    with pytest.raises(RouteError, match=r"net Y: Metal2 .* rail keep-out"):
        build_cell("INV_X1", variant=replace(template, rail_keepout=1.15))


@pytest.mark.parametrize("edge", ["bottom", "top"])
def test_via_keepout_limit(rules, template, plan, dims, edge):
    cap = dims.via / 2 + dims.m2_endcap_via
    low = template.rail_keepout + cap
    high = template.height - template.rail_keepout - cap
    limit, past, other = (low, low - 0.005, 3.0) if edge == "bottom" else \
        (high, high + 0.005, 3.0)
    route.route([gate_only("XM0", "A", 1.2, limit, other)], [], rules,
                template, plan, dims)
    with pytest.raises(RouteError, match=r"net A: Metal2 .* keep-out"):
        route.route([gate_only("XM0", "A", 1.2, past, other)], [], rules,
                    template, plan, dims)


@pytest.mark.parametrize("bad", ["A", "B"])
def test_keepout_names_its_net(rules, template, plan, dims, bad):
    good = "B" if bad == "A" else "A"
    units = [gate_only("XM0", good, 1.2, 3.0, 4.0),
             gate_only("XM1", bad, 2.16, 0.3, 3.0)]
    with pytest.raises(RouteError, match=f"net {bad}: Via1 .* keep-out"):
        route.route(units, [], rules, template, plan, dims)


def test_floating_node(rules, template, plan, dims):
    with pytest.raises(RouteError, match="net A: one terminal and no port"):
        route.route([gate_only("XM0", "A", 1.2, 3.0)], [], rules, template,
                    plan, dims)


# ---- Metal2 branches on one track ------------------------------------------
@pytest.mark.parametrize("long, short", [("A", "B"), ("B", "A")])
@pytest.mark.parametrize("y, clear", [(4.5, True), (4.495, False),
                                      (2.5, True), (2.505, False)])
def test_branches_keep_metal2_space(rules, template, plan, dims, long, short,
                                    y, clear):
    further = y + 0.5 if y > 4 else y - 0.5
    units = [gate_only("XM0", long, 1.2, 3.0, 4.0),
             gate_only("XM1", short, 1.2, y, further)]
    if clear:
        routing = route.route(units, [], rules, template, plan, dims)
        assert len([w for w in routing.wires
                    if w.rect.layer == "Metal2"]) == 2
        return
    with pytest.raises(RouteError, match=r"net B: Metal2 at x = 1.2 um "
                       "meets net A"):
        route.route(units, [], rules, template, plan, dims)


# ---- channel trunks --------------------------------------------------------
def test_chain_shares_one_trunk(cases, rules, template, plan, dims):
    routing = route_case("CHAIN_X1", cases, rules, template, plan, dims)
    trunks = {w.net: w.rect for w in routing.wires if w.kind == "trunk"}
    assert sorted(trunks) == ["n1", "n2"]
    (y,) = {round((r.y0 + r.y1) / 2, 4) for r in trunks.values()}
    assert y in plan.trunks
    left, right = sorted(trunks.values(), key=lambda r: r.x0)
    assert right.x0 - left.x1 >= dims.m1_space - EPS


def test_overlapping_nets_take_two_trunks(cases, rules, template, plan, dims):
    routing = route_case("CROSS_X1", cases, rules, template, plan, dims)
    assert set(routing.trunks) == {"n1", "n2"}
    assert routing.trunks["n1"] != routing.trunks["n2"]


@pytest.mark.parametrize("name, free, net", [
    ("CHAIN_X1", 0, "n1"), ("CROSS_X1", 0, "n1"), ("CROSS_X1", 1, "n2")])
def test_no_free_trunk(cases, rules, template, plan, dims, name, free, net):
    short = replace(plan, trunks=plan.trunks[:free])
    with pytest.raises(RouteError, match=f"net {net}: no free channel"):
        route_case(name, cases, rules, template, short, dims)


def test_no_trunk_for_fork(cases, rules, template, plan, dims):
    short = replace(plan, trunks=())
    with pytest.raises(RouteError, match="net Y: no free channel"):
        route_case("FORKLEFT", cases, rules, template, short, dims)


def test_port_without_terminal(cases, rules, template, plan, dims):
    with pytest.raises(RouteError, match="port Z reaches no terminal"):
        route_case("FORKLEFT", cases, rules, template, plan, dims,
                   ports=["A", "B", "Y", "Z", "VDD", "VSS"])


def test_search_limit(cases, rules, template, plan, dims):
    info, netlist = load_cell("CROSS_X1", cases / "cells")
    devices, _, _ = place.place(netlist, rules, template, plan)
    route.route(devices, netlist.ports, rules, template, plan, dims,
                limit=len(devices))
    with pytest.raises(RouteError, match="no routing within 3 trials"):
        route.route(devices, netlist.ports, rules, template, plan, dims,
                    limit=3)


# ---- Metal2 jumpers on the far side of the rings ---------------------------
def stack(name, net, x, far_y=0.71):
    """One source or drain column reached near and far at x."""
    return Stub(name, {"D": net}, {"D": [(x, 1.29)]}, {"D": [(x, far_y)]})


@pytest.mark.parametrize("cell", ["NAND2_X1", "NOR2_X1"])
def test_stack_node_takes_a_jumper(build_cell, cell):
    built = build_cell(cell)
    assert built.routing.forms["n1"] == "jumper"
    assert built.routing.forms["Y"] == "trunk"
    assert list(built.routing.trunks) == ["Y"]
    (jumper,) = [w.rect for w in built.routing.wires if w.kind == "jumper"]
    assert jumper.layer == "Metal2" and jumper.height == pytest.approx(0.2)


def test_jumper_endcaps(rules, template, plan, dims):
    units = [stack("XM0", "n", 1.2), stack("XM1", "n", 3.12)]
    routing = route.route(units, [], rules, template, plan, dims)
    (jumper,) = [w.rect for w in routing.wires if w.kind == "jumper"]
    assert (jumper.x0, jumper.x1) == (1.055, 3.265)
    assert (jumper.y0, jumper.y1) == (0.61, 0.81)
    assert routing.trunks == {}


@pytest.mark.parametrize("first, second", [("p", "q"), ("q", "p")])
def test_overlapping_jumpers_fall_back(rules, template, plan, dims, first,
                                       second):
    units = [stack("XM0", first, 1.2), stack("XM1", first, 3.12),
             stack("XM2", second, 2.16), stack("XM3", second, 4.08)]
    routing = route.route(units, [], rules, template, plan, dims)
    low, high = sorted((first, second))
    assert routing.forms == {low: "jumper", high: "trunk"}


def test_jumper_far_y_limit(rules, template, plan, dims):
    half = dims.via / 2 + dims.m2_encl_via
    edge = round(template.rail_keepout + half, 4)
    units = [stack("XM0", "n", 1.2, edge), stack("XM1", "n", 3.12, edge)]
    assert route.route(units, [], rules, template, plan,
                       dims).forms["n"] == "jumper"
    past = round(edge - 0.005, 4)
    units = [stack("XM0", "n", 1.2, past), stack("XM1", "n", 3.12, past)]
    assert route.route(units, [], rules, template, plan,
                       dims).forms["n"] == "trunk"


@pytest.mark.parametrize("why", ["port", "gate", "rows"])
def test_no_jumper(rules, template, plan, dims, why):
    units = [stack("XM0", "n", 1.2), stack("XM1", "n", 3.12)]
    ports = []
    if why == "port":
        ports = ["n"]
    elif why == "gate":
        units[1] = Stub("XM1", {"G": "n"}, {"G": [(3.12, 1.655)]})
    else:
        units[1] = Stub("XM1", {"D": "n"}, {"D": [(3.12, 5.4)]},
                        {"D": [(3.12, 6.0)]}, kind="pmos")
    routing = route.route(units, ports, rules, template, plan, dims)
    assert routing.forms["n"] == "trunk"
