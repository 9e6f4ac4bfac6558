"""The drawing cache under build/cellcache: a hit returns the same cell, and any
change of request, rule value or drawing source is a different key."""

from reskew import synth
from reskew.rules import load_rules


def test_cache_hit_equals_a_fresh_build(tmp_path, monkeypatch):
    monkeypatch.setenv("RESKEW_CELLCACHE", str(tmp_path))
    first = synth.build("nand2", "ls", 2, 1)
    assert len(list(tmp_path.glob("*.pkl"))) == 1
    assert synth.build("nand2", "ls", 2, 1) == first
    assert synth._build("nand2", "ls", 2, 1, None, load_rules(), False) == first


def test_key_follows_request_rules_and_source(monkeypatch):
    rules = load_rules()
    key = synth._cache_key("nand2", "ls", 2, 1, None, False, rules=rules)
    assert key == synth._cache_key("nand2", "ls", 2, 1, None, False, rules=load_rules())
    assert key != synth._cache_key("nand2", "ls", 2, 2, None, False, rules=rules)
    assert key != synth._cache_key("nand2", "ls", 2, 1, None, False, rules=rules.with_values(M1_b=rules.M1_b + 0.01))
    monkeypatch.setattr(synth, "_SOURCE_DIGEST", "another drawing code")
    assert key != synth._cache_key("nand2", "ls", 2, 1, None, False, rules=rules)
