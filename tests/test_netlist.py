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
    pdn, pun = cell_networks(get_function("nand2"))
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
    assert hs2["MP0"] == bal["MP0"] and hs2["MN0"] == pytest.approx(kit_rules.Cnt_a + 2 * kit_rules.Cnt_c)


def test_x2_doubles(kit_rules):
    x1, x2 = widths(size_cell("nand2", "hs", 2, 1, kit_rules)), widths(size_cell("nand2", "hs", 2, 2, kit_rules))
    for k in x1:
        assert x2[k] == pytest.approx(2 * x1[k], abs=0.01) or x1[k] == pytest.approx(0.3)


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
