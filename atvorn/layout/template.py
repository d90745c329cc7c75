# ----------------------------------------------------------------------------
# template.py : row template and hardening rules loader
# ----------------------------------------------------------------------------
"""Loads spec/template.toml and checks it against the track grid."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from atvorn import ROOT
from atvorn.layout.geometry import GRID

DEFAULT = ROOT / "spec" / "template.toml"

# ---- schema ----------------------------------------------------------------
SCHEMA = {
    "site": {"name": str, "width": float, "track_pitch": float,
             "height": float},
    "rails": {"layer": str, "width": float, "keepout": float},
    "pins": {"layer": str, "offset": float, "pitch": float,
             "min_length": float},
    "bands": {"nwell_bottom": float, "nwell_top": float,
              "nwell_overhang": float, "psd_top": float,
              "thickgateox_overhang": float},
    "taps": {"cell": str, "row_ends": bool, "max_spacing": float},
    "devices": {"nmos": str, "pmos": str, "nmos_finger_max": float,
                "pmos_finger_max": float},
    "hardening": {"ring_edge_margin": float, "drain_spacing": float,
                  "ring_width": float, "ring_contact_pitch_max": float,
                  "ring_policy": str},
}

RING_POLICIES = ("own",)


class TemplateError(ValueError):
    pass


def _on_grid(value, step):
    ratio = value / step
    return math.isclose(ratio, round(ratio), abs_tol=1e-6)


@dataclass(frozen=True)
class Template:
    site_name: str
    site_width: float
    track_pitch: float
    height: float
    rail_layer: str
    rail_width: float
    rail_keepout: float
    pin_layer: str
    pin_offset: float
    pin_pitch: float
    pin_min_length: float
    nwell_bottom: float
    nwell_top: float
    nwell_overhang: float
    psd_top: float
    tgo_overhang: float
    tap_cell: str
    tap_row_ends: bool
    tap_spacing: float
    nmos: str
    pmos: str
    nmos_finger_max: float
    pmos_finger_max: float
    ring_margin: float
    drain_spacing: float
    ring_width: float
    ring_contact_pitch_max: float
    ring_policy: str
    source: Path

    @property
    def tracks(self):
        return round(self.height / self.track_pitch)

    def pin_x(self, track):
        return round(self.pin_offset + track * self.pin_pitch, 4)

    def is_pin_track(self, x):
        return x >= self.pin_offset - 1e-9 and \
            _on_grid(x - self.pin_offset, self.pin_pitch)


def load(path=DEFAULT):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise TemplateError(f"template not found: {path}")
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(f"{path}: {error}")

    # ---- keys and types ----
    for section in data:
        if section not in SCHEMA:
            raise TemplateError(f"{path}: unknown section [{section}]")
    for section, keys in SCHEMA.items():
        table = data.get(section)
        if not isinstance(table, dict):
            raise TemplateError(f"{path}: missing section [{section}]")
        for key in table:
            if key not in keys:
                raise TemplateError(f"{path}: unknown key {section}.{key}")
        for key, kind in keys.items():
            if key not in table:
                raise TemplateError(f"{path}: missing key {section}.{key}")
            value = table[key]
            if kind is float:
                if isinstance(value, bool) or \
                        not isinstance(value, (int, float)) or value <= 0:
                    raise TemplateError(f"{path}: {section}.{key} must be a "
                                        f"positive number, not {value!r}")
                table[key] = float(value)
            elif not isinstance(value, kind):
                raise TemplateError(f"{path}: {section}.{key} must be a "
                                    f"{kind.__name__}")

    site, rails, pins = data["site"], data["rails"], data["pins"]
    bands, devices, hard = data["bands"], data["devices"], data["hardening"]
    taps = data["taps"]

    # ---- grid ----
    if not _on_grid(site["height"], site["track_pitch"]):
        raise TemplateError(f"{path}: site.height {site['height']} um is not "
                            f"a whole number of {site['track_pitch']} um "
                            "tracks")
    if not math.isclose(pins["pitch"], site["width"]):
        raise TemplateError(f"{path}: pins.pitch {pins['pitch']} um differs "
                            f"from the site width {site['width']} um")
    if not math.isclose(pins["offset"], pins["pitch"] / 2):
        raise TemplateError(f"{path}: pins.offset {pins['offset']} um is off "
                            "the Metal2 track grid (half a pitch from the "
                            "edge)")
    for key, value in bands.items():
        if not _on_grid(value, GRID):
            raise TemplateError(f"{path}: bands.{key} {value} um is off the "
                                f"{GRID} um grid")
    if hard["ring_policy"] not in RING_POLICIES:
        raise TemplateError(f"{path}: unknown hardening.ring_policy "
                            f"{hard['ring_policy']!r}")

    return Template(
        site_name=site["name"], site_width=site["width"],
        track_pitch=site["track_pitch"], height=site["height"],
        rail_layer=rails["layer"], rail_width=rails["width"],
        rail_keepout=rails["keepout"],
        pin_layer=pins["layer"], pin_offset=pins["offset"],
        pin_pitch=pins["pitch"], pin_min_length=pins["min_length"],
        nwell_bottom=bands["nwell_bottom"], nwell_top=bands["nwell_top"],
        nwell_overhang=bands["nwell_overhang"], psd_top=bands["psd_top"],
        tgo_overhang=bands["thickgateox_overhang"],
        tap_cell=taps["cell"], tap_row_ends=taps["row_ends"],
        tap_spacing=taps["max_spacing"],
        nmos=devices["nmos"], pmos=devices["pmos"],
        nmos_finger_max=devices["nmos_finger_max"],
        pmos_finger_max=devices["pmos_finger_max"],
        ring_margin=hard["ring_edge_margin"],
        drain_spacing=hard["drain_spacing"], ring_width=hard["ring_width"],
        ring_contact_pitch_max=hard["ring_contact_pitch_max"],
        ring_policy=hard["ring_policy"], source=path)
