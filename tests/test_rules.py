# ----------------------------------------------------------------------------
# test_rules.py : kit rule table reader
# ----------------------------------------------------------------------------
import json

import pytest

from atvorn.layout.geometry import GRID, snap_up
from atvorn.layout.rules import KIT, TABLE, Rules, RuleError


def fake_kit(root, text):
    path = root / "nokit" / TABLE
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return Rules(kit="nokit", pdk_root=root)


def fake_table(root, table):
    return fake_kit(root, json.dumps({"drc_rules": table}))


# ---- real kit --------------------------------------------------------------
def test_real_kit_values(rules):
    assert rules.kit == KIT
    assert rules["Act_b"] == 0.21
    assert rules["Cnt_a"] + rules["Cnt_b"] == pytest.approx(0.34)
    assert rules.grid == 0.005


def test_snap_up_rounds_onto_grid(rules):
    assert GRID == rules.grid
    assert snap_up(0.1) == 0.1
    assert snap_up(0.101) == 0.105
    assert snap_up(0.104) == 0.105
    assert snap_up(0.105) == 0.105


def test_unknown_rule_name(rules):
    with pytest.raises(RuleError, match="Act_zz"):
        rules["Act_zz"]


# ---- missing kit -----------------------------------------------------------
def test_unknown_kit_is_named():
    with pytest.raises(RuleError, match="nokit"):
        Rules(kit="nokit")


def test_unset_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuleError, match="PDK_ROOT"):
        Rules()


def test_empty_pdk_root_argument():
    with pytest.raises(RuleError, match="PDK_ROOT"):
        Rules(pdk_root="")


def test_pdk_root_without_kit(tmp_path):
    with pytest.raises(RuleError, match=KIT):
        Rules(pdk_root=tmp_path)


# ---- broken tables ---------------------------------------------------------
def test_fake_kit_reads(tmp_path):
    rules = fake_table(tmp_path, {"Act_b": 0.3, "grid": 0.005})
    assert rules["Act_b"] == 0.3


def test_missing_key_is_named(tmp_path):
    rules = fake_table(tmp_path, {"grid": 0.005})
    with pytest.raises(RuleError, match="Act_b"):
        rules["Act_b"]


@pytest.mark.parametrize("value", ["0.21", True, None, [0.21], {"a": 1}])
def test_non_number_is_named(tmp_path, value):
    rules = fake_table(tmp_path, {"Act_b": value})
    with pytest.raises(RuleError, match="Act_b.*not a number"):
        rules["Act_b"]


@pytest.mark.parametrize("text", ["NaN", "Infinity", "-Infinity"])
def test_non_finite_is_named(tmp_path, text):
    rules = fake_kit(tmp_path, '{"drc_rules": {"Act_b": %s}}' % text)
    with pytest.raises(RuleError, match="Act_b"):
        rules["Act_b"]


def test_garbled_table(tmp_path):
    with pytest.raises(RuleError, match="unreadable"):
        fake_kit(tmp_path, '{"drc_rules": {"Act_b": 0.21,')


def test_table_without_rules(tmp_path):
    with pytest.raises(RuleError, match="unreadable"):
        fake_kit(tmp_path, '{"rules": {"Act_b": 0.21}}')
