# ----------------------------------------------------------------------------
# test_netlist.py : cell schematics and cell.toml reader
# ----------------------------------------------------------------------------
import re

import pytest

from atvorn.netlist import (CELLS, NetlistError, load_cell, read_info,
                            read_spice)

LIBRARY = sorted(folder.name for folder in CELLS.iterdir() if folder.is_dir())


# ---- committed cells -------------------------------------------------------
def test_library_is_not_empty():
    assert {"INV_X1", "TAP", "FILL"} <= set(LIBRARY)


@pytest.mark.parametrize("name", LIBRARY)
def test_cell_loads(name):
    info, netlist = load_cell(name)
    assert info.name == netlist.name == name
    assert tuple(netlist.ports) == info.pins
    assert {"VDD", "VSS"} <= set(info.pins)


def test_inverter_devices():
    info, netlist = load_cell("INV_X1")
    devices = {device.name: device for device in netlist.devices}
    assert sorted(devices) == ["XMN0", "XMP0"]
    nmos, pmos = devices["XMN0"], devices["XMP0"]
    assert (nmos.kind, nmos.w, nmos.l) == ("nmos", 0.3, 0.45)
    assert (pmos.kind, pmos.w, pmos.l) == ("pmos", 0.75, 0.4)
    assert (nmos.drain, nmos.gate, nmos.source, nmos.bulk) == \
        ("Y", "A", "VSS", "VSS")
    assert netlist.nets() == {"A", "Y", "VDD", "VSS"}
    assert info.inputs == ("A",) and info.outputs == ("Y",)


def test_continuations_and_scales(cases):
    netlist = read_spice(cases / "netlist" / "continued.sp")
    assert netlist.ports == ["A", "Y", "VDD", "VSS"]
    nmos, pmos = netlist.devices
    assert (nmos.w, nmos.l) == (0.6, 0.45)
    assert (pmos.w, pmos.l) == (1.4, 0.4)
    assert (pmos.ng, pmos.m) == (1, 1)


# ---- broken schematics -----------------------------------------------------
@pytest.mark.parametrize("case, message", [
    ("thin_oxide",      r"XMN0: model sg13_lv_nmos is not an hv"),
    ("missing_width",   r"XMP0: missing w"),
    ("missing_length",  r"XMN0: missing l"),
    ("unreadable_line", r"cannot read line 'C0 Y VSS 1f'"),
    ("bad_length",      r"XMN0: cannot read length '0.6um'"),
    ("no_unit",         r"XMP0: length '1.4' has no unit"),
    ("short_device",    r"XMN0: expected d g s b model"),
    ("no_ends",         r"no complete \.subckt"),
    ("device_outside",  r"device outside \.subckt"),
])
def test_broken_schematic(cases, case, message):
    with pytest.raises(NetlistError, match=message):
        read_spice(cases / "netlist" / f"{case}.sp")


def test_missing_schematic(tmp_path):
    with pytest.raises(NetlistError, match="schematic not found"):
        read_spice(tmp_path / "INV_X1.sp")


def test_missing_cell_folder(tmp_path):
    with pytest.raises(NetlistError, match="not found"):
        load_cell("INV_X1", tmp_path)


# ---- ports against cell.toml -----------------------------------------------
@pytest.mark.parametrize("name", ["SWAPPED_X1", "MISSING_X1"])
def test_ports_differ_from_pins(cases, name):
    with pytest.raises(NetlistError, match="differ from cell.toml pins"):
        load_cell(name, cases / "netlist")


def test_cell_name_differs(tmp_path):
    folder = tmp_path / "OTHER_X1"
    folder.mkdir()
    for source, target in (("INV_X1.sp", "OTHER_X1.sp"),
                           ("cell.toml", "cell.toml")):
        text = (CELLS / "INV_X1" / source).read_text()
        (folder / target).write_text(text)
    with pytest.raises(NetlistError, match="cell name differs"):
        load_cell("OTHER_X1", tmp_path)


def test_missing_info_keys(tmp_path):
    path = tmp_path / "cell.toml"
    path.write_text('[cell]\nname = "INV_X1"\nkind = "logic"\n')
    with pytest.raises(NetlistError, match="missing keys.*drive"):
        read_info(path)


def test_unknown_info_key(tmp_path):
    path = tmp_path / "cell.toml"
    text = (CELLS / "INV_X1" / "cell.toml").read_text()
    path.write_text(text + "height = 6.72\n")
    with pytest.raises(NetlistError, match="unknown keys.*height"):
        read_info(path)


def test_garbled_info(cases):
    path = cases / "netlist" / "GARBLED_X1" / "cell.toml"
    with pytest.raises(NetlistError, match="GARBLED_X1"):
        read_info(path)


# ---- lengths and counts ----------------------------------------------------
def one_device(tmp_path, params):
    path = tmp_path / "INV_X1.sp"
    path.write_text(".subckt INV_X1 A Y VDD VSS\n"
                    f"XMN0 Y A VSS VSS sg13_hv_nmos {params}\n"
                    ".ends INV_X1\n")
    return read_spice(path)


@pytest.mark.parametrize("width, value", [("0.6u", 0.6), (".6u", 0.6),
                                          ("600n", 0.6), ("6e-1u", 0.6),
                                          ("6e+2n", 0.6), ("0.0006m", 0.6)])
def test_length_forms(tmp_path, width, value):
    netlist = one_device(tmp_path, f"w={width} l=0.45u")
    assert netlist.devices[0].w == value


@pytest.mark.parametrize("width, message", [
    ("0.6.1u", "cannot read length '0.6.1u'"),
    (".u", "cannot read length '.u'"),
    ("0u", "length '0u' is not positive"),
    ("0.6", "length '0.6' has no unit"),
])
def test_length_refused(tmp_path, width, message):
    with pytest.raises(NetlistError, match=f"XMN0: {re.escape(message)}"):
        one_device(tmp_path, f"w={width} l=0.45u")


@pytest.mark.parametrize("params, message", [
    ("ng=2.0", "ng=2.0 is not a whole number"),
    ("ng=0", "ng=0 is not a whole number"),
    ("m=x", "m=x is not a whole number"),
])
def test_count_refused(tmp_path, params, message):
    with pytest.raises(NetlistError, match=f"XMN0: {re.escape(message)}"):
        one_device(tmp_path, f"w=0.6u l=0.45u {params}")


def test_comment_inside_continued_line(cases):
    netlist = read_spice(cases / "netlist" / "commented.sp")
    assert (netlist.devices[0].w, netlist.devices[0].l) == (0.6, 0.45)

