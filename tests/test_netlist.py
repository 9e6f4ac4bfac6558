"""Topology and equivalent-inverter sizing."""

import pytest

from reskew import ReskewError
from reskew.netlist.sizing import UNIT_NMOS_WIDTH, inverter_ratio, size_cell
from reskew.netlist.topology import cell_networks, depth, dual, get_function, parse


def test_dual_and_depth():
    tree = parse("(A1*A2)+B1")
    assert tree == ("p", [("s", ["A1", "A2"]), "B1"])
    assert dual(tree) == ("s", [("p", ["A1", "A2"]), "B1"])
    assert depth(tree) == 2 and depth(dual(tree)) == 2


def test_nand2_networks():
    [(out, pdn, pun)] = cell_networks(get_function("nand2"))
    assert out == "Y"
    assert [(t.gate, t.source, t.drain, t.stack) for t in pdn] == [("A", "VSS", "n_1", 2), ("B", "n_1", "Y", 2)]
    assert {(t.gate, t.source, t.drain, t.stack) for t in pun} == {("A", "VDD", "Y", 1), ("B", "VDD", "Y", 1)}


def widths(spec):
    return {d.name: d.width for d in spec.devices}


def test_balanced_sizes_follow_the_measured_ratio(kit_rules):
    ratio = inverter_ratio()
    assert 1.0 < ratio < 4.0
    nand = widths(size_cell("nand2", "ls", 1, 1, kit_rules))
    assert nand["MN0"] == pytest.approx(2 * UNIT_NMOS_WIDTH, abs=0.005)
    assert nand["MP0"] == pytest.approx(ratio * UNIT_NMOS_WIDTH, abs=0.005)
    nor = widths(size_cell("nor2", "ls", 1, 1, kit_rules))
    assert nor["MP0"] == pytest.approx(2 * ratio * UNIT_NMOS_WIDTH, abs=0.005)


def test_skew_downsizes_the_reset_network(kit_rules):
    bal = widths(size_cell("nor2", "ls", 1, 1, kit_rules))
    ls2 = widths(size_cell("nor2", "ls", 2, 1, kit_rules))
    hs2 = widths(size_cell("nor2", "hs", 2, 1, kit_rules))
    assert ls2["MN0"] == bal["MN0"] and ls2["MP0"] == pytest.approx(bal["MP0"] / 2, abs=0.005)
    assert hs2["MP0"] == bal["MP0"] and hs2["MN0"] == pytest.approx(bal["MN0"] / 2, abs=0.005)


def test_reset_devices_go_under_the_contact_floor_to_the_kit_minimum(kit_rules):
    """S = 3 plans under the contact floor and keeps that width (a dog-bone); only the kit's
    minimum width (Act_a) binds, and the plan says the skew reached there."""
    nand3 = size_cell("nand3", "ls", 3, 1, kit_rules)
    mp0 = next(d for d in nand3.devices if d.name == "MP0")
    assert kit_rules.Act_a < mp0.width < kit_rules.contact_floor
    assert mp0.width == pytest.approx(mp0.ideal, abs=0.005)
    nor2 = size_cell("nor2", "hs", 3, 1, kit_rules)
    mn0 = next(d for d in nor2.devices if d.name == "MN0")
    assert mn0.ideal < kit_rules.Act_a and mn0.width == kit_rules.Act_a
    assert any("skew reached 2.67, not 3" in n for n in nor2.notes), nor2.notes


def test_x2_doubles(kit_rules):
    x1, x2 = widths(size_cell("nand2", "hs", 2, 1, kit_rules)), widths(size_cell("nand2", "hs", 2, 2, kit_rules))
    for k in x1:
        assert x2[k] == pytest.approx(2 * x1[k], abs=0.01)


def test_aoi21_stack_factors():
    [(_, pdn, pun)] = cell_networks(get_function("aoi21"))
    assert {t.gate: t.stack for t in pdn} == {"A1": 2, "A2": 2, "B1": 1}
    assert {t.gate: t.stack for t in pun} == {"A1": 2, "A2": 2, "B1": 2}


def test_pg2_has_two_outputs_with_own_inner_nodes(kit_rules):
    spec = size_cell("pg2", "ls", 2, 1, kit_rules)
    assert spec.outputs == ("GN", "PN") and spec.inputs == ("G1", "P1", "G0", "P0")
    nodes = {n for d in spec.devices for n in (d.source, d.drain)}
    assert {"GN", "PN", "VDD", "VSS"} <= nodes
    # inner node names never collide with pins, SPICE being case-blind (p1 == P1)
    assert not {n.lower() for n in nodes} & {p.lower() for p in spec.inputs}
    hs = size_cell("pg2", "hs", 3, 1, kit_rules)
    assert hs.outputs == ("G", "P") and hs.inputs == ("G1N", "P1N", "G0N", "P0N")


def test_clocked_cells_add_a_longer_precharge_stack(kit_rules):
    ls = size_cell("nand2", "ls", 2, 1, kit_rules, clocked=True)
    pre = [d for d in ls.devices if d.role == "precharge"]
    assert ls.name == "rsm_nand2_ls2c_x1" and ls.inputs[-1] == "CLK"
    assert len(pre) == 2 and all(d.kind == "p" and d.gate == "CLK" for d in pre)
    assert all(d.length > max(kit_rules.Gat_a1, kit_rules.Gat_a2) for d in pre)
    assert pre[0].source == "VDD" and pre[-1].drain == "Y" and pre[0].drain == pre[1].source
    hs = size_cell("nor2", "hs", 3, 2, kit_rules, clocked=True)
    pre = [d for d in hs.devices if d.role == "precharge"]
    assert hs.inputs[-1] == "CLKN" and all(d.kind == "n" and d.gate == "CLKN" for d in pre)
    assert pre[0].source == "VSS"


@pytest.mark.parametrize("fn, skew, drive", [("nand2", "ls", 1), ("nor2", "ls", 2), ("nand2", "hs", 2),
                                             ("nor2", "hs", 1)])
def test_clocked_cells_cut_their_evaluation_network_off_its_rail(kit_rules, fn, skew, drive):
    """LS: an nmos foot on CLK between VSS and the pull-down; HS: a pmos head on CLKN between VDD
    and the pull-up.  No evaluating device touches the rail any more, the reset network still
    does; the foot is benches/foot.py's units of unit devices x drive, at the logic length."""
    from reskew.netlist.sizing import foot_units, unit_width

    spec = size_cell(fn, skew, 2, drive, kit_rules, clocked=True)
    kind, rail, clk = ("n", "VSS", "CLK") if skew == "ls" else ("p", "VDD", "CLKN")
    foot = [d for d in spec.devices if d.role == "foot"]
    assert len(foot) == 1 and foot[0].kind == kind and foot[0].gate == clk and foot[0].source == rail
    node = foot[0].drain
    evaluating = [d for d in spec.devices if d.role == "evaluate"]
    assert evaluating and all(d.kind == kind for d in evaluating)
    assert not any(d.source == rail or d.drain == rail for d in evaluating)
    assert any(d.source == node for d in evaluating)
    assert any(d.source == {"n": "VDD", "p": "VSS"}[kind] for d in spec.devices if d.role == "reset")
    assert foot[0].width == kit_rules.snap_up(foot_units()[kind] * unit_width(kind, spec.ratio) * drive)
    assert foot[0].length == max(kit_rules.Gat_a1, kit_rules.Gat_a2)
    data = dict(size_cell(fn, skew, 2, drive, kit_rules).logic)["Y"]
    assert dict(spec.data_logic)["Y"] == data
    assert dict(spec.logic)["Y"] == (f"!CLK|({data})" if skew == "ls" else f"!CLKN&({data})")


@pytest.mark.parametrize("args, kwargs, message", [
    (("pg2", "ls", 1, 1), {}, "offered at S = 2 and 3 only"),
    (("nand2", "ls", 1, 1), {"clocked": True}, "offered at S = 2 and 3 only"),
    (("aoi21", "ls", 2, 1), {"clocked": True}, "no clocked-precharge variant of 'aoi21'"),
])
def test_bad_skewed_only_requests(kit_rules, args, kwargs, message):
    with pytest.raises(ReskewError, match=message):
        size_cell(*args, kit_rules, **kwargs)


@pytest.mark.parametrize("args, message", [
    (("nand9", "ls", 1, 1), "unknown cell function 'nand9'"),
    (("nand2", "ls", 4, 1), "S=4 is outside 1..3"),
    (("nand2", "ls", 0, 1), "S=0 is outside 1..3"),
    (("nand2", "ls", 2, 3), "drive x3 is not offered"),
    (("nand2", "xs", 2, 1), "skew 'xs' is unknown"),
])
def test_bad_requests(kit_rules, args, message):
    with pytest.raises(ReskewError, match=message):
        size_cell(*args, kit_rules)
