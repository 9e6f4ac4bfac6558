"""Damaged copies of a cell's layout, each of which a named check must catch.

Used by the sign-off tests: a check that passes on a damaged copy is a check
that cannot fail.  Each damage works on a copy of the cell's GDS (never on
build/gds) and says what it did.
"""

from __future__ import annotations

import hashlib
import random
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from ..drawing.layers import LAYERS


@dataclass(frozen=True)
class Damage:
    kind: str
    cell: str
    detail: str
    gds: Path


# The fixed seed of the damage tests: every commit damages the same cells, so a gate never depends on
# which commit it runs on (each test's own seed comes from this one and its name).
DAMAGE_SEED = 20261217


def seed_for_test(base: int, test: str) -> int:
    """The seed of one damage test: a stable digest of (base seed, test name), so a test
    damages the same cell whichever tests ran before it (Python's own hash() is salted
    per process and would not do)."""
    return int(hashlib.sha256(f"{base}:{test}".encode()).hexdigest()[:16], 16)


def _load(gds: Path):
    layout = kdb.Layout()
    layout.read(str(gds))
    return layout, layout.top_cell()


def _region(layout, cell, name) -> kdb.Region:
    return kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))


def _replace(layout, cell, name, region: kdb.Region):
    li = layout.layer(*LAYERS[name])
    cell.shapes(li).clear()
    cell.shapes(li).insert(region)


def _save(layout, out: Path) -> Path:
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return out


def spacing_cut(gds: Path, out: Path, space_nm: int, rule_nm: int, rng: random.Random) -> Damage:
    """Bring two Metal1 shapes closer than the rule: fill the gap at one of the
    closest places, leaving `space_nm` (< rule_nm)."""
    layout, cell = _load(gds)
    m1 = _region(layout, cell, "Metal1").merged()
    def common_run(ep):
        a, b = ep.first, ep.second
        if a.dx() == 0 and b.dx() == 0:
            return min(max(a.p1.y, a.p2.y), max(b.p1.y, b.p2.y)) - max(min(a.p1.y, a.p2.y), min(b.p1.y, b.p2.y))
        if a.dy() == 0 and b.dy() == 0:
            return min(max(a.p1.x, a.p2.x), max(b.p1.x, b.p2.x)) - max(min(a.p1.x, a.p2.x), min(b.p1.x, b.p2.x))
        return 0

    pairs = [ep for ep in m1.space_check(rule_nm + 200).each() if common_run(ep) > 0]
    if not pairs:
        raise ValueError(f"{cell.name}: no two Metal1 shapes face each other near enough to damage")
    ep = rng.choice(pairs)
    a, b = ep.first, ep.second
    if a.dx() == 0:   # vertical edges: the gap is horizontal
        lo, hi = sorted((a.p1.x, b.p1.x))
        y0 = max(min(a.p1.y, a.p2.y), min(b.p1.y, b.p2.y))
        y1 = min(max(a.p1.y, a.p2.y), max(b.p1.y, b.p2.y))
        box = kdb.Box(lo, y0, hi - space_nm, y1) if y1 > y0 else None
    else:
        lo, hi = sorted((a.p1.y, b.p1.y))
        x0 = max(min(a.p1.x, a.p2.x), min(b.p1.x, b.p2.x))
        x1 = min(max(a.p1.x, a.p2.x), max(b.p1.x, b.p2.x))
        box = kdb.Box(x0, lo, x1, hi - space_nm) if x1 > x0 else None
    if box is None or box.empty():
        raise ValueError(f"{cell.name}: chosen gap has no common run")
    cell.shapes(layout.layer(*LAYERS["Metal1"])).insert(box)
    return Damage("spacing cut below M1.b", cell.name, f"Metal1 gap left {space_nm} nm at {box}",
                  _save(layout, out))


def remove_gate_contact(gds: Path, out: Path, rng: random.Random) -> Damage:
    """Remove the only contact joining one gate's poly to its input pad."""
    layout, cell = _load(gds)
    cont = _region(layout, cell, "Cont")
    poly = _region(layout, cell, "GatPoly")
    activ = _region(layout, cell, "Activ")
    on_poly = [p for p in cont.each() if not (kdb.Region(p) & poly).is_empty()
               and (kdb.Region(p) & activ).is_empty()]
    victim = rng.choice(on_poly)
    _replace(layout, cell, "Cont", cont - kdb.Region(victim))
    return Damage("only contact of a node removed", cell.name, f"gate contact at {victim.bbox().center()}",
                  _save(layout, out))


def swap_labels(gds: Path, out: Path, a: str, b: str) -> Damage:
    """Swap two input pins in the layout (their labels trade places)."""
    layout, cell = _load(gds)
    li = layout.layer(*LAYERS["Metal1.text"])
    for shape in cell.shapes(li).each():
        if shape.is_text() and shape.text_string in (a, b):
            shape.text_string = b if shape.text_string == a else a
    return Damage("two inputs swapped", cell.name, f"{a} <-> {b}", _save(layout, out))


def nmos_gate_pads(layout, cell) -> list[tuple[kdb.Box, int]]:
    """Every gate contact pad whose poly runs unbroken to an nmos gate, with the
    side that nmos lies on (-1 below, +1 above): the nearest nmos along the gate
    line.  In a two-row cell an upper-row pad has its nmos above (the row is
    mirrored); a precharge PMOS gate reaches no nmos and is left out."""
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
    return found


def cut_gate(gds: Path, out: Path, rng: random.Random, gap_nm: int = 60) -> Damage:
    """Break one poly gate between its contact pad and the pad's own nmos
    diffusion (below it, or above it in the upper row of a two-row cell), so
    the nmos device's gate floats (an inner node cut)."""
    layout, cell = _load(gds)
    poly = _region(layout, cell, "GatPoly").merged()
    pads = nmos_gate_pads(layout, cell)
    if not pads:
        raise ValueError(f"{cell.name}: no gate pad reaches an nmos")
    pad, side = rng.choice(pads)
    x = pad.center().x
    # just past the pad's poly enclosure, toward the nmos Activ
    y = pad.bottom - 120 if side < 0 else pad.top + 120
    cut = kdb.Box(x - 205, y - gap_nm, x + 205, y) if side < 0 else kdb.Box(x - 205, y, x + 205, y + gap_nm)
    _replace(layout, cell, "GatPoly", poly - kdb.Region(cut))
    toward = "below" if side < 0 else "above"
    return Damage("inner node cut (poly break)", cell.name,
                  f"gate at x={x} cut at y={y} (nmos {toward} the pad)", _save(layout, out))
