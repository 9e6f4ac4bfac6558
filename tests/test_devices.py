"""Gates on the transistors each cell's CDL delivers.

Width conserved: every sized device's fingers sum to its planned width, each finger rounded
up to the grid (so at most one grid step more per finger after the first); never the floor
times the finger count.  No two cells of cells.toml alike: equal transistor lists (type, gate,
W, L, connectivity) are one cell under two names.  Each gate has its just-past cases."""

from dataclasses import replace

import pytest

from reskew.verification.devices import alike_cells, cdl_fingers, transistor_list, width_problems

GRID = 0.005


@pytest.fixture(scope="module")
def library(library_built):
    return library_built


def pins(b):
    return tuple(b.spec.inputs) + tuple(b.spec.outputs) + ("VDD", "VSS")


def test_every_cell_draws_its_planned_widths(library):
    problems = [p for b in library.values() for p in width_problems(b.spec, b.cdl, GRID)]
    assert not problems, "\n".join(problems)


def test_no_device_under_the_kit_minimum_width(library, kit_rules):
    narrow = [(b.name, f.instance, f.width_nm) for b in library.values() for f in cdl_fingers(b.cdl)
              if f.width_nm < round(kit_rules.Act_a * 1000)]
    assert not narrow


def test_skew_three_is_drawn_under_the_contact_floor(library, kit_rules):
    """The S = 3 reset devices that plan under the contact floor keep their width (dog-bone)."""
    b = library["rsm_nand3_ls3_x1"]
    reset = [d for d in b.spec.devices if d.role == "reset"]
    assert reset and all(d.width < kit_rules.contact_floor for d in reset)
    assert not width_problems(b.spec, b.cdl, GRID)


def _doctored(b, device, delta_um):
    """The cell's plan with one device's planned width moved by delta (the drawing unchanged)."""
    devices = tuple(replace(d, width=round(d.width + delta_um, 6)) if d.name == device else d
                    for d in b.spec.devices)
    return replace(b.spec, devices=devices)


def _fingers_of(b, device):
    return [f for f in cdl_fingers(b.cdl) if f.device == device]


@pytest.mark.parametrize("steps, ok", [(0, True), (-1, False), (1, False)])
def test_one_finger_device_one_grid_step_off_fails(library, steps, ok):
    """A one-finger device drawn one grid step wider (plan one step narrower) or narrower fails."""
    b = library["rsm_nand3_ls3_x1"]
    assert len(_fingers_of(b, "MP0")) == 1
    problems = width_problems(_doctored(b, "MP0", steps * GRID), b.cdl, GRID)
    assert (not problems) is ok, problems
    if not ok:
        assert "MP0" in problems[0] and "planned" in problems[0]


@pytest.mark.parametrize("steps, ok", [(0, True), (-1, True), (-2, False), (1, False)])
def test_two_finger_device_allows_one_grid_step(library, steps, ok):
    """Two fingers each rounded up to the grid: the total may be one grid step over the plan, not two."""
    b = library["rsm_nand3_s1_x1"]
    assert len(_fingers_of(b, "MN0")) == 2
    problems = width_problems(_doctored(b, "MN0", steps * GRID), b.cdl, GRID)
    assert (not problems) is ok, problems


def test_floor_times_fingers_fails(library):
    """The defect this gate is for: a narrow device's two fingers each widened to a floor."""
    b = library["rsm_nand3_ls3_x1"]
    cdl = "\n".join(line.replace("w=0.205u", "w=0.300u") for line in b.cdl.splitlines())
    cdl += "\n" + next(l for l in cdl.splitlines() if l.startswith("MP0")).replace("MP0", "MP0_1", 1)
    problems = width_problems(b.spec, cdl, GRID)
    assert any("MP0: drawn 0.600 um in 2 finger(s), planned 0.205" in p for p in problems), problems


def test_no_two_cells_are_alike(library):
    pairs = alike_cells({n: (b.cdl, pins(b)) for n, b in library.items()})
    assert not pairs, pairs


def test_two_alike_cells_are_found(library):
    a, b = library["rsm_nor2_hs2_x1"], library["rsm_nor2_hs3_x1"]
    renamed = a.cdl.replace(a.name, b.name)
    assert alike_cells({a.name: (a.cdl, pins(a)), b.name: (renamed, pins(b))}) == [(a.name, b.name)]
    # one finger one grid step wider is another cell
    wider = renamed.replace(f"w={next(f for f in cdl_fingers(a.cdl)).width_nm / 1000:.3f}u",
                            f"w={next(f for f in cdl_fingers(a.cdl)).width_nm / 1000 + GRID:.3f}u", 1)
    assert alike_cells({a.name: (a.cdl, pins(a)), b.name: (wider, pins(b))}) == []


def test_connectivity_counts(library):
    """Equal devices wired to other nets are not alike (the list keeps each terminal's net)."""
    a = library["rsm_nand2_s1_x1"]
    card = next(l for l in a.cdl.splitlines() if l.startswith("MN") and l.split()[1] == "Y")
    fields = card.split()
    swapped = a.cdl.replace(card, " ".join([fields[0], "VSS"] + fields[2:]))
    assert swapped != a.cdl
    assert transistor_list(swapped, pins(a)) != transistor_list(a.cdl, pins(a))
