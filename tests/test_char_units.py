"""Cheap checks of the characterisation plumbing (no simulator)."""

import subprocess
import sys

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


def test_clock_pin_gets_arcs_from_dc_levels():
    info = {"name": "t", "inputs": ["A", "CLK"], "outputs": ["Y"], "logic": {"Y": "!A"}}
    # precharged high while CLK = 0, evaluates !A while CLK = 1
    static = [{"vector": v, "levels": {"Y": 1.2 if (not v["CLK"] or not v["A"]) else 0.0}}
              for v in ch.vectors(["A", "CLK"])]
    truth = ch.truth_tables(info, static, 1.2)
    arcs = {a.related: a for a in ch.find_arcs(info, truth)}
    assert arcs["CLK"].side == (("A", 1),) and arcs["CLK"].out_at_high == 0


def _cli(*args):
    return subprocess.run([sys.executable, "-m", "reskew.cli", *args], capture_output=True, text=True)


def test_bad_views_and_corners_are_one_line_exit_2():
    for args in (["lib", "--views", "gds,bogus"], ["char", "--corner", "fast"], ["char", "--vdd", "9"],
                 ["char", "--jobs", "0"]):
        p = _cli(*args)
        assert p.returncode == 2, (args, p.stderr)
        assert len(p.stderr.strip().splitlines()) == 1, p.stderr


def test_breakpoints_fit_ngspice_alter_lines():
    """ngspice silently ignores a much longer `alter` line (measured: the breakpoints of a
    6,500-character line did not take), so they are spread over several sources."""
    import pytest

    from reskew import ReskewError
    from reskew.verification import simulate as sim

    bps = [0.1 + 0.0007 * i for i in range(1500)]
    pwls = sim._breakpoint_pwls(bps)
    assert len(pwls) == sim.BP_SOURCES and max(len(p) for p in pwls) < 4000
    used = [p for p in pwls if p != "0n 0 1n 0"]
    times = sorted(float(t[:-1]) for p in used for t in p.split()[0::2] if float(t[:-1]) > 0)
    assert len(used) == 10 and times == pytest.approx(bps, rel=1e-6)
    with pytest.raises(ReskewError):
        sim._breakpoint_pwls([0.1 * i for i in range(1, sim.BP_SOURCES * sim.BP_PER_SOURCE + 2)])
