# ----------------------------------------------------------------------------
# test_place.py : terminal orders and the choice of arrangement
# ----------------------------------------------------------------------------
import itertools
import math
from dataclasses import replace

import pytest

from atvorn.layout import cell as cells
from atvorn.layout import place, route
from atvorn.layout.place import PlaceError
from atvorn.netlist import Transistor, load_cell


def transistor(drain, source, ng=1, m=1):
    return Transistor("XM0", "sg13_hv_nmos", drain, "A", source, "VSS",
                      0.6 * ng, 0.45, ng, m)


# ---- terminal orders -------------------------------------------------------
@pytest.mark.parametrize("drain, source, expected", [
    ("Y", "VSS", [("VSS", "Y"), ("Y", "VSS")]),
    ("VSS", "Y", [("VSS", "Y"), ("Y", "VSS")]),
    ("Y", "n1", [("n1", "Y"), ("Y", "n1")]),
    ("VSS", "VSS", [("VSS", "VSS")]),
])
def test_single_finger_orders(drain, source, expected):
    assert place.orders(transistor(drain, source)) == expected


@pytest.mark.parametrize("drain, source, expected", [
    ("Y", "VSS", [("VSS", "Y")]),
    ("VSS", "Y", [("VSS", "Y")]),
    ("Y", "n1", [("n1", "Y"), ("Y", "n1")]),
])
def test_even_fingers_keep_supply_outside(drain, source, expected):
    assert place.orders(transistor(drain, source, ng=2)) == expected


def test_odd_fingers_may_turn():
    assert len(place.orders(transistor("Y", "VSS", ng=3))) == 2


def test_parallel_multiplier_is_refused(rules, template, plan):
    info, netlist = load_cell("INV_X1")
    netlist.devices[0] = replace(netlist.devices[0], m=2)
    with pytest.raises(PlaceError, match="m = 2"):
        place.place(netlist, rules, template, plan)


# ---- arrangements ----------------------------------------------------------
@pytest.mark.parametrize("name, count", [("INV_X1", 4), ("NAND2_X1", 16),
                                         ("NOR2_X1", 8)])
def test_arrangement_count(rules, template, plan, name, count):
    netlist = load_cell(name)[1]
    found = list(place.arrangements(netlist, rules, template, plan))
    assert len(found) == count
    assert len({sites for _, _, sites in found}) == 1


def counted(monkeypatch):
    """Counts calls of the placer."""
    calls = []
    original = place.place

    def wrapper(*args, **kwargs):
        calls.append(1)
        return original(*args, **kwargs)
    monkeypatch.setattr(place, "place", wrapper)
    return calls


def test_every_choice_estimated_up_to_limit(cases, rules, template, plan,
                                            monkeypatch):
    netlist = load_cell("CHAIN_X1", cases / "cells")[1]
    monkeypatch.setattr(place, "MAX_ARRANGEMENTS", 64)
    calls = counted(monkeypatch)
    found = list(place.arrangements(netlist, rules, template, plan))
    assert len(found) == place.ROUTED_CANDIDATES
    assert len(calls) == 64 + place.ROUTED_CANDIDATES


def test_improving_search_past_limit(cases, rules, template, plan,
                                     monkeypatch):
    netlist = load_cell("CHAIN_X1", cases / "cells")[1]
    monkeypatch.setattr(place, "MAX_ARRANGEMENTS", 63)
    calls = counted(monkeypatch)
    found = list(place.arrangements(netlist, rules, template, plan))
    assert 1 <= len(found) <= place.ROUTED_CANDIDATES
    assert len(calls) - len(found) <= 63


def test_best_estimate_first(cases, rules, template, plan, dims):
    netlist = load_cell("CHAIN_X1", cases / "cells")[1]
    ports = set(netlist.ports)
    scores = [place.estimate(devices, ports, dims) for devices, _, _ in
              place.arrangements(netlist, rules, template, plan)]
    assert scores == sorted(scores)
    names = [t.name for t in netlist.devices]
    every = [place.estimate(place.place(netlist, rules, template, plan,
                                        dict(zip(names, key)))[0], ports,
                            dims)
             for key in itertools.product(*[place.orders(t)
                                            for t in netlist.devices])]
    assert scores[0] == min(every)
    assert len(set(every)) > 1


def test_improving_search_never_worse_than_preferred(cases, rules, template,
                                                     plan, dims):
    netlist = load_cell("DFFR_X1", cases / "cells")[1]
    ports = set(netlist.ports)
    assert math.prod(len(place.orders(t)) for t in netlist.devices) > \
        place.MAX_ARRANGEMENTS
    preferred = place.estimate(place.place(netlist, rules, template,
                                           plan)[0], ports, dims)
    devices, _, _ = next(place.arrangements(netlist, rules, template, plan))
    assert place.estimate(devices, ports, dims) <= preferred


def test_preferred_order_puts_supply_left(rules, template, plan):
    netlist = load_cell("INV_X1")[1]
    devices, _, _ = place.place(netlist, rules, template, plan)
    assert [unit.nets["S"] for unit in devices] == ["VSS", "VDD"]


def test_cheapest_arrangement_is_kept(rules, template, plan, dims):
    netlist = load_cell("NOR2_X1")[1]
    costs = []
    for devices, _, _ in place.arrangements(netlist, rules, template, plan):
        try:
            costs.append(route.route(devices, netlist.ports, rules, template,
                                     plan, dims).cost())
        except route.RouteError:
            pass
    _, routing, _ = cells.arrange(netlist, rules, template, plan, dims)
    assert len(costs) > 1 and len(set(costs)) > 1
    assert routing.cost() == min(costs)


def test_first_error_when_nothing_routes(rules, template, plan, dims):
    netlist = load_cell("NAND2_X1")[1]
    short = replace(plan, trunks=())
    with pytest.raises(route.RouteError, match="net Y: no free channel"):
        cells.arrange(netlist, rules, template, short, dims)
