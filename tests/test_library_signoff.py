"""Gate: every library cell is clean in the kit's DRC (alone and in every
abutment array, the double-height one included) and passes the kit's LVS
against our CDL.  How fast cells are generated is measured in
benches/generation_time.py, not here."""

import pytest

from conftest import ROOT
from reskew.library import load_set
from reskew.netlist.topology import rows_of
from reskew.synth import cell_name_for

REQUESTS = load_set()
NAMES = [cell_name_for(r) for r in REQUESTS]
ARRAYS = ["abut: ours side by side", "abut: ours between kit cells",
          "abut: rows mirrored about VSS", "abut: rows mirrored about VDD",
          # two-row cells beside our and the kit's single-height cells, stacked, under and over single rows
          "abut: double-height beside and between rows"]


def _groups_size(path) -> int:
    """Cells the set file declares: functions x variants x drives, summed over its groups
    (read from the file itself, not through load_set)."""
    import tomllib

    groups = tomllib.loads(path.read_text())["group"]
    return sum(len(g["functions"]) * len(g["variants"]) * len(g["drives"]) for g in groups)


@pytest.fixture
def signoff(library_signoff):
    return library_signoff


def test_the_set_holds_every_cell_of_the_issues():
    # NAND2/NOR2 (20), NAND3/4, NOR3, AOI/OAI21/22 (70), skewed inverters (10), clocked NAND2/NOR2 (16),
    # PG2 blocks (8), double-height LS NOR6 (4): 128 when this was written; the count is the set file's own
    expected = _groups_size(ROOT / "cells.toml")
    assert expected >= 128
    assert len(NAMES) == expected and len(set(NAMES)) == expected
    for name in ("rsm_inv_s1_x1", "rsm_inv_ls3_x1", "rsm_inv_hs3_x2", "rsm_nand2_s1_x1", "rsm_nor2_hs3_x2", "rsm_oai22_ls3_x2", "rsm_nand2_ls2c_x1",
                 "rsm_nor2_hs3c_x2", "rsm_pg2_ls2_x1", "rsm_pg2_hs3_x2", "rsm_nor6_ls2_x1", "rsm_nor6_ls3_x2"):
        assert name in NAMES


def test_the_set_holds_two_row_cells():
    """The double-height abutment array is checked on every run: the library must hold
    two-row cells for it to mean anything."""
    two_row = [n for r, n in zip(REQUESTS, NAMES) if rows_of(r.function) == 2]
    assert two_row, "cells.toml holds no two-row cell: the double-height abutment array cannot be checked"


@pytest.mark.parametrize("name", NAMES)
def test_cell_drc_clean_alone(signoff, name):
    row = next(r for r in signoff.rows if r.name == name)
    assert row.drc == {}, f"{name}: kit DRC {row.drc}"


@pytest.mark.parametrize("name", NAMES)
def test_cell_lvs_pass(signoff, name):
    row = next(r for r in signoff.rows if r.name == name)
    assert row.lvs_ok, f"{name}: kit LVS {row.lvs}"


@pytest.mark.parametrize("array", ARRAYS)
def test_abutment_array_drc_clean(signoff, array):
    assert array in signoff.arrays
    assert signoff.arrays[array] == {}, f"{array}: kit DRC {signoff.arrays[array]}"


def test_nothing_outside_the_checked_regions(signoff):
    assert signoff.arrays.get("(outside every region)") == {}


def test_the_twenty_nand2_nor2_cells_are_built(signoff):
    # their generation time is measured in benches/generation_time.py, not here
    first20 = [r for r in signoff.rows if r.function in ("nand2", "nor2") and "c_x" not in r.name]
    assert len(first20) == 20, [r.name for r in first20]


def test_nand2_nor2_s1_x1_no_wider_than_kit_x1(signoff):
    for r in signoff.rows:
        if r.name in ("rsm_nand2_s1_x1", "rsm_nor2_s1_x1"):
            assert r.width_nm <= 1920, f"{r.name} is {r.width_nm / 1000} um wide"
