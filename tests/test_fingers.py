# ----------------------------------------------------------------------------
# test_fingers.py : finger split and the drawn device tables
# ----------------------------------------------------------------------------
import math
import tomllib

import pytest

from atvorn import ROOT
from atvorn.char.hand import HandError
from atvorn.layout.device import DeviceError, Split, least_fingers
from atvorn.layout.geometry import GRID
from atvorn.netlist import load_cell, read_spice
from atvorn.study import reff, reff_hand
from atvorn.study.schematic import SizingError, sized

TABLE = ROOT / "spec" / "sizing.toml"
NETLISTS = sorted([*(ROOT / "cells").glob("*/*.sp"),
                   *(ROOT / "tests" / "cases" / "cells").glob("*/*.sp")])
LIMITS = (0.30, 0.35, 0.40, 0.595, 0.60, 0.70, 1.0, 1.20, 1.40, 2.80)


def limit_of(template, kind):
    return {"nmos": template.nmos_finger_max,
            "pmos": template.pmos_finger_max}[kind]


# ---- least width -----------------------------------------------------------
def test_least_width_is_the_contacted_finger(rules, dims):
    assert dims.least_w == pytest.approx(rules["Cnt_a"] + 2 * rules["Cnt_c"])
    assert dims.least_w == pytest.approx(0.30)


# ---- split -----------------------------------------------------------------
@pytest.mark.parametrize("w, limit, drawn, ng", [
    (1.2, 0.6, 1.2, 2),
    (0.63, 0.6, 0.63, 2),
    (3.075, 1.4, 3.075, 3),
    (0.6, 0.6, 0.6, 1),
    (0.605, 0.6, 0.61, 2),
    (0.3, 0.6, 0.3, 1),
    (0.6, 0.3, 0.6, 2),
    (0.595, 0.3, 0.6, 2),
    (1.2, 0.6049, 1.2, 2),
])
def test_exact_and_rounded_splits(dims, w, limit, drawn, ng):
    split = least_fingers(w, limit, dims.least_w)
    assert split == (drawn, ng)
    assert isinstance(split.ng, int)


def test_width_without_equal_split_is_rounded_up(dims):
    split = least_fingers(1.43, 0.70, dims.least_w)
    assert split == Split(1.44, 3)
    assert split.finger == pytest.approx(0.48)


@pytest.mark.parametrize("w, limit, message", [
    (0.295, 0.6, r"W 0.295 um splits into fingers of 0.295 um \(ng 1\)"),
    (0.59, 0.3, r"W 0.59 um splits into fingers of 0.295 um \(ng 2\)"),
    (0.51, 0.4, "below the least width"),
    (1.43, 0.35, "below the least width"),
])
def test_split_below_least_width(dims, w, limit, message):
    with pytest.raises(DeviceError, match=message):
        least_fingers(w, limit, dims.least_w)


@pytest.mark.parametrize("limit", [0.295, 0.2999, 0.13])
def test_limit_below_least_width(dims, limit):
    with pytest.raises(DeviceError, match="limit .* is below the least"):
        least_fingers(0.6, limit, dims.least_w)


@pytest.mark.parametrize("w, limit, least", [
    (0.0, 0.6, 0.3), (-1.2, 0.6, 0.3), (0.6, 0.0, 0.3), (0.6, -0.6, 0.3),
    (0.6, 0.6, 0.0), (math.nan, 0.6, 0.3), (0.6, math.inf, 0.3),
    (0.6, 0.6, math.nan), (None, 0.6, 0.3), ("0.6", 0.6, 0.3),
    (0.6, True, 0.3), (0.6, 0.6, None)])
def test_garbled_input(w, limit, least):
    with pytest.raises(DeviceError, match="must be a positive number"):
        least_fingers(w, limit, least)


@pytest.mark.parametrize("limit", LIMITS)
def test_every_width_on_the_grid(dims, limit):
    """From the least width to 6 um in grid steps: fewest fingers, none
    past the limit or below the least width, rounded up by less than one
    grid step per finger."""
    least = dims.least_w
    widest = math.floor(limit / GRID + 1e-6) * GRID
    for step in range(round(least / GRID), round(6.0 / GRID) + 1):
        w = round(step * GRID, 6)
        try:
            split = least_fingers(w, limit, least)
        except DeviceError:
            assert round(w / math.ceil(w / widest - 1e-9), 6) < least, w
            continue
        assert split.ng == max(1, math.ceil(w / widest - 1e-9)), w
        assert least - 1e-9 <= split.finger <= widest + 1e-9, w
        assert abs(split.finger / GRID - round(split.finger / GRID)) < 1e-6
        assert 0 <= split.w - w < split.ng * GRID - 1e-9, w
        assert least_fingers(split.w, limit, least) == split, w


# ---- drawn cells -----------------------------------------------------------
# The split decides W and the finger count of every drawn device, so a rule
# change that moves one of them must show up here before a cell is redrawn.
def test_sizing_table_splits_exactly(template, dims):
    table = tomllib.loads(TABLE.read_text())["cell"]
    assert len(table) >= 10
    for name, devices in table.items():
        assert devices, name
        for device, value in devices.items():
            kind = {"XMN": "nmos", "XMP": "pmos"}[device[:3]]
            split = least_fingers(value["w"], limit_of(template, kind),
                                  dims.least_w)
            assert split == (value["w"], value["ng"]), f"{name} {device}"


@pytest.mark.parametrize("path", NETLISTS,
                         ids=[path.parent.name for path in NETLISTS])
def test_netlists_split_exactly(template, dims, path):
    netlist = read_spice(path)
    for unit in netlist.devices:
        split = least_fingers(unit.w, limit_of(template, unit.kind),
                              dims.least_w)
        assert split == (unit.w, unit.ng), f"{netlist.name} {unit.name}"


def test_every_netlist_is_compared():
    names = {path.parent.name for path in NETLISTS}
    assert {"INV_X1", "NAND2_X1", "NOR2_X1", "DFFR_X1", "MUX2_X1",
            "AOI21_X1", "INV_X4", "BUF_X2"} <= names


# ---- callers ---------------------------------------------------------------
def test_sized_netlist_takes_the_drawn_width(template, dims):
    _, netlist = load_cell("INV_X1")
    fitted = sized(netlist, {"XMN0": (0.3, 0.45), "XMP0": (2.9, 0.4)},
                   template, dims)
    found = {unit.name: (unit.w, unit.l, unit.ng) for unit in fitted.devices}
    assert found == {"XMN0": (0.3, 0.45, 1), "XMP0": (2.91, 0.4, 3)}


def test_sized_netlist_refuses_a_finger_below_least(template, dims):
    _, netlist = load_cell("INV_X1")
    with pytest.raises(DeviceError, match="below the least width"):
        sized(netlist, {"XMN0": (0.295, 0.45), "XMP0": (0.75, 0.4)},
              template, dims)


@pytest.mark.parametrize("w, ng", [(1.4, 1), (1.43, 2), (2.91, 3)])
def test_reff_path_at_a_drawable_width(template, dims, w, ng):
    lines = reff.path_lines("p", "pmos", 2, w, 0.4,
                            template.pmos_finger_max, dims, template)
    devices = [line for line in lines if line.startswith("Xp_")]
    assert len(devices) == 2 * ng
    assert all(f"w={round(w / ng, 6):g}u" in line for line in devices)


@pytest.mark.parametrize("w", [0.605, 1.21])
def test_reff_path_refuses_a_rounded_width(template, dims, w):
    with pytest.raises(SizingError, match="not drawable"):
        reff.path_lines("n", "nmos", 1, w, 0.45, template.nmos_finger_max,
                        dims, template)


def test_hand_sweep_device_at_a_drawable_width(template, dims):
    unit = reff_hand.transistor("pmos", 1.43, 0.4, dims, template)
    assert (unit.w, unit.ng) == (1.43, 2)


def test_hand_sweep_refuses_a_rounded_width(template, dims):
    with pytest.raises(HandError, match="not drawable"):
        reff_hand.transistor("nmos", 1.21, 0.45, dims, template)
