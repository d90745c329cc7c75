# ----------------------------------------------------------------------------
# test_block.py : gate netlist, rows, taps and GDS of the block
# ----------------------------------------------------------------------------
import re
import subprocess
import sys

import klayout.db as db
import pytest

from atvorn import ROOT
from atvorn.checks import block
from atvorn.checks.rings import CheckError
from atvorn.layout import template as templates

BLOCK = ROOT / "build" / "block"
FILES = {"netlist": "gates.v", "def": "atvorn_block.def",
         "odb": "atvorn_block.odb", "gds": "atvorn_block.gds"}
LEFS  = sorted((ROOT / "build" / "lef").glob("*.lef"))

# Sizes in um of the sketches below. A site of 5 nm lets a gap take any
# value on the manufacturing grid.
SIZES = {"FINE": (0.005, 7.56), "TAP": (0.96, 7.56), "LOGIC": (4.0, 7.56),
         "TALL": (4.0, 15.12)}


@pytest.fixture(scope="module")
def built():
    missing = [name for name in FILES.values()
               if not (BLOCK / name).is_file()]
    if missing:
        pytest.fail(f"{', '.join(missing)} not in build/block: run make "
                    "block")
    return {key: BLOCK / name for key, name in FILES.items()}


@pytest.fixture(scope="module")
def placement(built):
    return block.read_def(built["def"].read_text())


# ---- sketches --------------------------------------------------------------
def sketch(rows, design="atvorn_block", tail="END DESIGN\n"):
    """DEF text of rows of 5 nm sites. Each row is a list of (master, x in
    nm), or (master, x, orientation), and is as long as its cells reach."""
    lines = ["VERSION 5.8 ;", f"DESIGN {design} ;",
             "UNITS DISTANCE MICRONS 1000 ;"]
    entries = []
    for index, cells in enumerate(rows):
        orient = "N" if index % 2 == 0 else "FS"
        end = max(cell[1] + round(SIZES[cell[0]][0] * 1000)
                  for cell in cells)
        lines.append(f"ROW ROW_{index} FINE 0 {index * 7560} {orient} DO "
                     f"{end // 5} BY 1 STEP 5 0 ;")
        for number, cell in enumerate(cells):
            master, x = cell[:2]
            turned = cell[2] if len(cell) > 2 else orient
            entries.append(f"- c{index}_{number} {master} + PLACED ( {x} "
                           f"{index * 7560} ) {turned} ;")
    lines.append(f"COMPONENTS {len(entries)} ;")
    lines += entries
    lines.append("END COMPONENTS")
    return "\n".join(lines) + "\n" + tail


def tapped(gap, filler="FINE"):
    """TAP, a gap filled with FINE sites, TAP."""
    cells = [("TAP", 0)]
    width = round(SIZES[filler][0] * 1000)
    cells += [(filler, 960 + x) for x in range(0, gap, width)]
    cells.append(("TAP", 960 + gap))
    return cells


def rows_of(text, sizes=SIZES, spacing=20.0, row_ends=True):
    report = block.Report("sketch")
    block.check_rows(block.read_def(text), sizes, "TAP", spacing, row_ends,
                     report)
    return report


def reasons(report):
    return [failure.reason for failure in report.failures]


# ---- TAP spacing -----------------------------------------------------------
def test_policy_is_the_template_value():
    template = templates.load()
    assert (template.tap_cell, template.tap_spacing, template.tap_row_ends) \
        == ("TAP", 20.0, True)


def test_gap_at_the_limit_passes():
    report = rows_of(sketch([tapped(20000)]))
    assert report.passed, report.failures
    assert report.widest_gap == 20.0


def test_gap_just_past_the_limit_fails():
    report = rows_of(sketch([tapped(20005)]))
    assert reasons(report) == ["TAP gap 20.005 um over 20.000 um"]
    assert report.failures[0].x == 0.96


@pytest.mark.parametrize("first, second", [(12000, 20005), (20005, 12000)])
def test_one_wide_gap_among_narrow_ones(first, second):
    row = tapped(first) + [(cell, x + 960 + first) for cell, x in
                           tapped(second)[1:]]
    report = rows_of(sketch([row]))
    assert reasons(report) == ["TAP gap 20.005 um over 20.000 um"]
    assert report.widest_gap == 20.005


@pytest.mark.parametrize("first, second", [(3000, 19000), (19000, 3000)])
def test_widest_gap_in_either_row(first, second):
    report = rows_of(sketch([tapped(first), tapped(second)]))
    assert report.passed, report.failures
    assert report.widest_gap == 19.0


def test_no_tap_at_the_left_end():
    row = [("FINE", 0)] + [(cell, x + 5) for cell, x in tapped(1000)]
    assert reasons(rows_of(sketch([row]))) == ["no TAP at the left end"]


def test_no_tap_at_the_right_end():
    row = tapped(1000) + [("FINE", 2920)]
    assert reasons(rows_of(sketch([row]))) == ["no TAP at the right end"]


def test_row_ends_not_asked():
    row = [("FINE", 0)] + [(cell, x + 5) for cell, x in tapped(1000)]
    assert rows_of(sketch([row]), row_ends=False).passed


def test_row_without_tap():
    row = [("FINE", x) for x in range(0, 1000, 5)]
    assert reasons(rows_of(sketch([row]))) == ["no TAP"]


# ---- full rows -------------------------------------------------------------
def test_empty_site_fails():
    row = [cell for cell in tapped(1000) if cell != ("FINE", 1460)]
    report = rows_of(sketch([row]))
    assert reasons(report) == ["1 empty sites"]
    assert report.failures[0].x == 1.46


def test_overlap_fails():
    row = tapped(1000) + [("FINE", 1460)]
    assert reasons(rows_of(sketch([row]))) == \
        ["c0_202 overlaps the cell before it"]


def test_cell_past_the_row_end_fails():
    text = sketch([tapped(1000)])
    text = text.replace("DO 584 BY 1", "DO 583 BY 1")
    assert "cells reach past the right end" in reasons(rows_of(text))


def test_empty_sites_at_the_right_end_fail():
    text = sketch([tapped(1000)]).replace("DO 584 BY 1", "DO 586 BY 1")
    assert reasons(rows_of(text)) == ["2 empty sites at the right end",
                                      "no TAP at the right end"]


def test_cell_off_the_site_grid_fails():
    row = [("TAP", 0), ("LOGIC", 960), ("TAP", 4962)]
    text = sketch([row]).replace("DO 1184 BY 1 STEP 5", "DO 592 BY 1 STEP 10")
    sizes = dict(SIZES, FINE=(0.01, 7.56))
    report = rows_of(text, sizes)
    assert "c0_2 off the site grid" in reasons(report)


def test_mirrored_cell_in_an_unmirrored_row_fails():
    row = tapped(1000)
    row[3] = ("FINE", row[3][1], "FS")
    assert reasons(rows_of(sketch([row]))) == ["c0_3 is FS in a row of N"]


def test_flipped_cell_about_y_passes():
    row = tapped(1000)
    row[3] = ("FINE", row[3][1], "FN")
    assert rows_of(sketch([row])).passed


def test_cell_of_two_rows_fails():
    row = [("TAP", 0), ("TALL", 960), ("TAP", 4960)]
    assert reasons(rows_of(sketch([row]))) == \
        ["c0_1 (TALL) is not one row high"]


def test_cell_on_no_row_fails():
    text = sketch([tapped(1000)]).replace("( 1460 0 )", "( 1460 3780 )")
    report = rows_of(text)
    assert "on no row" in reasons(report)
    assert "1 empty sites" in reasons(report)


def test_unplaced_cell_fails():
    text = sketch([tapped(1000)]).replace("+ PLACED ( 1460 0 ) N",
                                          "+ UNPLACED")
    assert "not placed" in reasons(rows_of(text))


def test_master_without_size_fails():
    sizes = {name: size for name, size in SIZES.items() if name != "FINE"}
    text = sketch([tapped(1000)])
    assert "no LEF size of FINE" in reasons(rows_of(text, sizes))


# ---- garbled input ---------------------------------------------------------
@pytest.mark.parametrize("change", [
    ("END DESIGN", ""),
    ("UNITS DISTANCE MICRONS 1000 ;", ""),
    ("BY 1 STEP 5 0", "BY 2 STEP 5 0"),
    ("COMPONENTS 202 ;", "COMPONENTS 203 ;"),
    ("- c0_3 FINE", "c0_3 FINE"),
    ("+ PLACED ( 1460 0 ) N", "+ PLACED ( 1460 0 ) NORTH"),
    ("+ PLACED ( 1460 0 ) N", "+ PLACED 1460 0 N"),
    ("COMPONENTS 202 ;", "COMPONENT 202 ;"),
])
def test_garbled_def_is_refused(change):
    text = sketch([tapped(1000)])
    assert change[0] in text
    with pytest.raises(CheckError):
        block.read_def(text.replace(*change, 1))


def test_check_of_a_missing_def_fails(tmp_path):
    report = block.check(tmp_path / "none.def", LEFS, kinds={})
    assert not report.passed
    assert reasons(report)[0].startswith("check did not run")


def test_lef_without_size_is_refused(tmp_path):
    lef = tmp_path / "cell.lef"
    lef.write_text("MACRO ODD\n  CLASS CORE ;\nEND ODD\n")
    with pytest.raises(CheckError, match="ODD has no SIZE"):
        block.read_sizes([lef])


def test_lef_sizes_are_read(tmp_path):
    lef = tmp_path / "cell.lef"
    lef.write_text("SITE S\n  SIZE 0.48 BY 7.56 ;\nEND S\n"
                   "MACRO M\n  SIZE 6.72 BY 7.56 ;\nEND M\n")
    assert block.read_sizes([lef]) == {"S": (0.48, 7.56), "M": (6.72, 7.56)}


# ---- command line ----------------------------------------------------------
def run_block(*arguments):
    return subprocess.run([sys.executable, "-m", "atvorn.checks.block",
                           *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def sketch_lef(path):
    lines = [f"SITE FINE\n  SIZE {SIZES['FINE'][0]} BY {SIZES['FINE'][1]} ;"
             "\nEND FINE"]
    lines += [f"MACRO {name}\n  SIZE {width} BY {height} ;\nEND {name}"
              for name, (width, height) in SIZES.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


# make block relies on the exit status
@pytest.mark.parametrize("gap, status", [(20000, 0), (20005, 1)])
def test_command_line_status(tmp_path, capsys, gap, status):
    lef = sketch_lef(tmp_path / "sketch.lef")
    def_path = tmp_path / "sketch.def"
    def_path.write_text(sketch([tapped(gap)]))
    assert block.main([str(def_path), "--lef", str(lef)]) == status
    capsys.readouterr()

    result = run_block(def_path, "--lef", lef)
    assert result.returncode == status, result.stdout + result.stderr
    verdict = "pass" if status == 0 else "FAIL"
    assert result.stdout.startswith(f"{def_path}: {verdict}, 1 row")


def test_command_line_on_a_missing_def(tmp_path):
    lef = sketch_lef(tmp_path / "sketch.lef")
    result = run_block(tmp_path / "none.def", "--lef", lef)
    assert result.returncode == 1
    assert "check did not run" in result.stdout


# ---- library cells in the block --------------------------------------------
NETLIST = """/* Generated by Yosys */
module atvorn_block(a, b, y);
  input a;
  input b;
  output y;
  wire n;
  {cells}
endmodule
"""
GATES = {"INV_X1": "INV_X1 _1_ (\n    .A(n),\n    .Y(y)\n  );",
         "NAND2_X1": "NAND2_X1 _2_ (.A(a), .B(b), .Y(n));",
         "NOR2_X1": "NOR2_X1 \\_3_  (.A(a), .B(b), .Y(n));"}
KINDS = {"INV_X1": "logic", "NAND2_X1": "logic", "NOR2_X1": "logic",
         "TAP": "tap", "FILL": "fill"}


def netlist_of(*names):
    return NETLIST.replace("{cells}", "\n  ".join(GATES[name]
                                                  for name in names))


def test_gate_netlist_is_read():
    assert block.read_gates(netlist_of(*GATES)) == \
        ("atvorn_block", {"INV_X1": 1, "NAND2_X1": 1, "NOR2_X1": 1})


@pytest.mark.parametrize("name", ["INV_X1", "NAND2_X1", "NOR2_X1"])
def test_logic_cell_missing_from_the_netlist_fails(name):
    names = [other for other in GATES if other != name]
    _, gates = block.read_gates(netlist_of(*names))
    report = block.Report("sketch")
    block.check_uses(KINDS, gates, dict.fromkeys(KINDS, 1), report)
    assert [(f.cell, f.reason) for f in report.failures] == \
        [(name, "logic cell of the library not in the gate netlist")]


@pytest.mark.parametrize("name", ["TAP", "FILL"])
def test_tap_or_fill_missing_from_the_block_fails(name):
    report = block.Report("sketch")
    placed = {other: 1 for other in KINDS if other != name}
    block.check_uses(KINDS, dict.fromkeys(GATES, 1), placed, report)
    assert [(f.cell, f.reason) for f in report.failures] == \
        [(name, "library cell not placed in the block")]


@pytest.mark.parametrize("text", [
    netlist_of(*GATES).replace("endmodule", ""),
    netlist_of(*GATES).replace("wire n;", "wire n;\n  assign y = n;"),
    netlist_of(*GATES) + netlist_of(*GATES),
    "",
])
def test_garbled_netlist_is_refused(text):
    with pytest.raises(CheckError):
        block.read_gates(text)


def test_library_kinds_are_the_cell_descriptions():
    kinds = block.library_kinds()
    assert {name: kinds.get(name) for name in KINDS} == KINDS


@pytest.mark.parametrize("text", [
    '[routed]\nodb = "build/block/atvorn_block.odb"\n',
    '[library]\ncells = ["INV_X1", "NOCELL_X1"]\n',
    '[library\ncells = ["INV_X1"]\n',
])
def test_library_without_cell_descriptions_is_refused(tmp_path, text):
    config = tmp_path / "atvorn.toml"
    config.write_text(text)
    with pytest.raises(CheckError):
        block.library_kinds(config)


# ---- the built block -------------------------------------------------------
def test_block_passes(built):
    report = block.check(built["def"], LEFS, built["netlist"])
    assert report.passed, report.failures
    assert report.widest_gap <= templates.load().tap_spacing


def test_every_logic_cell_in_the_gate_netlist(built):
    _, gates = block.read_gates(built["netlist"].read_text())
    logic = [name for name, kind in block.library_kinds().items()
             if kind == "logic"]
    assert logic
    assert [name for name in logic if not gates.get(name)] == []


def test_tap_and_fill_in_the_placed_block(placement):
    placed = {component.master for component in placement.components}
    others = [name for name, kind in block.library_kinds().items()
              if kind != "logic"]
    assert {"TAP", "FILL"} <= set(others)
    assert [name for name in others if name not in placed] == []


def test_core_on_the_site_grid(placement):
    template = templates.load()
    site = round(template.site_width * placement.units)
    height = round(template.height * placement.units)
    assert placement.rows
    for row in placement.rows:
        assert row.x % site == 0 and row.y % height == 0, row
        assert row.step == site and row.site == template.site_name


def test_tracks_on_the_template_grid(built, placement):
    template = templates.load()
    units = placement.units
    tracks = dict(((layer, axis), (int(start), int(step))) for axis, start,
                  step, layer in re.findall(
                      r"^TRACKS (X|Y) (-?\d+) DO \d+ STEP (\d+) LAYER "
                      r"(\S+) ;", built["def"].read_text(), re.M))
    # A track that falls on the die edge is not written, so only the grid
    # of the first track is compared.
    offset, pitch = (round(value * units) for value in
                     (template.pin_offset, template.pin_pitch))
    start, step = tracks[(template.pin_layer, "X")]
    assert step == pitch and (start - offset) % pitch == 0
    start, step = tracks[(template.rail_layer, "Y")]
    assert step == round(template.track_pitch * units) and start % step == 0


def test_rails_are_followpins_of_the_rail_width(built, placement):
    template = templates.load()
    width = round(template.rail_width * placement.units)
    text = built["def"].read_text()
    followpins = re.findall(r"(\S+) (\d+) \+ SHAPE FOLLOWPIN", text)
    assert followpins
    assert set(followpins) == {(template.rail_layer, str(width))}


def test_gds_holds_the_placed_cells(built, placement):
    layout = db.Layout()
    layout.read(str(built["gds"]))
    assert [cell.name for cell in layout.top_cells()] == [placement.design]
    masters = {component.master for component in placement.components}
    for name in masters:
        cell = layout.cell(name)
        assert cell is not None and not cell.is_empty(), name
        drawn = db.Layout()
        drawn.read(str(ROOT / "build" / "gds" / f"{name}.gds"))
        assert cell.bbox() == drawn.top_cell().bbox(), name
