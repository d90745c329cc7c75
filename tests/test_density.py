# ----------------------------------------------------------------------------
# test_density.py : channel density of placed and routed cells
# ----------------------------------------------------------------------------
import math

import pytest

from atvorn.layout import cell as cells
from atvorn.layout import density, place
from atvorn.layout.density import DensityError, Span
from atvorn.netlist import load_cell

ROUTING_CASES = ["DFFR_X1", "MUX2_X1", "INV_X4", "BUF_X2", "AOI21_X1",
                 "TIEHI", "TIELO"]


# ---- count -----------------------------------------------------------------
def test_spans_that_only_touch_share_a_cut():
    assert density.density([Span("a", 0.0, 1.0), Span("b", 1.0, 2.0)]) == 1


def test_spans_one_grid_step_into_each_other_cross():
    assert density.density([Span("a", 0.0, 1.005), Span("b", 1.0, 2.0)]) \
        == 2


@pytest.mark.parametrize("spans", [
    [Span("a", 0.0, 9.0), Span("b", 1.0, 2.0), Span("c", 1.5, 3.0),
     Span("d", 5.0, 6.0)],
    [Span("d", 5.0, 6.0), Span("c", 1.5, 3.0), Span("b", 1.0, 2.0),
     Span("a", 0.0, 9.0)],
])
def test_most_crossings_in_either_order(spans):
    assert density.density(spans) == 3


def test_no_spans_no_trunks():
    assert density.density([]) == 0


@pytest.mark.parametrize("spans", [
    [("a", 0.0, 1.0)],
    [Span("a", 1.0, 1.0)],
    [Span("a", 2.0, 1.0)],
    [Span("a", 0.0, math.nan)],
    [Span("a", "0", 1.0)],
    [Span("a", 0.0, True)],
])
def test_garbled_spans_fail(spans):
    with pytest.raises(DensityError):
        density.density(spans)


# ---- placed cells ----------------------------------------------------------
def test_inverter_needs_no_trunk(rules, template, plan, dims):
    netlist = load_cell("INV_X1")[1]
    devices, _, _ = place.place(netlist, rules, template, plan)
    assert density.placed_spans(devices, set(netlist.ports), dims) == []


def test_stack_node_jumps_and_output_spans(rules, template, plan, dims):
    netlist = load_cell("NAND2_X1")[1]
    devices, _, _ = place.place(netlist, rules, template, plan)
    spans = density.placed_spans(devices, set(netlist.ports), dims)
    assert [span.net for span in spans] == ["Y"]
    margin = dims.via / 2 + dims.m1_endcap_via + dims.m1_space / 2
    xs = [point.x for unit in devices for terminal in "SD"
          if unit.nets[terminal] == "Y" for point in unit.access(terminal)]
    assert spans[0].x0 == pytest.approx(min(xs) - margin)
    assert spans[0].x1 == pytest.approx(max(xs) + margin)


@pytest.mark.parametrize("name, expected", [("DFFR_X1", 4), ("MUX2_X1", 2)])
def test_density_of_routing_cases(cases, rules, template, dims, name,
                                  expected):
    info, netlist = load_cell(name, cases / "cells")
    built = cells.build(info, netlist, rules, template)
    placed = density.placed_spans(built.devices, set(netlist.ports), dims)
    routed = density.routed_spans(built.routing, dims)
    assert density.density(placed) == expected
    assert density.density(routed) == expected


# ---- routing cases in the committed template -------------------------------
@pytest.mark.parametrize("name", ROUTING_CASES)
def test_routing_case_routes(cases, rules, template, plan, dims, name):
    info, netlist = load_cell(name, cases / "cells")
    built = cells.build(info, netlist, rules, template)
    assert set(built.routing.forms) == netlist.nets() - {"VDD", "VSS"}
    used = set(built.routing.trunks.values())
    assert used <= set(plan.trunks)
    assert density.density(density.routed_spans(built.routing, dims)) <= \
        len(plan.trunks)
