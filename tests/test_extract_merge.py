"""Folded fingers merged into one m-instance: same nets, same junctions, same circuit."""

import re
from pathlib import Path

import pytest

from reskew.verification.extract import merge_fingers

CASE = Path(__file__).parent / "cases" / "netlists" / "folded_inv.spice"


def _devices(text):
    joined = re.sub(r"\n\+", " ", text)
    return [l.split() for l in joined.splitlines() if l.startswith("X")]


def _junctions(devs):
    """net -> (total area, total perimeter) over every device (times m)."""
    tot = {}
    for d in devs:
        p = dict(x.split("=") for x in d[6:])
        m = float(p.get("m", 1))
        for net, a, pe in ((d[1], "ad", "pd"), (d[3], "as", "ps")):
            ta, tp = tot.get((net, d[5]), (0.0, 0.0))
            tot[(net, d[5])] = (ta + m * float(p[a]), tp + m * float(p[pe]))
    return tot


def test_fingers_become_one_instance_with_the_same_junctions():
    raw = CASE.read_text()
    merged = merge_fingers(raw)
    before, after = _devices(raw), _devices(merged)
    assert len(before) == 7 and len(after) == 3          # nmos x3, pmos x3, the tied-off device
    ms = sorted(dict(x.split("=") for x in d[6:]).get("m", "1") for d in after)
    assert ms == ["1", "3", "3"]
    jb, ja = _junctions(before), _junctions(after)
    assert jb.keys() == ja.keys()
    for k in jb:
        assert ja[k] == pytest.approx(jb[k], rel=1e-5), k
    assert "Cext_1 Y VSS 0.5f" in merged and ".ENDS folded_inv" in merged


def test_merged_netlist_simulates_like_the_fingers(tmp_path):
    """ngspice on both forms: the same delays and energies (a merge that lost or
    doubled a finger moves the delay by tens of %)."""
    from reskew.verification import simulate as sim

    raw = tmp_path / "raw.spice"
    raw.write_text(CASE.read_text())
    merged = tmp_path / "merged.spice"
    merged.write_text(merge_fingers(CASE.read_text()))
    arc = sim.Arc("A", "Y", (), 1, 0)
    pts = [(0.0966, 0.0234), (0.6408, 0.108)]
    c = sim.corner("typ")
    # both forms with the strict step options: this compares two netlists of one circuit, so the
    # simulator's own error must stay well below the 1 % asked of them (with the table points' options,
    # the internal energy at 0.108 pF differed by 1.0 % between the forms: 0.11 fJ of a 155 fJ C.V^2)
    a = sim.simulate_arc("folded_inv", raw, c, arc, pts, ["Y"], tmp_path, strict_points=pts)
    b = sim.simulate_arc("folded_inv", merged, c, arc, pts, ["Y"], tmp_path, strict_points=pts)
    for pa, pb in zip(a, b):
        for edge in ("rise", "fall"):
            for q in ("delay", "transition", "energy"):
                assert pb[edge][q] == pytest.approx(pa[edge][q], rel=0.01), (pa["slew"], edge, q)
