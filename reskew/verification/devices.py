"""Gates on the transistors a cell's CDL delivers.

Width is conserved: each sized device's fingers in the CDL sum to its planned
width (sizing), each finger rounded up to the grid, so the total lies between
the planned width and that plus one grid step for every finger after the first.
The kit's minimum width is the only floor: sizing never plans under it, and a
device under the contact floor is drawn as a dog-bone at its planned width.

No two cells are alike: two cells whose transistor lists (type, gate, W, L and
what each terminal connects to) are equal are one cell under two names, e.g. a
skewed cell whose reset devices were all raised to a floor.
"""

from __future__ import annotations

import re
from dataclasses import dataclass

from ..placement.euler import device_of

CARD = re.compile(r"^(M\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+w=([0-9.]+)u\s+l=([0-9.]+)u",
                  re.I)


@dataclass(frozen=True)
class Finger:
    instance: str
    kind: str          # 'n' or 'p'
    drain: str
    gate: str
    source: str
    width_nm: int
    length_nm: int

    @property
    def device(self) -> str:
        return device_of(self.instance)


def cdl_fingers(cdl: str) -> list[Finger]:
    """Every MOS card of a cell's CDL (as views/cdl.py writes them)."""
    out = []
    for line in cdl.splitlines():
        m = CARD.match(line.strip())
        if m:
            name, d, g, s, _b, model, w, ln = m.groups()
            out.append(Finger(name, "n" if model.lower().endswith("nmos") else "p", d, g, s,
                              round(float(w) * 1000), round(float(ln) * 1000)))
    return out


def width_problems(spec, cdl: str, grid_um: float) -> list[str]:
    """Sized devices whose drawn total width is not their planned width (each finger
    rounded up to the grid): one line each, naming planned, drawn and fingers."""
    grid = round(grid_um * 1000)
    fingers = cdl_fingers(cdl)
    problems = []
    for d in spec.devices:
        mine = [f for f in fingers if f.device == d.name]
        if not mine:
            problems.append(f"{spec.name} {d.name}: not in the CDL")
            continue
        planned = round(d.width * 1000)
        drawn = sum(f.width_nm for f in mine)
        slack = (len(mine) - 1) * grid
        if not planned <= drawn <= planned + slack:
            problems.append(f"{spec.name} {d.name}: drawn {drawn / 1000:.3f} um in {len(mine)} finger(s), "
                            f"planned {planned / 1000:.3f} um (allowed {planned / 1000:.3f}.."
                            f"{(planned + slack) / 1000:.3f})")
    stray = sorted({f.device for f in fingers} - {d.name for d in spec.devices})
    problems += [f"{spec.name} {n}: in the CDL but not sized" for n in stray]
    return problems


def transistor_list(cdl: str, pins) -> tuple:
    """A cell's transistors as comparable data: per sized device its type, gate, total W,
    L, finger count and the terminals' nets (a pin by name, any inner net as 'inner')."""
    pins = set(pins)

    def net(n):
        return n if n in pins else "inner"

    devices: dict[str, list] = {}
    for f in cdl_fingers(cdl):
        devices.setdefault(f.device, []).append(f)
    out = []
    for fs in devices.values():
        f0 = fs[0]
        ends = tuple(sorted({(net(f.drain), net(f.source)) for f in fs}))
        out.append((f0.kind, f0.gate, sum(f.width_nm for f in fs), f0.length_nm, len(fs), ends))
    return tuple(sorted(out))


def alike_cells(cells: dict[str, tuple[str, tuple]]) -> list[tuple[str, str]]:
    """Pairs of cells with the same transistor list.  cells: name -> (CDL, pins)."""
    seen: dict[tuple, str] = {}
    pairs = []
    for name, (cdl, pins) in cells.items():
        key = transistor_list(cdl, pins)
        if key in seen:
            pairs.append((seen[key], name))
        else:
            seen[key] = name
    return pairs


def column_bound_um(spec, placement, rules) -> float:
    """Issue 14's width bound: (gate columns + 1) contacted pitches plus one site, the columns
    being the unfolded Euler path's (one per n/p device pair) times the larger of the n and
    p finger counts; each column at the contacted pitch of its own gate length.  A clocked
    cell's foot has fingers of its own (placement.euler.finger_counts): its column counts
    them where they are more than the fold."""
    from ..placement.euler import columns, drawn_widths

    def pitch(length):
        return rules.snap_up(rules.Cnt_a + 2 * rules.Cnt_f + length)

    fold = max(placement.n_fold, placement.p_fold)
    fingers = drawn_widths(placement.drawn)

    def times(c):
        dev = c.n or c.p
        return max(fold, fingers[dev.name][1]) if dev.role == "foot" else fold

    cols = columns(spec)
    return round(sum(pitch((c.n or c.p).length) * times(c) for c in cols)
                 + pitch(max(rules.Gat_a1, rules.Gat_a2)) + rules.site_width, 6)


def skew_reached(spec, drawn, grid_um: float) -> float | None:
    """The skew a cell's drawing reaches: S, unless a reset device is drawn wider than its
    equivalent-inverter width (beyond the grid's rounding of each finger), then the least
    S x ideal / drawn over the reset devices.  None for a balanced (S = 1) cell."""
    from ..placement.euler import drawn_widths

    reset = [d for d in spec.devices if d.role == "reset"]
    if not reset:
        return None
    totals = drawn_widths(drawn)
    reached = float(spec.s)
    for d in reset:
        total, count = totals[d.name]
        rounded = -(-round(d.ideal / count / grid_um, 6) // 1) * grid_um * count
        if total > rounded + 1e-9:
            reached = min(reached, spec.s * d.ideal / total)
    return round(reached, 2)
