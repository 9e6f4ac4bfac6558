"""Build the rule table from the kit itself (`reskew rules --from-kit`).

DRC values come from the same JSON files the kit's DRC runner reads, merged
the way its deck merges them (ihp-sg13g2.drc: tech JSON, then the default
JSON on top).  A rule the generator needs that neither JSON carries (M2.c1,
Metal2 endcap of Via1) is read from the value the kit's maximal deck states.
Library conventions (site, row height, rail width, grid) are read from the
kit's LEF files, so our cells share the kit's row.
"""

from __future__ import annotations

import json
import os
import re
from pathlib import Path

import yaml

from .table import REQUIRED_KIT_RULES, RulesError

LIBRARY_DESCRIPTIONS = {
    "row_height": "Standard-cell row height (CoreSite height, kit LEF)",
    "site_width": "Placement site width (CoreSite width, kit LEF)",
    "rail_width": "Metal1 supply rail width, centred on the cell's top/bottom edge (kit LEF, sg13g2_inv_1 VDD)",
    "grid": "Manufacturing grid (kit tech LEF MANUFACTURINGGRID)",
    "nwell_edge": "Lower NWell edge above the VSS rail (kit GDS, sg13g2_inv_1): fixed so that cells abut the kit's",
}


def kit_tech_dir() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RulesError("PDK_ROOT is not set: cannot find the ihp-sg13g2 kit")
    tech = Path(root) / "ihp-sg13g2" / "libs.tech"
    if not tech.is_dir():
        raise RulesError(f"ihp-sg13g2 kit not found under PDK_ROOT={root}")
    return tech


def _drc_values(tech: Path) -> dict[str, float]:
    tech_json = tech / "klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json"
    default_json = tech / "klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
    merged: dict[str, object] = {}
    for path in (tech_json, default_json):  # later file wins, as in the deck
        if path.is_file():
            merged.update(json.loads(path.read_text()).get("drc_rules", {}))
    if not merged:
        raise RulesError(f"no DRC rule JSON found under {tech}")
    return {k: float(v) for k, v in merged.items() if isinstance(v, (int, float))}


_DECK_OUTPUT = re.compile(r'output\(\s*"([A-Za-z0-9]+)\.([A-Za-z0-9_]+)"\s*,\s*"([^"]*)"')
_DECK_COMMENT = re.compile(r"#\s*Rule\s+([A-Za-z0-9]+)\.([A-Za-z0-9_]+)\s*:\s*(.*)")


def _deck_texts(tech: Path) -> dict[str, tuple[str, float | None]]:
    """Rule name -> (description, value stated in the deck text)."""
    found: dict[str, tuple[str, float | None]] = {}
    decks = sorted((tech / "klayout/tech/drc/rule_decks").rglob("*.drc"))
    for deck in decks:
        for line in deck.read_text(errors="replace").splitlines():
            m = _DECK_OUTPUT.search(line) or _DECK_COMMENT.search(line)
            if not m:
                continue
            layer, rule, text = m.groups()
            name = f"{'Mn' if layer == 'M2' else layer}_{rule}".replace(".", "_")
            value = None
            vm = re.search(r"(?:=|is)\s*([0-9]*\.?[0-9]+)\s*(?:µm|um|μm)?\s*\.?\s*$", text)
            if vm:
                value = float(vm.group(1))
            desc = re.sub(r"\s*(?:=|is)\s*[0-9.]+\s*(?:µm|um|μm)?\s*\.?\s*$", "", text)
            desc = re.sub(r"^[0-9.]+\s*[A-Za-z0-9.]+\s*:\s*", "", desc).strip()
            if "#{" in desc or not desc:
                continue
            if name not in found or (found[name][1] is None and value is not None):
                found[name] = (desc, value)
    return found


def _lef_library_values(tech: Path) -> dict[str, float]:
    ref = tech.parent / "libs.ref" / "sg13g2_stdcell" / "lef"
    cells = (ref / "sg13g2_stdcell.lef").read_text()
    techlef = (ref / "sg13g2_tech.lef").read_text()
    site = re.search(r"SITE\s+CoreSite.*?SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", cells, re.S)
    grid = re.search(r"MANUFACTURINGGRID\s+([0-9.]+)", techlef)
    inv = re.search(r"MACRO sg13g2_inv_1\b.*?PIN VDD.*?RECT\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)", cells, re.S)
    if not (site and grid and inv):
        raise RulesError(f"could not read site, grid or rail from the kit LEF in {ref}")
    row_height = float(site.group(2))
    rail_top = float(inv.group(4))
    return {
        "site_width": float(site.group(1)),
        "row_height": row_height,
        "rail_width": round(2 * (rail_top - row_height), 6),
        "grid": float(grid.group(1)),
    }


def _gds_nwell_edge(tech: Path) -> float:
    import klayout.db as kdb

    gds = tech.parent / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"
    layout = kdb.Layout()
    layout.read(str(gds))
    cell = layout.cell("sg13g2_inv_1")
    nwell = layout.find_layer(31, 0)
    if cell is None or nwell is None:
        raise RulesError(f"could not read the NWell of sg13g2_inv_1 from {gds}")
    return round(cell.bbox_per_layer(nwell).bottom * layout.dbu, 6)


def table_from_kit() -> dict:
    """The rule table as a plain dict, ready to dump as YAML."""
    tech = kit_tech_dir()
    values = _drc_values(tech)
    texts = _deck_texts(tech)
    kit: dict[str, dict] = {}
    for name in REQUIRED_KIT_RULES:
        desc, deck_value = texts.get(name, ("", None))
        value = values.get(name, deck_value)
        if value is None:
            raise RulesError(f"the kit states no value for rule {name}")
        source = "kit DRC JSON" if name in values else "kit maximal DRC deck text"
        kit[name] = {"value": value, "description": desc or name, "source": source}
    library = {
        name: {"value": value, "description": LIBRARY_DESCRIPTIONS[name]}
        for name, value in {**_lef_library_values(tech), "nwell_edge": _gds_nwell_edge(tech)}.items()
    }
    return {"kit": kit, "library": library}


def dump_table(table: dict) -> str:
    header = (
        "# SG13G2 rule table for reskew-mill, written by `reskew rules --from-kit`.\n"
        "# Values in micrometres.  kit: DRC values the kit's runner uses; library:\n"
        "# row conventions shared with sg13g2_stdcell.  Do not edit by hand.\n"
    )
    return header + yaml.safe_dump(table, sort_keys=False, allow_unicode=True, width=200)
