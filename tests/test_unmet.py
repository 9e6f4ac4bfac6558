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
    problems += U.compare(listed, U.missed_clock_arcs(), U.CLOCK_ARCS)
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
