"""Load and check the rule table (rules/sg13g2.yaml).

The table has two sections: `kit` holds DRC rule values read from the kit
(names as the kit spells them, e.g. ``Cnt_a``), `library` holds the
conventions of the cell library (row height, site width, rail width, grid)
that the kit's own cells follow.  Both are in micrometres.  Drawing code asks
for every dimension by name (``rules.Cnt_a``) and never uses a bare number.
"""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import yaml

from .. import ReskewError

DEFAULT_RULES_PATH = Path(__file__).resolve().parents[2] / "rules" / "sg13g2.yaml"

# Kit rules the generator draws with.  A table lacking one of these is an error.
REQUIRED_KIT_RULES = (
    "Act_a", "Act_b", "Act_c", "Act_d",
    "Gat_a", "Gat_b", "Gat_c", "Gat_d",
    "Cnt_a", "Cnt_b", "Cnt_c", "Cnt_d", "Cnt_e", "Cnt_f",
    "M1_a", "M1_b", "M1_c1", "M1_d",
    "V1_a", "V1_b", "V1_c", "V1_c1",
    "Mn_a", "Mn_b", "Mn_c", "Mn_c1", "Mn_d",
    "pSD_c", "pSD_c1", "pSD_d", "pSD_d1", "pSD_i", "pSD_j",
    "NW_c", "NW_d", "NW_e", "Gat_a1", "Gat_a2",
)
# Library conventions (shared with sg13g2_stdcell so that cells abut).
REQUIRED_LIBRARY_RULES = (
    "row_height", "site_width", "rail_width", "grid", "nwell_edge",
)
REQUIRED_RULES = REQUIRED_KIT_RULES + REQUIRED_LIBRARY_RULES


class RulesError(ReskewError):
    """The rule table is missing, malformed, or lacks a rule."""


@dataclass(frozen=True)
class Rules:
    """Rule values in micrometres, read by attribute: ``rules.M1_b``."""

    values: dict[str, float]
    descriptions: dict[str, str] = field(default_factory=dict)
    source: str = ""

    def __getattr__(self, name: str) -> float:
        values = object.__getattribute__(self, "values")
        if name in values:
            return values[name]
        raise RulesError(f"rule table {self.source or '(in memory)'} lacks rule {name}")

    def with_values(self, **changes: float) -> "Rules":
        """A copy with some rules changed (used to tighten or loosen a rule)."""
        merged = dict(self.values)
        merged.update(changes)
        return Rules(merged, self.descriptions, self.source + " (modified)")

    @property
    def contact_floor(self) -> float:
        """The narrowest diffusion a contact lands on: Cnt_a with Cnt_c each side."""
        return self.snap_up(self.Cnt_a + 2 * self.Cnt_c)

    @property
    def min_device_width(self) -> float:
        """The narrowest transistor drawn: Act_a.  Below the contact floor the diffusion is
        widened only where the contacts land (a dog-bone, drawing/geometry.py)."""
        return self.snap_up(self.Act_a)

    def snap_up(self, value: float) -> float:
        """Round a length up to the manufacturing grid."""
        g = self.grid
        return round(-(-round(value / g, 6) // 1) * g, 6)


def load_rules(path: str | Path | None = None) -> Rules:
    """Read a rule table; fail with one clear line if it is unusable."""
    p = Path(path) if path else DEFAULT_RULES_PATH
    if not p.is_file():
        raise RulesError(f"rules file not found: {p}")
    try:
        data = yaml.safe_load(p.read_text())
    except yaml.YAMLError as exc:
        raise RulesError(f"rules file {p} is not valid YAML: {str(exc).splitlines()[0]}") from None
    if not isinstance(data, dict) or not isinstance(data.get("kit"), dict) or not isinstance(data.get("library"), dict):
        raise RulesError(f"rules file {p} is malformed: expected mappings 'kit' and 'library'")
    values: dict[str, float] = {}
    descriptions: dict[str, str] = {}
    for section in ("kit", "library"):
        for name, entry in data[section].items():
            value = entry.get("value") if isinstance(entry, dict) else entry
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise RulesError(f"rules file {p} is malformed: rule {name} has no numeric value")
            values[name] = float(value)
            if isinstance(entry, dict) and entry.get("description"):
                descriptions[name] = str(entry["description"])
    for name in REQUIRED_RULES:
        if name not in values:
            raise RulesError(f"rules file {p} lacks rule {name}")
    return Rules(values, descriptions, str(p))
