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


def test_via2_metal3_rules_are_read_from_the_kit(kit_rules):
    """Via2/Metal3 (the Metal3 input links of pg4 x2): Vn_* as the kit's DRC JSON
    has them (its deck applies them to Via2..Via4), the Metal3 enclosure, endcap
    and area of Via2 from its maximal deck's text; each named as the kit names it
    and equal to the kit's value."""
    import json
    import re

    from reskew.rules.from_kit import kit_tech_dir

    tech = kit_tech_dir()
    merged = {}
    for path in (tech / "klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json",
                 tech / "klayout/tech/drc/rule_decks/sg13g2_tech_default.json"):
        merged.update(json.loads(path.read_text())["drc_rules"])
    table = yaml.safe_load((ROOT / "rules" / "sg13g2.yaml").read_text())["kit"]
    for name in ("Vn_a", "Vn_b", "Vn_c", "Vn_c1"):
        assert name in REQUIRED_RULES
        assert getattr(kit_rules, name) == pytest.approx(float(merged[name])), name
        assert table[name]["source"] == "kit DRC JSON"
    deck = (tech / "klayout/tech/drc/rule_decks/sg13g2_maximal.drc").read_text()
    for name in ("M3_c", "M3_c1", "M3_d"):
        assert name in REQUIRED_RULES
        stated = re.search(rf'output\("{name.replace("_", ".")}", "[^"]*= ([0-9.]+)"', deck)
        assert stated, name
        assert getattr(kit_rules, name) == pytest.approx(float(stated.group(1))), name
        assert table[name]["source"] == "kit maximal DRC deck text"
    # Metal3 width and space are the kit's Mn_a / Mn_b (its deck checks Metal2..Metal5 with them)
    assert kit_rules.Mn_a == pytest.approx(float(merged["Mn_a"]))
    assert kit_rules.Mn_b == pytest.approx(float(merged["Mn_b"]))
