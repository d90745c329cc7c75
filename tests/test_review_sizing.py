# ----------------------------------------------------------------------------
# test_review_sizing.py : cases of the sizing design review
# ----------------------------------------------------------------------------
# Every case asserts what the requirement asks for. A case that shows a
# fault stays in as a listed miss (strict xfail with the finding's number).
from pathlib import Path

import pytest

from atvorn import ROOT
from atvorn.char import hand
from atvorn.spice import kit
from atvorn.study import reff_hand, sizing, sizing_report
from atvorn.study.schematic import SizingError

from test_reff_hand import (REFF, StandIn, compared, inputs,  # noqa: F401
                            sweeps_of)

# ---- committed figures (characterisation datasheet, section 5) -------------
MEASURED = {"nmos": 14676.2, "pmos": 13613.5}      # R_eff, ohm
SWEEP    = {"nmos": 14645.7, "pmos": 13593.8}      # DC sweep V/I, ohm
WIDTH    = {"nmos": 0.3, "pmos": 0.75}             # um
STEPPED  = {"fall": 21.611, "rise": 21.837}        # t_p = 0.69 R C, kohm


# ---- R1 swapped R_eff labels ----------------------------------------------
def test_r1_swapped_reff_values_miss_the_dc_sweep():
    swapped = {"nmos": MEASURED["pmos"], "pmos": MEASURED["nmos"]}
    rows, _, _ = reff_hand.compare_pair(
        "R_eff x W against DC sweep",
        {kind: swapped[kind] * WIDTH[kind] for kind in reff_hand.DEVICES},
        {kind: SWEEP[kind] * WIDTH[kind] for kind in reff_hand.DEVICES},
        "kohm um", reff_hand.DC_FACTOR, reff_hand.DEVICES)
    assert not any(row.passed for row in rows), \
        [(row.edge, round(row.ratio, 3)) for row in rows]


def test_r1_whole_comparison_fails_on_a_swap(inputs, tmp_path):
    swapped = {"nmos": REFF["pmos"], "pmos": REFF["nmos"]}
    lines, passed = compared(inputs, tmp_path, StandIn(swapped, sweeps_of()))
    print("\n".join(lines))
    assert not passed


# ---- R2 the requirement's RC model ----------------------------------------
@pytest.mark.xfail(strict=True, reason="R2: against t_p = 0.69 R C, the "
                   "requirement's model, the pmos row is outside 1.5; the "
                   "comparison is gated on the thesis's t_p = R C instead")
def test_r2_requirement_model_within_factor():
    rows = [hand.compare("R_eff against t_p = 0.69 R C", edge,
                         MEASURED[reff_hand.KIND_OF[edge]] / 1e3,
                         STEPPED[edge], "kohm", reff_hand.FACTOR)
            for edge in reff_hand.EDGES]
    assert all(row.passed for row in rows), \
        [(row.edge, round(row.ratio, 3)) for row in rows]


# ---- R3 stale corner header -----------------------------------------------
class Corners:
    corners = {corner.name: corner for corner in kit.corners()}


class Headers:
    corners = {corner.name: corner for corner in kit.corners()}

    def __init__(self):
        self.headers = {}


def test_r3_header_follows_the_kit(tmp_path, monkeypatch):
    monkeypatch.setattr(sizing, "STUDY", tmp_path)
    stale = tmp_path / "header_tt.spice"
    stale.write_text(".param vdd=1.2\n")
    lib = Headers()
    with pytest.raises(SizingError, match="no model header"):
        sizing.header_file(lib, "tt")
    sizing.write_headers(lib)
    path = sizing.header_file(lib, "tt")
    expected = "\n".join(kit.header(Headers.corners["tt"])) + "\n"
    assert path.read_text() == expected


# ---- R4 datasheet and its generator ---------------------------------------
def test_r4_datasheet_names_the_ratio_it_measured():
    text = (ROOT / "doc" / "sizing.md").read_text()
    assert "ratio of rise delay to fall delay" not in text
    assert "rise time to its fall time" in text
    source = Path(sizing_report.__file__).read_text()
    assert "rise time to its fall time" in source


# ---- R5 search records depend on the worker count -------------------------
class Workers:
    def __init__(self, jobs):
        self.jobs = jobs

    def each(self, function, items):
        return [function(item) for item in items]


class Template:
    nmos_finger_max = 0.6


class Library:
    template = Template()


def fake_ratio(lib, pool, point, wn, wp):
    return 2.7 * wn / wp


def test_r5_tries_do_not_depend_on_workers(monkeypatch):
    monkeypatch.setattr(sizing, "ratio_of", fake_ratio)
    found = {}
    for jobs in (1, 2, 7):
        point = sizing.Point(0, 0.45, 0.40)
        chosen = sizing.search(Library, Workers(jobs), point)
        found[jobs] = (chosen, len(point.tries))
    assert len({chosen for chosen, _ in found.values()}) == 1
    assert len({tries for _, tries in found.values()}) == 1, found


# ---- R6 an L without a ratio point keeps no figures ------------------------
class Task:
    def __init__(self, name):
        self.name = name


class Result:
    values = {}


class Pool:
    jobs = 1

    def map(self, tasks):
        return [Result() for _ in tasks]


class Info:
    def __init__(self, name):
        self.name = name


class FullLibrary:
    dims = template = None
    corners = {"tt": None, "ss": None}
    limits = {(cell, corner): limit for cell in sizing.LOGIC
              for corner, limit in (("tt", 300.0), ("ss", 450.0))}


def test_r6_no_ratio_point_recorded_with_figures(monkeypatch, tmp_path):
    def search(lib, pool, point):
        point.tries += [[0.3, 0.3, 2.0], [0.3, 0.6, 1.2], [0.3, 0.9, 0.7]]
        return None

    monkeypatch.setattr(sizing, "STUDY", tmp_path)
    monkeypatch.setattr(sizing, "search", search)
    monkeypatch.setattr(sizing.reff, "size", lambda *args, **kw: {})
    monkeypatch.setattr(sizing, "areas", lambda lib, point: {"INV_X1": 1.0})
    monkeypatch.setattr(sizing, "write_netlist",
                        lambda lib, path, point, names: path)
    def fo4_task(lib, point, name, path, corner, tag):
        return Task(f"fo4_{name}_{corner}"), Info(name), None

    monkeypatch.setattr(sizing, "fo4_task", fo4_task)
    monkeypatch.setattr(sizing, "figures", lambda info, netlist, values:
                        sizing.Figures(100.0, 100.0, 90.0, 20.0, 1.0, 2.0))
    point = sizing.evaluate(FullLibrary(), Pool(), 5)
    assert not point.feasible
    assert (point.wn, point.wp, point.ratio) == (0.3, 0.6, 1.2)
    assert "nearest 1.200" in point.reason
    assert set(point.figures) == set(sizing.LOGIC)


# ---- R7 slave transmission gate in series with the NAND -------------------
# s1 to VSS with the slave gate open: XMN7 (cp) from s1 to m2, then the
# NAND pull-down XMN5 (m1) and XMN6 (RN) to VSS, three in series
SLAVE_PATH = ("XMN7", "XMN5", "XMN6")


@pytest.mark.xfail(strict=True, reason="R7: DFFR_X1's slave input path is "
                   "three nmos deep and sized as n1 plus n2; the flip-flop's "
                   "own work sizes its transmission gate paths")
def test_r7_dffr_slave_path_sized_for_its_depth():
    roles = sizing.ROLES["DFFR_X1"]
    from atvorn.study.reff import NETWORKS
    depths = [NETWORKS[roles[device]].depth for device in SLAVE_PATH]
    assert min(depths) >= len(SLAVE_PATH), dict(zip(SLAVE_PATH, depths))


# ---- R8 a negative leakage wins the choice --------------------------------
def leaky(step, leak):
    found = {}
    for cell in sizing.LOGIC:
        for corner in ("tt", "ss"):
            found.setdefault(cell, {})[corner] = {
                "delay": 100.0, "rise": 100.0, "fall": 90.0, "energy": 20.0,
                "leakage_mean": leak, "leakage_max": 3.0}
    return sizing.Point(step, *sizing.lengths(step), wn=0.3, wp=0.75,
                        ratio=1.0, feasible=True, figures=found,
                        areas={"INV_X1": 50.0, "NAND2_X1": 50.0})


@pytest.mark.parametrize("order", [(1.0, -0.5), (-0.5, 1.0), (1.0, 0.0)])
def test_r8_garbled_leakage_sign_fails(order):
    limits = {(cell, corner): limit for cell in sizing.LOGIC
              for corner, limit in (("tt", 300.0), ("ss", 450.0))}
    points = [leaky(step, leak) for step, leak in enumerate(order)]
    with pytest.raises(SizingError):
        best, _, _ = sizing.choose(points, limits, ["tt", "ss"])
        print(f"chosen step {best.step} at "
              f"{best.figures['INV_X1']['ss']['leakage_mean']} pW")
