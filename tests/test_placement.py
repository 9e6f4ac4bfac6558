"""Euler-path placement and folding."""

import pytest

from reskew.netlist.sizing import size_cell
from reskew.placement.euler import place
from reskew.placement.row import row_frame


def placed(kit_rules, *req):
    frame = row_frame(kit_rules)
    return place(size_cell(*req, kit_rules), frame, kit_rules.Cnt_a + 2 * kit_rules.Cnt_c), frame


def shared_diffusion_ok(strip):
    # one net per diffusion column on each row: neighbours share it by construction
    return len(strip.n_nets) == len(strip.gates) + 1 == len(strip.p_nets)


def test_nand2_is_one_unbroken_strip(kit_rules):
    p, _ = placed(kit_rules, "nand2", "ls", 1, 1)
    assert p.fold == 1 and len(p.strips) == 1 and shared_diffusion_ok(p.strips[0])
    s = p.strips[0]
    assert [g.input for g in s.gates] in (["A", "B"], ["B", "A"])
    assert {s.n_nets[0], s.n_nets[-1]} == {"VSS", "Y"}
    assert s.p_nets[1] == "VDD"


def test_x2_folds_into_alternating_copies(kit_rules):
    p, frame = placed(kit_rules, "nor2", "ls", 1, 2)
    assert p.fold == 2 and len(p.strips) == 1
    inputs = [g.input for g in p.strips[0].gates]
    assert inputs == inputs[::-1]            # copies reversed to share their end diffusion
    assert max(g.p_width for g in p.strips[0].gates) <= frame.p_budget


def test_fingers_sum_to_the_sized_width(kit_rules):
    spec = size_cell("nand2", "ls", 1, 2, kit_rules)
    p, _ = placed(kit_rules, "nand2", "ls", 1, 2)
    for d in spec.devices:
        drawn = sum(c[5] for c in p.drawn if c[0].split("_")[0] == d.name)
        assert abs(drawn - d.width) < 0.011


def test_clocked_cell_has_a_diffusion_hole_under_the_precharge_gates(kit_rules):
    p, _ = placed(kit_rules, "nand2", "ls", 2, 1)
    frame = row_frame(kit_rules)
    spec = size_cell("nand2", "ls", 2, 1, kit_rules, clocked=True)
    p = place(spec, frame, kit_rules.Cnt_a + 2 * kit_rules.Cnt_c)
    clk = [g for s in p.strips for g in s.gates if g.input == "CLK" and g.p_device]
    assert len(clk) == 2 and all(g.n_width == 0 and g.n_device is None for g in clk)
    from reskew.netlist.sizing import PRECHARGE_SIZE

    length = kit_rules.snap_up(PRECHARGE_SIZE["p"][1] * max(kit_rules.Gat_a1, kit_rules.Gat_a2))
    assert all(g.length == length > max(kit_rules.Gat_a1, kit_rules.Gat_a2) for g in clk)
    # the foot's own columns: nmos only, at the logic length, its fingers summing to its width
    foot = [g for s in p.strips for g in s.gates if g.input == "CLK" and g.n_device]
    assert foot and all(g.p_device is None and g.length == max(kit_rules.Gat_a1, kit_rules.Gat_a2) for g in foot)
    planned = next(d.width for d in spec.devices if d.role == "foot")
    assert planned <= sum(g.n_width for g in foot) < planned + 0.005 * len(foot) + 1e-9


def test_a_foot_wider_than_its_row_does_not_fold_its_network(kit_rules):
    """rsm_nand2_ls2c_x1: the foot takes its own fingers; the pull-down keeps one finger a device."""
    from reskew.placement.euler import finger_counts, network_folds

    frame = row_frame(kit_rules)
    spec = size_cell("nand2", "ls", 2, 1, kit_rules, clocked=True)
    foot = next(d for d in spec.devices if d.role == "foot")
    assert foot.width > frame.n_budget
    counts = finger_counts(spec, frame, kit_rules.Cnt_a + 2 * kit_rules.Cnt_c)
    assert network_folds(spec, frame)[0] == 1 and counts["MN0"] == counts["MN1"] == 1
    assert counts[foot.name] * frame.n_budget >= foot.width > (counts[foot.name] - 1) * frame.n_budget


def test_candidates_cover_both_fold_styles(kit_rules):
    from reskew.placement.euler import placements

    spec = size_cell("nand3", "ls", 1, 2, kit_rules)
    styles = {("fingers of each device side by side" in p.notes) for p in
              placements(spec, row_frame(kit_rules), kit_rules.Cnt_a + 2 * kit_rules.Cnt_c)}
    assert styles == {True, False}


def test_the_column_bound_counts_the_feet_own_fingers(kit_rules):
    """Issue 14's bound (verification.devices.column_bound_um) for a clocked cell: the foot's column
    counts the foot's fingers (3 of 0.935 um in rsm_nand2_ls2c_x1, whose networks fold once), each at
    the logic gate's contacted pitch; without the foot the same cell's bound is three pitches less."""
    from dataclasses import replace

    from reskew.synth import build
    from reskew.verification.devices import column_bound_um

    b = build("nand2", "ls", 2, 1, rules=kit_rules, clocked=True)
    foot = next(d for d in b.spec.devices if d.role == "foot")
    fingers = sum(1 for c in b.placement.drawn if c[0].split("_")[0] == foot.name)
    assert fingers == 3 and max(b.placement.n_fold, b.placement.p_fold) == 1
    pitch = kit_rules.snap_up(kit_rules.Cnt_a + 2 * kit_rules.Cnt_f + max(kit_rules.Gat_a1, kit_rules.Gat_a2))
    without = replace(b.spec, devices=tuple(d for d in b.spec.devices if d is not foot))
    assert column_bound_um(b.spec, b.placement, kit_rules) == pytest.approx(
        column_bound_um(without, b.placement, kit_rules) + fingers * pitch, abs=1e-9)
