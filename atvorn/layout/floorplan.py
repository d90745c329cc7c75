# ----------------------------------------------------------------------------
# floorplan.py : ring rows, channel and layer bands of the template
# ----------------------------------------------------------------------------
"""Fixes where the ring rows, the channel and the bands lie in a row."""

import math
from dataclasses import dataclass

from atvorn.layout.device import DeviceRules
from atvorn.layout.geometry import GRID, snap, snap_up


class FloorplanError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    kind: str
    y0: float          # ring outer bottom
    y1: float          # ring outer top
    act_top: float     # channel-side Activ edge, in the device's local frame

    @property
    def height(self):
        return round(self.y1 - self.y0, 4)


@dataclass(frozen=True)
class Floorplan:
    nmos: Row
    pmos: Row
    nwell_y0: float
    nwell_y1: float
    nwell_overhang: float
    psd_top: float
    channel_lo: float
    channel_hi: float
    trunks: tuple
    trunk_width: float


def build(rules, template):
    if abs(rules.grid - GRID) > 1e-9:
        raise FloorplanError(f"kit grid {rules.grid} um differs from the "
                             f"generator's {GRID} um")
    dims = DeviceRules.from_rules(rules)
    rw = template.ring_width
    if rw < dims.cont + 2 * dims.act_encl_cont - 1e-9:
        raise FloorplanError(f"ring width {rw} um cannot hold a contact")
    margin = template.ring_margin
    if margin < dims.act_space / 2 - 1e-9:
        raise FloorplanError(f"ring edge margin {margin} um is below half "
                             "of Act.b")
    gap_far = snap_up(dims.gap_far())
    gap_pad = snap_up(dims.gap_pad(rw))

    # ---- ring rows ----
    rows = {}
    for kind, limit in (("nmos", template.nmos_finger_max),
                        ("pmos", template.pmos_finger_max)):
        height = snap(rw + gap_far + limit + gap_pad + rw)
        act_top = snap(height - rw - gap_pad)
        if kind == "nmos":
            rows[kind] = Row(kind, margin, snap(margin + height), act_top)
        else:
            top = template.height - margin
            rows[kind] = Row(kind, snap(top - height), snap(top), act_top)
    nmos, pmos = rows["nmos"], rows["pmos"]

    # ---- rails reach the ring metal ----
    inset = dims.ring_metal_inset(rw)
    if template.rail_width / 2 <= margin + inset:
        raise FloorplanError("rails do not reach the ring metal")

    # ---- wells and implants ----
    nwell_y0 = snap(pmos.y0 - dims.nwell_encl_ntap)
    if nwell_y0 < nmos.y1 + dims.nwell_to_ptap - 1e-9:
        raise FloorplanError(
            f"row of {template.height} um is too short: NWell at "
            f"{nwell_y0} um lies within NW.f1 of the ptap rings")
    nwell_y1 = max(template.height, snap_up(pmos.y1 + dims.nwell_encl_ntap))
    overhang = snap_up(max(0.0, dims.nwell_encl_ntap - margin))
    psd_top = snap(nmos.y1 + dims.psd_encl_ptap)

    # ---- channel trunks on the Metal1 track grid ----
    lo = snap(nmos.y1 - inset + dims.m1_space)
    hi = snap(pmos.y0 + inset - dims.m1_space)
    width = snap(dims.via + 2 * dims.m1_encl_via)
    pitch = template.track_pitch
    trunks = []
    k = math.ceil((lo + width / 2) / pitch - 1e-9)
    while k * pitch + width / 2 <= hi + 1e-9:
        trunks.append(snap(k * pitch))
        k += 1
    return Floorplan(nmos, pmos, nwell_y0, nwell_y1, overhang, psd_top,
                     lo, hi, tuple(trunks), width)
