# ----------------------------------------------------------------------------
# device.py : one hv transistor alone in its own guard ring
# ----------------------------------------------------------------------------
"""sg13_hv_nmos / sg13_hv_pmos inside a closed ptap1 / ntap1 ring.

The device is built in a local frame with its gate contacts toward the
routing channel (up) and mirrored for the pmos row, whose channel lies
below it. Fingers share one Activ island in the kit's S G D G S order.
"""

import math
from dataclasses import dataclass
from typing import NamedTuple

from atvorn.layout.geometry import (GRID, Rect, Shapes, snap, snap_down,
                                    snap_up)


class DeviceError(ValueError):
    pass


# ---- dimensions from the rule table ----------------------------------------
@dataclass(frozen=True)
class DeviceRules:
    cont: float
    cont_space: float
    act_encl_cont: float
    cont_to_gate: float
    poly_encl_cont: float
    cont_poly_to_act: float
    endcap: float
    poly_to_act: float
    act_space: float
    m1_width: float
    m1_space: float
    m1_area: float
    m1_endcap: float
    via: float
    via_space: float
    m1_encl_via: float
    m1_endcap_via: float
    m2_encl_via: float
    m2_endcap_via: float
    m2_width: float
    m2_space: float
    m2_area: float
    psd_encl_ptap: float
    psd_to_nact: float
    psd_encl_pact_nwell: float
    psd_to_nact_nwell: float
    psd_encl_pgate: float
    psd_to_ngate: float
    nwell_encl_pact: float
    nwell_to_nact: float
    nwell_encl_ntap: float
    nwell_to_ptap: float
    tgo_over_act: float
    min_l_n: float
    min_l_p: float

    @classmethod
    def from_rules(cls, rules):
        return cls(
            cont=rules["Cnt_a"], cont_space=rules["Cnt_b"],
            act_encl_cont=rules["Cnt_c"], cont_to_gate=rules["Cnt_f"],
            poly_encl_cont=rules["Cnt_d"], cont_poly_to_act=rules["Cnt_e"],
            endcap=rules["Gat_c"], poly_to_act=rules["Gat_d"],
            act_space=rules["Act_b"],
            m1_width=rules["M1_a"], m1_space=rules["M1_b"],
            m1_area=rules["M1_d"], m1_endcap=rules["M1_c1"],
            via=rules["V1_a"], via_space=rules["V1_b"],
            m1_encl_via=rules["V1_c"], m1_endcap_via=rules["V1_c1"],
            m2_encl_via=rules["Mn_c"], m2_endcap_via=rules["V1_c1"],
            m2_width=rules["Mn_a"], m2_space=rules["Mn_b"],
            m2_area=rules["Mn_d"],
            psd_encl_ptap=rules["pSD_c1"], psd_to_nact=rules["pSD_d"],
            psd_encl_pact_nwell=rules["pSD_c"],
            psd_to_nact_nwell=rules["pSD_d1"],
            psd_encl_pgate=rules["pSD_i1"], psd_to_ngate=rules["pSD_j1"],
            nwell_encl_pact=rules["NW_c1"], nwell_to_nact=rules["NW_d1"],
            nwell_encl_ntap=rules["NW_e1"], nwell_to_ptap=rules["NW_f1"],
            tgo_over_act=rules["TGO_a"],
            min_l_n=rules["Gat_a3"], min_l_p=rules["Gat_a4"])

    # ---- derived spacings ----
    @property
    def diff_end(self):
        """Activ beyond the gate on each side of a single finger."""
        return self.act_encl_cont + self.cont + self.cont_to_gate

    @property
    def least_w(self):
        """Narrowest finger, one contact wide with its Activ enclosure.

        This equals the kit's least W of both hv devices, which its rule
        table does not hold."""
        return round(self.cont + 2 * self.act_encl_cont, 6)

    @property
    def gate_to_column(self):
        """Gate edge to source/drain contact centre."""
        return self.cont_to_gate + self.cont / 2

    @property
    def pad_half_x(self):
        return self.via / 2 + self.m1_encl_via

    @property
    def pad_top(self):
        """Top of the gate contact's Metal1 pad above the device Activ."""
        centre = self.cont_poly_to_act + self.cont / 2
        return centre + self.via / 2 + self.m1_endcap_via

    @property
    def pad_height(self):
        """Gate pad length along the gate, enough for Metal1 area."""
        least = self.via + 2 * self.m1_endcap_via
        area = self.m1_area / (2 * self.pad_half_x)
        return snap_up(max(least, area))

    @property
    def poly_top(self):
        return self.cont_poly_to_act + self.cont + self.poly_encl_cont

    def ring_metal_inset(self, ring_width):
        return (ring_width - self.cont - 2 * self.m1_endcap) / 2

    def gap_side(self):
        """Device Activ to ring Activ across the channel direction."""
        return max(self.act_space,
                   self.psd_encl_pact_nwell + self.psd_to_nact_nwell,
                   self.psd_to_nact + self.psd_encl_ptap)

    def gap_far(self):
        """Device Activ to ring Activ on the side away from the channel."""
        return max(self.endcap + self.poly_to_act, self.act_space,
                   self.psd_to_ngate + self.psd_encl_ptap,
                   self.psd_encl_pgate + self.psd_to_nact_nwell)

    def gap_pad(self, ring_width):
        """Device Activ to ring Activ on the gate contact side."""
        metal = self.pad_top + self.m1_space - \
            self.ring_metal_inset(ring_width)
        return max(self.poly_top + self.poly_to_act, metal,
                   self.psd_to_ngate + self.psd_encl_ptap,
                   self.psd_encl_pgate + self.psd_to_nact_nwell)


# ---- contact rows ----------------------------------------------------------
def contact_row(start, stop, size, pitch):
    """Contact lower edges at exactly the pitch, centred from start to stop.

    The remainder of a length that is no multiple of the pitch lies at the
    two ends. Where it is an odd number of grid steps, the far end takes
    the extra step.
    """
    span = stop - start - size
    if span < -1e-9:
        return []
    count = int(math.floor(span / pitch + 1e-9)) + 1
    first = start + snap_down((span - (count - 1) * pitch) / 2)
    return [snap(first + i * pitch) for i in range(count)]


# ---- fingers ---------------------------------------------------------------
class Split(NamedTuple):
    w: float
    ng: int

    @property
    def finger(self):
        return round(self.w / self.ng, 6)


def least_fingers(w, limit, least, grid=GRID):
    """Drawn W and count of the fewest equal fingers no wider than the
    limit and no narrower than the least width.

    A W with no equal split on the grid is rounded up to the next one at
    that count, by less than one grid step per finger.
    """
    for name, value in (("W", w), ("finger limit", limit),
                        ("least width", least), ("grid", grid)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value <= 0:
            raise DeviceError(f"{name} {value!r} um must be a positive "
                              "number")
    widest = math.floor(limit / grid + 1e-6)
    if widest * grid < least - 1e-9:
        raise DeviceError(f"finger limit {limit} um is below the least "
                          f"width {least} um")
    ng = max(1, math.ceil(w / grid / widest - 1e-6))
    finger = round(min(math.ceil(w / grid / ng - 1e-6), widest) * grid, 6)
    if finger < least - 1e-9:
        raise DeviceError(f"W {w} um splits into fingers of {finger:g} um "
                          f"(ng {ng}), below the least width {least} um")
    return Split(round(ng * finger, 6), ng)


# ---- finger pitch and ring extent ------------------------------------------
def finger_pitch(l, dims, template):
    """Gate pitch of an even number of tracks, so that inner columns sit on
    tracks and their Via1 needs no stub."""
    least = max(l + 2 * dims.cont_to_gate + dims.cont,
                4 * dims.pad_half_x + 2 * dims.m1_space)
    step = 2 * template.pin_pitch
    return snap(step * math.ceil(least / step - 1e-9))


def ring_extent(l, ng, dims, template):
    """Ring edges left of the first gate and right of it."""
    side = l / 2 + dims.diff_end + dims.gap_side() + template.ring_width
    return side, (ng - 1) * finger_pitch(l, dims, template) + side


# ---- one ringed device -----------------------------------------------------
@dataclass(frozen=True)
class Access:
    """One Via1 reaching a terminal, with the Metal1 drawn to it."""
    device: str
    terminal: str
    net: str
    x: float
    y: float
    side: str            # near (channel side) or far
    rects: tuple


class Device:
    """An hv transistor of one or more fingers and its ring, in a cell.

    nets["S"] is the terminal of the leftmost column. Columns alternate S
    and D from left to right, so with an even finger count both outer
    columns are S.
    """

    def __init__(self, name, kind, w, l, nets, gate_x, row, dims, template,
                 ng=1):
        if kind not in ("nmos", "pmos"):
            raise DeviceError(f"{name}: unknown device kind {kind}")
        if not isinstance(ng, int) or ng < 1:
            raise DeviceError(f"{name}: finger count {ng!r} is not a whole "
                              "number of at least 1")
        limit = template.nmos_finger_max if kind == "nmos" \
            else template.pmos_finger_max
        min_l = dims.min_l_n if kind == "nmos" else dims.min_l_p
        finger = snap(w / ng)
        if abs(finger * ng - w) > 1e-6:
            raise DeviceError(f"{name}: W {w} um in {ng} fingers is off the "
                              "5 nm grid")
        if finger > limit + 1e-9:
            raise DeviceError(f"{name}: finger W {finger} um is wider than "
                              f"the {kind} finger limit {limit} um")
        if finger < dims.least_w - 1e-9:
            raise DeviceError(f"{name}: finger W {finger} um holds no "
                              "contact")
        if l < min_l - 1e-9:
            raise DeviceError(f"{name}: L {l} um is below the kit's {min_l} um")
        if l < dims.cont + 2 * dims.poly_encl_cont - 1e-9:
            raise DeviceError(f"{name}: L {l} um cannot hold a gate contact")
        # A gate is centred on its grid point, so an L of an odd number of
        # grid steps would be drawn one step longer than the netlist says.
        if abs(l / (2 * GRID) - round(l / (2 * GRID))) > 1e-6:
            raise DeviceError(f"{name}: L {l} um is no whole number of "
                              f"{2 * GRID:g} um, so a centred gate would be "
                              "drawn off the grid")
        self.name, self.kind, self.w, self.l = name, kind, w, l
        self.ng, self.finger_w = ng, finger
        self.nets = dict(nets)
        self.gate_x = snap(gate_x)
        self.row = row
        self.dims = dims
        self.template = template
        self.finger_pitch = finger_pitch(l, dims, template)
        self.gate_xs = [snap(self.gate_x + i * self.finger_pitch)
                        for i in range(ng)]
        self.local = Shapes()
        self._draw()

    # ---- frame ----
    def to_abs_y(self, y):
        if self.kind == "nmos":
            return snap(self.row.y0 + y)
        return snap(self.row.y1 - y)

    def to_abs(self, rect):
        if self.kind == "nmos":
            return rect.moved(0, self.row.y0)
        return rect.flipped_y(0).moved(0, self.row.y1)

    def shapes(self):
        out = Shapes()
        out.rects = [self.to_abs(rect) for rect in self.local.rects]
        return out

    # ---- geometry ----
    def _draw(self):
        d, t = self.dims, self.template
        rw = t.ring_width
        half = self.l / 2
        first, last = self.gate_xs[0], self.gate_xs[-1]

        # activ and ring outline in the local frame, pad side up
        act_x0 = first - half - d.diff_end
        act_x1 = last + half + d.diff_end
        act_y1 = self.row.act_top
        act_y0 = act_y1 - self.finger_w
        self.act = (snap(act_x0), snap(act_y0), snap(act_x1), snap(act_y1))
        ring_x0 = act_x0 - d.gap_side() - rw
        ring_x1 = act_x1 + d.gap_side() + rw
        self.ring = (snap(ring_x0), 0.0, snap(ring_x1), self.row.height)
        self.hole = (snap(ring_x0 + rw), rw, snap(ring_x1 - rw),
                     snap(self.row.height - rw))
        if act_y0 < self.hole[1] + d.gap_far() - 1e-9:
            raise DeviceError(f"{self.name}: device does not fit its row")

        add = self.local.add
        supply = self.nets["B"]
        add("Activ", act_x0, act_y0, act_x1, act_y1)

        # guard ring activ, contacts and metal on all four sides
        rx0, ry0, rx1, ry1 = self.ring
        hx0, hy0, hx1, hy1 = self.hole
        for x0, y0, x1, y1 in ((rx0, ry0, rx1, hy0), (rx0, hy1, rx1, ry1),
                               (rx0, hy0, hx0, hy1), (hx1, hy0, rx1, hy1)):
            add("Activ", x0, y0, x1, y1, supply)
        inset = d.ring_metal_inset(rw)
        self.ring_sides = [
            add("Metal1", x0 + inset, y0 + inset, x1 - inset, y1 - inset,
                supply)
            for x0, y0, x1, y1 in ((rx0, ry0, rx1, hy0), (rx0, hy1, rx1, ry1),
                                   (rx0, ry0, hx0, ry1), (hx1, ry0, rx1, ry1))]
        pitch = snap(d.cont + d.cont_space)
        if pitch > t.ring_contact_pitch_max + 1e-9:
            raise DeviceError(f"the kit's least contact pitch {pitch} um is "
                              "above hardening.ring_contact_pitch_max "
                              f"{t.ring_contact_pitch_max} um")
        # Corners hold no contact. A corner contact would belong to two
        # sides, and the side it does not align with would get a wider gap.
        edge = d.act_encl_cont
        for x in contact_row(rx0 + rw, rx1 - rw, d.cont, pitch):
            add("Cont", x, ry0 + edge, x + d.cont, ry0 + edge + d.cont)
            add("Cont", x, ry1 - edge - d.cont, x + d.cont, ry1 - edge)
        side_start = ry0 + edge + d.cont + d.cont_space
        side_stop = ry1 - edge - d.cont - d.cont_space
        for y in contact_row(side_start, side_stop, d.cont, pitch):
            add("Cont", rx0 + edge, y, rx0 + edge + d.cont, y + d.cont)
            add("Cont", rx1 - edge - d.cont, y, rx1 - edge, y + d.cont)
        self.ring_metal_inner = (snap(hx0 - inset), snap(hy0 - inset),
                                 snap(hx1 + inset), snap(hy1 + inset))

        # gates: one straight rectangle per finger, pads joined in Metal1
        cy = act_y1 + d.cont_poly_to_act + d.cont / 2
        pad_y1 = act_y1 + d.pad_top
        for gx in self.gate_xs:
            add("GatPoly", gx - half, act_y0 - d.endcap, gx + half,
                act_y1 + d.poly_top)
            add("Cont", gx - d.cont / 2, cy - d.cont / 2, gx + d.cont / 2,
                cy + d.cont / 2)
            add("Metal1", gx - d.pad_half_x, pad_y1 - d.pad_height,
                gx + d.pad_half_x, pad_y1, self.nets["G"])
        if self.ng > 1:
            bar_y0 = pad_y1 - d.m1_width
            if bar_y0 - act_y1 < d.m1_space - 1e-9:
                raise DeviceError(f"{self.name}: gate bar lies within M1.b "
                                  "of the source and drain pads")
            add("Metal1", first - d.pad_half_x, bar_y0, last + d.pad_half_x,
                pad_y1, self.nets["G"])
        self.gate_via = (self.gate_x, snap(cy))

        # source and drain contact columns, grown away from the channel
        column_len = snap_up(max(self.finger_w, d.m1_area / d.cont))
        col_y0 = act_y1 - column_len
        xs = [first - half - d.gate_to_column]
        xs += [(a + b) / 2 for a, b in zip(self.gate_xs, self.gate_xs[1:])]
        xs += [last + half + d.gate_to_column]
        self.columns = []
        for index, x in enumerate(xs):
            terminal = "S" if index % 2 == 0 else "D"
            cx = snap(x)
            add("Metal1", cx - d.cont / 2, col_y0, cx + d.cont / 2, act_y1,
                self.nets[terminal])
            for y in contact_row(act_y0 + edge, act_y1 - edge, d.cont,
                                 d.cont + d.cont_space):
                add("Cont", cx - d.cont / 2, y, cx + d.cont / 2, y + d.cont)
            self.columns.append((terminal, cx, snap(col_y0), snap(act_y1)))

        # implants and wells local to the device
        if self.kind == "pmos":
            ext_x = d.psd_encl_pact_nwell
            ext_y = d.psd_encl_pgate
            add("pSD", act_x0 - ext_x, act_y0 - ext_y, act_x1 + ext_x,
                act_y1 + ext_y)

    # ---- terminal access ----
    def _column_track(self, index, cx):
        """Track of a column's Via1: its own x for an inner column, the
        nearest track outward for an outer one."""
        t, d = self.template, self.dims
        position = (cx - t.pin_offset) / t.pin_pitch
        if 0 < index < self.ng:
            if not t.is_pin_track(cx):
                raise DeviceError(f"{self.name}: inner column at {cx} um is "
                                  "off the Metal2 tracks")
            return cx
        outward = -1 if index == 0 else 1
        track = math.floor(position + 1e-6) if outward < 0 \
            else math.ceil(position - 1e-6)
        x = t.pin_x(track)
        half_x = d.via / 2 + d.m1_encl_via
        reach = (cx - self.ring_metal_inner[0] - d.m1_space - half_x
                 if outward < 0 else
                 self.ring_metal_inner[2] - d.m1_space - half_x - cx)
        if abs(x - cx) > reach + 1e-6:
            raise DeviceError(f"{self.name}: no track within reach of its "
                              f"column at {cx} um")
        return x

    def far_y(self):
        """Local height of a far Via1, clear of the ring metal."""
        d = self.dims
        return snap_up(self.ring_metal_inner[1] + d.m1_space + d.via / 2 +
                       d.m1_endcap_via)

    def access(self, terminal, side="near"):
        """Via1 points of a terminal, in absolute coordinates."""
        d = self.dims
        net = self.nets[terminal]
        hv = d.via / 2
        if terminal == "G":
            if side != "near":
                raise DeviceError(f"{self.name}: a gate has no far access")
            x, y = self.gate_via
            via = Rect("Via1", x - hv, y - hv, x + hv, y + hv, net)
            return [Access(self.name, "G", net, x, self.to_abs_y(y), side,
                           (self.to_abs(via),))]
        points = []
        half_x = hv + d.m1_encl_via
        half_y = hv + d.m1_endcap_via
        for index, (name, cx, c0, c1) in enumerate(self.columns):
            if name != terminal:
                continue
            x = self._column_track(index, cx)
            y = snap(self.act[3] - half_y) if side == "near" \
                else self.far_y()
            drawn = [Rect("Metal1", min(x - half_x, cx - d.cont / 2),
                          y - half_y, max(x + half_x, cx + d.cont / 2),
                          y + half_y, net)]
            if side == "far" and y < c0:
                drawn.append(Rect("Metal1", cx - d.cont / 2, y, cx +
                                  d.cont / 2, c0, net))
            drawn.append(Rect("Via1", x - hv, y - hv, x + hv, y + hv, net))
            points.append(Access(self.name, terminal, net, x,
                                 self.to_abs_y(y), side,
                                 tuple(self.to_abs(r) for r in drawn)))
        return points

    def column_points(self, terminal):
        """Absolute centre of each contact column of a terminal."""
        return [(cx, self.to_abs_y(snap((c0 + c1) / 2)))
                for name, cx, c0, c1 in self.columns if name == terminal]

    def inner_metal(self):
        """Absolute Metal1 of the device inside its ring: source and drain
        columns, gate pads and the bar that joins them."""
        sides = {id(rect) for rect in self.ring_sides}
        return [self.to_abs(rect) for rect in self.local.rects
                if rect.layer == "Metal1" and id(rect) not in sides]

    def ring_metal(self):
        """Absolute Metal1 of the four ring sides."""
        return [self.to_abs(rect) for rect in self.ring_sides]

    def ring_ties(self, terminal):
        """Absolute Metal1 joining each column of a terminal to its ring:
        sideways for an outer column, to the far side for an inner one."""
        d = self.dims
        inner = self.ring_metal_inner
        ties = []
        for index, (name, cx, c0, c1) in enumerate(self.columns):
            if name != terminal:
                continue
            if index == 0:
                box = (inner[0] - d.cont / 2, c0, cx + d.cont / 2, c1)
            elif index == self.ng:
                box = (cx - d.cont / 2, c0, inner[2] + d.cont / 2, c1)
            else:
                box = (cx - d.cont / 2, inner[1] - d.cont / 2,
                       cx + d.cont / 2, c1)
            ties.append(self.to_abs(Rect("Metal1", *box, self.nets["B"])))
        return ties

    @property
    def abs_ring(self):
        rx0, ry0, rx1, ry1 = self.ring
        return (rx0, min(self.to_abs_y(ry0), self.to_abs_y(ry1)),
                rx1, max(self.to_abs_y(ry0), self.to_abs_y(ry1)))
