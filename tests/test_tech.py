# ---------------------------------------------------------------------------
# test_tech.py: technology lookup and rule file
# ---------------------------------------------------------------------------
import pytest

from ingle.tech import RuleError, UnknownKit, load


def test_known_kit_gives_rules_in_nm(tech):
    assert tech.name == "sky130"
    assert tech.rule("m1.2") == 140
    assert tech.area("li.6") == 56100
    assert tech.layer("met1", "pin") == (68, 16)


def test_unknown_kit_fails():
    with pytest.raises(UnknownKit, match="nokit"):
        load("nokit")


def test_unknown_rule_fails(tech):
    with pytest.raises(RuleError, match="no rule named m1.99"):
        tech.rule("m1.99")


def test_missing_rule_file_fails(tmp_path):
    with pytest.raises(RuleError, match="cannot read"):
        load("sky130", tmp_path / "absent.toml")


def test_garbled_rule_file_fails(root):
    with pytest.raises(RuleError, match="garbled"):
        load("sky130", root / "tests/cases/garbled_rules.toml")


def test_rule_file_without_pitch_fails(root):
    with pytest.raises(RuleError, match=r"no \[pitch\] section"):
        load("sky130", root / "tests/cases/rules_without_pitch.toml")


def test_negative_rule_fails(root):
    with pytest.raises(RuleError, match="not a positive size"):
        load("sky130", root / "tests/cases/negative_rule.toml")
