"""Gate: every library cell is clean in the kit's DRC (alone and in every
abutment array) and passes the kit's LVS against our CDL; cells are
generated fast enough."""

import pytest

from conftest import ROOT
from reskew.library import load_set
from reskew.synth import cell_name_for
from reskew.verification.signoff import verify_library

REQUESTS = load_set()
NAMES = [cell_name_for(r) for r in REQUESTS]
ARRAYS = ["abut: ours side by side", "abut: ours between kit cells",
          "abut: rows mirrored about VSS", "abut: rows mirrored about VDD"]


@pytest.fixture(scope="module")
def signoff(tmp_path_factory):
    import signoff as registry

    out = tmp_path_factory.mktemp("signoff")
    with registry.stage("build every cell, kit DRC (alone + arrays), kit LVS"):
        result = verify_library(None, None, out, None, echo=lambda *a: None)
    arrays_clean = not any(result.arrays.values())
    for r in result.rows:
        c = registry.cell(r.name)
        c["drc"] = ("clean" if arrays_clean else "clean alone; an array fails") if not r.drc else f"FAIL {r.drc}"
        c["lvs"] = "PASS" if r.lvs_ok else f"FAIL {r.lvs}"
    return result


def test_the_set_holds_every_cell_of_the_issues():
    # NAND2/NOR2 (20), NAND3/4, NOR3, AOI/OAI21/22 (70), clocked NAND2/NOR2 (16), PG2 blocks (8)
    assert len(NAMES) == 114 and len(set(NAMES)) == 114
    for name in ("rsm_nand2_s1_x1", "rsm_nor2_hs3_x2", "rsm_oai22_ls3_x2", "rsm_nand2_ls2c_x1",
                 "rsm_nor2_hs3c_x2", "rsm_pg2_ls2_x1", "rsm_pg2_hs3_x2"):
        assert name in NAMES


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


def test_generation_time(signoff):
    first20 = [r for r in signoff.rows if r.function in ("nand2", "nor2") and "c_x" not in r.name]
    total = sum(r.seconds for r in first20)
    assert len(first20) == 20 and total < 10.0, f"the 20 NAND2/NOR2 cells took {total:.2f} s (target < 10 s)"


def test_nand2_nor2_s1_x1_no_wider_than_kit_x1(signoff):
    for r in signoff.rows:
        if r.name in ("rsm_nand2_s1_x1", "rsm_nor2_s1_x1"):
            assert r.width_nm <= 1920, f"{r.name} is {r.width_nm / 1000} um wide"
