"""The generator from end to end: request -> sizing -> placement -> drawing.

`build(...)` returns plain data (spec, placement, geometry, CDL text), kept in
a cache under build/cellcache/ keyed by the request, every rule value and the
source of every stage that draws (a two-row pg4 takes ~45 s to draw, and one
test run builds the library several times); a changed rule or source is a miss.
`write(...)` puts GDS and CDL under build/; `cell(...)` returns a gdsfactory
Component for use from Python (gdsfactory is imported only there: it is slow).
"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from . import ReskewError
from .drawing.geometry import CellGeometry, draw, drawn_width
from .netlist.sizing import CellSpec, size_cell, split_rows
from .netlist.topology import rows_of
from .placement.euler import Placement, placements, stacked_placement
from .placement.row import RowTemplate, row_frame
from .rules import Rules, load_rules
from .views.cdl import cdl_text

BUILD = Path("build")


@dataclass(frozen=True)
class BuiltCell:
    spec: CellSpec
    placement: Placement
    geometry: CellGeometry
    cdl: str

    @property
    def name(self) -> str:
        return self.spec.name


def cell_name_for(request) -> str:
    """The cell name of a library request (function, skew, s, drive)."""
    from .netlist.sizing import cell_name

    return cell_name(request.function, request.skew, request.s, request.drive, request.clocked)


CACHE = BUILD / "cellcache"


def cache_dir() -> Path:
    """Where drawn cells are kept: $RESKEW_CELLCACHE when set (the tests put it in their own
    temporary folder, so that a test run writes nothing into the checkout), else CACHE."""
    import os

    env = os.environ.get("RESKEW_CELLCACHE")
    return Path(env) if env else CACHE
_SOURCE_DIGEST: str | None = None


def _source_digest() -> str:
    """Digest of the code a drawing depends on (every module of the package but the
    views after CDL, verification and flows, which only read a drawing)."""
    global _SOURCE_DIGEST
    if _SOURCE_DIGEST is None:
        import hashlib

        root = Path(__file__).parent
        h = hashlib.sha256()
        for f in sorted(root.rglob("*.py")):
            rel = f.relative_to(root).as_posix()
            if rel.split("/")[0] in ("verification", "flows") or rel in ("char.py", "charreport.py", "cli.py"):
                continue
            h.update(rel.encode() + b"\0" + f.read_bytes())
        _SOURCE_DIGEST = h.hexdigest()
    return _SOURCE_DIGEST


def _cache_key(*request, rules: Rules) -> str:
    import hashlib
    import json

    text = json.dumps([list(request), sorted(rules.values.items()), _source_digest()], default=str)
    return hashlib.sha256(text.encode()).hexdigest()[:32]


def build(function: str, skew: str = "ls", s: int = 1, drive: int = 1, height: int | None = None,
          rules: Rules | None = None, clocked: bool = False) -> BuiltCell:
    """height: rows the cell spans; None takes the function's own (rows_of), any other is refused."""
    import os
    import pickle

    rules = rules or load_rules()
    if height is not None:
        # An unknown or impossible request is refused for what it is before its height is judged.
        size_cell(function, skew, s, drive, rules, clocked)
        check_height(function, height)
        height = None     # the function's own rows: one cache entry however the height was asked
    path = cache_dir() / f"{_cache_key(function, skew, s, drive, height, clocked, rules=rules)}.pkl"
    if path.is_file():
        try:
            return pickle.loads(path.read_bytes())
        except Exception:        # a damaged entry is rebuilt
            pass
    built = _build(function, skew, s, drive, height, rules, clocked)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(f".{os.getpid()}.tmp")
    tmp.write_bytes(pickle.dumps(built))
    os.replace(tmp, path)          # parallel builders of one cell write the same bytes
    return built


def check_height(function: str, height: int) -> None:
    """A cell is drawn on its function's own number of rows (rows_of); another height is refused."""
    rows = rows_of(function)
    if height != rows:
        raise ReskewError(f"height {height}: {function} is drawn on {rows} row{'s' if rows > 1 else ''} only")


def _build(function: str, skew: str, s: int, drive: int, height: int | None, rules: Rules,
           clocked: bool) -> BuiltCell:
    if height is not None:
        check_height(function, height)
    return build_spec(size_cell(function, skew, s, drive, rules, clocked), rules)


def build_spec(spec: CellSpec, rules: Rules) -> BuiltCell:
    """Placement and drawing of a sized cell (no cache): for benches that size a cell
    their own way, and for test copies of a spec."""
    rows = rows_of(spec.function)
    frame = row_frame(rules)
    if rows == 1:
        placement, geometry = _narrowest(spec, rules, frame, RowTemplate())
        return BuiltCell(spec, placement, geometry, cdl_text(spec, placement.drawn))
    # Two rows: each holds a whole copy of the gate at half of every width
    # (the rows are in parallel), drawn once and mirrored about the VDD rail.
    row_spec = split_rows(spec, rows, rules)
    placement, geometry = _narrowest(row_spec, rules, frame, RowTemplate(2, ("VSS", "VDD", "VSS")))
    placement = stacked_placement(placement, rows, spec, row_spec.notes[len(spec.notes):] + tuple(geometry.notes))
    return BuiltCell(spec, placement, geometry, cdl_text(spec, placement.drawn))


def _narrowest(spec, rules: Rules, frame, template: RowTemplate):
    """Keep the narrowest candidate placement that routes and leaves every input a Metal2
    escape (drawing/access.py), else the narrowest that routes (among equal widths the
    earlier candidate); candidates are drawn narrowest first and the search stops there."""
    from .drawing.access import pocketed_inputs

    last_error = None
    # Router access over every gate pad, for a Via1 landing either way, first;
    # then one access pad per input; then a horizontal landing only.  Only where
    # none of these routes: the same again with the gates beside a linked input
    # spread to the pitch of two link stubs (drawing.geometry.draw, link_room), so
    # every cell that routed without it is drawn as before.
    # Where the rows would fold, and fold less with the pmos lent the room a short
    # nmos row leaves (placement.row.lend_to_pmos), that frame is tried before the spread.
    modes = ((True, True), (True, False), (False, True), (False, False))
    floor = rules.contact_floor
    stages = [(frame, False)]
    lent = _lent_frame(spec, rules, frame, floor)
    if lent is not None:
        stages += [(lent, False), (lent, True)]
    stages.append((frame, True))
    cache, ranks = {}, {}
    for (use_frame, link_room), (both_ways, reserve_all) in ((st, m) for st in stages for m in modes):
        if id(use_frame) not in cache:
            cache[id(use_frame)] = list(placements(spec, use_frame, floor, template.rows))
        if (id(use_frame), link_room) not in ranks:
            # A placement's width is fixed before routing (drawing.geometry.drawn_width): the
            # candidates are drawn narrowest first (among equal widths in their own order), so the
            # first that routes with every input a Metal2 escape is the one kept, and the wider
            # ones need not be drawn at all.
            ranked = []
            for k, placement in enumerate(cache[id(use_frame)]):
                try:
                    ranked.append((drawn_width(placement, spec.outputs, rules, use_frame, template, link_room),
                                   k, placement))
                except ReskewError as exc:
                    last_error = exc
            ranks[(id(use_frame), link_room)] = [p for _, _, p in sorted(ranked, key=lambda t: t[:2])]
        narrowest_pocketed = None
        for placement in ranks[(id(use_frame), link_room)]:
            for bias in (0, 1, -1):
                try:
                    geometry = draw(placement, spec.inputs, spec.outputs, rules, use_frame, template, bias,
                                    reserve_all, both_ways, link_room)
                except ReskewError as exc:
                    last_error = exc
                    continue
                if use_frame is not frame:
                    geometry.notes.append(f"pmos diffusion down to {use_frame.p_bottom:.3f} um (NW_c inside the "
                                          f"well edge; the frame's {frame.p_bottom:.3f}): the short nmos row lends "
                                          "its room, so the pmos folds less")
                if not pocketed_inputs(geometry, rules):
                    return placement, geometry
                if narrowest_pocketed is None:
                    narrowest_pocketed = (placement, geometry)
                break
        if narrowest_pocketed is not None:
            return narrowest_pocketed
    raise last_error


def _lent_frame(spec, rules: Rules, frame, floor: float):
    """The frame with the pmos lent the room a short nmos row leaves
    (`lend_to_pmos`), if the p network then folds less; else None.  The nmos
    row's height is its tallest finger, or the contact floor where a finger
    under it is drawn as a dog-bone."""
    from .placement.euler import finger_counts, network_folds
    from .placement.row import lend_to_pmos

    p_fold = network_folds(spec, frame)[1]
    counts = finger_counts(spec, frame, floor)
    n_fingers = [rules.snap_up(d.width / counts[d.name]) for d in spec.devices if d.kind == "n"]
    if p_fold == 1 or not n_fingers:
        return None
    n_extent = max(max(n_fingers), floor if min(n_fingers) < floor - 1e-9 else 0.0)
    lent = lend_to_pmos(frame, rules, n_extent)
    if lent is not frame and network_folds(spec, lent)[1] < p_fold:
        return lent
    return None


def write(built: BuiltCell, out: Path = BUILD) -> tuple[Path, Path]:
    from .drawing.gds import write_gds

    gds = out / "gds" / f"{built.name}.gds"
    cdl = out / "cdl" / f"{built.name}.cdl"
    gds.parent.mkdir(parents=True, exist_ok=True)
    cdl.parent.mkdir(parents=True, exist_ok=True)
    write_gds(built.geometry, gds)
    cdl.write_text(built.cdl)
    return gds, cdl


def cell(function: str, skew: str = "ls", s: int = 1, drive: int = 1, height: int | None = None,
         rules: Rules | None = None, clocked: bool = False):
    """The cell as a gdsfactory Component (ports on its pins' Metal1).

    The IHP PDK of ihp-gdsfactory is activated if no PDK is active (gdsfactory
    needs one for ports; importing it takes about 16-26 s).
    """
    import gdsfactory as gf

    try:
        gf.get_active_pdk()
    except ValueError:
        import ihp

        ihp.PDK.activate()
    from .drawing.gds import add_to_layout, new_layout

    built = build(function, skew, s, drive, height, rules, clocked)
    layout = new_layout()
    kcell = add_to_layout(layout, built.geometry)
    c = gf.Component(built.name)
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        target = c.kcl.layer(info.layer, info.datatype)
        c.shapes(target).insert(kcell.shapes(li))
    dbu = layout.dbu
    for pin, boxes in built.geometry.pins.items():
        x0, y0, x1, y1 = boxes[0]
        c.add_port(name=pin, center=((x0 + x1) / 2 * dbu, (y0 + y1) / 2 * dbu),
                   width=round((x1 - x0) * dbu, 3), orientation=90, layer=(8, 0), port_type="electrical")
    c.info["cdl"] = built.cdl
    c.info["width_um"] = built.geometry.width / 1000
    return c


def build_request(request, rules: Rules | None = None) -> BuiltCell:
    """Build one cell of a library set (a reskew.library.Request)."""
    return build(request.function, request.skew, request.s, request.drive, rules=rules, clocked=request.clocked)
