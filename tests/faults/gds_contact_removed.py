# Deliberate test bug: removes the only contact of a node: the one contact that joins a
# poly gate (or, where every gate has two, a source/drain diffusion) to its Metal1.
# It breaks the connectivity of the layout; the kit's LVS must fail.
"""Where: of the contacts that are the only one on their poly shape (a gate pad), the
lowest, then leftmost; in a cell where every gate is contacted twice (a two-row cell's
gate runs through both rows with a pad in each), of the contacts that are the only one
on their source/drain diffusion (Activ outside the gates), the lowest, then leftmost."""

import klayout.db as kdb

from reskew.drawing.layers import LAYERS


def lone_contacts(cont: kdb.Region, pieces: kdb.Region) -> list[kdb.Polygon]:
    """The contacts that are the only one on the piece (a merged polygon) they land on."""
    lone = []
    for p in cont.each():
        on = pieces.interacting(kdb.Region(p))
        if on.count() == 1 and cont.interacting(on).count() == 1:
            lone.append(p)
    return sorted(lone, key=lambda p: (p.bbox().bottom, p.bbox().left))


def plant(layout, cell) -> str:
    li = {n: layout.layer(*LAYERS[n]) for n in ("Cont", "GatPoly", "Activ")}
    region = {n: kdb.Region(cell.begin_shapes_rec(i)) for n, i in li.items()}
    cont, poly, activ = region["Cont"], region["GatPoly"].merged(), region["Activ"].merged()
    on_gates = lone_contacts(cont.not_interacting(activ), poly)
    on_diffusion = lone_contacts(cont.interacting(activ), (activ - poly).merged())
    if on_gates:
        victim, what = on_gates[0], "gate"
    elif on_diffusion:
        victim, what = on_diffusion[0], "source/drain"
    else:
        raise ValueError(f"{cell.name}: no contact is the only one of its node")
    kept = cont - kdb.Region(victim)
    cell.shapes(li["Cont"]).clear()
    cell.shapes(li["Cont"]).insert(kept)
    return f"the only {what} contact at {victim.bbox().center()} removed"
