"""Gate order along Euler paths, with folding.

One order of gates is sought that is a trail in both the pull-down and the
pull-up diffusion graph, so every poly gate is one straight vertical line
crossing both diffusions and neighbours share diffusion.  Where no common
trail exists the strip is broken (fewest breaks first) and the plan says so.

Each network folds by its own need: the n and p folds are the least that
fit the widest n and p fingers into their rows, so a network that fits is not
folded because the other one is.  'copies' replicates each network whole
(copies alternately reversed so that they share their end diffusion) as often
as its own fold; a column of a copy that one network does not reach has a hole
in that row (its diffusion breaks or ends there, ungated).  'fingers' puts each
device's fingers side by side.  Width is conserved: a device's fingers sum to
its planned width (each finger rounded up to the grid); a device that folding
would cut under the contact floor takes fewer fingers instead.
"""

from __future__ import annotations

from dataclasses import dataclass, replace
from itertools import permutations

from .. import ReskewError
from ..netlist.sizing import CellSpec
from .row import RowFrame

MAX_FOLD = 4


@dataclass(frozen=True)
class Gate:
    """One poly column: the input it carries, its n and p fingers (width 0:
    no device in that row, the diffusion has a hole there) and its length."""
    input: str
    n_width: float
    p_width: float
    n_device: str | None
    p_device: str | None
    length: float


@dataclass(frozen=True)
class Strip:
    """A run of gates on shared diffusion; nets[i] lies left of gates[i]
    (None where that row has no diffusion at that column)."""
    gates: tuple[Gate, ...]
    n_nets: tuple[str | None, ...]
    p_nets: tuple[str | None, ...]


@dataclass(frozen=True)
class Placement:
    cell: str
    strips: tuple[Strip, ...]
    fold: int                # gate copies (the larger of the two networks' folds)
    n_height: float          # Activ height of the nmos row (its widest finger)
    p_height: float
    drawn: list              # one card per drawn finger: (name, kind, gate, a, b, width, length)
    notes: tuple[str, ...]
    n_fold: int = 1          # copies (or fingers) of the n network
    p_fold: int = 1


@dataclass(frozen=True)
class Column:
    """A gate column before placement: an n and a p device on one input
    (either may be absent, e.g. a precharge device has no partner)."""
    input: str
    n: object | None
    p: object | None


def columns(spec: CellSpec) -> list[Column]:
    """Pair each input's n and p devices within each output's networks."""
    cols = []
    groups: dict[tuple, dict[str, list]] = {}
    for d in spec.devices:
        # devices of one output network share a name tag (MN0 / MNGN0 ...); precharge devices stand alone
        tag = "precharge" if d.role == "precharge" else d.name[2:].rstrip("0123456789")
        groups.setdefault((tag, d.gate), {"n": [], "p": []})[d.kind].append(d)
    for (tag, gate), pair in groups.items():
        ns, ps = pair["n"], pair["p"]
        for k in range(max(len(ns), len(ps))):
            cols.append(Column(gate, ns[k] if k < len(ns) else None, ps[k] if k < len(ps) else None))
    return cols


def _ends(dev, flip):
    if dev is None:
        return None, None
    return (dev.drain, dev.source) if flip else (dev.source, dev.drain)


def _joins(left_end, right_start):
    """Diffusion of one row joins across a boundary, or a hole makes it free."""
    return left_end is None or right_start is None or left_end == right_start


def _group_ends(dev, flip, count: int, span: int):
    """Left and right diffusion net of `count` fingers of one device side by
    side, in a group of `span` gate columns (the rest holes: a right end of None)."""
    if dev is None or count == 0:
        return None, None
    left, right = _ends(dev, flip)
    if count % 2 == 0:
        right = left
    return left, (right if count == span else None)


def _best_orders(cols: list[Column], limit: int = 24, counts=None):
    """Orders and orientations of columns with the fewest diffusion breaks.

    Exhaustive over orders (cells have few columns); per order a dynamic
    programme over device orientations keeps the cheapest path per end state.
    Returns (breaks, [paths]) with up to `limit` distinct cheapest paths, so
    that the router can try another where one does not route.
    counts: per column (n fingers, p fingers) side by side ('fingers' style);
    None: one finger each (a copy of the whole gate).
    """
    best_cost, paths = None, []
    counts = counts or [(1 if c.n else 0, 1 if c.p else 0) for c in cols]
    for perm in permutations(range(len(cols))):
        states = {(None, None): (0, ())}
        first = True
        for idx in perm:
            col = cols[idx]
            kn, kp = counts[idx]
            span = max(kn, kp)
            nxt = {}
            for (n_end, p_end), (cost, path) in states.items():
                for nf in ((False, True) if col.n else (False,)):
                    n_l, n_r = _group_ends(col.n, nf, kn, span)
                    for pf in ((False, True) if col.p else (False,)):
                        p_l, p_r = _group_ends(col.p, pf, kp, span)
                        joined = first or (_joins(n_end, n_l) and _joins(p_end, p_l))
                        c = cost + (0 if joined else 1)
                        key = (n_r, p_r)
                        if key not in nxt or c < nxt[key][0]:
                            nxt[key] = (c, path + ((idx, nf, pf),))
            states = nxt
            first = False
            if best_cost is not None and min(v[0] for v in states.values()) > best_cost:
                break
        else:
            for cost, path in states.values():
                if best_cost is None or cost < best_cost:
                    best_cost, paths = cost, [path]
                elif cost == best_cost and len(paths) < limit and path not in paths:
                    paths.append(path)
    return best_cost, paths


def placements(spec: CellSpec, frame: RowFrame, finger_floor: float, rows: int = 1):
    """Every candidate placement: each cheapest Euler path, each fold style.

    'copies' folds by replicating the whole gate (copies alternately reversed);
    'fingers' puts each device's fingers side by side (shares diffusion when the
    fold is odd).  The drawing stage keeps the narrowest that routes.
    A multi-output cell on two rows takes its candidates from `crowding_orders`.
    """
    cols = columns(spec)
    if rows > 1 and len(spec.outputs) > 1:
        if _fold(spec, frame) % 2 == 0:
            # Folded evenly: each device's fingers side by side on orders made for
            # that (`crowding_loop_orders`), so that an input's gates of one network
            # are neighbours and need no Metal2 link (the whole-gate copies, also
            # per output, found no route for pg4 x2: README)
            for n_breaks, path in crowding_loop_orders(spec, frame, finger_floor, cols):
                yield place(spec, frame, finger_floor, cols, n_breaks, path, "fingers")
            return
        # (folded: each output's copies side by side; the whole-gate copies and the
        # fingers styles found no route for pg4 x2 in 15 min of search)
        for n_breaks, path in crowding_orders(spec, frame, finger_floor, cols):
            yield place(spec, frame, finger_floor, cols, n_breaks, path, "group copies")
        return
    candidates, finger_candidates = [], []
    counts = finger_counts(spec, frame, finger_floor)
    col_counts = [(counts[c.n.name] if c.n else 0, counts[c.p.name] if c.p else 0) for c in cols]
    if len(cols) <= 9:
        breaks, paths = _best_orders(cols)
        candidates = [(breaks, path) for path in paths]
        if any(max(k) > 1 for k in col_counts):
            fb, fpaths = _best_orders(cols, counts=col_counts)
            finger_candidates = [(fb, path) for path in fpaths]
    elif len(spec.outputs) == 1 or any(
            sum(1 for c in cols if _output_of(c, spec) == out) > 9 for out in spec.outputs):
        raise ReskewError(f"{spec.name}: {len(cols)} gate columns are too many for the exhaustive Euler search")
    # (more than 9 columns over two outputs: each output's network is searched on its own, below)
    if len(spec.outputs) > 1:
        # Each output's network on its own, the second output's on the left next
        # to its bar: the tracks of the two outputs then need not overlap.
        groups = []
        for out in reversed(spec.outputs):
            idx = [i for i, c in enumerate(cols) if _output_of(c, spec) == out]
            b, ps = _best_orders([cols[i] for i in idx], limit=4)
            groups.append([(b, tuple((idx[k], nf, pf) for k, nf, pf in path)) for path in ps])
        for left in groups[0]:
            for right in groups[1]:
                candidates.append((left[0] + right[0] + 1, left[1] + right[1]))
    folds = dict(zip("np", network_folds(spec, frame)))
    own_fingers = any(d.role == "foot" and counts[d.name] > folds[d.kind] for d in spec.devices)
    for n_breaks, path in ([] if own_fingers else candidates):
        # (a foot with more fingers than its network's copies has no whole-copies drawing)
        yield place(spec, frame, finger_floor, cols, n_breaks, path, "copies")
    if not any(max(k) > 1 for k in col_counts):
        return                   # one finger a device: both styles are the same drawing
    # the orders made for side-by-side fingers first, then the whole-gate orders again
    # (fewer breaks is not always what routes: the fingers of a many-strip order
    # leave more Metal2 room)
    for n_breaks, path in finger_candidates + [c for c in candidates if c not in finger_candidates]:
        yield place(spec, frame, finger_floor, cols, n_breaks, path, "fingers")


def _output_of(col: Column, spec: CellSpec) -> str:
    """The output whose networks a column's devices belong to."""
    dev = col.n or col.p
    nodes = {dev.source, dev.drain}
    for out in spec.outputs:
        if out in nodes:
            return out
    # an inner device: follow the name tag shared by one output's networks
    tag = dev.name[2:].rstrip("0123456789")
    for out in spec.outputs[1:]:
        if tag == out.upper():
            return out
    return spec.outputs[0]


def network_folds(spec: CellSpec, frame: RowFrame) -> tuple[int, int]:
    """(n fold, p fold): for each network the least fold for which its widest
    finger fits its row.  A network that fits is not folded for the other's sake.
    A clocked cell's foot (or head) does not count: it takes its own fingers
    (finger_counts), so that the one wide device does not fold its whole network."""
    max_n = max((d.width for d in spec.devices if d.kind == "n" and d.role != "foot"), default=0)
    max_p = max((d.width for d in spec.devices if d.kind == "p" and d.role != "foot"), default=0)
    folds = []
    for widest, budget in ((max_n, frame.n_budget), (max_p, frame.p_budget)):
        fold = next((f for f in range(1, MAX_FOLD + 1) if widest / f <= budget + 1e-9), None)
        if fold is None:
            raise ReskewError(f"{spec.name}: widths n {max_n:.2f} / p {max_p:.2f} um do not fit "
                              f"{MAX_FOLD} folds of the row (n {frame.n_budget:.2f}, p {frame.p_budget:.2f} um)")
        folds.append(fold)
    return folds[0], folds[1]


def _fold(spec: CellSpec, frame: RowFrame) -> int:
    """Copies of the whole gate: the larger of the two networks' folds."""
    return max(network_folds(spec, frame))


def _snap_grid(w: float, grid: float) -> float:
    return round(-(-round(w / grid, 6) // 1) * grid, 6)


def finger_counts(spec: CellSpec, frame: RowFrame, contact_floor: float) -> dict[str, int]:
    """Fingers per device: its network's fold, but fewer where the fold would cut
    a finger under the contact floor (fewer fingers of a narrow device rather than
    more fingers widened; one finger under the floor is drawn as a dog-bone)."""
    folds = dict(zip("np", network_folds(spec, frame)))
    out = {}
    for d in spec.devices:
        k = folds[d.kind]
        if d.role == "foot":     # its own fold: the least number of fingers that fit its row
            budget = frame.n_budget if d.kind == "n" else frame.p_budget
            k = max(k, int(-(-round(d.width / budget, 6) // 1)))
        while k > 1 and _snap_grid(d.width / k, frame.grid) < contact_floor - 1e-9:
            k -= 1
        out[d.name] = k
    return out


def _droppable(dev, shared) -> bool:
    """A device between two nets that every copy shares (supplies, outputs): a copy
    may leave it out without leaving anything of that copy dangling."""
    return dev.source in shared and dev.drain in shared


def place(spec: CellSpec, frame: RowFrame, finger_floor: float, cols=None, breaks=None, path=None,
          style: str = "copies") -> Placement:
    """Order, fold and finger the cell.  finger_floor: the contact floor, under which
    folding never cuts a finger (the device takes fewer fingers instead)."""
    if cols is None:
        cols = columns(spec)
        breaks, paths = _best_orders(cols, limit=1)
        path = paths[0]
    max_n = max((d.width for d in spec.devices if d.kind == "n"), default=0)
    max_p = max((d.width for d in spec.devices if d.kind == "p"), default=0)
    n_fold, p_fold = network_folds(spec, frame)
    fold = max(n_fold, p_fold)
    counts = finger_counts(spec, frame, finger_floor)
    shared = set(spec.outputs) | {"VSS", "VDD"}
    net_fold = {"n": n_fold, "p": p_fold}
    # copies of each device in the copies styles: a copy is a whole network, so a device
    # takes fewer copies than its network only where leaving it out strands nothing
    copies_of = {d.name: (counts[d.name] if _droppable(d, shared) else net_fold[d.kind]) for d in spec.devices}
    notes = []
    if breaks:
        notes.append(f"no common Euler path: strip broken {breaks} time(s)")
    if fold > 1:
        notes.append(f"folded: n x{n_fold}, p x{p_fold} (widest n {max_n:.2f} / p {max_p:.2f} um; "
                     f"the row holds n {frame.n_budget:.2f} / p {frame.p_budget:.2f} um)")
    grid = frame.grid

    def finger_width(dev, k, name):
        w = _snap_grid(dev.width / k, grid)
        if w < frame.min_width - 1e-9:
            # a device inside a copied stack, its network folded for a wider one
            notes.append(f"{name} finger {w:.3f} um widened to the kit's minimum width {frame.min_width:.3f}")
            w = frame.min_width
        return w

    def finger(idx, nf, pf, copy):
        """One copy's column; a copy's inner nodes are its own (a copy is a whole gate).
        None where neither network has a finger in this copy."""
        col = cols[idx]

        def node(n):
            return n if n is None or fold == 1 or n in shared else f"{n}_{copy}"

        def present(d):
            return d is not None and copy < copies_of[d.name]

        def dev(d):
            return d.name if fold == 1 else f"{d.name}_{copy}"

        n_in, p_in = present(col.n), present(col.p)
        if not (n_in or p_in):
            return None
        length = (col.n or col.p).length
        g = Gate(col.input,
                 finger_width(col.n, copies_of[col.n.name], dev(col.n)) if n_in else 0.0,
                 finger_width(col.p, copies_of[col.p.name], dev(col.p)) if p_in else 0.0,
                 dev(col.n) if n_in else None, dev(col.p) if p_in else None, length)
        n_l, n_r = _ends(col.n, nf) if n_in else (None, None)
        p_l, p_r = _ends(col.p, pf) if p_in else (None, None)
        return g, node(n_l), node(n_r), node(p_l), node(p_r)

    def copy_run(run, copy):
        items = [it for it in (finger(*e, copy) for e in run) if it is not None]
        if copy % 2:
            items = [(g, nr, nl, pr, pl) for g, nl, nr, pl, pr in reversed(items)]
        return items

    sequence = []
    if style == "copies":
        for copy in range(fold):
            sequence.extend(copy_run(path, copy))
    elif style == "group copies":
        # each output's run of columns folded on its own (its copies side by
        # side), so that an output's copies and their tracks stay together
        runs: list[list] = []
        for e in path:
            out = _output_of(cols[e[0]], spec)
            if not runs or runs[-1][0] != out:
                runs.append([out, []])
            runs[-1][1].append(e)
        for _, run in runs:
            for copy in range(fold):
                sequence.extend(copy_run(run, copy))
        if fold > 1:
            notes.append("each output's network folded as whole copies side by side")
    else:
        for idx, nf, pf in path:
            col = cols[idx]
            kn = counts[col.n.name] if col.n else 0
            kp = counts[col.p.name] if col.p else 0
            length = (col.n or col.p).length
            for k in range(max(kn, kp)):
                n_in, p_in = k < kn, k < kp

                def name(d, kk, in_):
                    return (d.name if kk == 1 else f"{d.name}_{k}") if in_ else None

                g = Gate(col.input, finger_width(col.n, kn, col.n.name) if n_in else 0.0,
                         finger_width(col.p, kp, col.p.name) if p_in else 0.0,
                         name(col.n, kn, n_in), name(col.p, kp, p_in), length)
                nl, nr = _ends(col.n, nf) if n_in else (None, None)
                pl, pr = _ends(col.p, pf) if p_in else (None, None)
                if k % 2:
                    nl, nr, pl, pr = nr, nl, pr, pl
                if fold > 1:
                    nl, nr, pl, pr = (n if n is None or n in shared else f"{n}_0" for n in (nl, nr, pl, pr))
                sequence.append((g, nl, nr, pl, pr))
        if fold > 1:
            notes.append("fingers of each device side by side")
    role = {d.name: d.role for d in spec.devices}

    def logic(name):
        return name is not None and role[name.split("_")[0]] != "precharge"

    holes = {"n": sum(1 for g, *_ in sequence if not g.n_device and logic(g.p_device)),
             "p": sum(1 for g, *_ in sequence if not g.p_device and logic(g.n_device))}
    for row, other in (("n", "p"), ("p", "n")):
        if holes[row]:
            notes.append(f"{holes[row]} gate column(s) carry a {other} finger only: the {row} diffusion "
                         "is not gated there (it breaks or ends)")
    narrow = sorted({d.name for d in spec.devices if d.width < finger_floor - 1e-9})
    if narrow:
        notes.append(f"{', '.join(narrow)} under the contact floor {finger_floor:.3f} um: one finger, "
                     "diffusion widened only at its contacts (dog-bone)")

    strips, cur = [], None
    for g, nl, nr, pl, pr in sequence:
        if cur and _joins(cur["n"][-1], nl) and _joins(cur["p"][-1], pl):
            cur["g"].append(g)
            cur["n"][-1] = cur["n"][-1] or nl
            cur["p"][-1] = cur["p"][-1] or pl
            cur["n"].append(nr)
            cur["p"].append(pr)
        else:
            if cur:
                strips.append(cur)
            cur = {"g": [g], "n": [nl, nr], "p": [pl, pr]}
    strips.append(cur)
    strips = tuple(Strip(tuple(s["g"]), tuple(s["n"]), tuple(s["p"])) for s in strips)
    drawn = []
    for s in strips:
        for i, g in enumerate(s.gates):
            if g.n_device:
                drawn.append((g.n_device, "n", g.input, s.n_nets[i], s.n_nets[i + 1], g.n_width, g.length))
            if g.p_device:
                drawn.append((g.p_device, "p", g.input, s.p_nets[i], s.p_nets[i + 1], g.p_width, g.length))
    n_height = max(g.n_width for s in strips for g in s.gates)
    p_height = max(g.p_width for s in strips for g in s.gates)
    return Placement(spec.name, strips, fold, n_height, p_height, drawn, tuple(notes), n_fold, p_fold)


def device_of(finger: str) -> str:
    """The sized device a drawn finger belongs to (MN0_1, MN0_r1 and MN0_1_r1 are MN0's)."""
    return finger.split("_")[0]


def drawn_widths(drawn) -> dict[str, tuple[float, int]]:
    """Per sized device: (total drawn width µm, number of fingers), from the drawn cards."""
    out: dict[str, tuple[float, int]] = {}
    for name, _, _, _, _, width, _ in drawn:
        total, count = out.get(device_of(name), (0.0, 0))
        out[device_of(name)] = (round(total + width, 6), count + 1)
    return out


def stacked_placement(row: Placement, rows: int, spec: CellSpec, split_notes=()) -> Placement:
    """A placement drawn once per row (rows mirrored, in parallel): the drawn
    cards of every row, each row's inner nodes and device names its own
    (suffix _r<k>, k >= 1).  Strips stay those of one row."""
    shared = set(spec.outputs) | {"VSS", "VDD"}
    drawn = list(row.drawn)
    for k in range(1, rows):
        def node(n, k=k):
            return n if n in shared else f"{n}_r{k}"
        drawn += [(f"{name}_r{k}", kind, gate, node(a), node(b), w, ln)
                  for name, kind, gate, a, b, w, ln in row.drawn]
    notes = row.notes + (f"{rows} rows: each a whole copy of the gate at 1/{rows} of every width, "
                         "mirrored about the shared VDD rail; gates run through it, outputs rise on Metal2",) \
        + tuple(split_notes)
    return replace(row, drawn=drawn, notes=notes)


def _orient(cols: list[Column], order) -> tuple[int, tuple]:
    """The cheapest device orientations for one order of columns: (breaks, path)."""
    states = {(None, None): (0, ())}
    for k, idx in enumerate(order):
        col, nxt = cols[idx], {}
        for (n_end, p_end), (cost, path) in states.items():
            for nf in ((False, True) if col.n else (False,)):
                n_l, n_r = _ends(col.n, nf)
                for pf in ((False, True) if col.p else (False,)):
                    p_l, p_r = _ends(col.p, pf)
                    c = cost + (0 if k == 0 or (_joins(n_end, n_l) and _joins(p_end, p_l)) else 1)
                    if (n_r, p_r) not in nxt or c < nxt[(n_r, p_r)][0]:
                        nxt[(n_r, p_r)] = (c, path + ((idx, nf, pf),))
        states = nxt
    return min(states.values())


CROWDING_CANDIDATES = 6


def crowding_orders(spec: CellSpec, frame: RowFrame, finger_floor: float, cols: list[Column],
                    keep: int = CROWDING_CANDIDATES) -> list[tuple[int, tuple]]:
    """Orders for a two-output cell whose rows are short of Metal2 room (the
    two-row pg4): each output's network searched on its own (every order, the
    fewest breaks and one more), the second output's on the left, ranked by
    crowding, then breaks.  Crowding = for each diffusion row the most
    multi-contact nets (inner nodes, outputs with their bar) whose spans
    overlap at one column, plus the inputs whose gates need a Metal2 link:
    what the tracks and links must find room for."""
    groups = []
    for out in reversed(spec.outputs):
        idx = [i for i, c in enumerate(cols) if _output_of(c, spec) == out]
        by_breaks: dict[int, list] = {}
        for perm in permutations(idx):
            b, path = _orient(cols, perm)
            by_breaks.setdefault(b, []).append(path)
        least = min(by_breaks)
        groups.append(by_breaks[least] + by_breaks.get(least + 1, []))
    ranked = []
    for left in groups[0]:
        for right in groups[1]:
            path = left + right
            ranked.append((_crowding(spec, place(spec, frame, finger_floor, cols, None, path, "group copies")), path))
    ranked.sort(key=lambda t: t[0])
    return [(crowd[1], path) for crowd, path in ranked[:keep]]


def _crowding(spec: CellSpec, p: Placement) -> tuple[int, int]:
    first, second = spec.outputs[0], spec.outputs[1]
    spans = {"n": {}, "p": {}}
    gates, x = [], 0
    for s in p.strips:
        for row, nets in (("n", s.n_nets), ("p", s.p_nets)):
            for j, net in enumerate(nets):
                if net and net not in ("VSS", "VDD"):
                    spans[row].setdefault(net, set()).add(x + j)
        gates += [(g.input, x + j) for j, g in enumerate(s.gates)]
        x += len(s.gates) + 2
    crowd = 0
    for nets in spans.values():
        intervals = []
        for net, at in nets.items():
            at = set(at) | ({x + 1} if net == first else set()) | ({-2} if net == second else set())
            if len(at) > 1:
                intervals.append((min(at), max(at)))
        crowd += max((sum(1 for a, b in intervals if a <= c <= b) for c, _ in intervals), default=0)
    by_input: dict[str, list[int]] = {}
    for name, at in gates:
        by_input.setdefault(name, []).append(at)
    crowd += sum(1 for at in by_input.values() if len(at) > 1 and max(at) - min(at) > 1)
    return crowd, len(p.strips) - 1


def _orient_loops(cols: list[Column], order) -> tuple[int, tuple]:
    """The cheapest orientations of an order of columns each drawn as an even
    number of fingers side by side ('fingers' style): a device then starts and
    ends on the same node (X g Y g X), its orientation choosing that node, so
    two columns join where they choose the same node in both rows."""
    states = {(None, None): (0, ())}
    for k, idx in enumerate(order):
        col, nxt = cols[idx], {}
        for (n_end, p_end), (cost, path) in states.items():
            for nf in ((False, True) if col.n else (False,)):
                n_at = _ends(col.n, nf)[0]
                for pf in ((False, True) if col.p else (False,)):
                    p_at = _ends(col.p, pf)[0]
                    c = cost + (0 if k == 0 or (_joins(n_end, n_at) and _joins(p_end, p_at)) else 1)
                    key = (n_at if col.n else n_end, p_at if col.p else p_end)
                    if key not in nxt or c < nxt[key][0]:
                        nxt[key] = (c, path + ((idx, nf, pf),))
        states = nxt
    return min(states.values())


def crowding_loop_orders(spec: CellSpec, frame: RowFrame, finger_floor: float, cols: list[Column],
                         keep: int = CROWDING_CANDIDATES) -> list[tuple[int, tuple]]:
    """As `crowding_orders`, for an even fold drawn in the 'fingers' style:
    each output's network searched over every order with the orientations of
    `_orient_loops` (the fewest breaks only: with every device doubled, pg4 x2's
    pull-down alone has 1,824 such orders), the second output's on the left,
    ranked by crowding."""
    groups = []
    for out in reversed(spec.outputs):
        idx = [i for i, c in enumerate(cols) if _output_of(c, spec) == out]
        by_breaks: dict[int, list] = {}
        for perm in permutations(idx):
            b, path = _orient_loops(cols, perm)
            by_breaks.setdefault(b, []).append(path)
        groups.append(by_breaks[min(by_breaks)])
    ranked = []
    for left in groups[0]:
        for right in groups[1]:
            path = left + right
            p = place(spec, frame, finger_floor, cols, None, path, "fingers")
            ranked.append((_crowding(spec, p), path))
    ranked.sort(key=lambda t: t[0])
    return [(crowd[1], path) for crowd, path in ranked[:keep]]
