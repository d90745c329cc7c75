# ----------------------------------------------------------------------------
# test_pending.py : hand comparison misses against the pending file
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from atvorn import pending
from atvorn.pending import PendingError, Row

CASES = Path(__file__).parent / "cases" / "hand"
MISS  = "1.54 times the hand value, outside a factor of 1.5"


def rows(fall=False, rise=True):
    return [Row("hand:char:energy:rise", rise, "" if rise else MISS),
            Row("hand:char:energy:fall", fall, "" if fall else MISS)]


# ---- reading the file ------------------------------------------------------
def test_comments_and_blank_lines_are_skipped():
    assert pending.read(CASES / "empty.pending") == {}


def test_rows_of_every_owner_are_read():
    listed = pending.read(CASES / "listed.pending")
    assert listed["hand:char:energy:fall"].startswith("falling output")
    assert listed["atvorn-cases:lvs"] == "signoff's own row of a variant"
    assert len(listed) == 5


def test_project_file_reads():
    listed = pending.read()
    assert all(pending.KEY.fullmatch(key) for key in listed)


@pytest.mark.parametrize("name, says", [
    ("no_reason.pending", "has no reason"),
    ("repeated.pending",  "listed twice"),
    ("bad_key.pending",   "not words joined by colons")])
def test_garbled_file_fails(name, says):
    with pytest.raises(PendingError, match=says):
        pending.read(CASES / name)


def test_missing_file_fails(tmp_path):
    with pytest.raises(PendingError, match="cannot be read"):
        pending.read(tmp_path / "pending")


def test_undecodable_file_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_bytes(b"hand:char:energy:fall \xff\xfe reason\n")
    with pytest.raises(PendingError, match="cannot be read"):
        pending.read(path)


@pytest.mark.parametrize("key", ["internal_energy", ":hand:char",
                                 "hand:char:", "hand::char", "hand:ch/ar",
                                 "hand:char=fall"])
def test_key_forms_refused(key):
    with pytest.raises(PendingError, match="not words joined by colons"):
        pending.parse(f"{key}    a reason\n")


@pytest.mark.parametrize("text", ["hand:char:energy:fall\n",
                                  "hand:char:energy:fall   \t \n"])
def test_key_without_reason_fails(text):
    with pytest.raises(PendingError, match="has no reason"):
        pending.parse(text)


def test_line_number_is_named():
    with pytest.raises(PendingError, match="pending:3: hand:char"):
        pending.parse("# open rows\n\nhand:char:energy:fall\n")


# ---- judging a comparison --------------------------------------------------
def test_all_agree_passes():
    verdict = pending.judge("hand:char", rows(fall=True), listed={})
    assert verdict.passed and len(verdict.agreed) == 2


def test_unlisted_miss_fails():
    verdict = pending.judge("hand:char", rows(),
                            CASES / "empty.pending")
    assert not verdict.passed
    assert [row.key for row in verdict.unlisted] == ["hand:char:energy:fall"]
    assert any(line.startswith("  UNLISTED hand:char:energy:fall: 1.54")
               for line in verdict.lines())


def test_listed_miss_passes():
    verdict = pending.judge("hand:char", rows(), CASES / "listed.pending")
    assert verdict.passed
    assert [(row.key, reason[:15]) for row, reason in verdict.listed] == \
        [("hand:char:energy:fall", "falling output'")]
    assert "  listed   hand:char:energy:fall: falling output's internal " \
        "energy, listed for the test" in verdict.lines()


def test_listed_row_that_now_agrees_is_stale():
    verdict = pending.judge("hand:char", rows(fall=True),
                            CASES / "listed.pending")
    assert not verdict.passed and not verdict.unlisted
    assert verdict.stale == [("hand:char:energy:fall",
                              "listed, but the comparison now agrees")]


def test_listed_row_of_no_comparison_row_is_stale():
    verdict = pending.judge(
        "hand:char", [Row("hand:char:capacitance:fall", True)],
        CASES / "listed.pending")
    assert not verdict.passed
    assert [key for key, _ in verdict.stale] == ["hand:char:energy:fall"]
    assert "no row of this key" in verdict.lines()[-1]


def test_miss_listed_under_another_key_fails():
    listed = {"hand:char:energy:rise": "the other edge"}
    verdict = pending.judge("hand:char", rows(), listed=listed)
    assert [row.key for row in verdict.unlisted] == ["hand:char:energy:fall"]
    assert [key for key, _ in verdict.stale] == ["hand:char:energy:rise"]


def test_rows_of_other_comparisons_are_left_alone():
    """hand:reff:rc:rise belongs to another comparison and hand:charge to
    no comparison under hand:char."""
    listed = {"hand:reff:rc:rise": "other", "hand:charge:x": "other",
              "plan:hand:char": "other"}
    verdict = pending.judge("hand:char", rows(fall=True), listed=listed)
    assert verdict.passed and verdict.stale == []


def test_both_lists_fail_together():
    listed = {"hand:char:energy:rise": "now agrees"}
    verdict = pending.judge("hand:char", rows(), listed=listed)
    assert len(verdict.unlisted) == 1 and len(verdict.stale) == 1
    assert "1 unlisted misses, 1 stale rows" in verdict.lines()[0]


def test_tuples_serve_as_rows():
    verdict = pending.judge("hand:supply",
                            [("hand:supply:energy:rise", True, ""),
                             ("hand:supply:energy:fall", False, MISS)],
                            listed={})
    assert [row.key for row in verdict.unlisted] == \
        ["hand:supply:energy:fall"]


# ---- a comparison's own rows must be sound ---------------------------------
@pytest.mark.parametrize("prefix", ["atvorn", "atvorn:hand", "atvorn-cases",
                                    "atvorn-cases:energy"])
def test_signoff_keys_refused(prefix):
    with pytest.raises(PendingError, match="signoff's own"):
        pending.judge(prefix, [Row(f"{prefix}:x:y", True)], listed={})


@pytest.mark.parametrize("prefix", ["", "hand:", "hand char", None])
def test_garbled_prefix_refused(prefix):
    with pytest.raises(PendingError, match="prefix"):
        pending.judge(prefix, rows(), listed={})


@pytest.mark.parametrize("key", ["hand:reff:rc:rise", "hand:chars:energy",
                                 "hand:char", "hand:char:energy fall"])
def test_row_outside_the_prefix_refused(key):
    with pytest.raises(PendingError, match="not a key under hand:char"):
        pending.judge("hand:char", [Row(key, True)], listed={})


def test_repeated_row_refused():
    with pytest.raises(PendingError, match="gives this row twice"):
        pending.judge("hand:char", rows() + rows()[:1], listed={})


def test_no_rows_refused():
    with pytest.raises(PendingError, match="gives no row"):
        pending.judge("hand:char", [], listed={})


@pytest.mark.parametrize("passed", [1, "False", None])
def test_verdict_must_be_true_or_false(passed):
    with pytest.raises(PendingError, match="not True or False"):
        pending.judge("hand:char", [Row("hand:char:energy:fall", passed)],
                      listed={})


def test_missing_file_fails_the_judgement(tmp_path):
    with pytest.raises(PendingError, match="cannot be read"):
        pending.judge("hand:char", rows(), tmp_path / "pending")
