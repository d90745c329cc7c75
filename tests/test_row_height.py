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
@pytest.mark.parametrize("w, limit, ng", [
    (0.6, 0.6, 1), (0.61, 0.6, 2), (1.2, 0.6, 2), (1.4, 0.35, 4),
    (1.4, 0.40, 4), (2.8, 1.4, 2), (2.8, 1.0, 4), (0.6, 0.595, 2)])
def test_least_fingers(w, limit, ng):
    assert least_fingers(w, limit) == ng


@pytest.mark.parametrize("w, limit", [(0.0, 0.6), (0.6, 0.0), (-1.2, 0.6)])
def test_least_fingers_refuses_nonsense(w, limit):
    with pytest.raises(DeviceError):
        least_fingers(w, limit)


def test_schematics_follow_the_finger_limits(template, cases):
    for name, folder in [(n, CELLS) for n in row_height.RELEASE_01] + \
            [(n, cases / "cells") for n in row_height.RELEASE_02]:
        for unit in load_cell(name, folder)[1].devices:
            limit = template.nmos_finger_max if unit.kind == "nmos" \
                else template.pmos_finger_max
            assert unit.ng == least_fingers(unit.w, limit), \
                f"{name} {unit.name}"


def test_refit_splits_each_device(cases):
    netlist = load_cell("CHAIN_X1", cases / "cells")[1]
    fitted = row_height.refit(netlist, 0.30, 0.70)
    assert [unit.ng for unit in fitted.devices] == [2, 2, 2, 2, 2, 2]
    assert [unit.w for unit in fitted.devices] == \
        [unit.w for unit in netlist.devices]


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
