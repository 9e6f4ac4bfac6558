"""Router access to input pins: can a Metal2 wire leave each input's pad?

An input whose Metal1 pads all sit in a Metal2 pocket (other nets' Metal2 on
every side: a link of another input arching over it, a row track under it) can
only be reached by a Via1 stacked under a Via2 in the pocket.  The detailed
router then needs a free Metal3 track right above the pad, and in a dense block
it does not always find one (measured on the all-cells block: the last Metal2
shorts all sat at such pins).  The generator prefers drawings without pockets.
"""

from __future__ import annotations

import klayout.db as kdb

from ..rules import Rules


def _nm(um: float) -> int:
    return int(round(um * 1000))


def pocketed_inputs(geo, rules: Rules) -> list[str]:
    """Inputs none of whose Metal1 pads has a straight Metal2 escape (a wire of
    the Metal2 width, kept Mn_b from every other net's Metal2) to a cell edge."""
    from ..views.lef import trace_nets

    t = trace_nets(geo)
    nets, m2 = t["nets"], t["layers"]["m2"]
    half = _nm(rules.Mn_a) // 2 + _nm(rules.Mn_b)
    out = []
    for pin, use in geo.pin_use.items():
        if use != "input" or nets[pin]["m2"]:
            continue        # an input with its own Metal2 (a link) is reached along it
        others = kdb.Region()
        for i, poly in enumerate(m2):
            if i not in nets[pin]["m2"]:
                others.insert(poly)
        escapes = False
        for x0, y0, x1, y1 in geo.pins[pin]:
            cx, cy = (x0 + x1) // 2, (y0 + y1) // 2
            rays = (kdb.Box(cx, cy - half, geo.width, cy + half), kdb.Box(0, cy - half, cx, cy + half),
                    kdb.Box(cx - half, cy, cx + half, geo.height), kdb.Box(cx - half, 0, cx + half, cy))
            if any((others & kdb.Region(r)).is_empty() for r in rays):
                escapes = True
                break
        if not escapes:
            out.append(pin)
    return out
