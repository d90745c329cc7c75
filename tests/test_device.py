# ----------------------------------------------------------------------------
# test_device.py : ringed hv devices, floorplan and ring geometry
# ----------------------------------------------------------------------------
import json
import math
from dataclasses import replace

import pytest

from atvorn.layout import floorplan
from atvorn.layout.device import Device, DeviceError, contact_row
from atvorn.layout.floorplan import FloorplanError
from atvorn.layout.rules import TABLE, Rules

EPS = 1e-6
NETS = {"S": "VSS", "D": "Y", "G": "A", "B": "VSS"}

LOGIC = [("INV_X1", None), ("CHAIN_X1", "cells")]


def device(plan, dims, template, kind, w, l):
    row = plan.nmos if kind == "nmos" else plan.pmos
    return Device("XM0", kind, w, l, NETS, 1.2, row, dims, template)


@pytest.fixture(params=LOGIC, ids=[name for name, _ in LOGIC])
def logic(request, build_cell, cases):
    name, folder = request.param
    if folder is None:
        return build_cell(name)
    return build_cell(name, cases / folder)


def inside(rect, box):
    x0, y0, x1, y1 = box
    return rect.x0 >= x0 - EPS and rect.y0 >= y0 - EPS and \
        rect.x1 <= x1 + EPS and rect.y1 <= y1 + EPS


def abs_hole(unit):
    x0, y0, x1, y1 = unit.hole
    ya, yb = unit.to_abs_y(y0), unit.to_abs_y(y1)
    return x0, min(ya, yb), x1, max(ya, yb)


def ring_sides(unit, width):
    """Bottom, top, left and right strips of a ring, with their sort axis."""
    rx0, ry0, rx1, ry1 = unit.abs_ring
    return {"bottom": ((rx0, ry0, rx1, ry0 + width), "x"),
            "top":    ((rx0, ry1 - width, rx1, ry1), "x"),
            "left":   ((rx0, ry0, rx0 + width, ry1), "y"),
            "right":  ((rx1 - width, ry0, rx1, ry1), "y")}


def side_gaps(cell, unit, width):
    gaps = {}
    contacts = cell.shapes.on("Cont")
    for side, (box, axis) in ring_sides(unit, width).items():
        edges = sorted(c.x0 if axis == "x" else c.y0
                       for c in contacts if inside(c, box))
        gaps[side] = [round(b - a, 4) for a, b in zip(edges, edges[1:])]
    return gaps


# ---- device limits ---------------------------------------------------------
@pytest.mark.parametrize("kind, w", [("nmos", 0.6), ("pmos", 1.4),
                                     ("pmos", 0.605), ("nmos", 0.30)])
def test_width_within_limits(plan, dims, template, kind, w):
    assert device(plan, dims, template, kind, w, 0.45).w == w


@pytest.mark.parametrize("kind, w", [("nmos", 0.605), ("pmos", 1.405),
                                     ("nmos", 1.4)])
def test_width_past_finger_limit(plan, dims, template, kind, w):
    with pytest.raises(DeviceError, match=f"wider than the {kind} finger"):
        device(plan, dims, template, kind, w, 0.45)


def test_width_without_contact(plan, dims, template):
    with pytest.raises(DeviceError, match="holds no contact"):
        device(plan, dims, template, "nmos", 0.295, 0.45)


@pytest.mark.parametrize("kind, l", [("nmos", 0.45), ("pmos", 0.40)])
def test_length_at_kit_minimum(plan, dims, template, kind, l):
    assert device(plan, dims, template, kind, 0.6, l).l == l


@pytest.mark.parametrize("kind, l", [("nmos", 0.445), ("pmos", 0.395),
                                     ("nmos", 0.40)])
def test_length_below_kit_minimum(plan, dims, template, kind, l):
    with pytest.raises(DeviceError, match="below the kit"):
        device(plan, dims, template, kind, 0.6, l)


def test_unknown_kind(plan, dims, template):
    with pytest.raises(DeviceError, match="unknown device kind"):
        Device("XM0", "jfet", 0.6, 0.45, NETS, 1.2, plan.nmos, dims,
               template)


# ---- ring gaps take the largest rule ---------------------------------------
@pytest.mark.parametrize("changes, expected", [
    ({"act_space": 1.0},            1.0),
    ({"psd_encl_pact_nwell": 0.9},  0.93),
    ({"psd_to_nact": 0.8},          0.83),
])
def test_gap_side(dims, changes, expected):
    assert replace(dims, **changes).gap_side() == pytest.approx(expected)


@pytest.mark.parametrize("changes, expected", [
    ({"endcap": 1.0},               1.07),
    ({"act_space": 1.2},            1.2),
    ({"psd_to_ngate": 1.0},         1.03),
    ({"psd_encl_pgate": 0.9},       0.93),
])
def test_gap_far(dims, changes, expected):
    assert replace(dims, **changes).gap_far() == pytest.approx(expected)


@pytest.mark.parametrize("changes, expected", [
    ({"poly_encl_cont": 0.5},       0.87),
    ({"m1_space": 1.0},             1.345),
    ({"psd_to_ngate": 1.0},         1.03),
    ({"psd_encl_pgate": 0.9},       0.93),
])
def test_gap_pad(dims, template, changes, expected):
    gap = replace(dims, **changes).gap_pad(template.ring_width)
    assert gap == pytest.approx(expected)


# ---- floorplan limits ------------------------------------------------------
def test_floorplan_trunks(plan, template):
    assert plan.trunks
    for y in plan.trunks:
        assert y / template.track_pitch == pytest.approx(
            round(y / template.track_pitch))
        assert y - plan.trunk_width / 2 >= plan.channel_lo - EPS
        assert y + plan.trunk_width / 2 <= plan.channel_hi + EPS
    assert plan.nmos.y1 < plan.channel_lo < plan.channel_hi < plan.pmos.y0


@pytest.mark.parametrize("field, good, bad, message", [
    ("ring_margin", 0.105, 0.10,  "below half of Act.b"),
    ("ring_width",  0.30,  0.295, "cannot hold a contact"),
    ("rail_width",  0.255, 0.245, "rails do not reach"),
    ("height",      6.56,  6.555, "too short"),
])
def test_floorplan_limit(rules, template, field, good, bad, message):
    floorplan.build(rules, replace(template, **{field: good}))
    with pytest.raises(FloorplanError, match=message):
        floorplan.build(rules, replace(template, **{field: bad}))


@pytest.mark.parametrize("grid", [0.001, 0.01])
def test_floorplan_rejects_other_grid(tmp_path, template, grid):
    path = tmp_path / "nokit" / TABLE
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"drc_rules": {"grid": grid}}))
    rules = Rules(kit="nokit", pdk_root=tmp_path)
    with pytest.raises(FloorplanError, match=f"kit grid {grid} um"):
        floorplan.build(rules, template)


# ---- contact rows ----------------------------------------------------------
PITCH, SIZE, START = 0.34, 0.16, 0.195


def row_for(span):
    return contact_row(START, START + SIZE + span, SIZE, PITCH)


@pytest.mark.parametrize("span, count", [
    (-0.005, 0), (0.0, 1), (0.335, 1), (0.34, 2), (0.345, 2),
    (0.675, 2), (0.68, 3), (0.685, 3), (1.695, 5), (1.70, 6), (1.705, 6),
])
def test_contact_count(span, count):
    assert len(row_for(span)) == count


def test_single_contact_is_centred():
    assert row_for(0.1) == [round(START + 0.05, 4)]


@pytest.mark.parametrize("span", [0.345, 0.675, 0.685, 1.82])
def test_contact_row_one_wider_gap(span):
    edges = row_for(span)
    gaps = [round(b - a, 4) for a, b in zip(edges, edges[1:])]
    assert edges[0] == START
    assert edges[-1] == round(START + span, 4)
    assert gaps.count(PITCH) == len(gaps) - 1
    assert PITCH < max(gaps) < 2 * PITCH


def test_contact_row_sweep():
    for step in range(0, 3 * 68 + 1):
        span = round(step * 0.005, 4)
        edges = row_for(span)
        gaps = [round(b - a, 4) for a, b in zip(edges, edges[1:])]
        assert len(edges) == math.floor(span / PITCH + EPS) + 1, span
        if len(edges) > 1:
            assert edges[0] == START, span
            assert edges[-1] == round(START + span, 4), span
        assert all(PITCH - EPS <= gap < 2 * PITCH for gap in gaps), span
        assert sum(gap > PITCH + EPS for gap in gaps) <= 1, span


# ---- ring geometry ---------------------------------------------------------
def test_inverter_outline(inverter, template):
    assert (inverter.width, inverter.height, inverter.sites) == (2.4, 6.72, 5)
    assert [unit.kind for unit in inverter.devices] == ["nmos", "pmos"]


def test_rings_clear_cell_edges(logic, template):
    margin = template.ring_margin
    for unit in logic.devices:
        x0, y0, x1, y1 = unit.abs_ring
        assert x0 >= margin - EPS and y0 >= margin - EPS, unit.name
        assert x1 <= logic.width - margin + EPS, unit.name
        assert y1 <= logic.height - margin + EPS, unit.name
    for rect in logic.shapes.on("Activ"):
        assert rect.x0 >= margin - EPS and rect.y0 >= margin - EPS
        assert rect.x1 <= logic.width - margin + EPS
        assert rect.y1 <= logic.height - margin + EPS


def test_rings_are_closed(logic, template):
    width = template.ring_width
    for unit in logic.devices:
        supply = unit.nets["B"]
        ring = [r for r in logic.shapes.on("Activ")
                if r.net == supply and inside(r, unit.abs_ring)]
        x0, y0, x1, y1 = unit.abs_ring
        x0, y0, x1, y1 = x0 + width / 2, y0 + width / 2, \
            x1 - width / 2, y1 - width / 2
        steps = int(round((x1 - x0) / 0.005)), int(round((y1 - y0) / 0.005))
        points = [(x0 + i * 0.005, y) for i in range(steps[0] + 1)
                  for y in (y0, y1)]
        points += [(x, y0 + j * 0.005) for j in range(steps[1] + 1)
                   for x in (x0, x1)]
        for x, y in points:
            assert any(r.x0 - EPS <= x <= r.x1 + EPS and
                       r.y0 - EPS <= y <= r.y1 + EPS for r in ring), \
                f"{unit.name}: ring Activ open at ({x:.3f}, {y:.3f})"

        hx0, hy0, hx1, hy1 = abs_hole(unit)
        for r in ring:
            assert r.x1 <= hx0 + EPS or r.x0 >= hx1 - EPS or \
                r.y1 <= hy0 + EPS or r.y0 >= hy1 - EPS, unit.name


def test_one_gate_per_ring(logic):
    gates = logic.shapes.on("GatPoly")
    assert len(gates) == len(logic.devices)
    for unit in logic.devices:
        held = [g for g in gates if inside(g, abs_hole(unit))]
        assert len(held) == 1, unit.name


def test_ring_contact_pitch(logic, template, dims):
    pitch = dims.cont + dims.cont_space
    for unit in logic.devices:
        for side, gaps in side_gaps(logic, unit, template.ring_width).items():
            where = f"{unit.name} {side}"
            assert len(gaps) >= 2, where
            assert min(gaps) >= pitch - EPS, where
            assert sum(gap > pitch + EPS for gap in gaps) <= 1, where
            assert max(gaps) < 2 * pitch, where


@pytest.mark.xfail(strict=True, reason="listed miss (signoff/pending "
                   "plan:rule:ring_contact_pitch): the one wider gap that "
                   "contact_row leaves in a ring side (0.49 um in INV_X1) "
                   "exceeds hardening.ring_contact_pitch_max of 0.34 um")
def test_ring_contact_pitch_max(inverter, template):
    for unit in inverter.devices:
        for side, gaps in side_gaps(inverter, unit,
                                    template.ring_width).items():
            assert max(gaps) <= template.ring_contact_pitch_max + EPS, \
                f"{unit.name} {side}: {max(gaps)} um"


def test_routing_layers_clear_rails(logic, template):
    low, high = template.rail_keepout, template.height - template.rail_keepout
    drawn = [r for r in logic.shapes.rects
             if r.layer in ("Metal2", "Metal2.pin", "Via1")]
    assert drawn
    for rect in drawn:
        assert rect.y0 >= low - EPS and rect.y1 <= high + EPS, rect


# ---- rings side by side ----------------------------------------------------
def gap_between(a, b):
    dx = max(0.0, b[0] - a[2], a[0] - b[2])
    dy = max(0.0, b[1] - a[3], a[1] - b[3])
    return math.hypot(dx, dy)


def test_rings_in_a_row_are_spaced(logic, dims):
    for kind in ("nmos", "pmos"):
        rings = sorted(u.abs_ring for u in logic.devices if u.kind == kind)
        for left, right in zip(rings, rings[1:]):
            assert right[0] - left[2] >= dims.act_space - EPS


def test_drain_spacing_between_signal_nets(logic, template):
    def activ(unit):
        x0, y0, x1, y1 = unit.act
        ya, yb = unit.to_abs_y(y0), unit.to_abs_y(y1)
        return x0, min(ya, yb), x1, max(ya, yb)

    def signals(unit):
        return {unit.nets[t] for t in "SD"} - {"VDD", "VSS"}

    units = logic.devices
    for i, a in enumerate(units):
        for b in units[i + 1:]:
            if signals(a) and signals(b) and signals(a) != signals(b):
                assert gap_between(activ(a), activ(b)) >= \
                    template.drain_spacing - EPS, (a.name, b.name)
