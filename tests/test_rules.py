"""The rule table: read from the kit, loaded by name, errors that name the rule."""

import pytest
import yaml

from conftest import CASES, ROOT
from reskew.rules import REQUIRED_RULES, RulesError, load_rules
from reskew.rules.from_kit import dump_table, table_from_kit


def test_committed_table_is_what_the_kit_says():
    committed = (ROOT / "rules" / "sg13g2.yaml").read_text()
    assert dump_table(table_from_kit()) == committed


def test_every_required_rule_is_present_with_kit_values(kit_rules):
    for name in REQUIRED_RULES:
        assert getattr(kit_rules, name) > 0 or name == "M1_c"
    assert kit_rules.Cnt_a == pytest.approx(0.16)
    assert kit_rules.M1_b == pytest.approx(0.18)
    assert kit_rules.row_height == pytest.approx(3.78)
    assert kit_rules.site_width == pytest.approx(0.48)


def test_missing_rule_is_named(tmp_path):
    data = yaml.safe_load((ROOT / "rules" / "sg13g2.yaml").read_text())
    del data["kit"]["Cnt_f"]
    p = tmp_path / "r.yaml"
    p.write_text(yaml.safe_dump(data))
    with pytest.raises(RulesError, match="lacks rule Cnt_f"):
        load_rules(p)


@pytest.mark.parametrize("case, message", [
    ("rules_malformed.yaml", "not valid YAML"),
    ("rules_not_numeric.yaml", "rule Act_a has no numeric value"),
])
def test_bad_tables(case, message):
    with pytest.raises(RulesError, match=message):
        load_rules(CASES / case)


def test_unknown_rule_attribute_is_named(kit_rules):
    with pytest.raises(RulesError, match="lacks rule Foo_z"):
        kit_rules.Foo_z
