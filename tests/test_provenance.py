# ----------------------------------------------------------------------------
# test_provenance.py : runs named by reports, stamps in rebuilt files
# ----------------------------------------------------------------------------
import copy
import glob
import json
import subprocess
import sys
import tomllib

import pytest

from atvorn import ROOT, runs
from atvorn.char import characterise, index
from atvorn.char.data import (DataError, Index, load_index, load_run,
                              save_index)
from atvorn.runs import REBUILT, RunError
from atvorn.spice.kit import Corner
from atvorn.study import sizing
from atvorn.study.schematic import SizingError

CASES  = ROOT / "tests" / "cases" / "char"
CONFIG = ROOT / "signoff" / "atvorn.toml"
TT     = Corner("tt", "tt", 3.3, 25.0)
SS     = Corner("ss", "ss", 2.97, 125.0)


def git(*args):
    return subprocess.run(["git", "-C", str(ROOT), *args], check=True,
                          capture_output=True, text=True).stdout.strip()


def first_commit():
    commit = git("rev-list", "--max-parents=0", "HEAD").split()[0]
    return {"command": "make characterise",
            "date": git("log", "-1", "--format=%cs", commit),
            "commit": commit, "clean": True}


def is_commit(word):
    return subprocess.run(["git", "-C", str(ROOT), "cat-file", "-e",
                           f"{word}^{{commit}}"],
                          capture_output=True).returncode == 0


# ---- run records -----------------------------------------------------------
def test_record_names_the_checkout():
    run = runs.record("make characterise", ["atvorn"])
    assert run["commit"] == git("rev-parse", "HEAD")
    assert run["clean"] is (git("status", "--porcelain", "--",
                                "atvorn") == "")
    assert runs.checked(run) == run


def test_text_of_clean_dirty_and_unknown():
    run = {"command": "make sizing", "date": "2026-12-20",
           "commit": "e619847" + "0" * 33, "clean": True}
    assert runs.text(run) == \
        "`make sizing` on 2026-12-20, sources at commit e619847"
    assert runs.text(dict(run, clean=False)).endswith(
        "commit e619847 with uncommitted changes")
    assert runs.text(dict(run, commit="unknown", clean=None)).endswith(
        "sources at an unknown commit")


@pytest.mark.parametrize("commit, good", [
    ("a" * 6, False), ("a" * 7, True), ("a" * 40, True), ("a" * 41, False),
    ("A" * 7, False), ("g" * 7, False)])
def test_commit_length_and_digits(commit, good):
    run = {"command": "x", "date": "2026-12-20", "commit": commit,
           "clean": True}
    if good:
        assert runs.checked(run)["commit"] == commit
    else:
        with pytest.raises(RunError, match="not a git hash"):
            runs.checked(run)


@pytest.mark.parametrize("change, says", [
    ({"date": "2026-12-32"}, "no calendar day"),
    ({"date": "2026-02-29"}, "no calendar day"),
    ({"date": "20-12-2026"}, "not YYYY-MM-DD"),
    ({"date": 20261220}, "not YYYY-MM-DD"),
    ({"command": " "}, "empty"),
    ({"command": None}, "empty"),
    ({"clean": "yes"}, "not true or false"),
    ({"clean": None}, "not true or false"),
    ({"commit": "unknown", "clean": True}, "no known state"),
    ({"commit": 1234567}, "not a git hash")])
def test_garbled_record_fails(change, says):
    run = dict({"command": "x", "date": "2026-12-20", "commit": "abc1234",
                "clean": True}, **change)
    with pytest.raises(RunError, match=says):
        runs.checked(run)


@pytest.mark.parametrize("key", ["command", "date", "commit", "clean"])
def test_record_without_a_field_fails(key):
    run = {"command": "x", "date": "2026-12-20", "commit": "abc1234",
           "clean": True}
    del run[key]
    with pytest.raises(RunError, match=f"no {key}"):
        runs.checked(run)


def test_record_that_is_no_mapping_fails():
    with pytest.raises(RunError, match="not a run record"):
        runs.checked(["make sizing"])


def test_named_reads_back_what_text_writes():
    records = [{"command": "make study", "date": "2026-12-20",
                "commit": "4493c2d", "clean": True},
               {"command": "make study", "date": "2026-12-21",
                "commit": "4493c2d", "clean": False},
               {"command": "make study", "date": "2026-12-22",
                "commit": "unknown", "clean": None}]
    content = " and ".join(runs.text(run) for run in records)
    assert runs.named(content) == records


# ---- stamps ----------------------------------------------------------------
@pytest.mark.parametrize("content, found", [
    ("made on 2026-12-20.", ["date 2026-12-20"]),
    ("made on 20/12/2026.", ["date 20/12/2026"]),
    ("made on 20 December 2026.", ["date 20 December 2026"]),
    ("made on Dec 20, 2026.", ["date Dec 20, 2026"]),
    ("made at commit 1234567.", ["commit 1234567"]),
    ("made at commit abc12345def.", ["commit abc12345def"]),
    ("release 2026-12 of the library", []),
    ("made at commit 123456.", []),
    ("the commit message added a line", []),
    ("values 1.931, 0.05739 and 2026 um", [])])
def test_stamps_in_text(content, found):
    assert runs.stamps(content) == found


def test_stamps_find_a_bare_commit_of_the_repository():
    head = git("rev-parse", "HEAD")
    short = git("rev-parse", "--short=7", "HEAD")
    assert runs.stamps(f"built from {short} here") == [f"commit {short}"]
    assert runs.stamps(f"built from {head}") == [f"commit {head}"]
    assert runs.stamps(f"built from {head[:6]} here") == []


def test_stamps_pass_a_hex_word_that_names_no_commit():
    word = "f" * 39 + "0"
    assert not is_commit(word)
    assert runs.stamps(f"checksum {word}") == []


# ---- rebuilt files ---------------------------------------------------------
def rebuilt(config):
    """Committed file -> its [[rebuilt]] pattern, for every entry."""
    entries = tomllib.loads(config.read_text()).get("rebuilt")
    if not entries:
        raise ValueError(f"{config}: no [[rebuilt]] entry")
    found = {}
    for entry in entries:
        pattern = entry.get("committed")
        if not pattern:
            raise ValueError(f"{config}: a [[rebuilt]] entry has no "
                             "committed pattern")
        paths = sorted(glob.glob(str(config.parent.parent / pattern)))
        if not paths:
            raise ValueError(f"{config}: {pattern} matches no file")
        found.update({path: pattern for path in paths})
    return found


REBUILT_FILES = rebuilt(CONFIG)


def test_rebuilt_list_covers_every_view():
    patterns = set(REBUILT_FILES.values())
    assert {"doc/cells.md", "lef/*.lef", "verilog/*.v", "lib/*.lib",
            "cdl/atvorn.cdl"} <= patterns


@pytest.mark.parametrize("body, says", [
    ("[library]\ncells = []\n", "no \\[\\[rebuilt\\]\\] entry"),
    ("[[rebuilt]]\nbuilt = \"build/x\"\n", "no committed pattern"),
    ("[[rebuilt]]\ncommitted = \"lef/none_*.lef\"\n", "matches no file")])
def test_rebuilt_list_refuses_a_bad_config(tmp_path, body, says):
    config = tmp_path / "signoff" / "atvorn.toml"
    config.parent.mkdir()
    config.write_text(body)
    (tmp_path / "lef").mkdir()
    with pytest.raises(ValueError, match=says):
        rebuilt(config)


@pytest.mark.parametrize("path", sorted(REBUILT_FILES),
                         ids=lambda p: str(p).replace(f"{ROOT}/", ""))
def test_rebuilt_file_holds_no_date_or_commit(path):
    with open(path) as handle:
        assert runs.stamps(handle.read()) == []


@pytest.mark.parametrize("path", sorted(REBUILT_FILES),
                         ids=lambda p: str(p).replace(f"{ROOT}/", ""))
def test_rebuilt_header_says_so(path):
    with open(path) as handle:
        head = " ".join(handle.read(800).split())
    assert REBUILT.lower() in head.lower()


# ---- characterisation store ------------------------------------------------
def stored_index(scale=1.0):
    return Index([1e-10 * scale, 2e-10 * scale], [5e-15, 2e-14], 5e-15,
                 {"1": {"slew": 2e-10 * scale, "load": 2e-14}},
                 ["least slew: INV_X1 at one unit load"], 4)


def store_with(tmp_path, held):
    for corner, run in held:
        save_index(corner, stored_index(), tmp_path, run)
    return tmp_path


def report(store, out):
    return subprocess.run(
        [sys.executable, "-m", "atvorn.char.index", "--store", str(store),
         "--out", str(out)], cwd=ROOT, capture_output=True, text=True)


def test_store_keeps_the_run(tmp_path):
    run = first_commit()
    save_index(TT, stored_index(), tmp_path, run)
    assert load_run("tt", tmp_path) == run
    assert load_index("tt", tmp_path)[1].slew == stored_index().slew


def test_store_refuses_a_garbled_run(tmp_path):
    with pytest.raises(RunError):
        save_index(TT, stored_index(), tmp_path, {"command": "x"})


def test_store_without_a_run_fails(tmp_path):
    save_index(TT, stored_index(), tmp_path)
    with pytest.raises(DataError, match="no run record"):
        load_run("tt", tmp_path)


def test_store_with_a_garbled_run_fails(tmp_path):
    path = save_index(TT, stored_index(), tmp_path, first_commit())
    raw = json.loads(path.read_text())
    raw["run"]["date"] = "yesterday"
    path.write_text(json.dumps(raw))
    with pytest.raises(DataError, match="not YYYY-MM-DD"):
        load_run("tt", tmp_path)


def test_characteriser_stores_its_run(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "derive",
                        lambda *args: stored_index())
    monkeypatch.setattr(characterise, "corners", lambda: [TT, SS])
    run = first_commit()
    characterise.characterise(["TAP"], tmp_path, 1, tmp_path, run=run,
                              log=lambda line: None)
    assert load_run("tt", tmp_path) == run
    assert load_run("ss", tmp_path) == run


def test_characteriser_records_its_command(tmp_path, monkeypatch):
    seen = {}

    def fake(*args, run=None, **options):
        seen.update(run)
        return 0
    monkeypatch.setattr(characterise, "characterise", fake)
    assert characterise.main(["--netlists", str(tmp_path), "--jobs", "1",
                              "INV_X1"]) == 0
    assert seen["command"] == ("python -m atvorn.char.characterise "
                               f"--netlists {tmp_path} --jobs 1 INV_X1")
    assert seen["commit"] == git("rev-parse", "HEAD")
    assert runs.checked(seen) == seen


def test_index_report_names_the_stored_run(tmp_path):
    run = first_commit()
    assert run["commit"] != git("rev-parse", "HEAD")
    store = store_with(tmp_path / "char", [(TT, run), (SS, run)])
    answer = report(store, tmp_path / "index.md")
    assert answer.returncode == 0, answer.stderr
    text = (tmp_path / "index.md").read_text()
    assert f"The figures below come from {runs.text(run)}." in text
    assert runs.named(text) == [dict(run, commit=run["commit"][:7])]


def test_index_report_names_each_run_when_corners_differ(tmp_path):
    early = first_commit()
    late = dict(early, commit=git("rev-parse", "HEAD"), clean=False)
    store = store_with(tmp_path / "char", [(TT, early), (SS, late)])
    answer = report(store, tmp_path / "index.md")
    assert answer.returncode == 0, answer.stderr
    text = (tmp_path / "index.md").read_text()
    assert f"{runs.text(early)} (corner tt) and {runs.text(late)} " \
        "(corner ss)." in text


def test_index_report_without_a_run_fails(tmp_path):
    store = store_with(tmp_path / "char", [(TT, first_commit()), (SS, None)])
    answer = report(store, tmp_path / "index.md")
    assert answer.returncode == 1
    assert "ss/index.json: no run record" in answer.stderr
    assert not (tmp_path / "index.md").exists()


def test_committed_index_report_names_a_characterisation_run():
    held = runs.named((ROOT / "doc" / "index.md").read_text())
    assert len(held) == 1
    assert held[0]["command"].startswith("python -m "
                                         "atvorn.char.characterise ")
    assert held[0]["clean"] is True and is_commit(held[0]["commit"])


# ---- sizing record ---------------------------------------------------------
RECORD = ROOT / "doc" / "sizing.json"


def test_sizing_report_names_the_record_run(tmp_path):
    data = json.loads(RECORD.read_text())
    other = copy.deepcopy(data)
    other["run"] = runs.text(first_commit()).replace("make characterise",
                                                     "make sizing")
    assert other["run"] != data["run"]
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(other))
    sizing.rewrite(path, tmp_path / "sizing.md", tmp_path / "sizing.svg")
    for name in ("sizing.md", "sizing.svg"):
        text = (tmp_path / name).read_text()
        assert other["run"] in text and data["run"] not in text


def test_sizing_record_without_a_run_fails(tmp_path):
    data = json.loads(RECORD.read_text())
    del data["run"]
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data))
    with pytest.raises(SizingError, match="record unreadable"):
        sizing.rewrite(path, tmp_path / "sizing.md", tmp_path / "sizing.svg")


def test_committed_sizing_files_name_the_record_run():
    run = json.loads(RECORD.read_text())["run"]
    assert len(runs.named(run)) == 1 and is_commit(runs.named(run)[0]
                                                   ["commit"])
    for name in ("doc/sizing.md", "doc/sizing.svg"):
        assert runs.named((ROOT / name).read_text()) == runs.named(run)
    table = (ROOT / "spec" / "sizing.toml").read_text().splitlines()
    assert f"# Run: {run}" in table


# ---- supply study ----------------------------------------------------------
def test_supply_report_and_picture_name_one_real_run():
    report_runs = runs.named((ROOT / "doc" / "supply.md").read_text())
    picture_runs = runs.named((ROOT / "doc" / "supply.svg").read_text())
    assert len(report_runs) == 1 and report_runs == picture_runs
    assert report_runs[0]["command"] == "make study"
    assert report_runs[0]["clean"] is True
    assert is_commit(report_runs[0]["commit"])

