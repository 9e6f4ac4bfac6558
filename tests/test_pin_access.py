"""Every input keeps a Metal2 escape from its pad (reskew/drawing/access.py).

The all-cells block's last router violations (Metal2 shorts) sat at inputs of
rsm_pg2_hs3_x1 boxed in on Metal2 by another input's link and a row track; the
generator now prefers a drawing without such pockets.  About 10 s.
"""

from __future__ import annotations

from reskew.drawing.access import pocketed_inputs
from reskew.library import load_set
from reskew.netlist.sizing import size_cell
from reskew.placement.row import RowTemplate, row_frame
from reskew.placement.euler import placements
from reskew.drawing.geometry import draw
from reskew.rules import load_rules
from reskew.synth import build_request, cell_name_for


def _request(name):
    return next(r for r in load_set() if cell_name_for(r) == name)


def test_narrowest_pg2_drawing_has_a_pocket_the_chosen_one_not():
    rules = load_rules()
    r = _request("rsm_pg2_hs3_x1")
    spec = size_cell(r.function, r.skew, r.s, r.drive, rules, r.clocked)
    frame = row_frame(rules)
    drawn = []
    for p in placements(spec, frame, rules.snap_up(rules.Cnt_a + 2 * rules.Cnt_c)):
        for bias in (0, 1, -1):
            try:
                drawn.append(draw(p, spec.inputs, spec.outputs, rules, frame, RowTemplate(), bias))
                break
            except Exception:
                continue
    narrowest = min(drawn, key=lambda g: g.width)
    assert sorted(pocketed_inputs(narrowest, rules)) == ["G0N", "G1N"]   # the detector sees the pocket
    built = build_request(r, rules)
    assert pocketed_inputs(built.geometry, rules) == []
    assert built.geometry.width > narrowest.width                        # paid for with one site


def test_every_input_of_these_cells_escapes():
    rules = load_rules()
    for name in ("rsm_nor2_s1_x2", "rsm_nand2_hs2c_x2", "rsm_nand3_hs2_x2", "rsm_nand4_s1_x1"):
        assert pocketed_inputs(build_request(_request(name), rules).geometry, rules) == [], name
