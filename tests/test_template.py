# ----------------------------------------------------------------------------
# test_template.py : row template loader and its grid checks
# ----------------------------------------------------------------------------
import re

import pytest

from atvorn.layout import template as templates
from atvorn.layout.template import DEFAULT, TemplateError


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
