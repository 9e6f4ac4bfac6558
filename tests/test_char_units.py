"""Cheap checks of the characterisation plumbing (no simulator)."""

import subprocess
import sys
from pathlib import Path

import pytest

from reskew import char as ch


def test_boolean_evaluation_and_arcs():
    info = {"name": "t", "inputs": ["A", "B"], "outputs": ["Y"], "logic": {"Y": "!(A&B)"}}
    static = [{"vector": v, "levels": {"Y": 0.0 if v["A"] and v["B"] else 1.2}} for v in ch.vectors(["A", "B"])]
    truth = ch.truth_tables(info, static, 1.2)
    arcs = ch.find_arcs(info, truth)
    assert [(a.related, dict(a.side), a.out_at_low, a.out_at_high) for a in arcs] == \
        [("A", {"B": 1}, 1, 0), ("B", {"A": 1}, 1, 0)]
    assert ch.sense(info, truth, "A", "Y") == "negative_unate"


def test_dc_levels_disagreeing_with_the_function_fail():
    import pytest

    from reskew import ReskewError

    info = {"name": "t", "inputs": ["A", "B"], "outputs": ["Y"], "logic": {"Y": "!(A&B)"}}
    static = [{"vector": v, "levels": {"Y": 1.2}} for v in ch.vectors(["A", "B"])]
    with pytest.raises(ReskewError):
        ch.truth_tables(info, static, 1.2)


def test_clock_pin_gets_arcs_from_the_clocked_logic():
    """A clocked LS cell's logic includes its clock (Y = !CLK | !A): the CLK arc has the data
    input at its evaluate value, the data arc the clock at its evaluate level (its `when`)."""
    info = {"name": "t", "inputs": ["A", "CLK"], "outputs": ["Y"], "logic": {"Y": "!CLK|(!A)"},
            "clock": {"pin": "CLK", "evaluate": 1, "reset_level": 1}}
    static = [{"vector": v, "levels": {"Y": 1.2 if (not v["CLK"] or not v["A"]) else 0.0}}
              for v in ch.vectors(["A", "CLK"])]
    truth = ch.truth_tables(info, static, 1.2)
    arcs = {a.related: a for a in ch.find_arcs(info, truth)}
    assert arcs["CLK"].side == (("A", 1),) and (arcs["CLK"].out_at_low, arcs["CLK"].out_at_high) == (1, 0)
    assert arcs["A"].side == (("CLK", 1),)
    assert ch.sense(info, truth, "CLK", "Y") == "negative_unate"
    assert ch.evaluate_when(info, "A") == "CLK" and ch.evaluate_when(info, "CLK") is None
    hs = {**info, "clock": {"pin": "CLKN", "evaluate": 0, "reset_level": 0}}
    assert ch.evaluate_when(hs, "A") == "!CLKN"


@pytest.mark.parametrize("level, fails", [(0.11 * 1.2, True), (0.09 * 1.2, False),
                                          (0.89 * 1.2, True), (0.91 * 1.2, False)])
def test_an_intermediate_dc_level_fails_the_truth_table(level, fails):
    """A state whose DC level lies between 10 % and 90 % of VDD (a precharge fighting its
    network) is refused, just past each threshold; just inside, the level counts."""
    from reskew import ReskewError

    info = {"name": "t", "inputs": ["A"], "outputs": ["Y"], "logic": {"Y": "!A" if level < 0.6 else "A"}}
    # state A = 1 at `level`; A = 0 at the right rail
    static = [{"vector": {"A": 0}, "levels": {"Y": 1.2 if level < 0.6 else 0.0}},
              {"vector": {"A": 1}, "levels": {"Y": level}}]
    if fails:
        with pytest.raises(ReskewError, match="not a full-swing level"):
            ch.truth_tables(info, static, 1.2)
    else:
        ch.truth_tables(info, static, 1.2)


def _cli(*args):
    return subprocess.run([sys.executable, "-m", "reskew.cli", *args], capture_output=True, text=True)


def test_bad_views_and_corners_are_one_line_exit_2():
    for args in (["lib", "--views", "gds,bogus"], ["char", "--corner", "fast"], ["char", "--vdd", "9"],
                 ["char", "--jobs", "0"]):
        p = _cli(*args)
        assert p.returncode == 2, (args, p.stderr)
        assert len(p.stderr.strip().splitlines()) == 1, p.stderr


def test_input_ramp_corners_lie_on_the_ramp_and_fit_an_alter_line():
    """The related input's PWL: RAMP_DIV + 1 corners on each linear ramp (they bound the
    step along it) and strictly increasing times; ngspice silently ignores a much longer
    `alter` line (measured: one of 6,500 characters did not take)."""
    import pytest

    from reskew.verification import simulate as sim

    pt = sim._Point(0.6408, 0.0234, 5.0)
    pwl = sim._input_pwl(pt, 1.2)
    times = [t for t, _ in pwl]
    assert all(b > a for a, b in zip(times, times[1:]))
    assert len(pwl) == 2 * (sim.RAMP_DIV + 1) + 1
    for t, x in pwl:
        if sim.T1 <= t <= sim.T1 + pt.ramp:
            assert x == pytest.approx(1.2 * (t - sim.T1) / pt.ramp, abs=1e-9)
        elif pt.t2 <= t <= pt.t2 + pt.ramp:
            assert x == pytest.approx(1.2 * (1 - (t - pt.t2) / pt.ramp), abs=1e-9)
    deck = sim.arc_session("folded_inv", Path(__file__).parent / "cases" / "netlists" / "folded_inv.spice", sim.corner("typ"),
                           [(sim.Arc("A", "Y", (), 1, 0), [pt])], ["Y"])
    assert max(len(l) for l in deck.splitlines()) < 4000


def test_resimulation_tolerance_holds_for_negative_delays():
    """A fast output under a slow input ramp has a negative 50-50 % delay: the same value
    fresh must pass, and half of it must not."""
    from reskew.verification.resim import Finding, Probe

    probe = Probe("c", "A", "Y", (), 0, 1, 6, 0, {})
    assert Finding(probe, "cell_fall", -0.010664, -0.010664).ok
    assert Finding(probe, "cell_fall", -0.010664, -0.0105).ok
    assert not Finding(probe, "cell_fall", -0.010664 / 2, -0.010664).ok
    assert not Finding(probe, "cell_fall", 0.2, 0.1).ok and Finding(probe, "cell_fall", 0.2, 0.21).ok


def test_each_transient_runs_with_its_points_step_options():
    """The table points run with STEP_OPTIONS and the strict points (the common point, where pin
    capacitances come from) with STRICT_OPTIONS; `option` holds until changed, so every transient
    sets its own, and a one-point run of the common point is the same transient as in the grid."""
    from reskew import char as ch
    from reskew.verification import simulate as sim

    assert sim.STEP_OPTIONS != sim.STRICT_OPTIONS
    points = [(0.0186, 0.001), ch.COMMON, (2.5074, 0.3)]
    work = [(sim.Arc("A", "Y", (), 1, 0),
             [sim._Point(s, l, 5.0, strict=sim.point_key(s, l) == sim.point_key(*ch.COMMON)) for s, l in points])]
    deck = sim.arc_session("folded_inv", Path(__file__).parent / "cases" / "netlists" / "folded_inv.spice",
                           sim.corner("typ"), work, ["Y"]).splitlines()
    trans = [i for i, l in enumerate(deck) if l.startswith("tran ")]
    assert len(trans) == 3
    assert [deck[i - 1] for i in trans] == [f"option {sim.STEP_OPTIONS}", f"option {sim.STRICT_OPTIONS}",
                                            f"option {sim.STEP_OPTIONS}"]
    one = sim.arc_session("folded_inv", Path(__file__).parent / "cases" / "netlists" / "folded_inv.spice",
                          sim.corner("typ"), [(work[0][0], [work[0][1][1]])], ["Y"]).splitlines()
    i = next(i for i, l in enumerate(one) if l.startswith("tran "))
    assert one[i - 1] == f"option {sim.STRICT_OPTIONS}" and one[i] == deck[trans[1]]
