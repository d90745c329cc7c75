# ----------------------------------------------------------------------------
# floorplan.py : ring rows, channel and layer bands of the template
# ----------------------------------------------------------------------------
"""Fixes where the ring rows, the channel and the bands lie in a row."""

import math
from dataclasses import dataclass, replace

from atvorn.layout.device import DeviceRules
from atvorn.layout.geometry import GRID, snap, snap_down, snap_up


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


def _rows(rules, template):
    """Ring rows of the template, after the checks they rest on."""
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
    return dims, rows["nmos"], rows["pmos"]


def fitted(rules, template):
    """The template with the band edges that hug its ring rows.

    The build never calls this. It serves studies that try other row
    heights and finger limits, whose bands the spec cannot hold.
    """
    dims, nmos, pmos = _rows(rules, template)
    return replace(
        template,
        nwell_bottom=snap_down(pmos.y0 - dims.nwell_encl_ntap),
        nwell_top=max(template.height,
                      snap_up(pmos.y1 + dims.nwell_encl_ntap)),
        nwell_overhang=snap_up(max(0.0, dims.nwell_encl_ntap -
                                   template.ring_margin)),
        psd_top=snap_up(nmos.y1 + dims.psd_encl_ptap))


def build(rules, template):
    dims, nmos, pmos = _rows(rules, template)
    rw, margin = template.ring_width, template.ring_margin

    # ---- rails reach the ring metal ----
    inset = dims.ring_metal_inset(rw)
    if template.rail_width / 2 <= margin + inset:
        raise FloorplanError("rails do not reach the ring metal")

    # ---- bands from the template, held to the rules they serve ----
    bottom, top = template.nwell_bottom, template.nwell_top
    overhang, psd_top = template.nwell_overhang, template.psd_top
    held = [
        ("NW.e1", bottom <= pmos.y0 - dims.nwell_encl_ntap + 1e-9,
         f"bands.nwell_bottom {bottom} um lies less than "
         f"{dims.nwell_encl_ntap} um below the ntap rings at {pmos.y0} um"),
        ("NW.f1", bottom >= nmos.y1 + dims.nwell_to_ptap - 1e-9,
         f"bands.nwell_bottom {bottom} um lies less than "
         f"{dims.nwell_to_ptap} um above the ptap rings at {nmos.y1} um"),
        ("NW.e1", top >= pmos.y1 + dims.nwell_encl_ntap - 1e-9,
         f"bands.nwell_top {top} um lies less than {dims.nwell_encl_ntap} "
         f"um above the ntap rings at {pmos.y1} um"),
        ("NW.e1", margin + overhang >= dims.nwell_encl_ntap - 1e-9,
         f"bands.nwell_overhang {overhang} um with the ring edge margin of "
         f"{margin} um encloses the ntap rings by less than "
         f"{dims.nwell_encl_ntap} um"),
        ("pSD.c1", psd_top >= nmos.y1 + dims.psd_encl_ptap - 1e-9,
         f"bands.psd_top {psd_top} um lies less than {dims.psd_encl_ptap} "
         f"um above the ptap rings at {nmos.y1} um"),
        ("pSD.d", psd_top <= pmos.y0 - dims.psd_to_nact + 1e-9,
         f"bands.psd_top {psd_top} um lies less than {dims.psd_to_nact} um "
         f"below the ntap rings at {pmos.y0} um"),
        ("TGO.a", margin + template.tgo_overhang >=
         dims.tgo_over_act - 1e-9,
         f"bands.thickgateox_overhang {template.tgo_overhang} um with the "
         f"ring edge margin of {margin} um encloses the rings by less than "
         f"{dims.tgo_over_act} um"),
    ]
    for rule, met, message in held:
        if not met:
            raise FloorplanError(f"{rule}: {message}")
    lu = min(rules["LU_a"], rules["LU_b"])
    if template.tap_spacing > lu + 1e-9:
        raise FloorplanError(f"LU.a: taps.max_spacing {template.tap_spacing} "
                             f"um exceeds the {lu} um from a diffusion to a "
                             "tie")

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
    return Floorplan(nmos, pmos, bottom, top, overhang, psd_top, lo, hi,
                     tuple(trunks), width)
