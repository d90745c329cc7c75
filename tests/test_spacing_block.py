# ----------------------------------------------------------------------------
# test_spacing_block.py : drain spacing check on routed blocks
# ----------------------------------------------------------------------------
import random
import shutil
import subprocess
import sys

import gdstk
import pytest

from atvorn import ROOT
from atvorn.checks import spacing
from atvorn.layout import cell as cells
from atvorn.layout.geometry import LAYERS
from atvorn.netlist import load_cell
from cases.block import edge_pairs, inverters, rows
from cases.rings import LAND, VIA
from cases.spacing import flatten
from reports import failed, only

LIBRARY = ("INV_X1", "NAND2_X1", "NOR2_X1", "TAP", "FILL")
COUNT   = "nets extracted with the rails joined but"


@pytest.fixture(scope="module")
def generated(rules, template, tmp_path_factory):
    """Generated cells and their schematics, which stand in for Magic's
    netlists as in test_spacing."""
    folder = tmp_path_factory.mktemp("library")
    for name in LIBRARY:
        info, netlist = load_cell(name)
        cells.write_gds(cells.build(info, netlist, rules, template),
                        folder / f"{name}.gds")
        shutil.copy(ROOT / "cells" / name / f"{name}.sp",
                    folder / f"{name}.spice")
    return folder


@pytest.fixture
def library(generated, tmp_path):
    """A copy of the generated cells that a test may change."""
    folder = tmp_path / "library"
    shutil.copytree(generated, folder)
    return folder


def paths(folder, names=LIBRARY):
    return [folder / f"{name}.gds" for name in names]


def run(block, library, tmp_path, text=None):
    gds, def_path = block.write(tmp_path)
    if text is not None:
        def_path.write_text(text(def_path.read_text()))
    return spacing.check(gds, library, library, block=def_path)


def reasons(report):
    return sorted(failure.reason for failure in report.failures)


# ---- a net that crosses on a routed layer ----------------------------------
@pytest.mark.parametrize("layer", ["Metal3", "Metal4", "Metal5",
                                   "TopMetal1", "TopMetal2"])
def test_net_across_a_routed_layer_is_one_net(library, tmp_path, layer):
    report = run(inverters(paths(library), layer), library, tmp_path)
    assert report.passed, report.failures
    (result,) = report.results
    assert result.placed == {"INV_X1": 2}
    assert (result.signal, result.rails) == (3, 2)
    assert result.nets == result.expected == 5
    assert result.least.nets == ("n1", "y")


# The same block extracted on the layers of a cell alone splits n1.
def test_extraction_to_metal2_splits_the_net(library, tmp_path,
                                             monkeypatch):
    monkeypatch.setattr(spacing, "BLOCK_CONDUCTORS", spacing.CONDUCTORS)
    monkeypatch.setattr(spacing, "BLOCK_CONNECTIONS", spacing.CONNECTIONS)
    report = run(inverters(paths(library)), library, tmp_path)
    failed(report, "net n1 is open, on 2 pieces")
    failed(report, "pin a of net a is on Metal3, which is not extracted")


def test_cut_wire_is_an_open(library, tmp_path):
    report = run(inverters(paths(library), cut=True), library, tmp_path)
    assert reasons(report) == [f"6 {COUNT} 5 in the DEF and the cells' "
                               "netlists", "net n1 is open, on 2 pieces"]


def test_short_between_two_nets(library, tmp_path):
    report = run(inverters(paths(library), short=True), library, tmp_path)
    assert reasons(report) == [f"4 {COUNT} 5 in the DEF and the cells' "
                               "netlists", "nets a and n1 on one piece"]


def test_net_joined_to_a_supply(library, tmp_path):
    block = inverters(paths(library))
    block.connect("n1", ("u1", "VDD"))
    report = run(block, library, tmp_path)
    failed(report, "net n1 joins supply VDD")
    failed(report, "net n1 is open, on 2 pieces")


def test_pin_off_its_wire(library, tmp_path):
    block = inverters(paths(library))
    net, layer, x, y = block.pins["a"]
    block.pins["a"] = (net, layer, x - 2.0, y)
    only(run(block, library, tmp_path), "pin a of net a lies on no Metal3")


# ---- drains of two instances -----------------------------------------------
@pytest.mark.parametrize("margin, distance", [(0.095, 1.19), (0.105, 1.21)])
def test_drains_across_two_instances(tmp_path, margin, distance):
    block = edge_pairs(tmp_path, [margin])
    (tmp_path / "out").mkdir()
    report = run(block, tmp_path, tmp_path / "out")
    (result,) = report.results
    assert result.placed == {"EDGE0": 2}
    assert (result.nets, result.expected) == (6, 6)
    assert result.least.nets == ("y1", "y2")
    assert result.least.distance == pytest.approx(distance)
    if distance > 1.20:
        assert report.passed, report.failures
        return
    only(report, "drains of y1 and y2 1.190 um apart, below the 1.20 um "
         "drain spacing")


@pytest.mark.parametrize("margins, pair", [((0.105, 0.155), ("y1", "y2")),
                                           ((0.155, 0.105), ("y3", "y4"))])
def test_least_pair_in_either_order(tmp_path, margins, pair):
    block = edge_pairs(tmp_path, margins)
    (tmp_path / "out").mkdir()
    report = run(block, tmp_path, tmp_path / "out")
    assert report.passed, report.failures
    (result,) = report.results
    assert result.least.distance == pytest.approx(1.21)
    assert result.least.nets == pair


@pytest.mark.parametrize("margins", [(0.095, 0.085), (0.085, 0.095)])
def test_every_violation_listed_closest_first(tmp_path, margins):
    block = edge_pairs(tmp_path, margins)
    (tmp_path / "out").mkdir()
    report = run(block, tmp_path, tmp_path / "out")
    closer, farther = ("y1 and y2", "y3 and y4") if margins[0] < margins[1] \
        else ("y3 and y4", "y1 and y2")
    assert [failure.reason for failure in report.failures] == [
        f"drains of {closer} 1.170 um apart, below the 1.20 um drain "
        "spacing",
        f"drains of {farther} 1.190 um apart, below the 1.20 um drain "
        "spacing"]


# ---- placement -------------------------------------------------------------
def four_inverters(library):
    block = rows(paths(library, ["INV_X1"]), ["INV_X1"], 2, 2)
    assert [c[3] for c in block.components.values()] == \
        ["N", "FN", "FS", "S"]
    return block


def test_every_orientation_of_a_row(library, tmp_path):
    report = run(four_inverters(library), library, tmp_path)
    assert report.passed, report.failures
    (result,) = report.results
    assert result.placed == {"INV_X1": 4}
    assert result.nets == result.expected == 10


def test_orientation_that_differs_from_the_gds(library, tmp_path):
    report = run(four_inverters(library), library, tmp_path,
                 lambda text: text.replace("( 2400 0 ) FN", "( 2400 0 ) N"))
    assert reasons(report) == [
        "DEF instance u1 (INV_X1 at (2.400, 0.000) um N) is not in the GDS",
        "GDS instance of INV_X1 is not in the DEF"]


def test_def_instance_missing_from_the_gds(library, tmp_path):
    block = inverters(paths(library))
    block.components["u3"] = ("INV_X1", 4.8, 0.0, "N")
    only(run(block, library, tmp_path), "DEF instance u3 (INV_X1 at "
         "(4.800, 0.000) um N) is not in the GDS")


# The extra cell abuts u2, so that its rails join the block's and only the
# missing DEF component can fail. FILL is a cell that the DEF never names.
@pytest.mark.parametrize("cell", ["INV_X1", "FILL"])
def test_gds_instance_missing_from_the_def(library, tmp_path, cell):
    block = inverters(paths(library))
    block.place("u3", cell, 4.8, 0.0)
    del block.components["u3"]
    only(run(block, library, tmp_path),
         f"GDS instance of {cell} is not in the DEF")


# A router via is a cell without a prBoundary that no component names.
# This one repeats the Metal2 to Metal3 stack at the end of n1.
def test_via_instance_is_not_a_component(library, tmp_path):
    block = inverters(paths(library))
    x, _ = block.pin_point("u1", "Y")
    via = block.library.new_cell("via2_stack")
    for layer, size in (("Metal2", LAND), ("Via2", VIA), ("Metal3", LAND)):
        number, datatype = LAYERS[layer]
        via.add(gdstk.rectangle((-size / 2, -size / 2), (size / 2, size / 2),
                                layer=number, datatype=datatype))
    block.top.add(gdstk.Reference(via, (x, 4.5)))
    report = run(block, library, tmp_path)
    assert report.passed, report.failures
    assert report.results[0].placed == {"INV_X1": 2}


def test_def_cell_missing_from_the_gds(library, tmp_path):
    block = inverters(paths(library))
    block.components["u3"] = ("NAND2_X1", 4.8, 0.0, "N")
    only(run(block, library, tmp_path),
         "cell NAND2_X1 of the DEF is not in the GDS")


def test_flat_block_fails(library, tmp_path):
    gds, def_path = inverters(paths(library)).write(tmp_path)
    flat = flatten(gds, tmp_path / "flat.gds")
    library_gds = gdstk.read_gds(str(flat))
    library_gds.top_level()[0].name = "block"
    library_gds.write_gds(str(flat))
    report = spacing.check(flat, library, library, block=def_path)
    assert reasons(report) == ["cell INV_X1 of the DEF is not in the GDS",
                               "rail label VDD missing",
                               "rail label VSS missing"]


# ---- ports and nets of the DEF ---------------------------------------------
def test_port_on_no_def_net(library, tmp_path):
    block = inverters(paths(library))
    del block.nets["y"]
    report = run(block, library, tmp_path)
    assert reasons(report) == [f"5 {COUNT} 4 in the DEF and the cells' "
                               "netlists", "port u2/Y is on no DEF net"]


def test_port_on_no_def_net_joined_to_another(library, tmp_path):
    block = inverters(paths(library), short=True)
    block.nets["n1"] = [("u2", "A")]
    report = run(block, library, tmp_path)
    failed(report, "port u1/Y, on no DEF net, joins a and n1")


@pytest.mark.parametrize("connection, reason", [
    (("u1", "Q"), "net n1 names pin Q of u1, which INV_X1 lacks"),
    (("u9", "A"), "net n1 names instance u9, which the DEF does not list"),
    (("PIN", "b"), "net n1 names pin b, which the DEF does not list")])
def test_connection_that_cannot_land(library, tmp_path, connection, reason):
    block = inverters(paths(library))
    block.connect("n1", connection)
    only(run(block, library, tmp_path), reason)


def test_net_without_connection(library, tmp_path):
    block = inverters(paths(library))
    block.nets["spare"] = []
    failed(run(block, library, tmp_path), "net spare has no connection")


# ---- supplies --------------------------------------------------------------
@pytest.mark.parametrize("old, new, reason", [
    ("SPECIALNETS 2 ;", "SPECIALNETS 1 ;",
     "supply VSS is not a special net of the DEF"),
    ("- VSS ( * VSS )", "- VPP ( * VPP )", "special net VPP is no supply")])
def test_special_nets_must_be_the_supplies(library, tmp_path, old, new,
                                           reason):
    def edit(text):
        text = text.replace(old, new)
        if old.startswith("SPECIALNETS"):
            text = text.replace("    - VSS ( * VSS ) + USE GROUND ;\n", "")
        return text
    report = run(inverters(paths(library)), library, tmp_path, edit)
    failed(report, reason)


# ---- net count -------------------------------------------------------------
def test_netlist_with_an_extra_internal_net(library, tmp_path):
    path = library / "INV_X1.spice"
    path.write_text(path.read_text().replace(
        ".ends", "XMN9 n9 A VSS VSS sg13_hv_nmos w=1u l=0.45u\n.ends"))
    report = run(inverters(paths(library)), library, tmp_path)
    only(report, f"5 {COUNT} 7 in the DEF and the cells' netlists")


def test_floating_scrap_is_an_extra_net(library, tmp_path):
    block = inverters(paths(library))
    block.box("Metal4", 10.0, 10.0, 11.0, 11.0)
    report = run(block, library, tmp_path)
    only(report, f"6 {COUNT} 5 in the DEF and the cells' netlists")


def test_netlist_ports_against_the_pin_labels(library, tmp_path):
    path = library / "INV_X1.spice"
    path.write_text(path.read_text().replace(".subckt INV_X1 A Y",
                                             ".subckt INV_X1 A B Y"))
    report = run(inverters(paths(library)), library, tmp_path)
    only(report, "cell INV_X1 has pin labels A, Y but netlist ports A, B, Y")


# ---- library ---------------------------------------------------------------
def test_cell_that_differs_from_the_library(library, tmp_path):
    gds, def_path = inverters(paths(library)).write(tmp_path)
    changed = gdstk.read_gds(str(library / "INV_X1.gds"))
    changed.top_level()[0].add(gdstk.rectangle((0.2, 3.0), (0.4, 3.2),
                                               layer=8, datatype=0))
    changed.write_gds(str(library / "INV_X1.gds"))
    only(spacing.check(gds, library, library, block=def_path),
         f"cell INV_X1 differs from {library / 'INV_X1.gds'} on Metal1")


def test_cell_missing_from_the_library(library, tmp_path):
    gds, def_path = inverters(paths(library)).write(tmp_path)
    (library / "INV_X1.gds").unlink()
    only(spacing.check(gds, library, library, block=def_path),
         f"cell INV_X1 has no GDS in {library}")


# ---- size ------------------------------------------------------------------
# Every port is on a DEF net of its own, so that nothing is routed.
def test_block_of_three_hundred_instances(library, tmp_path):
    block = rows(paths(library), ["TAP", "INV_X1", "NAND2_X1", "NOR2_X1",
                                  "FILL", "INV_X1"], 30, 10)
    gds, def_path = block.write(tmp_path)
    report = spacing.check(gds, library, library, block=def_path)
    assert report.passed, report.failures[:5]
    (result,) = report.results
    assert sum(result.placed.values()) == 300
    assert result.nets == result.expected == 602
    assert result.least.distance >= 1.20


# ---- inputs that cannot be checked -----------------------------------------
def garble(name):
    edits = {
        "half": lambda text: text[:len(text) // 2],
        "no end": lambda text: text.replace("END DESIGN\n", ""),
        "no section end": lambda text: text.replace("END NETS\n", ""),
        "zero bytes": lambda text: "",
        "unknown statement": lambda text: text.replace(
            "END DESIGN", "FOO BAR ;\nEND DESIGN"),
        "count": lambda text: text.replace("COMPONENTS 2 ;",
                                           "COMPONENTS 3 ;"),
        "coordinate": lambda text: text.replace("( 2400 0 ) N",
                                                "( 2400 zero ) N"),
        "orientation": lambda text: text.replace("( 2400 0 ) N",
                                                 "( 2400 0 ) FW"),
        "net option": lambda text: text.replace("- y ( u2 Y ) + USE SIGNAL",
                                                "- y ( u2 Y ) + SUBNET s1"),
        "connection": lambda text: text.replace("( u2 Y )", "( u2 Y"),
        "units": lambda text: text.replace(
            "UNITS DISTANCE MICRONS 1000 ;\n", ""),
        "unplaced": lambda text: text.replace("+ PLACED ( 2400 0 ) N",
                                              "+ UNPLACED"),
        "twice": lambda text: text.replace(
            "COMPONENTS 2 ;", "COMPONENTS 3 ;\n    - u1 INV_X1 + PLACED "
            "( 0 0 ) N ;"),
        "off grid": lambda text: text.replace(
            "MICRONS 1000", "MICRONS 2000").replace("( 2400 0 ) N",
                                                    "( 4801 0 ) N"),
        "other design": lambda text: text.replace("DESIGN block",
                                                  "DESIGN other"),
    }
    return edits[name]


@pytest.mark.parametrize("name, reason", [
    ("half", "ends inside the statement"), ("no end", "no END DESIGN"),
    ("no section end", "END DESIGN inside NETS"),
    ("zero bytes", "no END DESIGN"),
    ("unknown statement", "cannot read statement 'FOO BAR'"),
    ("count", "COMPONENTS holds 2 entries, not 3"),
    ("coordinate", "'zero' is not an integer"),
    ("orientation", "orientation FW of component u2 is not supported"),
    ("net option", "cannot read option SUBNET of net y"),
    ("connection", "cannot read a connection of net y"),
    ("units", "no DESIGN name or UNITS DISTANCE MICRONS"),
    ("unplaced", "component u2 is not placed"),
    ("twice", "component u1 given twice"),
    ("off grid", "4801 is off the GDS grid"),
    ("other design", "no top cell other in the GDS")])
def test_def_that_cannot_be_read(library, tmp_path, name, reason):
    report = run(inverters(paths(library)), library, tmp_path, garble(name))
    (failure,) = report.failures
    assert failure.reason.startswith("check did not run"), failure.reason
    assert reason in failure.reason
    assert not report.passed


@pytest.mark.parametrize("name", ["random", "gds"])
def test_def_that_is_not_text(library, tmp_path, name):
    gds, def_path = inverters(paths(library)).write(tmp_path)
    if name == "gds":
        shutil.copy(gds, def_path)
    else:
        def_path.write_bytes(random.Random(5).randbytes(4096))
    report = spacing.check(gds, library, library, block=def_path)
    (failure,) = report.failures
    assert failure.reason.startswith("check did not run")


@pytest.mark.parametrize("missing", ["def", "gds", "netlist"])
def test_missing_input_fails(library, tmp_path, missing):
    gds, def_path = inverters(paths(library)).write(tmp_path)
    reason = {"def": f"DEF {def_path} not found",
              "gds": "FileNotFoundError",
              "netlist": f"netlist {library / 'INV_X1.spice'} not found"}
    {"def": def_path, "gds": gds,
     "netlist": library / "INV_X1.spice"}[missing].unlink()
    report = spacing.check(gds, library, library, block=def_path)
    (failure,) = report.failures
    assert failure.reason.startswith("check did not run")
    assert reason[missing] in failure.reason
    assert report.summary().endswith("1 failure")


# ---- command line ----------------------------------------------------------
def run_spacing(*arguments):
    return subprocess.run([sys.executable, "-m", "atvorn.checks.spacing",
                           *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_command_line(library, tmp_path):
    (tmp_path / "cut").mkdir()
    gds, def_path = inverters(paths(library)).write(tmp_path)
    cut_gds, cut_def = inverters(paths(library), cut=True).write(
        tmp_path / "cut")
    report = tmp_path / "spacing.md"
    options = ["--extracted", library, "--library", library]

    result = run_spacing(*options, "--block", def_path, "--report", report,
                         gds)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout == (f"{gds}: pass, block block with 2 placed "
                             "instances, 5 nets (3 signal), 4 rings, least "
                             "2.060 um between n1 and y\n")
    text = report.read_text()
    assert "## 3. Routed Block" in text
    assert "| block | 4 | 5 (3) | 2.060 | n1 / y |" in text
    assert "| block | INV_X1 | 2 |" in text

    result = run_spacing(*options, "--block", cut_def, cut_gds)
    assert result.returncode == 1
    assert "net n1 is open, on 2 pieces" in result.stdout

    result = run_spacing(*options, "--block", def_path, gds, cut_gds)
    assert result.returncode == 2
    assert "--block takes exactly one GDS" in result.stderr
