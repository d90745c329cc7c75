# ----------------------------------------------------------------------------
# test_sizing_table.py : cell netlists against spec/sizing.toml
# ----------------------------------------------------------------------------
import copy
import re

import pytest

from atvorn import ROOT
from atvorn.netlist import CELLS, read_spice
from atvorn.study import sizing
from atvorn.study.sizing import Point

FOLDERS  = [CELLS, ROOT / "tests" / "cases" / "cells"]
INVERTER = ROOT / "tests" / "cases" / "sizing" / "INV_X1.spice"


# ---- comparison ------------------------------------------------------------
def differences(table, netlists):
    """Every way in which the netlists and the table's [cell.*] entries
    disagree, as one line each."""
    found = []
    for name in sorted(set(netlists) - set(table)):
        found.append(f"{name}: netlist not in the table")
    for name in sorted(set(table) - set(netlists)):
        found.append(f"{name}: no netlist for the table entry")
    for name in sorted(set(table) & set(netlists)):
        written = {device: (value["w"], value["l"], value["ng"])
                   for device, value in table[name].items()}
        drawn = {device.name: (device.w, device.l, device.ng)
                 for device in netlists[name].devices}
        if len(drawn) != len(netlists[name].devices):
            found.append(f"{name}: a device name is used twice")
        for device in sorted(set(written) | set(drawn)):
            if written.get(device) != drawn.get(device):
                found.append(f"{name} {device}: table {written.get(device)}, "
                             f"netlist {drawn.get(device)}")
    return found


def netlist_paths():
    paths = {}
    for folder in FOLDERS:
        for path in sorted(folder.glob("*/*.sp")):
            name = path.parent.name
            assert name not in paths, f"{name} in two cell folders"
            paths[name] = path
    return paths


@pytest.fixture(scope="module")
def table():
    return sizing.read_table()


@pytest.fixture(scope="module")
def netlists(table):
    return {name: read_spice(path) for name, path in netlist_paths().items()
            if name in table["cell"]}


# ---- netlists and table ----------------------------------------------------
def test_netlists_match_table(table, netlists):
    assert differences(table["cell"], netlists) == []


def test_every_table_cell_has_netlist(table):
    assert set(table["cell"]) <= set(netlist_paths())


def test_netlist_missing_from_table(table, netlists):
    cells = {name: devices for name, devices in table["cell"].items()
             if name != "NAND2_X1"}
    assert differences(cells, netlists) == [
        "NAND2_X1: netlist not in the table"]


def test_table_cell_without_netlist(table, netlists):
    found = {name: netlist for name, netlist in netlists.items()
             if name != "NOR2_X1"}
    assert differences(table["cell"], found) == [
        "NOR2_X1: no netlist for the table entry"]


@pytest.mark.parametrize("pattern, replacement, device", [
    (r"(XMN1 .* w=)0\.51u", r"\g<1>0.52u", "XMN1"),
    (r"(XMP0 .* l=)0\.4u", r"\g<1>0.41u", "XMP0"),
    (r"(XMN0 .* ng=)1", r"\g<1>2", "XMN0"),
    (r"XMP1 ", "XMP2 ", "XMP1"),
])
def test_changed_netlist(tmp_path, table, netlists, pattern, replacement,
                         device):
    text = netlist_paths()["NAND2_X1"].read_text()
    changed, count = re.subn(pattern, replacement, text)
    assert count == 1
    path = tmp_path / "NAND2_X1.sp"
    path.write_text(changed)
    found = dict(netlists, NAND2_X1=read_spice(path))
    problems = differences(table["cell"], found)
    assert problems
    assert all(line.startswith("NAND2_X1 ") for line in problems)
    assert any(f" {device}:" in line for line in problems)


# ---- table and the study's sizes --------------------------------------------
def chosen_point(table):
    choice = table["choice"]
    return Point(choice["step"], choice["l_nmos"], choice["l_pmos"],
                 choice["wn"], choice["wp"], choice["ratio"], feasible=True,
                 networks=copy.deepcopy(table["network"]))


def written(table):
    return {name: {device: (value["w"], value["l"], value["ng"])
                   for device, value in devices.items()}
            for name, devices in table["cell"].items()}


@pytest.fixture(scope="module")
def library():
    return sizing.library(INVERTER)


def test_choice_lengths(table):
    choice = table["choice"]
    assert sizing.lengths(choice["step"]) == (choice["l_nmos"],
                                              choice["l_pmos"])
    assert choice["step"] in choice["swept"]


def test_cell_table_matches(library, table):
    assert sizing.cell_table(library, chosen_point(table)) == written(table)


@pytest.mark.parametrize("network", ["n2", "p1x4"])
def test_cell_table_changed_network(library, table, network):
    point = chosen_point(table)
    point.networks[network]["w"] = round(point.networks[network]["w"] + 0.05,
                                         4)
    assert sizing.cell_table(library, point) != written(table)
