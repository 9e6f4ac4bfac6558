"""Gate: the geometry follows the rule table.

Tightening a width-setting rule (Cnt_f, contact to gate) must widen the
drawn diffusion of every cell (the outline, a whole number of sites, never
shrinks and grows in total) and leave it clean in the kit's DRC at the kit's
values.  Loosening a rule below the kit's value (Cnt_f, contact to gate;
Cnt_c, Activ enclosure of Cont) must move every cell it governs and make each
fail the kit's DRC on exactly that rule.

The dog-bone (a device under the contact floor, its Activ widened to the
floor around each contact only) is governed by Gat_d, GatPoly space to
Activ: the gate beside a bone keeps Gat_d from it.  Tightened, every cell
with a dog-bone widens and stays clean; loosened by one grid step, every
such cell moves and fails the kit's DRC on Gat.d.
"""

import pytest

from reskew.drawing.gds import add_to_layout, new_layout
from reskew.library import load_set
from reskew.rules import load_rules
from reskew.synth import build_request
from reskew.verification.arrays import build_chip, write_chip
from reskew.verification.drc import attribute, run_drc

REQUESTS = load_set()


def _has_dog_bone(r, rules) -> bool:
    """A device under the contact floor in a row (a two-row cell draws each device at half its width)."""
    from reskew.netlist.sizing import size_cell
    from reskew.netlist.topology import rows_of

    rows = rows_of(r.function)
    return any(rules.snap_up(d.width / rows) < rules.contact_floor
               for d in size_cell(r.function, r.skew, r.s, r.drive, rules, r.clocked).devices)


def dog_bone_requests(rules):
    """The cells with a device under the contact floor (drawn as a dog-bone)."""
    return [r for r in REQUESTS if _has_dog_bone(r, rules)]


def plain_requests(rules):
    """The cells without a dog-bone: Cnt_f sets every gate's distance to its contacts.  (Beside a
    bone, Gat_d + Cnt_c sets it, which is more than Cnt_f: a cell whose every contact is beside a
    bone does not move when Cnt_f is loosened.)"""
    return [r for r in REQUESTS if not _has_dog_bone(r, rules)]


def build_set(rules, prefix="", requests=None):
    cells = []
    for r in requests or REQUESTS:
        b = build_request(r, rules)
        b.geometry.name = prefix + b.geometry.name
        cells.append(b)
    return cells


ROW_NM = round(load_rules().row_height * 1000)


def activ_extent(geo):
    """The x extent of the transistors' Activ: every Activ but the ties, which straddle a rail
    (a two-row cell's middle tie, cut into pieces between the gates, spans the cell too)."""
    boxes = [b for b in geo.shapes["Activ"] if not any(b[1] < y < b[3] for y in range(0, geo.height + 1, ROW_NM))]
    return max(b[2] for b in boxes) - min(b[0] for b in boxes)


def write_each(cells, folder):
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for b in cells:
        layout = new_layout()
        add_to_layout(layout, b.geometry)
        p = folder / f"{b.geometry.name}.gds"
        layout.write(str(p))
        paths.append(p)
    return paths


def test_tightened_contact_to_gate_makes_cells_wider_and_clean(kit_rules, tmp_path):
    tight = kit_rules.with_values(Cnt_f=kit_rules.Cnt_f + 0.05)
    base = {b.name: b for b in build_set(kit_rules)}
    cells = build_set(tight)
    for b in cells:
        old = base[b.name].geometry
        assert activ_extent(b.geometry) > activ_extent(old), f"{b.name}: diffusion did not widen"
        assert b.geometry.width >= old.width, f"{b.name}: outline shrank"
    assert sum(b.geometry.width for b in cells) > sum(b.geometry.width for b in base.values())
    chip = build_chip(write_each(cells, tmp_path / "gds"), arrays=True)
    gds = write_chip(chip, tmp_path / "drc" / "chip.gds")
    per_region = attribute(run_drc(gds, gds.parent, chip.top.name), chip.regions)
    assert all(not v for v in per_region.values()), {k: v for k, v in per_region.items() if v}


def test_tightened_gate_to_activ_widens_every_dog_bone_cell_and_stays_clean(kit_rules, tmp_path):
    requests = dog_bone_requests(kit_rules)
    assert len(requests) >= 10
    base = {b.name: b for b in build_set(kit_rules, requests=requests)}
    cells = build_set(kit_rules.with_values(Gat_d=kit_rules.Gat_d + 0.05), requests=requests)
    for b in cells:
        old = base[b.name].geometry
        assert activ_extent(b.geometry) > activ_extent(old), f"{b.name}: diffusion did not widen"
        assert b.geometry.width >= old.width, f"{b.name}: outline shrank"
    chip = build_chip(write_each(cells, tmp_path / "gds"), arrays=True)
    gds = write_chip(chip, tmp_path / "drc" / "chip.gds")
    per_region = attribute(run_drc(gds, gds.parent, chip.top.name), chip.regions)
    assert all(not v for v in per_region.values()), {k: v for k, v in per_region.items() if v}


# prefix -> (rule, loosened by, the kit's check, which cells it governs: None = every cell)
LOOSENED = {"cntf_": ("Cnt_f", 0.05, "Cnt.f", plain_requests), "cntc_": ("Cnt_c", 0.04, "Cnt.c", None),
            "gatd_": ("Gat_d", 0.005, "Gat.d", dog_bone_requests)}


@pytest.fixture(scope="module")
def loosened(kit_rules, tmp_path_factory):
    """Each loosened table's cells, which of them the rule moved, and their DRC."""
    tmp = tmp_path_factory.mktemp("loose")
    base = {b.name: b.geometry.shapes for b in build_set(kit_rules)}
    cells, moved = [], set()
    for prefix, (rule, less, _, which) in LOOSENED.items():
        requests = which(kit_rules) if which else None
        for b in build_set(kit_rules.with_values(**{rule: getattr(kit_rules, rule) - less}), prefix, requests):
            cells.append(b)
            if b.geometry.shapes != base[b.name]:
                moved.add(b.geometry.name)
    chip = build_chip(write_each(cells, tmp / "gds"), arrays=False)
    gds = write_chip(chip, tmp / "drc" / "chip.gds")
    return moved, attribute(run_drc(gds, gds.parent, chip.top.name), chip.regions)


@pytest.mark.parametrize("prefix", LOOSENED)
def test_loosened_rule_fails_kit_drc_on_that_rule(loosened, prefix, kit_rules):
    """Each rule sets geometry in every cell it governs: every such cell moves and fails on that rule
    (Cnt_f: each cell without a dog-bone; Cnt_c: every cell; Gat_d loosened by one grid step: each
    dog-bone cell)."""
    moved, drc = loosened
    _, _, check, which = LOOSENED[prefix]
    cells = [k for k in drc if k.startswith(prefix)]
    assert len(cells) == len(which(kit_rules) if which else REQUESTS)
    assert set(cells) <= moved
    for name in cells:
        assert drc[name].get(check, 0) > 0, f"{name}: {dict(drc[name])}"
