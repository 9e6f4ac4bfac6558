"""Gate order along Euler paths, with folding.

One order of gates is sought that is a trail in both the pull-down and the
pull-up diffusion graph, so every poly gate is one straight vertical line
crossing both diffusions and neighbours share diffusion.  Where no common
trail exists the strip is broken (fewest breaks first) and the plan says so.

Folding replicates the whole gate F times (each copy with widths / F),
copies alternately reversed so that they share their end diffusion; the
fold factor is the least F for which the widest n and p fingers fit the row.
"""

from __future__ import annotations

from dataclasses import dataclass
from itertools import permutations

from .. import ReskewError
from ..netlist.sizing import CellSpec
from .row import RowFrame

MAX_FOLD = 4


@dataclass(frozen=True)
class Gate:
    """One poly column: the input it carries and its n and p fingers."""
    input: str
    n_width: float
    p_width: float
    n_device: str
    p_device: str


@dataclass(frozen=True)
class Strip:
    """A run of gates on shared diffusion; nets[i] lies left of gates[i]."""
    gates: tuple[Gate, ...]
    n_nets: tuple[str, ...]
    p_nets: tuple[str, ...]


@dataclass(frozen=True)
class Placement:
    cell: str
    strips: tuple[Strip, ...]
    fold: int
    n_height: float          # Activ height of the nmos row
    p_height: float
    drawn: list              # one card per drawn finger: (name, kind, gate, a, b, width)
    notes: tuple[str, ...]


def _pairs(spec: CellSpec):
    by_input = {}
    for d in spec.devices:
        by_input.setdefault(d.gate, {})[d.kind] = d
    for name, pair in by_input.items():
        if set(pair) != {"n", "p"}:
            raise ReskewError(f"{spec.cell if hasattr(spec, 'cell') else spec.name}: input {name} lacks an n/p pair")
    return by_input


def _best_order(spec: CellSpec):
    """Order and orientation of inputs with the fewest diffusion breaks."""
    pairs = _pairs(spec)
    names = sorted(pairs)
    best = None
    for perm in permutations(names):
        # states: (breaks, n_end, p_end, path) ; path entries (input, n_flip, p_flip, broken_before)
        states = [(0, None, None, ())]
        for name in perm:
            dn, dp = pairs[name]["n"], pairs[name]["p"]
            nxt = []
            for breaks, n_end, p_end, path in states:
                for nf in (False, True):
                    n_l, n_r = (dn.drain, dn.source) if nf else (dn.source, dn.drain)
                    for pf in (False, True):
                        p_l, p_r = (dp.drain, dp.source) if pf else (dp.source, dp.drain)
                        joined = n_end == n_l and p_end == p_l
                        cost = breaks + (0 if joined or n_end is None else 1)
                        nxt.append((cost, n_r, p_r, path + ((name, nf, pf, not joined and n_end is not None),)))
            # keep the cheapest per end state
            keep = {}
            for st in nxt:
                k = (st[1], st[2])
                if k not in keep or st[0] < keep[k][0]:
                    keep[k] = st
            states = list(keep.values())
        for st in states:
            if best is None or st[0] < best[0]:
                best = st
    return best, pairs


def place(spec: CellSpec, frame: RowFrame, finger_floor: float) -> Placement:
    """Order, fold and finger the cell; fingers never narrower than one contact fits."""
    (breaks, _, _, path), pairs = _best_order(spec)
    max_n = max(d.width for d in spec.devices if d.kind == "n")
    max_p = max(d.width for d in spec.devices if d.kind == "p")
    fold = next((f for f in range(1, MAX_FOLD + 1)
                 if max_n / f <= frame.n_budget + 1e-9 and max_p / f <= frame.p_budget + 1e-9), None)
    if fold is None:
        raise ReskewError(f"{spec.name}: widths n {max_n:.2f} / p {max_p:.2f} um do not fit "
                          f"{MAX_FOLD} folds of the row (n {frame.n_budget:.2f}, p {frame.p_budget:.2f} um)")
    notes = []
    if breaks:
        notes.append(f"no common Euler path: strip broken {breaks} time(s)")
    if fold > 1:
        notes.append(f"folded x{fold}: widest n {max_n:.2f} / p {max_p:.2f} um exceed the row's "
                     f"n {frame.n_budget:.2f} / p {frame.p_budget:.2f} um")

    shared = set(spec.outputs) | {"VSS", "VDD"}

    def finger(name, nf, pf, copy):
        """One copy's gate; its inner nodes are its own (a copy is a whole gate)."""
        dn, dp = pairs[name]["n"], pairs[name]["p"]

        def node(n):
            return n if fold == 1 or n in shared else f"{n}_{copy}"

        def dev(d):
            return d if fold == 1 else f"{d}_{copy}"

        g = Gate(name, round(dn.width / fold, 6), round(dp.width / fold, 6), dev(dn.name), dev(dp.name))
        n_l, n_r = (dn.drain, dn.source) if nf else (dn.source, dn.drain)
        p_l, p_r = (dp.drain, dp.source) if pf else (dp.source, dp.drain)
        return g, node(n_l), node(n_r), node(p_l), node(p_r)

    sequence = []   # (gate, n_l, n_r, p_l, p_r)
    for copy in range(fold):
        items = [finger(*e[:3], copy) for e in path]
        if copy % 2:
            items = [(g, nr, nl, pr, pl) for g, nl, nr, pl, pr in reversed(items)]
        sequence.extend(items)

    strips, cur = [], None
    for g, nl, nr, pl, pr in sequence:
        if cur and cur["n"][-1] == nl and cur["p"][-1] == pl:
            cur["g"].append(g); cur["n"].append(nr); cur["p"].append(pr)
        else:
            if cur:
                strips.append(cur)
            cur = {"g": [g], "n": [nl, nr], "p": [pl, pr]}
    strips.append(cur)
    # widths are snapped to the grid per finger
    grid = frame.grid

    def snap(w):
        return round(-(-round(w / grid, 6) // 1) * grid, 6)
    def finger_width(w, device):
        if snap(w) < finger_floor - 1e-9:
            note = f"{device} fingers widened to the contact floor {finger_floor:.3f} um"
            if note not in notes:
                notes.append(note)
            return finger_floor
        return snap(w)

    strips = tuple(Strip(tuple(Gate(g.input, finger_width(g.n_width, g.n_device), finger_width(g.p_width, g.p_device),
                                    g.n_device, g.p_device) for g in s["g"]),
                         tuple(s["n"]), tuple(s["p"])) for s in strips)
    # Each drawn finger as a device card: (name, kind, gate, source, drain, width).
    drawn = []
    for s in strips:
        for i, g in enumerate(s.gates):
            drawn.append((g.n_device, "n", g.input, s.n_nets[i], s.n_nets[i + 1], g.n_width))
            drawn.append((g.p_device, "p", g.input, s.p_nets[i], s.p_nets[i + 1], g.p_width))
    n_height = max(g.n_width for s in strips for g in s.gates)
    p_height = max(g.p_width for s in strips for g in s.gates)
    return Placement(spec.name, strips, fold, n_height, p_height, drawn, tuple(notes))
