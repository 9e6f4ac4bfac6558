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
    """The related input's PWL of each transient: its start level, then RAMP_DIV + 1 corners on
    one linear ramp (they bound the step along it), strictly increasing times; ngspice silently
    ignores a much longer `alter` line (measured: one of 6,500 characters did not take)."""
    import pytest

    from reskew.verification import simulate as sim

    pt = sim._Point(0.6408, 0.0234, 5.0)
    for edge, (start, end) in (("rise", (0.0, 1.2)), ("fall", (1.2, 0.0))):
        pwl = sim._input_pwl(pt, 1.2, edge)
        times = [t for t, _ in pwl]
        assert all(b > a for a, b in zip(times, times[1:]))
        assert len(pwl) == sim.RAMP_DIV + 2
        assert pwl[0] == (0.0, start) and pwl[-1] == pytest.approx((sim.T1 + pt.ramp, end))
        for t, x in pwl[1:]:
            assert x == pytest.approx(start + (end - start) * (t - sim.T1) / pt.ramp, abs=1e-9)
    deck = sim.arc_session("folded_inv", Path(__file__).parent / "cases" / "netlists" / "folded_inv.spice", sim.corner("typ"),
                           [(sim.Arc("A", "Y", (), 1, 0), [pt])], ["Y"])
    assert max(len(l) for l in deck.splitlines()) < 4000


def test_each_edge_starts_from_the_operating_point_of_its_own_state():
    """Two transients a point, one an input edge; each input source starts at its edge's start
    level (so the transient's operating point is the settled state before the edge), and every
    operating point is reached by gmin stepping (OP_OPTIONS) before the first one."""
    from reskew.verification import simulate as sim

    pt = sim._Point(0.0966, 0.0234, 5.0)
    deck = sim.arc_session("folded_inv", Path(__file__).parent / "cases" / "netlists" / "folded_inv.spice",
                           sim.corner("typ"), [(sim.Arc("A", "Y", (), 1, 0), [pt])], ["Y"]).splitlines()
    trans = [i for i, l in enumerate(deck) if l.startswith("tran ")]
    assert len(trans) == 2
    alters = [next(l for l in reversed(deck[:i]) if l.startswith("alter @vin_A[pwl]")) for i in trans]
    assert alters[0].startswith("alter @vin_A[pwl] = [ 0n 0 ") and alters[1].startswith("alter @vin_A[pwl] = [ 0n 1.2 ")
    assert deck.index(f"option {sim.OP_OPTIONS}") < deck.index("op")
    assert not any(" integ " in l for l in deck), "charges come from the meters, not from .meas integ"


def test_a_meter_reading_takes_its_resistors_share_out():
    """The charge into a meter: its capacitor's change plus the mean reading over its resistor."""
    import pytest

    from reskew.verification import simulate as sim

    i_static = 2e-9                                   # A held through the resistor: V = I R
    v0 = i_static * sim.METER_OHM
    ns, q = 40.0, 3e-14
    v1 = v0 + q / sim.METER_FARAD                     # 30 fC more on the capacitor
    assert sim._meter_charge(v0, v1, ns) == pytest.approx(q + (v0 + v1) / 2 / sim.METER_OHM * ns * 1e-9, rel=1e-12)
    assert sim._meter_charge(v0, v0, ns) == pytest.approx(i_static * ns * 1e-9, rel=1e-9)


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
    assert len(trans) == 6              # two a point, one an input edge
    assert [deck[i - 1] for i in trans] == [f"option {sim.STEP_OPTIONS}"] * 2 + [f"option {sim.STRICT_OPTIONS}"] * 2 \
        + [f"option {sim.STEP_OPTIONS}"] * 2
    one = sim.arc_session("folded_inv", Path(__file__).parent / "cases" / "netlists" / "folded_inv.spice",
                          sim.corner("typ"), [(work[0][0], [work[0][1][1]])], ["Y"]).splitlines()
    i = next(i for i, l in enumerate(one) if l.startswith("tran "))
    assert one[i - 1] == f"option {sim.STRICT_OPTIONS}" and one[i] == deck[trans[2]]


# ---- every sensitising side state ------------------------------------------------------------------

def _truth(info):
    return {o: [(v, ch.evaluate(e, v)) for v in ch.vectors(info["inputs"])] for o, e in info["logic"].items()}


def test_an_arc_is_found_in_every_sensitising_side_state_first_state_first():
    """aoi21 B1 moves Y in three states of (A1, A2), in binary order; A1 and A2 in one each."""
    info = {"name": "t", "inputs": ["A1", "A2", "B1"], "outputs": ["Y"], "logic": {"Y": "!((A1&A2)|B1)"}}
    arcs = [(a.related, dict(a.side)) for a in ch.find_arcs(info, _truth(info))]
    assert arcs == [("A1", {"A2": 1, "B1": 0}), ("A2", {"A1": 1, "B1": 0}),
                    ("B1", {"A1": 0, "A2": 0}), ("B1", {"A1": 0, "A2": 1}), ("B1", {"A1": 1, "A2": 0})]


def test_the_states_run_over_the_outputs_own_inputs_only():
    """pg2 LS: GN = !(G1 | P1&G0), PN = !(P1&P0).  P0 gates no device of GN (and G1, G0 none of
    PN): held at 0, its two values are not two states of a GN arc."""
    info = {"name": "t", "inputs": ["G1", "P1", "G0", "P0"], "outputs": ["GN", "PN"],
            "logic": {"GN": "!(G1|(P1&G0))", "PN": "!(P1&P0)"}}
    assert ch.own_inputs(info, "GN") == ["G1", "P1", "G0"] and ch.own_inputs(info, "PN") == ["P1", "P0"]
    arcs = ch.find_arcs(info, _truth(info))
    g1 = [dict(a.side) for a in arcs if (a.related, a.output) == ("G1", "GN")]
    assert g1 == [{"P1": 0, "G0": 0, "P0": 0}, {"P1": 0, "G0": 1, "P0": 0}, {"P1": 1, "G0": 0, "P0": 0}]
    p0 = [dict(a.side) for a in arcs if (a.related, a.output) == ("P0", "PN")]
    assert p0 == [{"G1": 0, "P1": 1, "G0": 0}]
    assert not [a for a in arcs if a.related == "P0" and a.output == "GN"]


def test_when_names_the_state_only_where_an_arc_has_several():
    info = {"name": "t", "inputs": ["A1", "A2", "B1"], "outputs": ["Y"], "logic": {"Y": "!((A1&A2)|B1)"}}
    arcs = [{"related": a.related, "output": a.output, "side": dict(a.side)} for a in ch.find_arcs(info, _truth(info))]
    assert [ch.arc_when(info, e, arcs) for e in arcs] == [None, None, "!A1&!A2", "!A1&A2", "A1&!A2"]


def test_a_clocked_cells_when_carries_its_clock_and_the_clock_arc_its_data_state():
    """LS NOR2 with its clock: Y = !CLK | !(A|B).  The clock moves Y in three data states (each a
    `when`, never the clock itself); a data arc in one state carries the clock's level alone."""
    info = {"name": "t", "inputs": ["A", "B", "CLK"], "outputs": ["Y"], "logic": {"Y": "!CLK|!(A|B)"},
            "clock": {"pin": "CLK", "evaluate": 1, "reset_level": 1}}
    arcs = [{"related": a.related, "output": a.output, "side": dict(a.side)} for a in ch.find_arcs(info, _truth(info))]
    got = [(e["related"], ch.arc_when(info, e, arcs)) for e in arcs]
    assert got == [("A", "CLK"), ("B", "CLK"), ("CLK", "!A&B"), ("CLK", "A&!B"), ("CLK", "A&B")]


def _entry(related, caps):
    """An arc entry whose common point drew input charges for (rise, fall) pF at 1 V."""
    p = {"slew": ch.COMMON[0], "load": ch.COMMON[1], "rise": {"input_edge": "rise", "input_charge": caps[0] * 1e-12},
         "fall": {"input_edge": "fall", "input_charge": caps[1] * 1e-12}}
    return {"related": related, "output": "Y", "side": {}, "points": [p]}


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_pin_capacitance_ranges_are_least_and_greatest_over_the_states(order):
    """Unequal capacitances in every order: the range is (least, greatest) whatever the order, and
    `capacitance` stays the pin's first arc's."""
    values = [(0.003, 0.0031), (0.0034, 0.0029), (0.0032, 0.0033)]
    result = {"corner": {"vdd": 1.0}, "arcs": [_entry("B1", values[k]) for k in order]}
    (rlo, rhi), (flo, fhi) = ch.pin_cap_ranges(result)["B1"]
    assert (rlo, rhi) == pytest.approx((0.003, 0.0034)) and (flo, fhi) == pytest.approx((0.0029, 0.0033))
    assert ch.pin_caps(result)["B1"] == pytest.approx(values[order[0]])


# ---- max_capacitance: the greatest load within max_transition ------------------------------------------

def _rows(per_row):
    """7 x 7 transition tables: every slew row the same, linear in load at `per_row` ns/pF from 0.01 ns."""
    return [[0.01 + per_row * l for l in ch.INDEX_LOAD] for _ in ch.INDEX_SLEW]


def test_max_load_is_the_least_crossing_rounded_down():
    from reskew.views.liberty import max_load

    # 10 ns/pF: 0.01 + 10 L = 2.5074 at L = 0.24974 pF -> 0.2497
    assert max_load([_rows(10.0)], 2.5074) == pytest.approx(0.2497)
    # never crossing within the table: the table's last load
    assert max_load([_rows(1.0)], 2.5074) == pytest.approx(0.3)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_max_load_takes_the_steepest_of_unequal_tables_in_either_order(order):
    from reskew.views.liberty import max_load

    tables = [_rows(10.0), _rows(20.0)]
    # 20 ns/pF: 0.01 + 20 L = 2.5074 at L = 0.12487 -> 0.1248
    assert max_load([tables[k] for k in order], 2.5074) == pytest.approx(0.1248)


@pytest.mark.parametrize("slope, bound", [(10.0, 0.2497), (10.05, 0.2484)])
def test_one_row_just_past_the_limit_lowers_the_bound(slope, bound):
    """One slew row of one table slightly steeper: the bound follows that row alone (as steep as
    the others: unchanged)."""
    from reskew.views.liberty import max_load

    t = _rows(10.0)
    t[3] = [0.01 + slope * l for l in ch.INDEX_LOAD]
    assert max_load([_rows(10.0), t], 2.5074) == pytest.approx(bound, abs=1e-4)
    # the bound's own transition is within the limit on every row (STA interpolates linearly)
    for row in t:
        j = next(j for j in range(6) if ch.INDEX_LOAD[j + 1] >= bound)
        f = (bound - ch.INDEX_LOAD[j]) / (ch.INDEX_LOAD[j + 1] - ch.INDEX_LOAD[j])
        assert row[j] + f * (row[j + 1] - row[j]) <= 2.5074


def test_a_transition_over_the_limit_at_the_least_load_is_refused():
    from reskew.views.liberty import max_load

    t = _rows(10.0)
    t[6][0] = 2.6
    with pytest.raises(ValueError, match="at the least load"):
        max_load([t], 2.5074)


def test_max_load_follows_the_tables_as_printed():
    """At 5 significant digits 2.399996 ns prints as 2.4: the crossing of the printed values
    (0.20149999 pF) lies under 0.2015 pF, that of the unrounded ones (0.2015006 pF) over it.  The
    bound follows what STA reads, 0.2014 pF, and the printed row interpolated there is within the limit."""
    from reskew.views.liberty import max_load, num

    limit = 2.50749995
    row = [0.01, 0.5, 0.8, 1.2, 1.8, 2.399996, 3.0]
    assert num(row[5]) == "2.4"
    bound = max_load([[row] * 7], limit)
    assert bound == pytest.approx(0.2014)
    printed = [float(num(v)) for v in row]
    at = printed[5] + (bound - 0.18) / 0.12 * (printed[6] - printed[5])
    assert at <= limit
