# ----------------------------------------------------------------------------
# test_device.py : ringed hv devices, floorplan and ring geometry
# ----------------------------------------------------------------------------
import json
import math
import shutil
from dataclasses import replace

import pytest

from atvorn.layout import floorplan
from atvorn.layout.device import (Device, DeviceError, DeviceRules,
                                  contact_row, finger_pitch, ring_extent)
from atvorn.layout.floorplan import FloorplanError
from atvorn.layout.rules import TABLE, Rules

EPS = 1e-6
NETS = {"S": "VSS", "D": "Y", "G": "A", "B": "VSS"}

LOGIC = [("INV_X1", None), ("NAND2_X1", None), ("NOR2_X1", None),
         ("CHAIN_X1", "cells")]


def device(plan, dims, template, kind, w, l, ng=1, nets=NETS):
    row = plan.nmos if kind == "nmos" else plan.pmos
    return Device("XM0", kind, w, l, nets, 1.2, row, dims, template, ng=ng)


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


@pytest.mark.parametrize("kind, l", [("nmos", 0.495), ("pmos", 0.405),
                                     ("nmos", 0.585)])
def test_length_off_the_gate_grid(plan, dims, template, kind, l):
    with pytest.raises(DeviceError, match="off the grid"):
        device(plan, dims, template, kind, 0.6, l)


@pytest.mark.parametrize("kind, l", [("nmos", 0.50), ("pmos", 0.44),
                                     ("nmos", 0.59)])
def test_drawn_gate_length(plan, dims, template, kind, l):
    drawn = device(plan, dims, template, kind, 0.6, l)
    gates = [rect for rect in drawn.shapes().rects if rect.layer == "GatPoly"]
    assert gates and all(abs(rect.x1 - rect.x0 - l) < EPS for rect in gates)


@pytest.mark.parametrize("kind, w, ng", [("nmos", 1.2, 2), ("pmos", 2.8, 2),
                                         ("nmos", 2.4, 4), ("pmos", 4.2, 3)])
def test_fingers_within_limits(plan, dims, template, kind, w, ng):
    unit = device(plan, dims, template, kind, w, 0.45, ng)
    assert unit.finger_w * ng == pytest.approx(w)


@pytest.mark.parametrize("kind, w, ng, message", [
    ("nmos", 1.21, 2, "finger W 0.605 um is wider than the nmos finger"),
    ("pmos", 2.81, 2, "finger W 1.405 um is wider than the pmos finger"),
    ("nmos", 1.205, 2, "off the 5 nm grid"),
    ("nmos", 0.59, 2, "finger W 0.295 um holds no contact"),
    ("nmos", 0.6, 0, "finger count 0"),
])
def test_fingers_past_limits(plan, dims, template, kind, w, ng, message):
    with pytest.raises(DeviceError, match=message):
        device(plan, dims, template, kind, w, 0.45, ng)


@pytest.mark.parametrize("l, pitch", [(0.45, 0.96), (0.58, 0.96),
                                      (0.585, 1.92)])
def test_finger_pitch_in_whole_track_pairs(dims, template, l, pitch):
    assert finger_pitch(l, dims, template) == pytest.approx(pitch)


def test_finger_layout(plan, dims, template):
    unit = device(plan, dims, template, "nmos", 1.2, 0.45, 2,
                  {"S": "n1", "D": "Y", "G": "A", "B": "VSS"})
    assert unit.gate_xs == [1.2, 2.16]
    assert [c[0] for c in unit.columns] == ["S", "D", "S"]
    assert unit.columns[1][1] == pytest.approx(1.68)
    gates = unit.local.on("GatPoly")
    assert len(gates) == 2 and all(g.width == 0.45 for g in gates)
    assert len(unit.local.on("Activ")) == 5
    left, right = ring_extent(0.45, 2, dims, template)
    assert (unit.ring[0], unit.ring[2]) == pytest.approx((1.2 - left,
                                                         1.2 + right))
    bars = [r for r in unit.local.on("Metal1")
            if r.net == "A" and r.width > 1.0]
    assert len(bars) == 1
    assert bars[0].y0 - unit.act[3] >= dims.m1_space - EPS
    (inner,) = unit.access("D")
    (outer_left, outer_right) = unit.access("S")
    assert (inner.x, outer_left.x, outer_right.x) == (1.68, 0.72, 2.64)


def test_gate_bar_limit(plan, dims, template):
    bar_gap = round(dims.pad_top - dims.m1_width, 4)
    device(plan, replace(dims, m1_space=bar_gap), template, "nmos", 1.2,
           0.45, 2)
    with pytest.raises(DeviceError, match="gate bar lies within M1.b"):
        device(plan, replace(dims, m1_space=bar_gap + 0.005), template,
               "nmos", 1.2, 0.45, 2)


def test_inner_supply_ties_to_far_side(plan, dims, template):
    unit = device(plan, dims, template, "nmos", 1.2, 0.45, 2,
                  {"S": "Y", "D": "VSS", "G": "A", "B": "VSS"})
    (tie,) = unit.ring_ties("D")
    ring_metal = unit.row.y0 + unit.ring_metal_inner[1]
    assert tie.x0 == pytest.approx(1.68 - dims.cont / 2)
    assert tie.y0 < ring_metal < tie.y1


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_far_access_clears_ring_metal(plan, dims, template, kind):
    w = 0.6 if kind == "nmos" else 1.4
    unit = device(plan, dims, template, kind, w, 0.45)
    (point,) = unit.access("D", "far")
    pad = point.rects[0]
    ring_metal = unit.to_abs_y(unit.ring_metal_inner[1])
    gap = pad.y0 - ring_metal if kind == "nmos" else ring_metal - pad.y1
    assert gap == pytest.approx(dims.m1_space)
    assert [r.layer for r in point.rects][-1] == "Via1"


def test_gate_has_no_far_access(plan, dims, template):
    unit = device(plan, dims, template, "nmos", 0.6, 0.45)
    with pytest.raises(DeviceError, match="no far access"):
        unit.access("G", "far")


def test_unknown_kind(plan, dims, template):
    with pytest.raises(DeviceError, match="unknown device kind"):
        Device("XM0", "jfet", 0.6, 0.45, NETS, 1.2, plan.nmos, dims,
               template)


# ---- made-up rule tables ---------------------------------------------------
def made_up_kit(root, cases, template, name):
    path = root / "nokit" / TABLE
    path.parent.mkdir(parents=True)
    shutil.copy(cases / "rules" / name, path)
    rules = Rules(kit="nokit", pdk_root=root)
    return floorplan.build(rules, template), DeviceRules.from_rules(rules)


def gate_parts(unit):
    """Gate poly, contact, Metal1 pad and Via1 of a single-finger device."""
    (poly,) = unit.shapes().on("GatPoly")
    (pad,) = [r for r in unit.inner_metal() if r.net == unit.nets["G"]]
    (point,) = unit.access("G")
    (via,) = point.rects
    (contact,) = [c for c in unit.shapes().on("Cont")
                  if inside(c, (via.x0, via.y0, via.x1, via.y1))]
    return poly, contact, pad, via


# The kit's M1.d sets the gate pad at 0.43 um. The made-up table lowers M1.d
# until the Via1 endcaps set it instead.
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("table, height", [
    (None,                          0.43),
    ("made_up_gate_pad_binds.json", 0.29),
])
def test_gate_pad_height(tmp_path, cases, plan, dims, template, kind, table,
                         height):
    if table is not None:
        plan, dims = made_up_kit(tmp_path, cases, template, table)
    unit = device(plan, dims, template, kind, 0.6, 0.45)
    _, _, pad, via = gate_parts(unit)

    assert pad.height == pytest.approx(height)
    assert via.y0 - pad.y0 >= dims.m1_endcap_via - EPS
    assert pad.y1 - via.y1 >= dims.m1_endcap_via - EPS
    assert via.x0 - pad.x0 >= dims.m1_encl_via - EPS
    assert pad.x1 - via.x1 >= dims.m1_encl_via - EPS
    assert pad.width * pad.height >= dims.m1_area - EPS


# The made-up table lowers Gat.a3 and Gat.a4 below Cnt.a + 2 Cnt.d, so the
# gate contact sets the least L. The sum is 0.30000000000000004 in floating
# point, and L = 0.30 must still pass.
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_gate_contact_sets_least_length(tmp_path, cases, template, kind):
    plan, dims = made_up_kit(tmp_path, cases, template,
                             "made_up_gate_contact_binds.json")
    unit = device(plan, dims, template, kind, 0.6, 0.30)
    poly, contact, _, _ = gate_parts(unit)
    assert poly.width == pytest.approx(0.30)
    assert contact.x0 - poly.x0 == pytest.approx(dims.poly_encl_cont)
    assert poly.x1 - contact.x1 == pytest.approx(dims.poly_encl_cont)

    with pytest.raises(DeviceError, match="L 0.295 um cannot hold a gate "
                       "contact"):
        device(plan, dims, template, kind, 0.6, 0.295)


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
    ("height",      7.56,  7.555, "NW.e1: bands.nwell_bottom"),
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


@pytest.mark.parametrize("span, first", [
    (0.34, 0.0), (0.345, 0.0), (0.35, 0.005), (0.675, 0.165),
    (0.685, 0.0025), (1.82, 0.06)])
def test_contact_row_is_centred(span, first):
    edges = row_for(span)
    gaps = [round(b - a, 4) for a, b in zip(edges, edges[1:])]
    assert gaps == [PITCH] * (len(edges) - 1)
    near = round(edges[0] - START, 4)
    far = round(START + span - edges[-1], 4)
    assert near == pytest.approx(first, abs=0.0025 + EPS)
    assert 0 <= far - near <= 0.005 + EPS


def test_contact_row_sweep():
    for step in range(0, 3 * 68 + 1):
        span = round(step * 0.005, 4)
        edges = row_for(span)
        gaps = [round(b - a, 4) for a, b in zip(edges, edges[1:])]
        assert len(edges) == math.floor(span / PITCH + EPS) + 1, span
        assert all(abs(gap - PITCH) < EPS for gap in gaps), span
        near = round(edges[0] - START, 4)
        far = round(START + span - edges[-1], 4)
        assert near >= -EPS and 0 <= far - near <= 0.005 + EPS, span
        assert all(abs(e / 0.005 - round(e / 0.005)) < 1e-6
                   for e in edges), span


# ---- ring geometry ---------------------------------------------------------
def test_inverter_outline(inverter, template):
    assert (inverter.width, inverter.height, inverter.sites) == (2.4, 7.56, 5)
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


def test_one_device_per_ring(logic):
    gates = logic.shapes.on("GatPoly")
    assert len(gates) == sum(unit.ng for unit in logic.devices)
    for unit in logic.devices:
        held = [g for g in gates if inside(g, abs_hole(unit))]
        assert len(held) == unit.ng, unit.name


def test_ring_contact_pitch(logic, template, dims):
    pitch = dims.cont + dims.cont_space
    for unit in logic.devices:
        for side, gaps in side_gaps(logic, unit, template.ring_width).items():
            where = f"{unit.name} {side}"
            assert len(gaps) >= 2, where
            assert min(gaps) >= pitch - EPS, where
            assert sum(gap > pitch + EPS for gap in gaps) <= 1, where
            assert max(gaps) < 2 * pitch, where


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


@pytest.mark.parametrize("limit, fits", [(0.34, True), (0.335, False)])
def test_ring_contact_pitch_limit_of_the_spec(plan, dims, template, limit,
                                              fits):
    spec = replace(template, ring_contact_pitch_max=limit)
    if fits:
        device(plan, dims, spec, "nmos", 0.6, 0.45)
        return
    with pytest.raises(DeviceError, match="least contact pitch 0.34 um is "
                       "above hardening.ring_contact_pitch_max 0.335 um"):
        device(plan, dims, spec, "nmos", 0.6, 0.45)
