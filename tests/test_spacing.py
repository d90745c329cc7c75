# ----------------------------------------------------------------------------
# test_spacing.py : drain spacing check on drawn and generated GDS
# ----------------------------------------------------------------------------
import random
import shutil
import subprocess
import sys

import gdstk
import klayout.db as db
import pytest

from atvorn import ROOT
from atvorn.checks import spacing
from atvorn.layout import cell as cells
from atvorn.layout import template as templates
from atvorn.checks.rings import GDS_HEADER
from cases.rings import boundary
from cases.spacing import (MAGIC_FILL, MAGIC_INV, SIDE, Drawing, edge_cell,
                           facing, flatten, place, row, stack)
from reports import failed, only

LIBRARY = ("INV_X1", "NAND2_X1", "NOR2_X1", "TAP", "FILL")


def run(drawing, tmp_path, **netlist):
    folder = tmp_path / "netlists"
    folder.mkdir(exist_ok=True)
    drawing.netlist(folder, **netlist)
    path = drawing.write(tmp_path / f"{drawing.cell.name}.gds")
    return spacing.check(path, folder)


def least(report):
    (result,) = report.results
    return result.least


@pytest.fixture
def generated(build_cell, tmp_path):
    """Generated cells in tmp_path/gds, with their schematics standing in
    for Magic's netlists in tmp_path/netlists: LVS matches the two, so
    their nets are the same."""
    folder, netlists = tmp_path / "gds", tmp_path / "netlists"
    folder.mkdir()
    netlists.mkdir()

    def write(*names):
        for name in names:
            cells.write_gds(build_cell(name), folder / f"{name}.gds")
            shutil.copy(ROOT / "cells" / name / f"{name}.sp",
                        netlists / f"{name}.spice")
        return folder, netlists
    return write


# ---- the limit -------------------------------------------------------------
def test_limit_is_the_template_value():
    assert templates.load().drain_spacing == 1.20


@pytest.mark.parametrize("distance", [1.19, 1.20, 1.21])
def test_drains_at_the_limit(tmp_path, distance):
    report = run(facing(distance), tmp_path)
    assert least(report).distance == pytest.approx(distance)
    assert least(report).nets == ("Y", "Z")
    if distance >= 1.20:
        assert report.passed, report.failures
        return
    only(report, "drains of Y and Z 1.190 um apart, below the 1.20 um "
         "drain spacing")


# The second device is raised so that the drains meet corner to corner,
# 1.10 um apart in x and 0.455 or 0.505 um in y.
@pytest.mark.parametrize("dy, distance", [(0.455, 1.1904), (0.505, 1.2104)])
def test_drains_at_the_limit_corner_to_corner(tmp_path, dy, distance):
    report = run(facing(1.10, dy=dy), tmp_path)
    assert least(report).distance == pytest.approx(distance, abs=1e-4)
    if distance > 1.20:
        assert report.passed, report.failures
        return
    only(report, "drains of Y and Z 1.190 um apart, below the 1.20 um "
         "drain spacing")


# 1.10 um by 0.455 um gives 1.190388 um, which is kept to four decimals.
def test_corner_to_corner_distance_is_rounded(tmp_path):
    assert least(run(facing(1.10, dy=0.455), tmp_path)).distance == 1.1904


def test_limit_taken_from_the_caller(tmp_path):
    drawing = facing(1.25)
    drawing.netlist(tmp_path)
    path = drawing.write(tmp_path / "top.gds")
    assert spacing.check(path, tmp_path).passed
    only(spacing.check(path, tmp_path, spacing=1.30),
         "drains of Y and Z 1.250 um apart, below the 1.30 um drain spacing")


# ---- least pair ------------------------------------------------------------
NETS = [("VSS", "P"), ("Q", "R"), ("S", "VSS")]


@pytest.mark.parametrize("gaps, pair", [((1.5, 1.3), ("R", "S")),
                                        ((1.3, 1.5), ("P", "Q"))])
def test_least_pair_in_either_order(tmp_path, gaps, pair):
    report = run(row(gaps, NETS), tmp_path)
    assert report.passed, report.failures
    assert least(report).distance == pytest.approx(1.3)
    assert least(report).nets == pair


@pytest.mark.parametrize("gaps", [(1.10, 1.15), (1.15, 1.10)])
def test_every_violation_listed_closest_first(tmp_path, gaps):
    report = run(row(gaps, NETS), tmp_path)
    assert least(report).distance == pytest.approx(1.10)
    reasons = [f.reason for f in report.failures]
    closer, farther = ("P and Q", "R and S") if gaps[0] < gaps[1] else \
        ("R and S", "P and Q")
    assert reasons == [
        f"drains of {closer} 1.100 um apart, below the 1.20 um drain "
        "spacing",
        f"drains of {farther} 1.150 um apart, below the 1.20 um drain "
        "spacing"]


def test_own_source_and_drain_are_exempt(tmp_path):
    drawing = Drawing()
    drawing.device(0, 0, "P", "Q")
    drawing.rails()
    report = run(drawing, tmp_path)
    assert report.passed, report.failures
    assert least(report) is None
    assert report.results[0].diffusions == 2


# An outer ring around both rings leaves each drain in its own ring.
@pytest.mark.parametrize("distance", [1.19, 1.21])
def test_nested_rings(tmp_path, distance):
    drawing = facing(distance)
    right = drawing.rings[-1][2]
    drawing.ring(-0.8, -0.7, right + 0.8, 4.5)
    drawing.square("Cont", 0.15, -0.55, 0.16)
    report = run(drawing, tmp_path)
    assert report.results[0].rings == 3
    assert least(report).distance == pytest.approx(distance)
    if distance > 1.20:
        assert report.passed, report.failures
        return
    only(report, "drains of Y and Z 1.190 um apart, below the 1.20 um "
         "drain spacing")


@pytest.mark.parametrize("left, right, passes", [
    ("Y", "Y", True), ("Y", "VSS", True), ("VSS", "Y", True),
    ("Y", "Z", False)])
def test_same_net_and_supply_are_exempt(tmp_path, left, right, passes):
    drawing = Drawing()
    first = drawing.device(0, 0, "VSS", left)
    drawing.device(first[1][2] + 1.05 - SIDE, 0, right, "VSS")
    if left == right == "Y":
        drawing.join("Y")
    drawing.rails()
    report = run(drawing, tmp_path)
    if passes:
        assert report.passed, report.failures
        return
    only(report, "drains of Y and Z 1.050 um apart, below the 1.20 um "
         "drain spacing")


# ---- pair search -----------------------------------------------------------
def every_pair(pieces, limit):
    """measure() by a table of every pair."""
    least, worst = None, {}
    for first in range(len(pieces)):
        for second in range(first + 1, len(pieces)):
            a, b = pieces[first], pieces[second]
            if a[1] == b[1] or a[3] == b[3]:
                continue
            found = (spacing.polygon_distance(a[0], b[0]), first, second)
            least = found if least is None else min(least, found)
            if found[0] < limit - 1e-6:
                key = frozenset(((a[1], a[3]), (b[1], b[3])))
                worst[key] = min(worst.get(key, found), found)
    return least, sorted(worst.values())


def random_pieces(seed, count):
    """Rectangles and L shapes on four nets in six rings, in database
    units, some of them overlapping."""
    generator = random.Random(seed)
    pieces = []
    for _ in range(count):
        x = generator.randrange(0, 60000, 5)
        y = generator.randrange(0, 20000, 5)
        w = generator.randrange(150, 3000, 5)
        h = generator.randrange(150, 3000, 5)
        if generator.random() < 0.3:
            points = [(x, y), (x + w, y), (x + w, y + h // 2),
                      (x + w // 2, y + h // 2), (x + w // 2, y + h),
                      (x, y + h)]
            polygon = db.Polygon([db.Point(*p) for p in points])
        else:
            polygon = db.Polygon(db.Box(x, y, x + w, y + h))
        pieces.append((polygon, generator.randrange(4), "",
                       generator.randrange(6)))
    return pieces


# Seeds 1, 2 and 7 leave no pair or the least pair beyond the first reach,
# so that the reach is doubled.
@pytest.mark.parametrize("seed, count", [(1, 2), (2, 3), (7, 6), (8, 8),
                                         (3, 12), (4, 40), (5, 80)])
def test_pair_search_agrees_with_every_pair(seed, count):
    pieces = random_pieces(seed, count)
    assert spacing.measure(pieces, 1200.0) == every_pair(pieces, 1200.0)


# ---- stack node without a label --------------------------------------------
@pytest.mark.parametrize("distance", [1.19, 1.21])
def test_stack_node_is_a_signal_net(tmp_path, distance):
    report = run(stack(distance), tmp_path)
    (result,) = report.results
    assert (result.signal, result.supply) == (4, 2)
    assert result.nets == result.expected == 6
    assert result.least.distance == pytest.approx(distance)
    assert result.least.nets == ("Y", "unlabelled (1.55, 0.70)")
    if distance > 1.20:
        assert report.passed, report.failures
        return
    only(report, "drains of Y and unlabelled (1.55, 0.70) 1.190 um apart, "
         "below the 1.20 um drain spacing")


# ---- nets that cannot be told ----------------------------------------------
@pytest.mark.parametrize("rail", ["VDD", "VSS"])
def test_missing_rail_label(tmp_path, rail):
    drawing = Drawing()
    drawing.device(0, 0, "VSS", "Y")
    drawing.rails(rails=[name for name in ("VDD", "VSS") if name != rail])
    only(run(drawing, tmp_path), f"rail label {rail} missing")


def test_rails_on_one_net(tmp_path):
    drawing = Drawing()
    drawing.device(0, 0, "VSS", "Y")
    x0, bottom, x1, _ = drawing.rails(rails=["VSS"])
    drawing.label("Metal1.text", "VDD", x0 + 0.2, bottom)
    only(run(drawing, tmp_path), "labels VDD and VSS on one net")


def test_label_on_no_metal(tmp_path):
    drawing = facing(2.0)
    drawing.label("Metal1.text", "W", -3.0, -3.0)
    only(run(drawing, tmp_path), "label W at (-3.000, -3.000) um lies on no "
         "Metal1")


# Y is drawn twice but not joined: an open, which the net count sees too.
def test_pin_label_on_two_nets(tmp_path):
    drawing = facing(2.0, right="Y")
    drawing.label("Metal1.text", "Y", *drawing.pads["Y"][1])
    report = run(drawing, tmp_path)
    failed(report, "label Y on 2 nets")
    failed(report, "6 nets extracted but 5 in the netlist")


def test_diffusion_on_no_net(tmp_path):
    drawing = Drawing()
    first = drawing.device(0, 0, "VSS", "Y")
    drawing.device(first[1][2] + 2.0 - SIDE, 0, "Z", "VSS",
                   contacts=(False, True))
    drawing.rails()
    report = run(drawing, tmp_path)
    only(report, "diffusion reaches no contact, so it is on no net")
    assert report.results[0].nets == report.results[0].expected


def test_diffusion_in_no_ring(tmp_path):
    drawing = Drawing()
    first = drawing.device(0, 0, "VSS", "Y")
    drawing.device(first[1][2] + 2.0 - SIDE, 0, "Z", "VSS", ringed=False)
    drawing.rails()
    only(run(drawing, tmp_path), "diffusion of signal net Z lies in no ring")


# ---- net count -------------------------------------------------------------
@pytest.mark.parametrize("netlist, count", [
    ({"extra": ["SPARE"]}, 7), ({"rename": {"Z": "Y"}}, 5)])
def test_net_count_against_the_netlist(tmp_path, netlist, count):
    report = run(facing(2.0), tmp_path, **netlist)
    only(report, f"6 nets extracted but {count} in the netlist")


def test_magic_netlists_are_read(tmp_path):
    path = tmp_path / "INV_X1.spice"
    path.write_text(MAGIC_INV)
    assert spacing.netlist_nets(path, "INV_X1") == {"A", "Y", "VDD", "VSS"}
    path = tmp_path / "FILL.spice"
    path.write_text(MAGIC_FILL)
    assert spacing.netlist_nets(path, "FILL") == {"VDD", "VSS"}


@pytest.mark.parametrize("text, reason", [
    (None, "not found"),
    ("", "no complete .subckt"),
    (MAGIC_INV.replace(".ends INV_X1\n", ""), "no complete .subckt"),
    (MAGIC_INV.replace("Cw0 A VDD", "Cw0 A VDD 3e-16 garbled"),
     "cannot read line"),
    (MAGIC_INV.replace("X1 Y A", "L1 Y A"), "cannot read line"),
    ("Y A VSS\n" + MAGIC_INV, "line outside .subckt"),
    (MAGIC_INV + "X9 Y A\n", "line after .ends"),
    (MAGIC_INV.replace(".subckt INV_X1", ".subckt INV_X2"),
     "describes INV_X2, not INV_X1")])
def test_netlist_that_cannot_be_read(generated, text, reason):
    folder, netlists = generated("INV_X1")
    path = netlists / "INV_X1.spice"
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    report = spacing.check(folder / "INV_X1.gds", netlists)
    (failure,) = report.failures
    assert failure.reason.startswith("check did not run")
    assert reason in failure.reason
    assert "cell INV_X1 not measured" in report.summary()


# ---- generated cells -------------------------------------------------------
@pytest.mark.parametrize("name, rings, nets", [
    ("INV_X1", 2, 4), ("NAND2_X1", 4, 6), ("NOR2_X1", 4, 6), ("TAP", 0, 2),
    ("FILL", 0, 2)])
def test_generated_cells_pass(generated, name, rings, nets):
    folder, netlists = generated(name)
    report = spacing.check(folder / f"{name}.gds", netlists)
    assert report.passed, report.failures
    (result,) = report.results
    assert (result.rings, result.nets, result.expected) == (rings, nets, nets)
    if name.startswith(("NAND2", "NOR2")):
        assert result.least.distance >= 1.20
        assert result.least.nets[0] == "Y"
        assert result.least.nets[1].startswith("unlabelled")
    else:
        assert result.least is None


def test_generated_inverter_with_magic_netlist(generated):
    folder, netlists = generated("INV_X1")
    (netlists / "INV_X1.spice").write_text(MAGIC_INV)
    assert spacing.check(folder / "INV_X1.gds", netlists).passed


# ---- abutment array --------------------------------------------------------
def library_array(folder, out, flat):
    """Two rows of every cell twice, in all four flips."""
    paths = [folder / f"{name}.gds" for name in LIBRARY]
    widths = {}
    for path in paths:
        (cell,) = gdstk.read_gds(str(path)).top_level()
        (x0, _), (x1, _) = boundary(cell)
        widths[cell.name] = x1 - x0
    places, x = [], 0.0
    for index, name in enumerate(LIBRARY * 2):
        places.append((name, x, 0.0, ("", "MY")[index % 2]))
        places.append((name, x, 7.56, ("MX", "R180")[index % 2]))
        x += widths[name]
    hierarchy = place(paths, places, out.with_suffix(".hier.gds"))
    return flatten(hierarchy, out) if flat else hierarchy


@pytest.mark.parametrize("flat", [True, False])
def test_array_of_generated_cells(generated, tmp_path, flat):
    folder, netlists = generated(*LIBRARY)
    path = library_array(folder, tmp_path / "array.gds", flat)
    report = spacing.check(path, netlists, folder)
    assert report.passed, report.failures
    (result,) = report.results
    assert sum(result.instances.values()) == 20
    assert {key.split()[1] for key in result.instances} == \
        {"R0", "MX", "MY", "R180"}
    assert result.nets == result.expected
    assert result.least.distance >= 1.20
    assert (result.labels_unused > 0) is not flat


def edge_array(tmp_path, margin, extra=()):
    drawing, width, _ = edge_cell(margin)
    library = tmp_path / "library"
    library.mkdir()
    path = drawing.write(library / "EDGE.gds")
    drawing.netlist(tmp_path)
    places = [("EDGE", 0.0, 0.0, ""), ("EDGE", width, 0.0, "MY")]
    hierarchy = place([path], places, tmp_path / "hier.gds")
    flat = flatten(hierarchy, tmp_path / "array.gds", extra)
    return flat, library, width


@pytest.mark.parametrize("margin, distance", [(0.095, 1.19), (0.105, 1.21)])
def test_array_drains_across_abutment(tmp_path, margin, distance):
    path, library, width = edge_array(tmp_path, margin)
    report = spacing.check(path, tmp_path, library)
    (result,) = report.results
    assert result.instances == {"EDGE R0": 1, "EDGE MY": 1}
    assert (result.nets, result.expected) == (6, 6)
    nets = ("EDGE:0,0/Y", f"EDGE:{width:g},0/Y")
    assert result.least.nets == nets
    assert result.least.distance == pytest.approx(distance)
    if distance > 1.20:
        assert report.passed, report.failures
        return
    only(report, f"drains of {nets[0]} and {nets[1]} 1.190 um apart, below "
         "the 1.20 um drain spacing")


def test_array_instance_not_identified(tmp_path):
    path, library, width = edge_array(tmp_path, 0.105,
                                      [("Metal1", (0.2, 3.0, 0.4, 3.2))])
    report = spacing.check(path, tmp_path, library)
    failed(report, "instance at (0.00, 0.00) um fits no cell of the library")
    assert report.results[0].instances == {"EDGE MY": 1}


def test_array_instance_fits_two_cells(tmp_path):
    path, library, width = edge_array(tmp_path, 0.105)
    twin, _, _ = edge_cell(0.105, name="TWIN", drain="Q")
    twin.write(library / "TWIN.gds")
    twin.netlist(tmp_path)
    report = spacing.check(path, tmp_path, library)
    failed(report, "instance at (0.00, 0.00) um fits EDGE R0, TWIN R0 with "
           "different labels")
    failed(report, f"instance at ({width:.2f}, 0.00) um fits EDGE MY, "
           "TWIN MY with different labels")


def test_array_net_count(tmp_path):
    path, library, _ = edge_array(tmp_path, 0.105)
    drawing, _, _ = edge_cell(0.105)
    drawing.netlist(tmp_path, extra=["SPARE"])
    only(spacing.check(path, tmp_path, library),
         "6 nets extracted with the rails joined but 8 in the netlist")


def test_array_without_library(tmp_path):
    path, _, _ = edge_array(tmp_path, 0.105)
    (tmp_path / "empty").mkdir()
    report = spacing.check(path, tmp_path, tmp_path / "empty")
    (failure,) = report.failures
    assert failure.reason.startswith("check did not run")
    assert "no cell GDS in" in failure.reason


# ---- inputs that cannot be checked -----------------------------------------
@pytest.mark.parametrize("name, reason", [
    ("missing", "FileNotFoundError"), ("zero bytes", "not a GDS stream"),
    ("random", "not a GDS stream"), ("half", "Unexpected end-of-file"),
    ("no end", "Unexpected end-of-file"), ("header", "check did not run")])
def test_unreadable_gds_fails(tmp_path, name, reason):
    drawing = facing(2.0)
    drawing.netlist(tmp_path)
    data = drawing.write(tmp_path / "TOP.gds").read_bytes()
    inputs = {"zero bytes": b"", "random": random.Random(7).randbytes(4096),
              "half": data[:len(data) // 2], "no end": data[:-4],
              "header": GDS_HEADER + random.Random(3).randbytes(4096)}
    path = tmp_path / "input.gds"
    if name in inputs:
        path.write_bytes(inputs[name])
    report = spacing.check(path, tmp_path)
    assert not report.passed
    assert report.failures[0].reason.startswith("check did not run")
    assert reason in report.failures[0].reason
    assert report.summary().endswith(": FAIL, 1 failure")


# ---- command line ----------------------------------------------------------
def run_spacing(*arguments):
    return subprocess.run([sys.executable, "-m", "atvorn.checks.spacing",
                           *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_command_line(tmp_path):
    clean, close = facing(2.0, name="CLEAN"), facing(1.19, name="CLOSE")
    for drawing in (clean, close):
        drawing.netlist(tmp_path)
        drawing.write(tmp_path / f"{drawing.cell.name}.gds")
    clean_path, close_path = tmp_path / "CLEAN.gds", tmp_path / "CLOSE.gds"
    report = tmp_path / "spacing.md"

    result = run_spacing("--extracted", tmp_path, clean_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout == (f"{clean_path}: pass, cell CLEAN, 6 nets "
                             "(4 signal), 2 rings, least 2.000 um between Y "
                             "and Z\n")

    result = run_spacing("--extracted", tmp_path, "--report", report,
                         clean_path, close_path, tmp_path / "missing.gds")
    assert result.returncode == 1
    lines = result.stdout.splitlines()
    assert lines[1].startswith(f"{close_path}: FAIL")
    assert lines[2].endswith("drains of Y and Z 1.190 um apart, below the "
                             "1.20 um drain spacing")
    assert lines[3].startswith(f"{tmp_path / 'missing.gds'}: FAIL")
    text = report.read_text().splitlines()
    assert text[0] == spacing.TITLE
    assert "| CLEAN | 2 | 6 (4) | 2.000 | Y / Z |" in "\n".join(text)
    assert any(line.startswith("| CLOSE |") and line.endswith("| FAIL |")
               for line in text)

    result = run_spacing()
    assert result.returncode == 2
    assert "usage" in result.stderr
