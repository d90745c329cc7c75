# ----------------------------------------------------------------------------
# test_rings.py : guard ring check on drawn and generated GDS
# ----------------------------------------------------------------------------
import random
import subprocess
import sys

import gdstk
import pytest

from atvorn import ROOT
from atvorn.checks import rings
from atvorn.layout import cell as cells
from atvorn.layout.geometry import LAYERS
from cases.rings import (DIFF, LAND, LENGTH, PAD, PITCH, RING, SLOT, SPACE,
                         VIA, WIDTH, Sketch, array, cut)
from reports import failed, only


@pytest.fixture
def generated(build_cell, tmp_path):
    def write(name):
        cell = build_cell(name)
        path = tmp_path / f"{name}.gds"
        cells.write_gds(cell, path)
        return cell, path
    return write


# ---- generated cells -------------------------------------------------------
@pytest.mark.parametrize("name, transistors, count", [
    ("INV_X1", 2, 2), ("NAND2_X1", 4, 4), ("NOR2_X1", 4, 4), ("TAP", 0, 0),
    ("FILL", 0, 0)])
def test_generated_cells_pass(generated, name, transistors, count):
    _, path = generated(name)
    report = rings.check(path)
    assert report.passed, report.failures
    assert report.cells == [name]
    assert (report.transistors, report.rings) == (transistors, count)


def test_no_transistor_is_noted(generated):
    _, path = generated("TAP")
    assert "no transistor" in rings.check(path).summary()


@pytest.mark.parametrize("index", [0, 1])
def test_inverter_ring_gap(generated, template, tmp_path, index):
    cell, path = generated("INV_X1")
    x0, y0, x1, y1 = cell.devices[index].abs_ring
    middle = round((y0 + y1) / 2, 3)
    slot = (x0, middle, x0 + template.ring_width, middle + SLOT)
    report = rings.check(cut(path, tmp_path / "gap.gds", slot))
    only(report, "gate in no closed ring")
    assert report.rings == 1
    (failure,) = report.failures
    assert failure.x == pytest.approx(cell.devices[index].gate_x)


# ---- abutment array --------------------------------------------------------
def test_array_passes(generated, tmp_path):
    inverter, inverter_path = generated("INV_X1")
    tap, tap_path = generated("TAP")
    width, height = inverter.width, inverter.height
    row = [("INV_X1", 0.0, ""), ("INV_X1", width, "MY"),
           ("TAP", 2 * width, ""), ("INV_X1", 2 * width + tap.width, "")]
    places = [(name, x, 0.0, flip) for name, x, flip in row]
    places += [(name, x, height, "MX") for name, x, _ in row]
    out = array([inverter_path, tap_path], places, tmp_path / "array.gds")
    report = rings.check(out)
    assert report.passed, report.failures
    assert report.cells == ["ARRAY"]
    assert (report.transistors, report.rings) == (12, 12)


# The mirrored neighbour is moved left until the two rings meet.
@pytest.mark.parametrize("apart", [0.0, SLOT])
def test_array_rings_touch(generated, tmp_path, apart):
    inverter, path = generated("INV_X1")
    margin = inverter.width - max(d.abs_ring[2] for d in inverter.devices)
    step = inverter.width - 2 * margin + apart
    places = [("INV_X1", 0.0, 0.0, ""), ("INV_X1", step, 0.0, "MY")]
    report = rings.check(array([path], places, tmp_path / "array.gds"))
    if apart:
        assert report.passed, report.failures
        return
    only(report, "rings touch: one tap polygon holds 2 holes")


# ---- drawn cases -----------------------------------------------------------
def test_ringed_transistors_pass(tmp_path):
    sketch = Sketch()
    sketch.ringed(0, 0, "nmos")
    sketch.ringed(0, 6, "pmos")
    report = rings.check(sketch.write(tmp_path / "clean.gds"))
    assert report.passed, report.failures
    assert (report.transistors, report.rings) == (2, 2)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("gap", [0.0, SLOT])
def test_drawn_ring_gap(tmp_path, kind, gap):
    sketch = Sketch()
    sketch.ringed(0, 0, kind, gap=gap)
    report = rings.check(sketch.write(tmp_path / "gap.gds"))
    if not gap:
        assert report.passed, report.failures
        return
    only(report, "gate in no closed ring")
    assert report.rings == 0


def test_two_islands_in_one_ring(tmp_path):
    sketch = Sketch()
    first = sketch.transistor(0, 0)
    second = sketch.transistor(first[2] + SPACE, 0)
    sketch.ring_around([first, second])
    report = rings.check(sketch.write(tmp_path / "two.gds"))
    only(report, "2 transistors in one ring")
    assert (report.transistors, report.rings) == (2, 1)


@pytest.mark.parametrize("nets, join, joined", [
    (("A", "A"), "Metal1", True), (("A", "A"), "Metal2", True),
    (("A", "A", "A"), "Metal1", True), (("A", "B"), "Metal1", False),
    (("B", "A"), "Metal2", False), (("A", "A", "B"), "Metal1", False),
    (("A", "B", "B"), "Metal2", False)])
def test_fingers_on_one_island(tmp_path, nets, join, joined):
    sketch = Sketch()
    sketch.ring_around([sketch.transistor(0, 0, nets=nets, join=join)])
    report = rings.check(sketch.write(tmp_path / "fingers.gds"))
    assert (report.transistors, report.rings) == (1, 1)
    if joined:
        assert report.passed, report.failures
        return
    only(report, f"{len(nets)} gates on 2 nets share one Activ island")


# A's Metal2 bar lands on A's pad through Via1 and runs over B's pad with
# no via, so that only an extraction joining Metal1 straight to Metal2
# would merge the two gates.
@pytest.mark.parametrize("via", [False, True])
def test_metal2_over_another_net_without_via(tmp_path, via):
    sketch = Sketch()
    sketch.ring_around([sketch.transistor(0, 0, nets=("A", "B"))])
    first = DIFF + LENGTH / 2
    second = first + PITCH
    middle = WIDTH + PAD / 2
    sketch.square("Via1", first, middle, VIA)
    if via:
        sketch.square("Via1", second, middle, VIA)
    sketch.box("Metal2", first - LAND / 2, middle - LAND / 2,
               second + LAND / 2, middle + LAND / 2)
    report = rings.check(sketch.write(tmp_path / "crossing.gds"))
    assert (report.transistors, report.rings) == (1, 1)
    if via:
        assert report.passed, report.failures
        return
    only(report, "2 gates on 2 nets share one Activ island")


@pytest.mark.parametrize("overlap", [0.0, RING / 2, RING])
def test_touching_rings(tmp_path, overlap):
    sketch = Sketch()
    first = sketch.ringed(0, 0)
    sketch.ringed(first[2] - overlap, 0)
    report = rings.check(sketch.write(tmp_path / "touch.gds"))
    only(report, "rings touch: one tap polygon holds 2 holes")
    assert report.rings == 1


def test_rings_touch_at_a_corner(tmp_path):
    sketch = Sketch()
    first = sketch.ringed(0, 0)
    sketch.ringed(first[2], first[3])
    only(rings.check(sketch.write(tmp_path / "corner.gds")),
         "rings touch: one tap polygon holds 2 holes")


def test_rings_one_grid_step_apart_pass(tmp_path):
    sketch = Sketch()
    first = sketch.ringed(0, 0)
    sketch.ringed(first[2] + SLOT, 0)
    report = rings.check(sketch.write(tmp_path / "apart.gds"))
    assert report.passed, report.failures
    assert report.rings == 2


@pytest.mark.parametrize("kind, tap", [("nmos", "ntap1"), ("pmos", "ptap1")])
def test_wrong_ring_type(tmp_path, kind, tap):
    sketch = Sketch()
    sketch.ringed(0, 0, kind, tap=tap)
    only(rings.check(sketch.write(tmp_path / "wrong.gds")),
         f"{kind} in a {tap} ring")


def test_mixed_ring_type(tmp_path):
    sketch = Sketch()
    x0, y0, x1, y1 = sketch.ringed(0, 0, "nmos")
    sketch.box("NWell", x1 - RING, y0, x1, y1)
    only(rings.check(sketch.write(tmp_path / "mixed.gds")),
         "nmos in a mixed tap ring")


def test_gate_in_no_ring(tmp_path):
    sketch = Sketch()
    sketch.transistor(0, 0)
    sketch.ringed(5, 0)
    report = rings.check(sketch.write(tmp_path / "bare.gds"))
    only(report, "gate in no closed ring")
    assert (report.transistors, report.rings) == (2, 1)


# An L-shaped ptap1 ring: the notch lies inside the bounding box of the
# hole but outside the hole itself.
L_RING = [(0.0, 0.0, 10.0, RING), (10.0 - RING, RING, 10.0, 4.0),
          (4.0, 4.0 - RING, 10.0 - RING, 4.0), (4.0, 4.0, 4.0 + RING, 10.0),
          (0.0, 10.0 - RING, 4.0, 10.0), (0.0, RING, RING, 10.0 - RING)]


@pytest.mark.parametrize("where", ["arm", "notch"])
def test_concave_ring(tmp_path, where):
    sketch = Sketch()
    for side in L_RING:
        sketch.box("Activ", *side)
        sketch.box("pSD", *side)
    sketch.transistor(*{"arm": (6.0, 1.2), "notch": (6.0, 6.0)}[where])
    report = rings.check(sketch.write(tmp_path / "concave.gds"))
    assert (report.transistors, report.rings) == (1, 1)
    if where == "arm":
        assert report.passed, report.failures
        return
    only(report, "gate in no closed ring")


def test_island_touching_its_ring(tmp_path):
    sketch = Sketch()
    footprint = sketch.transistor(0, 0)
    sketch.ring_around([footprint], space=0.0)
    only(rings.check(sketch.write(tmp_path / "touch.gds")),
         "gate in no closed ring")


def test_poly_across_the_ring(tmp_path):
    sketch = Sketch()
    x0, y0, x1, y1 = sketch.ringed(0, 0)
    sketch.box("GatPoly", x0 - 0.2, y0 + 1.0, x0 + RING + 0.2, y0 + 1.45)
    failed(rings.check(sketch.write(tmp_path / "cross.gds")),
           "gate in no closed ring")


@pytest.mark.parametrize("layer, part", [("NWell", 1.0), ("pSD", 1.0),
                                         ("NWell", 0.5), ("pSD", 0.5)])
def test_unknown_type(tmp_path, layer, part):
    sketch = Sketch()
    x0, y0, x1, y1 = sketch.ringed(0, 0, "nmos")
    inner = x0 + RING + 0.1
    sketch.box(layer, inner, y0 + RING + 0.1,
               inner + part * (x1 - x0 - 2 * RING - 0.2), y1 - RING - 0.1)
    only(rings.check(sketch.write(tmp_path / "unknown.gds")),
         "transistor of unknown type (neither hv nmos nor hv pmos)")


def test_thin_oxide_gate(tmp_path):
    sketch = Sketch()
    sketch.ringed(0, 0)
    only(rings.check(sketch.write(tmp_path / "thin.gds", oxide=False)),
         "gate outside ThickGateOx")


# Nested rings: the innermost ring decides, with the two types swapped.
@pytest.mark.parametrize("inner, outer", [("ptap1", "ntap1"),
                                          ("ntap1", "ptap1")])
@pytest.mark.parametrize("outer_first", [True, False])
def test_nested_rings(tmp_path, inner, outer, outer_first):
    sketch = Sketch()
    if outer_first:
        sketch.ring(0, 0, 9, 9, tap=outer)
        sketch.ringed(2.5, 2.5, "nmos", tap=inner)
    else:
        sketch.ringed(2.5, 2.5, "nmos", tap=inner)
        sketch.ring(0, 0, 9, 9, tap=outer)
    report = rings.check(sketch.write(tmp_path / "nested.gds"))
    assert report.rings == 2
    if inner == "ptap1":
        assert report.passed, report.failures
    else:
        only(report, "nmos in a ntap1 ring")


@pytest.mark.parametrize("outer_first", [True, False])
def test_ringed_transistor_beside_another(tmp_path, outer_first):
    sketch = Sketch()
    if outer_first:
        sketch.ring(0, 0, 9, 9)
        sketch.ringed(2.5, 2.5)
        sketch.transistor(6.8, 3.0)
    else:
        sketch.transistor(6.8, 3.0)
        sketch.ringed(2.5, 2.5)
        sketch.ring(0, 0, 9, 9)
    report = rings.check(sketch.write(tmp_path / "beside.gds"))
    only(report, "2 transistors in one ring")
    assert (report.transistors, report.rings) == (2, 2)


# ---- several top cells -----------------------------------------------------
@pytest.mark.parametrize("bare", [None, "FIRST", "SECOND"])
def test_every_top_cell_is_checked(tmp_path, bare):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    sketches = [Sketch(name, library) for name in ("FIRST", "SECOND")]
    for sketch in sketches:
        if sketch.cell.name == bare:
            sketch.transistor(0, 0)
        else:
            sketch.ringed(0, 0)
    sketches[0].finish()
    report = rings.check(sketches[1].write(tmp_path / "both.gds"))
    assert sorted(report.cells) == ["FIRST", "SECOND"]
    assert report.transistors == 2
    if bare is None:
        assert report.passed, report.failures
        return
    only(report, "gate in no closed ring")
    assert [f.cell for f in report.failures] == [bare]


# ---- inputs that cannot be checked -----------------------------------------
def broken_inputs(tmp_path, generated):
    _, path = generated("INV_X1")
    data = path.read_bytes()
    empty = tmp_path / "empty.gds"
    gdstk.Library().write_gds(str(empty))
    inputs = {
        "missing": tmp_path / "missing.gds",
        "zero bytes": b"",
        "random": random.Random(7).randbytes(4096),
        "half": data[:len(data) // 2],
        "no end": data[:-4],
        "lef": tmp_path / "INV_X1.lef",
        "no cell": empty,
    }
    inputs["lef"].write_text((ROOT / "lef" / "INV_X1.lef").read_text())
    for name, value in inputs.items():
        if isinstance(value, bytes):
            inputs[name] = tmp_path / f"{name.replace(' ', '_')}.gds"
            inputs[name].write_bytes(value)
    return inputs


@pytest.mark.parametrize("name, reason", [
    ("missing", "FileNotFoundError"), ("zero bytes", "not a GDS stream"),
    ("random", "not a GDS stream"), ("half", "Unexpected end-of-file"),
    ("no end", "Unexpected end-of-file"), ("lef", "not a GDS stream"),
    ("no cell", "no top cell")])
def test_unreadable_input_fails(tmp_path, generated, name, reason):
    path = broken_inputs(tmp_path, generated)[name]
    report = rings.check(path)
    (failure,) = report.failures
    assert not report.passed
    assert failure.reason.startswith("check did not run")
    assert reason in failure.reason


def test_random_bytes_with_header_fail(tmp_path):
    path = tmp_path / "header.gds"
    path.write_bytes(rings.GDS_HEADER + random.Random(3).randbytes(4096))
    failed(rings.check(path), "check did not run")


def test_missing_layer_entry_fails(tmp_path, monkeypatch):
    sketch = Sketch()
    sketch.ringed(0, 0)
    path = sketch.write(tmp_path / "clean.gds")
    assert rings.check(path).passed
    monkeypatch.delitem(LAYERS, "Activ")
    failed(rings.check(path), "KeyError: 'Activ'")


# ---- command line ----------------------------------------------------------
def run_rings(*paths):
    return subprocess.run([sys.executable, "-m", "atvorn.checks.rings",
                           *map(str, paths)], cwd=ROOT, capture_output=True,
                          text=True, timeout=60)


def test_command_line(generated, tmp_path):
    _, clean = generated("INV_X1")
    sketch = Sketch()
    sketch.transistor(0, 0)
    bare = sketch.write(tmp_path / "bare.gds")
    missing = tmp_path / "missing.gds"

    result = run_rings(clean)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.startswith(f"{clean}: pass, cells INV_X1, "
                                    "2 transistors, 2 rings")

    result = run_rings(clean, bare)
    assert result.returncode == 1
    lines = result.stdout.splitlines()
    assert lines[1].startswith(f"{bare}: FAIL")
    assert lines[2].endswith("um: gate in no closed ring")

    result = run_rings(missing, clean)
    assert result.returncode == 1
    assert f"{missing}: FAIL" in result.stdout
    assert "No such file" in result.stdout

    result = run_rings()
    assert result.returncode == 2
    assert "usage" in result.stderr


# ---- islands wider than the gate search buckets ----------------------------
def test_wide_island_keeps_every_gate(tmp_path):
    """Thirty fingers span about 30 um, across several 10 um buckets."""
    sketch = Sketch()
    sketch.ringed(1.0, 1.0, nets=("A",) * 30)
    report = rings.check(sketch.write(tmp_path / "wide.gds"))
    assert report.passed, report.failures
    assert (report.transistors, report.rings) == (1, 1)


def test_wide_island_with_two_gate_nets(tmp_path):
    sketch = Sketch()
    sketch.ringed(1.0, 1.0, nets=("A",) * 29 + ("B",))
    failed(rings.check(sketch.write(tmp_path / "wide.gds")),
           "30 gates on 2 nets share one Activ island")
