# Deliberate test bug: breaks one poly gate between its contact pad and the nmos it
# drives (an inner node cut), so that nmos device's gate floats.
# It breaks the layout's connectivity and the cell's pull-down; the kit's LVS must
# fail, and the post-extraction function check should see the dead device.
"""Where: the gate pad (a contact on poly, off Activ, whose poly runs unbroken to an
nmos gate) lowest, then leftmost; the cut falls just past the pad's poly enclosure
toward that pad's own nmos (below it, or above it in the upper row of a two-row
cell, whose rows are mirrored).  A precharge PMOS gate reaches no nmos and is
never cut."""

import klayout.db as kdb

from reskew.drawing.layers import LAYERS

GAP_NM = 60          # the poly removed across the gate line
PAST_PAD_NM = 120    # from the pad's edge to the cut (past the pad's poly enclosure)
HALF_WIDTH_NM = 205  # half the width of the cut box across the gate line


def _region(layout, cell, name):
    return kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))


def nmos_gate_pads(layout, cell) -> list[tuple[kdb.Box, int]]:
    """Every gate contact pad whose poly runs unbroken to an nmos gate, with the side
    that nmos lies on (-1 below, +1 above): the nearest nmos along the gate line."""
    poly = _region(layout, cell, "GatPoly").merged()
    activ = _region(layout, cell, "Activ")
    nmos_gates = poly & (activ - _region(layout, cell, "NWell"))
    cont = _region(layout, cell, "Cont")
    top = cell.bbox().top
    found = []
    for p in cont.each():
        pad = p.bbox()
        if (kdb.Region(p) & poly).is_empty() or not (kdb.Region(p) & activ).is_empty():
            continue
        x = pad.center().x
        best = None
        for side in (-1, 1):
            span = kdb.Box(x - 5, 0, x + 5, pad.bottom) if side < 0 else kdb.Box(x - 5, pad.top, x + 5, top)
            gates = [g.bbox() for g in (nmos_gates & kdb.Region(span)).each()]
            if not gates:
                continue
            gate = max(gates, key=lambda b: b.top) if side < 0 else min(gates, key=lambda b: b.bottom)
            run = (kdb.Box(x - 5, gate.top, x + 5, pad.bottom) if side < 0
                   else kdb.Box(x - 5, pad.top, x + 5, gate.bottom))
            if run.height() > 0 and (kdb.Region(run) - poly).is_empty():   # poly unbroken pad -> gate
                if best is None or run.height() < best[1]:
                    best = (side, run.height())
        if best is not None:
            found.append((pad, best[0]))
    return sorted(found, key=lambda f: (f[0].bottom, f[0].left))


def plant(layout, cell, pad_index: int = 0) -> str:
    pads = nmos_gate_pads(layout, cell)
    if not pads:
        raise ValueError(f"{cell.name}: no gate pad reaches an nmos")
    pad, side = pads[pad_index]
    x = pad.center().x
    y = pad.bottom - PAST_PAD_NM if side < 0 else pad.top + PAST_PAD_NM
    cut = (kdb.Box(x - HALF_WIDTH_NM, y - GAP_NM, x + HALF_WIDTH_NM, y) if side < 0
           else kdb.Box(x - HALF_WIDTH_NM, y, x + HALF_WIDTH_NM, y + GAP_NM))
    li = layout.layer(*LAYERS["GatPoly"])
    poly = _region(layout, cell, "GatPoly").merged() - kdb.Region(cut)
    cell.shapes(li).clear()
    cell.shapes(li).insert(poly)
    return f"gate at x={x} cut at y={y} (nmos {'below' if side < 0 else 'above'} the pad)"
