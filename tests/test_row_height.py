# ----------------------------------------------------------------------------
# test_row_height.py : finger split and the choice of the row template
# ----------------------------------------------------------------------------
import re
from dataclasses import replace

import pytest

from atvorn import ROOT
from atvorn.layout import cell as cells
from atvorn.layout import floorplan
from atvorn.layout.device import DeviceError, least_fingers
from atvorn.netlist import CELLS, load_cell
from atvorn.study import row_height
from atvorn.study.row_height import StudyError, Trial

EVERY_CELL = row_height.RELEASE_01 + row_height.RELEASE_02


# ---- fingers ---------------------------------------------------------------
# 2.8 um at 1.0 um has no equal split in three fingers, so it is drawn
# 5 nm wider rather than in four.
@pytest.mark.parametrize("w, limit, drawn, ng", [
    (0.6, 0.6, 0.6, 1), (0.61, 0.6, 0.61, 2), (1.2, 0.6, 1.2, 2),
    (1.4, 0.35, 1.4, 4), (1.4, 0.40, 1.4, 4), (2.8, 1.4, 2.8, 2),
    (2.8, 1.0, 2.805, 3), (0.6, 0.595, 0.6, 2), (1.43, 0.70, 1.44, 3)])
def test_least_fingers(dims, w, limit, drawn, ng):
    assert least_fingers(w, limit, dims.least_w) == (drawn, ng)


@pytest.mark.parametrize("w, limit", [(0.0, 0.6), (0.6, 0.0), (-1.2, 0.6),
                                      (1.43, 0.35), (0.51, 0.40)])
def test_least_fingers_refuses_nonsense(dims, w, limit):
    with pytest.raises(DeviceError):
        least_fingers(w, limit, dims.least_w)


def test_schematics_follow_the_finger_limits(template, dims, cases):
    for name, folder in [(n, CELLS) for n in row_height.RELEASE_01] + \
            [(n, cases / "cells") for n in row_height.RELEASE_02]:
        for unit in load_cell(name, folder)[1].devices:
            limit = template.nmos_finger_max if unit.kind == "nmos" \
                else template.pmos_finger_max
            assert least_fingers(unit.w, limit, dims.least_w) == \
                (unit.w, unit.ng), f"{name} {unit.name}"


def test_refit_splits_each_device(dims, cases):
    netlist = load_cell("CHAIN_X1", cases / "cells")[1]
    fitted = row_height.refit(netlist, 0.30, 0.70, dims)
    assert [unit.ng for unit in fitted.devices] == [2, 2, 2, 2, 2, 2]
    assert [unit.w for unit in fitted.devices] == \
        [unit.w for unit in netlist.devices]


def test_refit_draws_the_rounded_width(dims, cases):
    netlist = load_cell("AOI21_X1", cases / "cells")[1]
    fitted = row_height.refit(netlist, 0.60, 0.70, dims)
    pmos = [unit for unit in fitted.devices if unit.kind == "pmos"]
    assert pmos and all((unit.w, unit.ng) == (1.44, 3) for unit in pmos)
    for before, after in zip(netlist.devices, fitted.devices):
        assert after.l == before.l and after.name == before.name


def test_refit_below_least_width_is_a_failed_trial(rules, template, dims):
    loaded = [load_cell("NAND2_X1")]
    trial = row_height.try_template(rules, template, loaded, 18, 0.30, 1.40)
    assert not trial.routes
    assert "NAND2_X1" in trial.failure and "least width" in trial.failure


def test_widths_do_not_depend_on_tracks(rules, template, cases):
    taller = floorplan.fitted(rules, replace(
        template, height=round(template.height + 2 * template.track_pitch,
                               4)))
    for name in ("MUX2_X1", "AOI21_X1"):
        info, netlist = load_cell(name, cases / "cells")
        assert cells.build(info, netlist, rules, template).sites == \
            cells.build(info, netlist, rules, taller).sites


# ---- choice ----------------------------------------------------------------
def trial(tracks, nmos, pmos, area, routes=True):
    areas = {name: 0.0 for name in EVERY_CELL}
    areas["DFFR_X1"] = area
    return Trial(nmos, pmos, tracks, channel=4, routes=routes,
                 sites={name: 1 for name in EVERY_CELL}, areas=areas,
                 placed_density={"DFFR_X1": 4, "MUX2_X1": 2},
                 routed_density={"DFFR_X1": 4, "MUX2_X1": 2})


@pytest.mark.parametrize("order", [1, -1])
def test_least_area_is_chosen_in_either_order(order):
    trials = [trial(18, 0.6, 1.4, 700.0), trial(17, 0.3, 0.7, 700.5)]
    assert row_height.choose(trials[::order]).tracks == 18


@pytest.mark.parametrize("order", [1, -1])
def test_fewer_tracks_win_a_tie(order):
    trials = [trial(18, 0.6, 1.4, 700.0), trial(19, 1.2, 1.4, 700.0)]
    assert row_height.choose(trials[::order]).tracks == 18


def test_trial_that_fails_is_never_chosen():
    trials = [trial(16, 0.6, 1.4, 1.0, routes=False),
              trial(18, 0.6, 1.4, 700.0)]
    assert row_height.choose(trials).tracks == 18


def test_nothing_routes():
    with pytest.raises(StudyError, match="no candidate routes"):
        row_height.choose([trial(16, 0.6, 1.4, 1.0, routes=False)])


def test_missing_cell_area_fails():
    broken = trial(18, 0.6, 1.4, 700.0)
    del broken.areas["TIELO"]
    with pytest.raises(StudyError, match="TIELO"):
        row_height.choose([broken])


def test_garbled_record_fails():
    with pytest.raises(StudyError, match="unreadable trial record"):
        row_height.from_json([{"tracks": 18, "colour": "red"}])


def test_record_round_trip():
    trials = [trial(18, 0.6, 1.4, 700.0)]
    assert row_height.from_json(row_height.to_json(trials)) == trials


# ---- committed choice ------------------------------------------------------
def test_report_names_the_run(template):
    text = row_height.report([trial(18, 0.6, 1.4, 700.0)], template,
                             "a named run")
    assert "made by one run: a named run." in text
    assert "| Track count N | 18 |" in text
    assert "spec/template.toml holds the same values." in text


def test_report_names_a_differing_spec(template):
    text = row_height.report([trial(17, 0.6, 0.7, 700.0)], template,
                             "a named run")
    assert "spec/template.toml differs from them (N = 18" in text


def test_spec_holds_the_documented_choice(template):
    text = (ROOT / "doc" / "template.md").read_text()
    values = dict(re.findall(r"^\| (Track count N|nmos finger limit|"
                             r"pmos finger limit) \| ([0-9.]+)", text,
                             re.MULTILINE))
    assert len(values) == 3
    assert int(values["Track count N"]) == template.tracks
    assert float(values["nmos finger limit"]) == template.nmos_finger_max
    assert float(values["pmos finger limit"]) == template.pmos_finger_max
