"""The function check's arc times (reskew.verification.function): each output edge of a Liberty arc,
replayed on the extracted cell, must come within TIME_FACTOR x the committed Liberty's delay at one
point of its tables.  Cases just inside and just past the bound, on each edge; a point off the table;
a cell that no committed Liberty holds."""

import pytest

from reskew.verification import function as F
from reskew.verification import simulate as sim


def _arc(rise=0.1, fall=0.08):
    return F.LibertyArc("A", "Y", (("B", 1),), {"rise": (rise, 0.05), "fall": (fall, 0.04)})


def _timed(rise_ns, fall_ns):
    """A result with the arc's two toggles measured at rise_ns and fall_ns."""
    r = F.FunctionResult("t", "typ", "ls", samples=1)
    timed = [(10, 0, "rise", "A", (("B", 1),)), (11, 0, "fall", "A", (("B", 1),))]
    F.edge_times(r, [_arc()], timed, [rise_ns, fall_ns], ["Y"])
    return r


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("over, fails", [(0.999, False), (1.001, True)])
def test_an_edge_just_past_the_time_factor_fails_and_just_inside_passes(edge, over, fails):
    liberty = {"rise": 0.1, "fall": 0.08}
    good = {"rise": 0.1, "fall": 0.08}
    good[edge] = F.TIME_FACTOR * liberty[edge] * over
    r = _timed(good["rise"], good["fall"])
    assert (not r.passed) is fails, r.failures
    assert len(r.edges) == 2
    if fails:
        assert [f[3] for f in r.failures if edge in f[3]], r.failures


def test_an_edge_that_never_comes_and_an_arc_missing_from_the_run_fail():
    r = _timed(None, 0.08)
    assert not r.passed and "never" in r.failures[0][3]
    r = F.FunctionResult("t", "typ", "ls", samples=1)
    F.edge_times(r, [_arc()], [], [], ["Y"])
    assert not r.passed and len(r.failures) == 2 and all("no " in f[3] for f in r.failures)


def test_a_cell_without_a_committed_liberty_fails():
    r = F.FunctionResult("t", "typ", "ls", samples=1)
    F.edge_times(r, "rsm_none: not in any committed Liberty", [], [], ["Y"])
    assert not r.passed
    with pytest.raises(F.ReskewError, match="not in any committed Liberty"):
        F.liberty_arcs("rsm_no_such_cell_x1", sim.corner("typ"))


def test_a_point_off_the_tables_is_refused():
    with pytest.raises(F.ReskewError, match="not a point of the tables"):
        F.liberty_arcs("rsm_nand2_s1_x1", sim.corner("typ"), slew_ns=F.ARC_SLEW_NS * 1.01)
    arcs = F.liberty_arcs("rsm_nand2_s1_x1", sim.corner("typ"))
    assert {a.related for a in arcs} == {"A", "B"} and all(set(a.times) == {"rise", "fall"} for a in arcs)
