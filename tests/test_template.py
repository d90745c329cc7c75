# ----------------------------------------------------------------------------
# test_template.py : row template loader, its grid and band checks
# ----------------------------------------------------------------------------
import re

import gdstk
import pytest

from atvorn.layout import cell as cells
from atvorn.layout import template as templates
from atvorn.layout.floorplan import FloorplanError
from atvorn.layout.geometry import GRID, LAYERS
from atvorn.layout.template import DEFAULT, TemplateError
from atvorn.netlist import load_cell


def edited(tmp_path, section, key, value):
    """Committed template with one key set, or dropped when value is None."""
    lines, current, hits = [], None, 0
    for line in DEFAULT.read_text().splitlines():
        header = re.match(r"\[(\w+)\]", line)
        if header:
            current = header.group(1)
        elif current == section and re.match(rf"{key}\s*=", line):
            hits += 1
            if value is None:
                continue
            line = f"{key} = {value}"
        lines.append(line)
    assert hits == 1, f"{section}.{key} not found in {DEFAULT}"
    return written(tmp_path, "\n".join(lines) + "\n")


def written(tmp_path, text):
    path = tmp_path / "template.toml"
    path.write_text(text)
    return path


def load_with(tmp_path, section, key, value):
    return templates.load(edited(tmp_path, section, key, value))


# ---- committed template ----------------------------------------------------
def test_committed_template(template):
    assert template.tracks == 18
    assert template.site_width == 0.48
    assert template.height == 7.56
    assert template.site_name == "AtvornSite"
    assert template.pin_x(0) == 0.24
    assert template.pin_x(3) == 1.68
    assert template.source == DEFAULT


def test_pin_tracks(template):
    assert template.is_pin_track(0.24)
    assert template.is_pin_track(1.68)
    assert not template.is_pin_track(0.0)
    assert not template.is_pin_track(1.685)
    assert not template.is_pin_track(-0.24)


# ---- keys and sections -----------------------------------------------------
def test_unknown_key(tmp_path):
    text = DEFAULT.read_text().replace("[pins]\n", "[pins]\nspacing = 0.2\n")
    with pytest.raises(TemplateError, match=r"unknown key pins\.spacing"):
        templates.load(written(tmp_path, text))


def test_unknown_section(tmp_path):
    text = DEFAULT.read_text() + "\n[antenna]\nratio = 200\n"
    with pytest.raises(TemplateError, match=r"unknown section \[antenna\]"):
        templates.load(written(tmp_path, text))


def test_missing_key(tmp_path):
    with pytest.raises(TemplateError, match=r"missing key rails\.keepout"):
        load_with(tmp_path, "rails", "keepout", None)


def test_missing_section(tmp_path):
    text = re.sub(r"\[bands\]\n[^\[]*", "", DEFAULT.read_text())
    with pytest.raises(TemplateError, match=r"missing section \[bands\]"):
        templates.load(written(tmp_path, text))


def test_unknown_ring_policy(tmp_path):
    with pytest.raises(TemplateError, match="ring_policy"):
        load_with(tmp_path, "hardening", "ring_policy", '"shared"')


# ---- values ----------------------------------------------------------------
@pytest.mark.parametrize("value", ['"6.72"', "true", "0", "-6.72", "[6.72]"])
def test_non_number(tmp_path, value):
    with pytest.raises(TemplateError, match=r"site\.height"):
        load_with(tmp_path, "site", "height", value)


def test_non_string(tmp_path):
    with pytest.raises(TemplateError, match=r"site\.name must be a str"):
        load_with(tmp_path, "site", "name", "5")


def test_integer_is_a_number(tmp_path):
    template = load_with(tmp_path, "rails", "keepout", "1")
    assert template.rail_keepout == 1.0
    assert isinstance(template.rail_keepout, float)


# ---- track grid ------------------------------------------------------------
@pytest.mark.parametrize("height, tracks", [(6.72, 16), (6.30, 15),
                                            (7.14, 17)])
def test_height_on_grid(tmp_path, height, tracks):
    assert load_with(tmp_path, "site", "height", height).tracks == tracks


@pytest.mark.parametrize("height", [6.70, 6.715, 6.725, 6.74])
def test_height_off_grid(tmp_path, height):
    with pytest.raises(TemplateError, match=r"site\.height"):
        load_with(tmp_path, "site", "height", height)


@pytest.mark.parametrize("offset", [0.20, 0.235, 0.245, 0.48])
def test_pin_offset_off_track(tmp_path, offset):
    with pytest.raises(TemplateError, match=r"pins\.offset"):
        load_with(tmp_path, "pins", "offset", offset)


@pytest.mark.parametrize("pitch", [0.50, 0.485, 0.475, 0.42])
def test_pin_pitch_differs_from_site(tmp_path, pitch):
    with pytest.raises(TemplateError, match=r"pins\.pitch"):
        load_with(tmp_path, "pins", "pitch", pitch)


def test_site_width_differs_from_pitch(tmp_path):
    with pytest.raises(TemplateError, match=r"pins\.pitch"):
        load_with(tmp_path, "site", "width", 0.50)


def test_wider_site_with_matching_pins(tmp_path):
    path = edited(tmp_path, "site", "width", 0.56)
    text = path.read_text()
    text = re.sub(r"(?m)^pitch\s*=.*$", "pitch = 0.56", text)
    text = re.sub(r"(?m)^offset\s*=.*$", "offset = 0.28", text)
    template = templates.load(written(tmp_path, text))
    assert template.pin_x(1) == 0.84


# ---- unreadable files ------------------------------------------------------
def test_missing_file(tmp_path):
    with pytest.raises(TemplateError, match="not found"):
        templates.load(tmp_path / "absent.toml")


def test_garbled_file(cases):
    path = cases / "template" / "garbled.toml"
    with pytest.raises(TemplateError, match="garbled.toml"):
        templates.load(path)


# ---- band edges and taps ---------------------------------------------------
BANDS = ["nwell_bottom", "nwell_top", "nwell_overhang", "psd_top",
         "thickgateox_overhang"]


@pytest.mark.parametrize("section, key", [("bands", key) for key in BANDS] +
                         [("taps", "cell"), ("taps", "row_ends"),
                          ("taps", "max_spacing")])
def test_missing_band_or_tap_key(tmp_path, section, key):
    with pytest.raises(TemplateError, match=rf"missing key {section}\.{key}"):
        load_with(tmp_path, section, key, None)


@pytest.mark.parametrize("key", BANDS)
@pytest.mark.parametrize("value", ['"3.88"', "true", "0", "-1.0"])
def test_garbled_band(tmp_path, key, value):
    with pytest.raises(TemplateError, match=rf"bands\.{key}"):
        load_with(tmp_path, "bands", key, value)


@pytest.mark.parametrize("key", BANDS)
def test_band_off_grid(tmp_path, key):
    value = getattr(templates.load(), {
        "thickgateox_overhang": "tgo_overhang"}.get(key, key)) + 0.0025
    with pytest.raises(TemplateError, match=rf"bands\.{key} .* off the"):
        load_with(tmp_path, "bands", key, round(value, 4))


@pytest.mark.parametrize("key, value", [("row_ends", '"yes"'),
                                        ("cell", "1"),
                                        ("max_spacing", "0")])
def test_garbled_tap_key(tmp_path, key, value):
    with pytest.raises(TemplateError, match=rf"taps\.{key}"):
        load_with(tmp_path, "taps", key, value)


def test_committed_bands_and_taps(template):
    assert (template.nwell_bottom, template.nwell_top,
            template.nwell_overhang, template.psd_top,
            template.tgo_overhang) == (3.88, 8.075, 0.515, 2.29, 0.19)
    assert (template.tap_cell, template.tap_row_ends,
            template.tap_spacing) == ("TAP", True, 20.0)


# ---- band edges against the kit rules --------------------------------------
@pytest.mark.parametrize("section, key, good, bad, rule", [
    ("bands", "nwell_bottom",         3.88,  3.885,  "NW.e1"),
    ("bands", "nwell_bottom",         2.88,  2.875,  "NW.f1"),
    ("bands", "nwell_top",            8.075, 8.07,   "NW.e1"),
    ("bands", "nwell_overhang",       0.515, 0.51,   "NW.e1"),
    ("bands", "psd_top",              2.29,  2.285,  "pSD.c1"),
    ("bands", "psd_top",              4.32,  4.325,  "pSD.d"),
    ("bands", "thickgateox_overhang", 0.165, 0.16,   "TGO.a"),
    ("taps",  "max_spacing",          20.0,  20.005, "LU.a"),
])
def test_band_past_its_rule_stops_the_build(tmp_path, rules, section, key,
                                            good, bad, rule):
    info, netlist = load_cell("INV_X1")
    cells.build(info, netlist, rules,
                load_with(tmp_path, section, key, good))
    with pytest.raises(FloorplanError, match=rf"^{re.escape(rule)}: "
                       rf"{section}\.{key} {bad} um"):
        cells.build(info, netlist, rules,
                    load_with(tmp_path, section, key, bad))


# ---- band edges in the drawn cells -----------------------------------------
def layer_box(path, layer):
    """Extent of a band, leaving out the pSD that each pmos carries."""
    number, datatype = LAYERS[layer]
    library = gdstk.read_gds(str(path))
    (top,) = library.top_level()
    polygons = [polygon for polygon in top.polygons
                if (polygon.layer, polygon.datatype) == (number, datatype)]
    if layer == "pSD":
        polygons = [polygon for polygon in polygons
                    if min(p[1] for p in polygon.points) <= GRID]
    points = [point for polygon in polygons for point in polygon.points]
    assert points, f"{path}: nothing on {layer}"
    xs, ys = [p[0] for p in points], [p[1] for p in points]
    return min(xs), min(ys), max(xs), max(ys)


@pytest.mark.parametrize("name", ["INV_X1", "NAND2_X1", "NOR2_X1", "TAP",
                                  "FILL"])
def test_drawn_bands_equal_the_spec(build_cell, template, tmp_path, name):
    cell = build_cell(name)
    path = tmp_path / f"{name}.gds"
    cells.write_gds(cell, path)
    width, over = cell.width, template.nwell_overhang
    tgo = template.tgo_overhang
    wanted = {
        "NWell": (-over, template.nwell_bottom, width + over,
                  template.nwell_top),
        "pSD": (0.0, 0.0, width, template.psd_top),
        "ThickGateOx": (-tgo, -tgo, width + tgo, template.height + tgo),
    }
    for layer, box in wanted.items():
        drawn = layer_box(path, layer)
        assert all(abs(a - b) <= GRID + 1e-9 for a, b in zip(drawn, box)), \
            f"{name} {layer}: {drawn} against {box}"
