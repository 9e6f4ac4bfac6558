# Deliberate test bug: brings two Metal1 shapes of a cell closer than the kit's
# Metal1 spacing rule (M1.b), by one manufacturing grid step.
# It breaks the layout's DRC cleanliness; the kit's DRC must report M1.b there.
"""Where: the narrowest facing Metal1 gap of the cell (the lowest, then leftmost
one of equal width); the gap is filled from one side until `rule_nm - grid_nm`
is left."""

import klayout.db as kdb

from reskew.drawing.layers import LAYERS


def _common_run(ep):
    a, b = ep.first, ep.second
    if a.dx() == 0 and b.dx() == 0:
        return min(max(a.p1.y, a.p2.y), max(b.p1.y, b.p2.y)) - max(min(a.p1.y, a.p2.y), min(b.p1.y, b.p2.y))
    if a.dy() == 0 and b.dy() == 0:
        return min(max(a.p1.x, a.p2.x), max(b.p1.x, b.p2.x)) - max(min(a.p1.x, a.p2.x), min(b.p1.x, b.p2.x))
    return 0


def _fill(ep, space_nm):
    a, b = ep.first, ep.second
    if a.dx() == 0:   # vertical edges: the gap is horizontal
        lo, hi = sorted((a.p1.x, b.p1.x))
        y0 = max(min(a.p1.y, a.p2.y), min(b.p1.y, b.p2.y))
        y1 = min(max(a.p1.y, a.p2.y), max(b.p1.y, b.p2.y))
        return kdb.Box(lo, y0, hi - space_nm, y1), hi - lo
    lo, hi = sorted((a.p1.y, b.p1.y))
    x0 = max(min(a.p1.x, a.p2.x), min(b.p1.x, b.p2.x))
    x1 = min(max(a.p1.x, a.p2.x), max(b.p1.x, b.p2.x))
    return kdb.Box(x0, lo, x1, hi - space_nm), hi - lo


def plant(layout, cell, rule_nm: int, grid_nm: int) -> str:
    space_nm = rule_nm - grid_nm
    li = layout.layer(*LAYERS["Metal1"])
    m1 = kdb.Region(cell.begin_shapes_rec(li)).merged()
    pairs = [ep for ep in m1.space_check(rule_nm + 200).each() if _common_run(ep) > 0]
    fills = sorted(((gap, box.bottom, box.left), box) for box, gap in (_fill(ep, space_nm) for ep in pairs)
                   if not box.empty())
    if not fills:
        raise ValueError(f"{cell.name}: no two Metal1 shapes face each other within {rule_nm + 200} nm")
    (gap, _, _), box = fills[0]
    cell.shapes(li).insert(box)
    return f"Metal1 gap of {gap} nm filled to {space_nm} nm (rule {rule_nm}) at {box}"
