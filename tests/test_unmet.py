"""reports/unmet.md lists exactly the figures that miss their target now, each with the value measured.

A figure that is met but still listed, or missed and not listed, fails.  Widths come from this run's
sign-off of every cell, the block's slack from this run's all-cells block, times from the committed
bench results (speed is measured in benches/, never in a test), the cell sets and the Liberty from the
repository.  The list itself is printed at the end of every run (conftest)."""

import pytest

import unmet as U


@pytest.fixture(scope="module")
def listed():
    return U.unmet_rows()


def test_every_row_belongs_to_a_measured_family(listed):
    stray = [f for f in listed if not f.startswith(U.FAMILIES)]
    assert not stray, f"rows no test measures: {stray}"
    for f, row in listed.items():
        assert row["issue"].startswith("#"), f"{f}: the issue column names no issue ({row['issue']})"


def test_width_figures(listed, library_signoff):
    problems = U.compare(listed, U.missed_widths(library_signoff.rows), U.WIDTH)
    assert not problems, "\n".join(problems)


def test_block_slack_figures(listed, block_run):
    assert block_run.error is None, str(block_run.error)
    problems = U.compare(listed, U.missed_block_slack(block_run), U.BLOCK_SLACK, U.same_slack)
    assert not problems, "\n".join(problems)


def test_bench_figures(listed):
    problems = U.compare(listed, U.missed_benches(), U.BENCH)
    assert not problems, "\n".join(problems)


def test_cell_set_and_liberty_figures(listed):
    problems = U.compare(listed, U.missed_pg4_x2(), U.PG4_X2)
    problems += U.compare(listed, U.missed_adders_built(), U.NOT_BUILT)
    problems += U.compare(listed, U.missed_clock_arcs(), U.CLOCK_ARCS)
    assert not problems, "\n".join(problems)


def test_skew_and_input_capacitance_figures(listed, library_built, pg4_built):
    """Issue 14: the skew each drawing reaches (cells.toml and cells_pg4.toml), and input capacitance
    falling strictly from S = 1 to S = 2 to S = 3 in the committed typ Liberty (each exception listed
    with its widths)."""
    from reskew.char import library_name
    from reskew.verification.simulate import corner

    caps = U.pin_capacitances((U.ROOT / "lib" / f"{library_name(corner('typ'))}.lib").read_text())
    assert set(library_built) <= set(caps), "cells missing from the committed typ Liberty"
    problems = U.compare(listed, U.missed_skews([*library_built.values(), *pg4_built.values()]), U.SKEW)
    problems += U.compare(listed, U.missed_cin_order(caps, library_built), U.CIN)
    assert not problems, "\n".join(problems)


def test_issue14_width_figures(listed, library_signoff):
    problems = U.compare(listed, U.missed_sibling_widths(library_signoff.rows), U.SIBLING)
    problems += U.compare(listed, U.missed_column_bounds(library_signoff.rows), U.BOUND)
    assert not problems, "\n".join(problems)


# ---- the comparison itself, just past its limits -----------------------------------------------------

ROW = "| {f} | < 480 s | {m} | benches | #5 |"
HEAD = "| figure | target | measured | where measured | issue |\n|---|---|---|---|---|\n"


def _bench(measured, cores=2):
    return {figure: {"target_s": 480, "measured_s": 1.0, "cores": cores} for figure in U.BENCHES} | \
        {"time: all-cells block flow": {"target_s": 480, "measured_s": measured, "cores": cores}}


@pytest.mark.parametrize("measured, missed", [(480.0, True), (480.1, True), (479.9, False)])
def test_a_time_at_or_past_its_target_is_missed(measured, missed):
    assert ("time: all-cells block flow" in U.missed_benches(_bench(measured))) is missed


def test_a_bench_run_on_other_cores_is_refused():
    with pytest.raises(ValueError, match="measured on 8 cores, the target is for 2"):
        U.missed_benches(_bench(300.0, cores=8))


def test_compare_finds_each_kind_of_disagreement():
    f = "time: all-cells block flow"
    listed = U.read_rows(HEAD + ROW.format(f=f, m="500 s"))
    assert U.compare(listed, {f: "500 s"}, U.BENCH) == []
    assert U.compare(listed, {}, U.BENCH) == [f"listed but met: {f} (listed 500 s)"]
    assert U.compare(listed, {f: "501 s"}, U.BENCH) == [f"{f}: listed 500 s, measured 501 s"]
    assert U.compare(U.read_rows(HEAD), {f: "500 s"}, U.BENCH) == [f"missed but not listed: {f} (measured 500 s)"]


@pytest.mark.parametrize("listed, ok", [("-0.799 ns", True), ("-0.749 ns", True), ("-0.748 ns", False),
                                        ("-0.850 ns", False), ("0.799 ns", False), ("-0.8", False)])
def test_slack_agrees_within_50_ps(listed, ok):
    assert U.same_slack(listed, "-0.799 ns") is ok


@pytest.mark.parametrize("slack, missed", [(-0.001, True), (0.0, False)])
def test_a_negative_slack_is_missed(slack, missed):
    class Run:
        sta = {"typ": {"slack": slack}, "slow": {"slack": 1.0}}

    assert (f"{U.BLOCK_SLACK}, typ" in U.missed_block_slack(Run())) is missed


@pytest.mark.parametrize("text, message", [
    ("| figure | target | measured |\n|---|---|---|\n", "columns"),
    (HEAD + "| a | b |  | d | #1 |\n", "empty or missing column"),
    (HEAD + "| a | b | c | d | #1 |\n| a | b | c | d | #1 |\n", "listed twice"),
])
def test_malformed_list_is_refused(text, message):
    with pytest.raises(ValueError, match=message):
        U.read_rows(text)


# ---- skew, input capacitance and width families, just past their limits -------------------------------------------------------

def _row(name, width_nm, bound_nm=10**6):
    from reskew.verification.signoff import CellRow, variant_of

    _, fn, variant, drive = name.split("_")
    return CellRow(name, fn, int(drive[1:]), width_nm, 3780, [], (), 0.0, variant=variant_of(name),
                   column_bound_nm=bound_nm)


@pytest.mark.parametrize("width, missed", [(1920, False), (2400, True), (1440, False)])
def test_a_skewed_cell_one_site_wider_than_its_sibling_is_missed(width, missed):
    rows = [_row("rsm_nand2_s1_x1", 1920), _row("rsm_nand2_ls3_x1", width), _row("rsm_nand2_ls3_x2", 9600)]
    found = U.missed_sibling_widths(rows)
    assert (f"{U.SIBLING}rsm_nand2_ls3_x1" in found) is missed
    assert not any("x2" in f for f in found)           # the target is for x1 cells


@pytest.mark.parametrize("width, missed", [(2009, False), (2010, False), (2011, True)])
def test_a_cell_one_nm_past_its_column_bound_is_missed(width, missed):
    assert (f"{U.BOUND}rsm_nor2_s1_x1" in U.missed_column_bounds([_row("rsm_nor2_s1_x1", width, 2010)])) is missed


def _fake_cells(reset_drawn_um, ideal_um=0.2001, s=3, fingers=1):
    """A built cell of one reset device planned at ideal_um and drawn at reset_drawn_um."""
    from types import SimpleNamespace

    from reskew.netlist.sizing import SizedDevice

    dev = SizedDevice("MP0", "p", "A", "VDD", "Y", round(ideal_um + 0.004, 3), 0.13, "reset", ideal_um)
    drawn = [(f"MP0_{k}", "p", "A", "VDD", "Y", round(reset_drawn_um / fingers, 3), 0.13) for k in range(fingers)]
    spec = SimpleNamespace(name="rsm_x_ls3_x1", s=s, devices=(dev,))
    return SimpleNamespace(name=spec.name, spec=spec, placement=SimpleNamespace(drawn=drawn))


@pytest.mark.parametrize("drawn, missed", [(0.2, False), (0.205, False), (0.21, True), (0.3, True)])
def test_a_reset_device_drawn_past_its_grid_rounding_misses_the_skew(drawn, missed):
    found = U.missed_skews([_fake_cells(drawn)])
    assert (f"{U.SKEW}rsm_x_ls3_x1" in found) is missed
    if drawn == 0.3:
        assert found[f"{U.SKEW}rsm_x_ls3_x1"] == "S = 2.00"


@pytest.mark.parametrize("ls3, missed", [(2.599, False), (2.600, True), (2.601, True)])
def test_input_capacitance_must_fall_strictly(ls3, missed):
    caps = {"rsm_nand2_s1_x1": {"A": 0.0032, "B": 0.0032}, "rsm_nand2_ls2_x1": {"A": 0.0026, "B": 0.0026},
            "rsm_nand2_ls3_x1": {"A": ls3 / 1000, "B": 0.0025}}
    built = {n: _fake_cells(0.2) for n in caps}
    found = U.missed_cin_order(caps, built)
    assert (f"{U.CIN}nand2 x1 ls" in found) is missed
    if missed:
        assert found[f"{U.CIN}nand2 x1 ls"].startswith("A: s1 3.200 > ls2 2.600 > ls3")


def test_a_clock_pin_is_not_a_skewed_input():
    caps = {"rsm_nor2_ls2c_x1": {"A": 0.0024, "CLK": 0.0045}, "rsm_nor2_ls3c_x1": {"A": 0.0020, "CLK": 0.0045}}
    assert U.missed_cin_order(caps, {n: _fake_cells(0.2) for n in caps}) == {}


# ---- the 16-bit adders ------------------------------------------------------------------------------

def test_adder_figures(listed, adders_run):
    c = adders_run
    assert not c.errors, c.errors
    missed = U.missed_adders(c.ms.sta["typ"]["evaluate"]["arrival"], c.kit.sta["typ"]["worst"]["arrival"],
                             c.ms.area_um2, c.kit.area_um2)
    problems = U.compare(listed, missed, U.ADDERS, U.same_ratio_within)
    assert not problems, "\n".join(problems)


@pytest.mark.parametrize("evaluate, missed", [(0.7501, True), (0.75, False), (0.7499, False), (0.8, True)])
def test_an_evaluate_path_just_past_its_ratio_is_missed(evaluate, missed):
    found = U.missed_adders(evaluate, 1.0, 1.0, 1.0)
    assert (f"{U.ADDERS}evaluate path over the kit adder's worst path, typ" in found) is missed
    assert not any("area" in f for f in found)


@pytest.mark.parametrize("area, missed", [(1500.1, True), (1500.0, False), (1499.9, False)])
def test_an_area_just_past_its_ratio_is_missed(area, missed):
    found = U.missed_adders(0.1, 1.0, area, 1000.0)
    assert (f"{U.ADDERS}cell area over the kit adder's" in found) is missed
    assert not any("evaluate" in f for f in found)


def test_the_adder_ratios_are_ours_over_the_kits():
    """Ours and the kit's in the other order give the other verdict (a swap is caught)."""
    assert not U.missed_adders(0.6, 1.0, 1.0, 1.0) and U.missed_adders(1.0, 0.6, 1.0, 1.0)
    assert not U.missed_adders(0.1, 1.0, 600.0, 1000.0) and U.missed_adders(0.1, 1.0, 1000.0, 600.0)


@pytest.mark.parametrize("kit_worst, kit_area", [(0.0, 1.0), (1.0, 0.0), (float("nan"), 1.0)])
def test_a_kit_adder_without_figures_is_refused(kit_worst, kit_area):
    with pytest.raises(ValueError, match="no measurement"):
        U.missed_adders(0.5, kit_worst, 1.0, kit_area)


@pytest.mark.parametrize("listed, ok", [("0.770 (x)", True), ("0.789 (x)", True), ("0.790 (x)", False),
                                        ("0.749 (x)", True), ("0.748 (x)", False), ("n/a", False)])
def test_adder_ratios_agree_within_two_hundredths(listed, ok):
    assert U.same_ratio_within(listed, "0.769 (y)") is ok


# ---- deliverables not built ---------------------------------------------------------------------------

@pytest.mark.parametrize("built, missing", [((2,), [4]), ((4,), [2]), ((2, 4), []), ((), [2, 4])])
def test_each_adder_of_the_proof_not_built_is_missed(built, missing):
    found = U.missed_adders_built(built)
    assert sorted(found) == [f"{U.NOT_BUILT}16-bit radix-{r} MS-CMOS lookahead adder" for r in missing]

