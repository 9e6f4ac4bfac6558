"""The noise k-sweep (reskew.flows.noise) and its independent check (reskew.verification.noise_recheck):
the pure steps on synthetic data — the crossing k from a table of output extremes, the choice at
roughly equal leakage, the comparison's tolerances and the errors on garbled input.  No ngspice, no
kpex: the benches themselves run in `make adders`."""

from __future__ import annotations

import copy

import pytest

from reskew import ReskewError
from reskew.flows import noise as N
from reskew.verification import noise_recheck as R

GRID = [0.2, 0.4, 0.6, 0.8]
LIMIT = 0.6


# ---- the crossing k ----------------------------------------------------------------------------------

def test_rise_crossing_between_two_grid_points_is_interpolated():
    # a quiet-high output pulled down: 0.9 V at k = 0.4 (0.3 above the limit), 0.3 V at 0.6 (0.3 below)
    assert N.crossing_k(GRID, [1.2, 0.9, 0.3, 0.0], quiet_high=True, limit=LIMIT) == pytest.approx(0.5)
    assert N.crossing_k(GRID, [1.2, 0.7, 0.3, 0.0], quiet_high=True, limit=LIMIT) == pytest.approx(0.4 + 0.2 * 0.25)


def test_fall_crossing_pushes_a_low_output_up():
    assert N.crossing_k(GRID, [0.0, 0.1, 0.5, 0.9], quiet_high=False, limit=LIMIT) == pytest.approx(0.6 + 0.2 * 0.25)
    # the same table read as a rise would be "crossed at the first point": the sense decides the side
    assert N.crossing_k(GRID, [0.0, 0.1, 0.5, 0.9], quiet_high=True, limit=LIMIT) == pytest.approx(0.2)


def test_no_crossing_is_none_each_sense():
    assert N.crossing_k(GRID, [1.2, 1.1, 0.9, 0.61], quiet_high=True, limit=LIMIT) is None
    assert N.crossing_k(GRID, [0.0, 0.1, 0.3, 0.59], quiet_high=False, limit=LIMIT) is None


def test_crossing_at_the_first_grid_point_is_that_point():
    assert N.crossing_k(GRID, [0.5, 0.2, 0.1, 0.0], quiet_high=True, limit=LIMIT) == pytest.approx(0.2)
    assert N.crossing_k(GRID, [0.7, 1.0, 1.1, 1.2], quiet_high=False, limit=LIMIT) == pytest.approx(0.2)


def test_exactly_at_the_limit_counts_as_crossed():
    assert N.crossing_k(GRID, [1.2, 1.0, 0.6, 0.1], quiet_high=True, limit=LIMIT) == pytest.approx(0.6)


def test_first_crossing_is_taken_and_grid_is_checked():
    # a table that comes back above the limit after crossing: the first crossing counts
    k = N.crossing_k(GRID, [1.2, 0.5, 0.7, 0.2], quiet_high=True, limit=LIMIT)
    assert k == pytest.approx(0.2 + 0.2 * 0.6 / 0.7)
    with pytest.raises(ReskewError, match="grid points"):
        N.crossing_k(GRID, [1.2, 1.0], quiet_high=True)
    with pytest.raises(ReskewError, match="not increasing"):
        N.crossing_k([0.2, 0.2, 0.6, 0.8], [1.2, 1.0, 0.9, 0.8], quiet_high=True)


def test_cwire_gives_back_k():
    for k in (0.02, 0.5, 0.98):
        cw = N.cwire_ff(k, 3.0)
        assert cw / (cw + 3.0) == pytest.approx(k)
    with pytest.raises(ReskewError):
        N.cwire_ff(1.0, 3.0)


# ---- the choice at roughly equal leakage -------------------------------------------------------------

def leakages(x1: float, x2: float) -> dict:
    """Every gate of both functions; the kit's _1 at 100 nW, ours at x1 / x2 (S=1 the other way round)."""
    out = {}
    for f in N.FUNCTIONS:
        out.update({N.kit_cells(f)[0]: 100.0, N.kit_cells(f)[1]: 200.0})
        for role, (c1, c2) in N.our_cells(f).items():
            out[c1], out[c2] = (x1, x2) if role != "s1" else (x2, x1)
    return out


@pytest.mark.parametrize("x1, x2, pick", [(40.0, 130.0, 1), (70.0, 190.0, 0), (130.0, 40.0, 0), (190.0, 70.0, 1)])
def test_choice_takes_the_drive_nearest_the_kit_gate(x1, x2, pick):
    chosen = N.choose(leakages(x1, x2))
    for f in N.FUNCTIONS:
        assert chosen[f]["kit"] == N.kit_cells(f)[0]
        assert chosen[f]["ls"] == N.our_cells(f)["ls"][pick]
        assert chosen[f]["hs"] == N.our_cells(f)["hs"][pick]
        assert chosen[f]["s1"] == N.our_cells(f)["s1"][1 - pick]


def test_choice_needs_every_leakage():
    leak = leakages(40.0, 130.0)
    del leak["rsm_nor2_hs2_x2"]
    with pytest.raises(ReskewError, match="rsm_nor2_hs2_x2"):
        N.choose(leak)
    leak = leakages(40.0, 130.0)
    del leak["sg13g2_nand2_1"]
    with pytest.raises(ReskewError, match="sg13g2_nand2_1"):
        N.choose(leak)


# ---- the comparison ----------------------------------------------------------------------------------

def result(leak: float = 100.0, k: float | None = 0.5) -> dict:
    chosen = {f: {"ls": f"rsm_{f}_ls2_x1", "hs": f"rsm_{f}_hs2_x1", "s1": f"rsm_{f}_s1_x1", "kit": f"sg13g2_{f}_1"}
              for f in N.FUNCTIONS}
    cells = [c for roles in chosen.values() for c in roles.values()]
    return {"chosen": chosen, "leakage": {c: leak for c in cells},
            "k_cross": {c: {"rise": k, "fall": k} for c in cells}}


def check_of(res: dict, cell: str = "rsm_nand2_hs2_x1", leak: float | None = None, sense: str = "rise",
             k="same") -> dict:
    chk = {"leakage": dict(res["leakage"]), "k_cross": copy.deepcopy(res["k_cross"])}
    if leak is not None:
        chk["leakage"][cell] = leak
    if k != "same":
        chk["k_cross"][cell][sense] = k
    return chk


def test_compare_agrees_with_itself():
    res = result()
    assert R.compare_noise(res, check_of(res)) == []
    res = result(k=None)
    assert R.compare_noise(res, check_of(res)) == []


@pytest.mark.parametrize("leak, bad", [(104.9, False), (105.1, True), (95.1, False), (94.9, True)])
def test_compare_leakage_tolerance_each_side(leak, bad):
    res = result()
    problems = R.compare_noise(res, check_of(res, leak=leak))
    assert bool(problems) == bad
    if bad:
        assert len(problems) == 1 and problems[0].startswith("rsm_nand2_hs2_x1: leakage")


@pytest.mark.parametrize("sense", ["rise", "fall"])
@pytest.mark.parametrize("k, bad", [(0.519, False), (0.521, True), (0.481, False), (0.479, True)])
def test_compare_k_tolerance_each_side(k, bad, sense):
    res = result(k=0.5)
    problems = R.compare_noise(res, check_of(res, cell="sg13g2_nor2_1", sense=sense, k=k))
    assert bool(problems) == bad
    if bad:
        assert len(problems) == 1 and problems[0].startswith(f"sg13g2_nor2_1 {sense}: k")


def test_compare_one_sided_none_is_a_problem_both_ways():
    res = result(k=0.9)
    problems = R.compare_noise(res, check_of(res, sense="fall", k=None))
    assert len(problems) == 1 and "the recheck no crossing" in problems[0]
    res = result(k=None)
    problems = R.compare_noise(res, check_of(res, sense="rise", k=0.97))
    assert len(problems) == 1 and "the sweep finds no crossing" in problems[0]


# ---- garbled input -----------------------------------------------------------------------------------

def test_compare_raises_on_a_missing_cell():
    res = result()
    chk = check_of(res)
    del chk["k_cross"]["rsm_nor2_s1_x1"]
    with pytest.raises(ReskewError, match="rsm_nor2_s1_x1"):
        R.compare_noise(res, chk)
    chk = check_of(res)
    del chk["leakage"]["sg13g2_nand2_1"]
    with pytest.raises(ReskewError, match="sg13g2_nand2_1"):
        R.compare_noise(res, chk)
    chk = check_of(res)
    del chk["k_cross"]["rsm_nand2_ls2_x1"]["fall"]
    with pytest.raises(ReskewError, match="no fall k"):
        R.compare_noise(res, chk)
    bad = result()
    del bad["chosen"]["nor2"]["hs"]
    with pytest.raises(ReskewError, match="chosen nor2"):
        R.compare_noise(bad, check_of(result()))


def test_table_raises_on_a_missing_cell():
    leak = leakages(40.0, 130.0)
    res = {"leakage": leak, "chosen": N.choose(leak), "cpara_ff": {c: 3.0 for c in leak},
           "k_cross": {c: {"rise": 0.9, "fall": None} for c in leak}}
    text = N.noise_table(res)
    assert "none up to 0.98" in text and "| 0.900 |" in text
    assert text.count("| yes |") == 8
    for key, cell in (("leakage", "rsm_nor2_ls2_x2"), ("cpara_ff", "sg13g2_nand2_2")):
        bad = copy.deepcopy(res)
        del bad[key][cell]
        with pytest.raises(ReskewError, match=cell):
            N.noise_table(bad)
    bad = copy.deepcopy(res)
    del bad["k_cross"][bad["chosen"]["nand2"]["hs"]]
    with pytest.raises(ReskewError, match="no k crossing"):
        N.noise_table(bad)


def test_missing_liberty_pin_raises():
    caps = {"rsm_nand2_ls2_x1": {"B": 0.0027}, "sg13g2_nor2_1": {"A": 0.003, "B": 0.0029}}
    assert N.cpara_ff(caps, "sg13g2_nor2_1") == pytest.approx(3.0)
    with pytest.raises(ReskewError, match="no input pin A"):
        N.cpara_ff(caps, "rsm_nand2_ls2_x1")
    with pytest.raises(ReskewError, match="not in the Liberty"):
        N.cpara_ff(caps, "rsm_nor2_hs2_x1")
    with pytest.raises(ReskewError, match="pin A capacitance of rsm_nand2_ls2_x1"):
        R._pin_a_ff(caps, "rsm_nand2_ls2_x1")
    with pytest.raises(ReskewError, match="has capacitance"):
        R._pin_a_ff({"c": {"A": 0.0}}, "c")
