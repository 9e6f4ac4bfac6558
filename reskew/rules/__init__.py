"""The rule table: every dimension the generator draws with, by its kit name."""

from .table import Rules, RulesError, load_rules, DEFAULT_RULES_PATH, REQUIRED_RULES

__all__ = ["Rules", "RulesError", "load_rules", "DEFAULT_RULES_PATH", "REQUIRED_RULES"]
