# ----------------------------------------------------------------------------
# test_connectivity.py : router wire records against the schematics
# ----------------------------------------------------------------------------
import json
import os
import shutil
import subprocess
import sys

import pytest

from atvorn import ROOT
from atvorn.checks import connectivity
from atvorn.checks.connectivity import CheckError
from atvorn.layout import cell as cells
from atvorn.netlist import CELLS, load_cell

LIBRARY = ["INV_X1", "NAND2_X1", "NOR2_X1", "TAP", "FILL"]
CASES = ["DFFR_X1", "MUX2_X1", "INV_X4", "BUF_X2", "AOI21_X1", "TIEHI",
         "TIELO"]
FAULTS = ["dropped_via", "shorted_nets", "swapped_pins"]


def recorded(build_cell, tmp_path, name, folder=CELLS):
    cell = build_cell(name, folder)
    cells.write_route_record(cell, tmp_path / f"{name}.json")
    return tmp_path


# ---- drawn cells and cases -------------------------------------------------
@pytest.mark.parametrize("name", LIBRARY)
def test_library_cell_matches(build_cell, tmp_path, name):
    routes = recorded(build_cell, tmp_path, name)
    assert connectivity.check_cell(name, routes).matches


@pytest.mark.parametrize("name", CASES)
def test_routing_case_matches(build_cell, cases, tmp_path, name):
    routes = recorded(build_cell, tmp_path, name, cases / "cells")
    verdict = connectivity.check_cell(name, routes, cases / "cells")
    assert verdict.matches, verdict.summary()


# ---- edited records --------------------------------------------------------
def edited(build_cell, tmp_path, name, change):
    routes = recorded(build_cell, tmp_path, name)
    path = routes / f"{name}.json"
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    return connectivity.check_cell(name, routes)


def test_wire_left_out_splits_the_net(build_cell, tmp_path):
    def drop(data):
        data["wires"] = [w for w in data["wires"]
                         if not (w["net"] == "Y" and w["kind"] == "trunk")]
    verdict = edited(build_cell, tmp_path, "NAND2_X1", drop)
    assert "net Y: split into 2 pieces" in verdict.problems


# Without the Via1 on XMP0's drain pad, that pad no longer reaches the Y
# branch. Every other net stays whole and must not be listed.
def test_dropped_via_splits_one_net(build_cell, tmp_path):
    def drop(data):
        vias = [w for w in data["wires"]
                if w["net"] == "Y" and w["layer"] == "Via1"]
        data["wires"].remove(max(vias, key=lambda w: w["box"][1]))
    verdict = edited(build_cell, tmp_path, "INV_X1", drop)
    assert verdict.problems == ["net Y: split into 2 pieces"]


# The drain point of XMP0 is put on the top edge of its pad, which is then
# the only box under it, or one grid step above, where no box is.
@pytest.mark.parametrize("above, matches", [(0.0, True), (0.005, False)])
def test_terminal_on_the_top_edge_of_its_pad(build_cell, tmp_path, above,
                                             matches):
    def move(data):
        (item,) = [t for t in data["terminals"] if t[:2] == ["XMP0", "D"]]
        x, y = item[3]
        boxes = [w["box"] for w in data["wires"] if w["layer"] != "Metal2"]
        boxes += [box for device in data["devices"]
                  for box in device["boxes"]]
        (pad,) = [w["box"] for w in data["wires"] if w["kind"] == "pad" and
                  w["box"][0] <= x <= w["box"][2] and
                  w["box"][1] <= y <= w["box"][3]]
        item[3] = [x, pad[3] + above]
        under = [box for box in boxes if box[0] <= x <= box[2] and
                 box[1] <= item[3][1] <= box[3]]
        assert under == ([pad] if matches else [])
    verdict = edited(build_cell, tmp_path, "INV_X1", move)
    assert verdict.matches is matches
    if not matches:
        assert verdict.problems == ["net Y: split into 2 pieces"]


def test_tie_left_out_opens_the_supply(build_cell, tmp_path):
    def drop(data):
        data["wires"] = [w for w in data["wires"] if w["kind"] != "tie"]
    verdict = edited(build_cell, tmp_path, "INV_X1", drop)
    assert not verdict.matches


def test_wire_across_device_metal_is_a_short(build_cell, tmp_path):
    """A Metal1 strap along the foot of XMN0's columns, below every pad,
    touches only the columns that the device draws."""
    def bridge(data):
        points = {(t[0], t[1]): t[3] for t in data["terminals"]}
        inner = next(d["boxes"] for d in data["devices"]
                     if d["device"] == "XMN0")

        def under(point):
            return next(b for b in inner if b[0] <= point[0] <= b[2] and
                        b[1] <= point[1] <= b[3])
        source, drain = under(points["XMN0", "S"]), \
            under(points["XMN0", "D"])
        foot = max(source[1], drain[1])
        data["wires"].append({"net": "VSS", "kind": "trunk",
                              "layer": "Metal1",
                              "box": [source[0], foot, drain[2],
                                      foot + 0.16]})
    verdict = edited(build_cell, tmp_path, "INV_X1", bridge)
    assert "net VSS: joined to XMN0.D, XMP0.D, port Y" in verdict.problems


def test_source_and_drain_may_trade_places(build_cell, tmp_path):
    def flip(data):
        for item in data["terminals"]:
            if item[0] == "XMN0" and item[1] in "SD":
                item[1] = "D" if item[1] == "S" else "S"
    assert edited(build_cell, tmp_path, "INV_X1", flip).matches


def test_gate_and_drain_may_not_trade_places(build_cell, tmp_path):
    def swap(data):
        for item in data["terminals"]:
            if item[0] == "XMN0" and item[1] in "GD":
                item[1] = "D" if item[1] == "G" else "G"
    assert not edited(build_cell, tmp_path, "INV_X1", swap).matches


def test_pin_off_its_net(build_cell, tmp_path):
    def move(data):
        data["pins"]["A"], data["pins"]["Y"] = data["pins"]["Y"], \
            data["pins"]["A"]
    verdict = edited(build_cell, tmp_path, "INV_X1", move)
    assert "net A: joined to port Y" in " ".join(verdict.problems)


def test_terminal_missing_from_record(build_cell, tmp_path):
    def drop(data):
        data["terminals"] = [t for t in data["terminals"]
                             if not (t[0] == "XMP1" and t[1] == "G")]
    verdict = edited(build_cell, tmp_path, "NAND2_X1", drop)
    assert "net B: XMP1.G reached by no wire" in verdict.problems


# ---- unreadable input ------------------------------------------------------
def test_missing_record(tmp_path):
    with pytest.raises(CheckError, match="route record not found"):
        connectivity.check_cell("INV_X1", tmp_path)


@pytest.mark.parametrize("text", ["", "{", "[]", '{"cell": "INV_X1"}',
                                  '{"cell": "INV_X1", "wires": [{"net": "A",'
                                  ' "layer": "Metal2", "box": [1, 2, 0, 3]}],'
                                  ' "terminals": [], "pins": {}, "rails": {},'
                                  ' "rings": []}'])
def test_garbled_record(tmp_path, text):
    (tmp_path / "INV_X1.json").write_text(text)
    with pytest.raises(CheckError):
        connectivity.check_cell("INV_X1", tmp_path)


# A JSON true is an int to Python and would read as 1.0.
@pytest.mark.parametrize("box, reason", [
    ([True, 0, 1, 1], "is not four numbers"),
    ([0, 0, 1, "1"], "is not four numbers"),
    ([0, 0, 1], "is not four numbers"),
    ([0, 0, 1, 1, 1], "is not four numbers"),
    (None, "is not four numbers"),
    ([1, 2, 0, 3], "is not in order"),
    ([0, 3, 1, 2], "is not in order")],
    ids=["true", "text", "three", "five", "null", "x order", "y order"])
def test_garbled_box(build_cell, tmp_path, box, reason):
    def garble(data):
        data["wires"][0]["box"] = box
    with pytest.raises(CheckError, match=reason):
        edited(build_cell, tmp_path, "INV_X1", garble)


def test_record_of_another_cell(build_cell, tmp_path):
    routes = recorded(build_cell, tmp_path, "NAND2_X1")
    (routes / "NAND2_X1.json").rename(routes / "INV_X1.json")
    with pytest.raises(CheckError, match="names cell 'NAND2_X1'"):
        connectivity.check_cell("INV_X1", routes)


# ---- agreement with signoff's lvs ------------------------------------------
def report(tmp_path, items):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {"lvs": {"items": [
        {"name": name, "status": status} for name, status in items]}}}))
    return str(path)


@pytest.mark.parametrize("status, code", [("pass", 0), ("fail", 1),
                                          ("error", 1)])
def test_agreement_with_lvs(build_cell, tmp_path, status, code, capsys):
    routes = recorded(build_cell, tmp_path, "INV_X1")
    lvs = report(tmp_path, [("INV_X1", status), ("INV_X1/port_order",
                                                  "pass")])
    assert connectivity.main(["--routes", str(routes), "--lvs", lvs,
                              "INV_X1"]) == code
    if status == "fail":
        assert "DISAGREES" in capsys.readouterr().out


def test_mismatch_agrees_with_failed_lvs(build_cell, tmp_path, capsys):
    routes = recorded(build_cell, tmp_path, "INV_X1")
    path = routes / "INV_X1.json"
    data = json.loads(path.read_text())
    data["wires"] = [w for w in data["wires"] if w["kind"] != "branch"]
    path.write_text(json.dumps(data))
    lvs = report(tmp_path, [("INV_X1", "fail")])
    assert connectivity.main(["--routes", str(routes), "--lvs", lvs,
                              "INV_X1"]) == 0
    assert "agrees" in capsys.readouterr().out


def test_lvs_item_missing(build_cell, tmp_path):
    routes = recorded(build_cell, tmp_path, "INV_X1")
    lvs = report(tmp_path, [("NAND2_X1", "pass")])
    assert connectivity.main(["--routes", str(routes), "--lvs", lvs,
                              "INV_X1"]) == 1


@pytest.mark.parametrize("text", [None, "", "{}", '{"checks": {}}'])
def test_report_unreadable(build_cell, tmp_path, text):
    routes = recorded(build_cell, tmp_path, "INV_X1")
    path = tmp_path / "report.json"
    if text is not None:
        path.write_text(text)
    assert connectivity.main(["--routes", str(routes), "--lvs", str(path),
                              "INV_X1"]) == 1


# ---- planted router bugs ---------------------------------------------------
@pytest.fixture(scope="module")
def planted(tmp_path_factory):
    """Each fault patch applied to a copy of the package, and the library's
    logic cells built with it."""
    built = {}
    for fault in FAULTS:
        copy = tmp_path_factory.mktemp(fault)
        for folder in ("atvorn", "cells", "spec", "tests/faults"):
            shutil.copytree(ROOT / folder, copy / folder,
                            ignore=shutil.ignore_patterns("__pycache__"))
        (copy / "signoff").mkdir()
        shutil.copy(ROOT / "signoff" / "atvorn.toml", copy / "signoff")
        subprocess.run(["patch", "-p1", "-s", "-i",
                        f"tests/faults/{fault}.patch"], cwd=copy,
                       check=True)
        subprocess.run([sys.executable, "-m", "atvorn.cli", "build", "--out",
                        "build", "INV_X1", "NAND2_X1", "NOR2_X1"], cwd=copy,
                       env={"PYTHONPATH": str(copy),
                            "PDK_ROOT": os.environ["PDK_ROOT"]}, check=True,
                       capture_output=True)
        built[fault] = copy
    return built


@pytest.mark.parametrize("fault", FAULTS)
@pytest.mark.parametrize("name", ["INV_X1", "NAND2_X1", "NOR2_X1"])
def test_planted_router_bug_is_a_mismatch(planted, fault, name):
    copy = planted[fault]
    verdict = connectivity.check_cell(name, copy / "build" / "route",
                                      copy / "cells")
    assert not verdict.matches
