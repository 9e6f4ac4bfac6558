"""Cell geometry from a placement, every dimension from the rule table.

Scheme of one row (bottom to top): VSS rail over a p+ substrate tie; nmos
diffusion; the gap with one gate contact per poly column; pmos diffusion
(its NWell edge fixed library-wide, as the kit's cells have it); VDD rail
over an n+ well tie.  Diffusion columns that carry a supply get a Metal1
strap to their rail.  The output crosses from nmos to pmos on a Metal1 bar
beyond the last column (clear of every gate pad); within the nmos or pmos
rows, the columns of one net are joined by a Metal2 track with Via1 on each
strap.  Copies of one input on neighbouring gates are joined by a Metal1
bridge; copies further apart by a Metal2 link in the gap.

Coordinates are integers in database units (1 nm).
"""

from __future__ import annotations

import itertools
import math
from dataclasses import dataclass, field

from .. import ReskewError
from ..placement.euler import Placement
from ..placement.row import RowFrame, RowTemplate
from ..rules import Rules

SUPPLIES = ("VSS", "VDD")


def nm(um: float) -> int:
    return int(round(um * 1000))


@dataclass
class CellGeometry:
    name: str
    width: int
    height: int
    shapes: dict = field(default_factory=dict)      # layer -> [(x0, y0, x1, y1)]
    pins: dict = field(default_factory=dict)        # pin -> [(x0, y0, x1, y1)] on Metal1
    labels: dict = field(default_factory=dict)      # pin -> (x, y)
    # more labels of a pin drawn in separate pieces joined only outside the cell (the upper VSS rail of a
    # two-row cell): [(pin, (x, y))]; the GDS labels every piece so a reader of the metal alone sees its net
    rail_labels: list = field(default_factory=list)
    pin_use: dict = field(default_factory=dict)     # pin -> 'input' | 'output' | 'power' | 'ground'
    notes: list = field(default_factory=list)       # what the drawing had to do beyond the plain scheme

    def add(self, layer: str, box):
        x0, y0, x1, y1 = box
        if x1 <= x0 or y1 <= y0:
            raise ReskewError(f"{self.name}: empty {layer} shape {box}")
        self.shapes.setdefault(layer, []).append((x0, y0, x1, y1))

    def add_pin(self, pin: str, box):
        self.pins.setdefault(pin, []).append(box)


GRID_NM = 5  # replaced per call by the rule table's grid (see draw)


def _centred(cx: int, cy: int, w: int, h: int, g: int | None = None):
    """A w x h box about (cx, cy), corners kept on the grid."""
    g = g or GRID_NM
    x0 = cx - (w // 2) // g * g
    y0 = cy - (h // 2) // g * g
    return (x0, y0, x0 + w, y0 + h)


def _snap(v: float, g: int) -> int:
    return int(math.ceil(v / g - 1e-9)) * g


class Metal2Plan:
    """Metal2 and Via1 shapes with their nets, so that each new track or link
    is placed only where it keeps Mn_b (and V1_b) from every other net."""

    def __init__(self, m2_space, via_space, width, height, margin):
        self.rects, self.vias = [], []
        self.reserved = []   # (net, box): kept free for a router's Via1 landing on a pin
        self.m2_space, self.via_space = m2_space, via_space
        self.box = (margin, margin, width - margin, height - margin)

    @staticmethod
    def _near(a, b, space):
        # max(dx1, dx2) < space and max(dy1, dy2) < space, without the max() calls (hot path)
        return (a[0] - b[2] < space and b[0] - a[2] < space
                and a[1] - b[3] < space and b[1] - a[3] < space)

    def fits(self, net, rects, vias) -> bool:
        space = self.m2_space
        for r_ in rects:
            if r_[0] < self.box[0] or r_[2] > self.box[2] or r_[1] < self.box[1] or r_[3] > self.box[3]:
                return False
            for n, o in self.rects + self.reserved:
                if self._near(r_, o, space):
                    touching = (r_[0] - o[2] <= 0 and o[0] - r_[2] <= 0
                                and r_[1] - o[3] <= 0 and o[1] - r_[3] <= 0)
                    if not (n == net and touching):
                        return False
        return not any(self._near(v, o, self.via_space) for v in vias for n, o in self.vias if o != v)

    def add(self, net, rects, vias):
        self.rects += [(net, r_) for r_ in rects]
        self.vias += [(net, v) for v in vias if (net, v) not in self.vias]

    def remove(self, net, rects, vias):
        for r_ in rects:
            self.rects.remove((net, r_))
        for v in vias:
            if (net, v) in self.vias:
                self.vias.remove((net, v))


def draw(placement: Placement, inputs, outputs, rules: Rules, frame: RowFrame,
         template: RowTemplate = RowTemplate(), pad_bias: int = 0, reserve_all_pads: bool = True,
         reserve_both_ways: bool = True, link_room: bool = False) -> CellGeometry:
    """Draw a placement; pad_bias -1/0/+1 puts the gate-contact row low, in the
    middle or high in the gap (more room for the pmos or the nmos row's tracks).
    link_room: every diffusion column between two gates of different inputs, one
    of them Metal2-linked, is widened to the pitch two link stubs need side by
    side (`_link_stub_pitch`); the synthesiser asks for it only where no drawing
    routes without it.

    A two-row template (VSS, VDD, VSS) draws the placement in the lower row and
    its mirror image about the shared VDD rail in the upper row: the two rows
    are parallel copies of the whole gate.  Each poly gate runs straight on
    through the middle rail (the n+ well tie is cut where it crosses), so an
    input is one poly line over both rows; each output rises on Metal2 over its
    crossing bar into the other row."""
    if template.rows == 1:
        if template.rails != ("VSS", "VDD"):
            raise ReskewError(f"{placement.cell}: a one-row template has rails VSS, VDD (bottom to top)")
        return _draw_row(placement, inputs, outputs, rules, frame, pad_bias, reserve_all_pads,
                         reserve_both_ways, shared_top=False, link_room=link_room)
    if template.rows == 2 and template.rails == ("VSS", "VDD", "VSS"):
        try:
            row = _draw_row(placement, inputs, outputs, rules, frame, pad_bias, reserve_all_pads,
                            reserve_both_ways, shared_top=True, link_room=link_room)
            return _stack_mirrored(row)
        except ReskewError as exc:
            return _stack_split_links(placement, inputs, outputs, rules, frame, pad_bias, reserve_all_pads,
                                      reserve_both_ways, exc, link_room)
    raise ReskewError(f"{placement.cell}: row template {template.rows} rows {'/'.join(template.rails)} "
                      "is not drawn (two rows must be VSS, VDD, VSS)")


def _stack_split_links(placement, inputs, outputs, rules, frame, pad_bias, reserve_all_pads,
                       reserve_both_ways, first_error, link_room=False) -> CellGeometry:
    """Two rows whose Metal2 input links are shared out between them.

    Every poly gate runs through both rows, so two gates of one input need
    joining only once in the cell: each link is drawn in one row, which frees
    Metal2 room in both for the row tracks.  Tried only where the mirrored
    pair (every link in both rows) does not route, so a cell that routed that
    way is drawn as before.  The rows differ only in their links (and what
    they let the tracks do); rails, ties, wells and devices stay mirror images."""
    linked = _linked_inputs(placement)
    if len(linked) < 2:
        raise first_error
    drawn, last = {}, first_error

    def row_with(subset):
        if subset not in drawn:
            try:
                drawn[subset] = _draw_row(placement, inputs, outputs, rules, frame, pad_bias, reserve_all_pads,
                                          reserve_both_ways, shared_top=True, link_inputs=set(subset),
                                          link_room=link_room)
            except ReskewError as exc:
                drawn[subset] = exc
        return drawn[subset]

    for k in range(len(linked) // 2, 0, -1):
        for lower_links in itertools.combinations(linked, k):
            upper_links = tuple(n_ for n_ in linked if n_ not in lower_links)
            for a, b in ((lower_links, upper_links), (upper_links, lower_links)):
                lower, upper = row_with(a), row_with(b)
                if isinstance(lower, ReskewError) or isinstance(upper, ReskewError):
                    last = lower if isinstance(lower, ReskewError) else upper
                    continue
                geo = _stack_pair(lower, upper)
                geo.notes.append(f"input links drawn once: {', '.join(a) or 'none'} in the lower row, "
                                 f"{', '.join(b) or 'none'} in the upper (the mirrored pair has no Metal2 room)")
                return geo
    raise ReskewError(f"{last} (also with the input links shared out between the two rows)")


def _link_stub_pitch(r: Rules, g: int) -> int:
    """Gate-to-gate pitch at which a link's Metal2 stub over one gate pad (Via1
    with Mn_c1 endcaps both ways) keeps Mn_b from the same over its neighbour."""
    return _snap((r.V1_a + 2 * r.Mn_c1 + r.Mn_b) * 1000, g)


def _linked_inputs(placement: Placement) -> tuple[str, ...]:
    """Inputs whose gates are not neighbours, so that a Metal2 link joins them."""
    order = [g.input for s_ in placement.strips for g in s_.gates]
    out = []
    for name in dict.fromkeys(order):
        at = [k for k, i in enumerate(order) if i == name]
        if len(at) > 1 and any(b - a > 1 for a, b in zip(at, at[1:])):
            out.append(name)
    return tuple(out)


def _stack_pair(lower: CellGeometry, upper: CellGeometry) -> CellGeometry:
    """Two rows of one placement: `lower` as drawn, `upper` mirrored above it."""
    if lower.width != upper.width:
        raise ReskewError(f"{lower.name}: rows of different widths")
    H = lower.height

    def flip(b):
        return (b[0], 2 * H - b[3], b[2], 2 * H - b[1])

    geo = CellGeometry(lower.name, lower.width, 2 * H, pin_use=dict(lower.pin_use), labels=dict(lower.labels),
                       notes=[f"lower row: {n_}" for n_ in lower.notes] + [f"upper row: {n_}" for n_ in upper.notes])
    # the upper row's supply rail (VSS at the top) is a rail of its own: it gets its own label
    geo.rail_labels = [(pin, (x, 2 * H - y)) for pin, (x, y) in upper.labels.items()
                       if upper.pin_use.get(pin) in ("power", "ground") and 2 * H - y != y]
    for layer in dict.fromkeys(list(lower.shapes) + list(upper.shapes)):
        if layer == "prBoundary":
            continue
        geo.shapes[layer] = list(lower.shapes.get(layer, [])) + [flip(b) for b in upper.shapes.get(layer, [])]
    geo.shapes["prBoundary"] = [(0, 0, lower.width, 2 * H)]
    for pin in dict.fromkeys(list(lower.pins) + list(upper.pins)):
        geo.pins[pin] = list(lower.pins.get(pin, [])) + [flip(b) for b in upper.pins.get(pin, [])]
    return geo


def _stack_mirrored(row: CellGeometry) -> CellGeometry:
    """The row and its mirror image about its top (VDD) rail, as one cell."""
    H = row.height

    def flip(b):
        return (b[0], 2 * H - b[3], b[2], 2 * H - b[1])

    geo = CellGeometry(row.name, row.width, 2 * H, pin_use=dict(row.pin_use), labels=dict(row.labels),
                       notes=list(row.notes))
    # a supply rail mirrored to a rail of its own (VSS at the bottom -> VSS at the top) gets its own label
    geo.rail_labels = [(pin, (x, 2 * H - y)) for pin, (x, y) in row.labels.items()
                       if row.pin_use.get(pin) in ("power", "ground") and 2 * H - y != y]
    for layer, boxes in row.shapes.items():
        if layer == "prBoundary":
            continue
        geo.shapes[layer] = list(boxes) + [flip(b) for b in boxes]
    geo.shapes["prBoundary"] = [(0, 0, row.width, 2 * H)]
    for pin, boxes in row.pins.items():
        geo.pins[pin] = list(boxes) + [flip(b) for b in boxes]
    return geo


@dataclass
class XLayout:
    """Where things lie across a row, fixed before any routing: the cell width, the output
    bars, each strip's column and gate-centre x, the dog-bone columns per row."""
    width: int
    bars: dict
    cols: list
    centres: list
    bones: dict
    needs_contact: object
    floor: int
    notes: list


def _x_layout(placement: Placement, outputs, rules: Rules, frame: RowFrame, shared_top: bool,
              link_room: bool) -> XLayout:
    """The x positions of a row: [left output bar] strips of columns [right output bar]."""
    r = rules
    g = nm(r.grid)
    site = nm(r.site_width)
    cnt = nm(r.Cnt_a)
    cnt_enc = nm(r.Cnt_c)
    strap_w = nm(frame.strap_w)
    m1_sp = nm(r.M1_b)
    via = nm(r.V1_a)
    m2_w = max(nm(r.Mn_a), via + 2 * nm(r.Mn_c))
    m2_end = nm(r.Mn_c1)
    m2_sp = nm(r.Mn_b)
    half_diff = cnt // 2 + cnt_enc  # column centre to Activ end
    tie_piece = 0
    # ---- x positions: [left output bar] strips of columns [right output bar] ----
    if len(outputs) > 2:
        raise ReskewError(f"{placement.cell}: {len(outputs)} outputs; at most two crossing bars fit a row")
    m2_margin = _snap(r.Mn_b / 2 * 1000, g)     # Metal2 keeps half a space from the cell edge
    bar_gap = _snap(max(strap_w + m1_sp, via + nm(r.V1_b)), g)   # bar to the nearest column centre
    bar_edge = max(strap_w // 2 + _snap(r.M1_b / 2 * 1000, g),  # bar centre to the cell edge
                   via // 2 + nm(r.Mn_c) + m2_margin)
    if shared_top:   # a riser over the bar keeps Mn_b from any track ending at the nearest column
        bar_gap = max(bar_gap, _snap(via / 2 + m2_end + m2_sp + m2_w / 2, g))
    bars = {}                                    # output -> bar x
    left_margin = _snap(r.Act_b / 2 * 1000, g) + half_diff
    if len(outputs) == 2:
        bars[outputs[1]] = bar_edge
        left_margin = max(left_margin, bar_edge + bar_gap)
    if shared_top:
        # the well tie left of the first gate (cut at the gate) keeps Act_d
        tie_piece = _snap(r.Act_d / (2 * frame.tie_half) * 1000, g)
        first = placement.strips[0].gates[0]
        first_pitch = _snap((r.Cnt_a + 2 * r.Cnt_f + first.length) * 1000, g)
        left_margin = max(left_margin, tie_piece + nm(r.Gat_d) + (nm(first.length) // 2) // g * g
                          + (nm(first.length) - (nm(first.length) // 2) // g * g) - first_pitch // 2)
    # ---- which diffusion nets need contacts, and which of those are dog-bones ----
    net_cols = {}
    for si, strip in enumerate(placement.strips):
        for row, nets in (("n", strip.n_nets), ("p", strip.p_nets)):
            for j, net in enumerate(nets):
                net_cols.setdefault(net, []).append((row, si, j))

    def needs_contact(net):
        return net is not None and (net in SUPPLIES or net in outputs or len(net_cols[net]) > 1)

    floor = nm(r.contact_floor)

    def row_width(gate, row):
        return nm(gate.n_width if row == "n" else gate.p_width)

    def bone(strip, row, j) -> bool:
        """A contacted column whose narrower neighbouring finger is under the contact floor:
        its Activ is widened to the floor around the contact only (a dog-bone)."""
        nets = strip.n_nets if row == "n" else strip.p_nets
        widths = [row_width(strip.gates[k], row) for k in (j - 1, j) if 0 <= k < len(strip.gates)]
        widths = [w for w in widths if w > 0]
        return needs_contact(nets[j]) and bool(widths) and min(widths) < floor

    # A gate whose finger under the floor meets a dog-bone column moves Gat_d clear of the bone
    # (the bone is Cnt_c beyond the contact, which is Cnt_f from the poly: Gat_d may want more).
    bone_extra = max(0, nm(r.Gat_d) + cnt_enc - nm(r.Cnt_f))
    bones = {"n": set(), "p": set()}          # (strip, column) of each dog-bone
    cols = []        # per strip: list of column x
    centres = []     # per strip: list of gate centre x
    x = left_margin
    linked = set(_linked_inputs(placement)) if link_room else set()
    spread = []
    for k, strip in enumerate(placement.strips):
        if k:
            x += 2 * half_diff + nm(r.Act_b)
        for row in ("n", "p"):
            bones[row] |= {(k, j) for j in range(len(strip.gates) + 1) if bone(strip, row, j)}
        xs, gcs = [x], []
        for i, gate in enumerate(strip.gates):   # contacted pitch for each gate's own length
            pitch = _snap((r.Cnt_a + 2 * r.Cnt_f + gate.length) * 1000, g)
            # a gate beside one of another input, either linked: both gates take the stub pitch
            # (each stays centred between its contact columns), so their centres are that far apart
            beside = [strip.gates[j] for j in (i - 1, i + 1) if 0 <= j < len(strip.gates)]
            if any(o.input != gate.input and {gate.input, o.input} & linked for o in beside):
                if _link_stub_pitch(r, g) > pitch:
                    spread.append(gate.input)
                pitch = max(pitch, _link_stub_pitch(r, g))
            extra = [bone_extra if any((k, j) in bones[row] and 0 < row_width(gate, row) < floor
                                       for row in ("n", "p")) else 0 for j in (i, i + 1)]
            gcs.append(xs[-1] + extra[0] + pitch // 2)
            xs.append(xs[-1] + pitch + extra[0] + extra[1])
        cols.append(xs)
        centres.append(gcs)
        x = xs[-1]
    last_x = x
    notes = []
    if spread:
        notes.append(f"{len(spread)} gates beside a linked input spread from the contacted pitch to "
                     f"{_link_stub_pitch(r, g)} nm, the pitch of two link stubs (no Metal2 room otherwise)")
    bars[outputs[0]] = last_x + bar_gap
    right = max(bars[outputs[0]] + bar_edge, last_x + half_diff + _snap(r.Act_b / 2 * 1000, g))
    if shared_top:
        last = placement.strips[-1].gates[-1]
        last_pitch = _snap((r.Cnt_a + 2 * r.Cnt_f + last.length) * 1000, g)
        right = max(right, last_x - last_pitch // 2 + nm(last.length) + nm(r.Gat_d) + tie_piece)
    W = -(-right // site) * site
    return XLayout(W, bars, cols, centres, bones, needs_contact, floor, notes)


def drawn_width(placement: Placement, outputs, rules: Rules, frame: RowFrame,
                template: RowTemplate = RowTemplate(), link_room: bool = False) -> int:
    """The width (nm) `draw` gives this placement when it routes: the x layout is fixed
    before routing, so candidates can be ranked by width without drawing them."""
    return _x_layout(placement, outputs, rules, frame, template.rows == 2, link_room).width


def _draw_row(placement: Placement, inputs, outputs, rules: Rules, frame: RowFrame, pad_bias: int,
              reserve_all_pads: bool, reserve_both_ways: bool, shared_top: bool,
              link_inputs: set | None = None, link_room: bool = False) -> CellGeometry:
    """One row.  shared_top: the row's VDD rail is shared with a mirrored copy
    above (gates run through it, outputs rise over it on Metal2).  link_room:
    see `draw` (every linked input of the placement counts, whichever row
    draws its link, so that the two rows of a cell keep one set of columns)."""
    global GRID_NM
    r = rules
    g = nm(r.grid)
    GRID_NM = g
    template = RowTemplate()
    H = nm(r.row_height)
    site = nm(r.site_width)
    cnt = nm(r.Cnt_a)
    cnt_sp = nm(r.Cnt_b)
    cnt_enc = nm(r.Cnt_c)
    strap_w = nm(frame.strap_w)
    m1_end = nm(r.M1_c1)
    m1_sp = nm(r.M1_b)
    via = nm(r.V1_a)
    via_end1 = nm(r.V1_c1)           # Metal1 endcap over Via1
    m2_w = max(nm(r.Mn_a), via + 2 * nm(r.Mn_c))
    m2_end = nm(r.Mn_c1)
    m2_sp = nm(r.Mn_b)
    half_diff = cnt // 2 + cnt_enc  # column centre to Activ end

    geo = CellGeometry(placement.cell, 0, H)
    rails = template.rails

    m2_margin = _snap(r.Mn_b / 2 * 1000, g)     # Metal2 keeps half a space from the cell edge
    xl = _x_layout(placement, outputs, rules, frame, shared_top, link_room)
    geo.notes += xl.notes
    bars, cols, centres, bones = dict(xl.bars), xl.cols, xl.centres, xl.bones
    needs_contact, floor, W = xl.needs_contact, xl.floor, xl.width
    geo.width = W

    # ---- y positions ----
    yn0 = nm(frame.n_bottom)
    yp1 = nm(frame.p_top)
    # the rows' Activ reaches the contact floor where a dog-bone is drawn
    yn1_max = yn0 + max(nm(placement.n_height), floor if bones["n"] else 0)
    yp0_min = yp1 - max(nm(placement.p_height), floor if bones["p"] else 0)
    pad_h_ = nm(frame.pad_h)
    pad_reach = _snap(r.M1_c1 * 1000 - r.Cnt_c * 1000 + r.M1_b * 1000, g) + pad_h_ - (pad_h_ // 2) // g * g
    lowest, highest = yn1_max + pad_reach, yp0_min - pad_reach
    if highest < lowest:
        raise ReskewError(f"{placement.cell}: the gap between the diffusions is too small for the gate contacts")
    y_pad = {0: (lowest + highest) // 2 // g * g, -1: -(-lowest // g) * g, 1: highest // g * g}[pad_bias]
    pad_w, pad_h = nm(frame.pad_w), nm(frame.pad_h)
    tie = nm(frame.tie_half)
    rail = nm(r.rail_width)
    well = nm(r.nwell_edge)

    # ---- rails, ties, wells ----
    for y, net in ((0, rails[0]), (H, rails[1])):
        geo.add("Metal1", (0, y - rail // 2, W, y + rail // 2))
        geo.add_pin(net, (0, y - rail // 2, W, y + rail // 2))
        geo.labels[net] = (W // 2, y)
        geo.pin_use[net] = "ground" if net == "VSS" else "power"
        if not (shared_top and y == H):      # a shared rail's tie is cut by the gates: drawn below
            geo.add("Activ", (0, y - tie, W, y + tie))
            for k in range(W // site):
                cx = k * site + site // 2
                geo.add("Cont", _centred(cx, y, cnt, cnt))
        if net == "VSS":
            ext = nm(r.pSD_c1)
            geo.add("pSD", (-ext, y - tie - ext, W + ext, y + tie + ext))
        else:
            ext = nm(r.NW_e)
            geo.add("NWell", (-ext, well, W + ext, y + tie + ext))
    # pmos implant: encloses pmos Activ and gates, stops pSD_d1 short of the n+ well tie
    psd_x = nm(r.pSD_c) - _snap(r.Act_b / 2 * 1000, g)
    geo.add("pSD", (-psd_x, yp0_min - max(nm(r.pSD_i), nm(r.pSD_c)), W + psd_x, H - tie - nm(r.pSD_d1)))
    geo.add("prBoundary", (0, 0, W, H))

    straps = {"n": [], "p": []}   # (net, x, y0, y1)
    gate_x = []                   # (input, x)
    poly_cols = []                # (x0, x1) of each gate's poly
    for si, strip in enumerate(placement.strips):
        xs = cols[si]
        for i, gate in enumerate(strip.gates):
            x0, x1 = xs[i], xs[i + 1]
            gx = centres[si][i]
            gates = strip.gates
            Lg = nm(gate.length)
            poly_x0 = gx - (Lg // 2) // g * g
            for row, width in (("n", gate.n_width), ("p", gate.p_width)):
                if not width:
                    continue          # a hole: no device of this row under this gate

                def has(k, row=row):
                    return 0 <= k < len(gates) and (gates[k].n_width if row == "n" else gates[k].p_width) > 0

                # beyond each gate edge: to the column, and at least Act_c at the
                # gate's full width (the neighbour may be narrower)
                act_c = nm(r.Act_c)
                ext_l = max(0 if has(i - 1) else half_diff, act_c - (poly_x0 - x0))
                ext_r = max(0 if has(i + 1) else half_diff, act_c - (x1 - poly_x0 - Lg))
                w = nm(width)
                geo.add("Activ", (x0 - ext_l, yn0, x1 + ext_r, yn0 + w) if row == "n"
                        else (x0 - ext_l, yp1 - w, x1 + ext_r, yp1))
            gate_x.append((gate.input, gx))
            poly_half = (cnt + 2 * nm(r.Cnt_d)) // 2
            y_lo = yn0 - nm(r.Gat_c) if gate.n_width else y_pad - poly_half
            y_hi = yp1 + nm(r.Gat_c) if gate.p_width else y_pad + poly_half
            if shared_top:
                if not gate.p_width:
                    raise ReskewError(f"{placement.cell}: a gate without a pmos device cannot run through "
                                      "the shared rail")
                y_hi = H                      # on through the rail into the mirrored row
            poly_cols.append((poly_x0, poly_x0 + Lg))
            geo.add("GatPoly", (poly_x0, y_lo, poly_x0 + Lg, y_hi))
        for row, nets in (("n", strip.n_nets), ("p", strip.p_nets)):
            for j, net in enumerate(nets):
                if not needs_contact(net):
                    continue
                widths = [nm(strip.gates[k].n_width if row == "n" else strip.gates[k].p_width)
                          for k in (j - 1, j) if 0 <= k < len(strip.gates)]
                widths = [w for w in widths if w > 0]
                h = min(widths)
                if (si, j) in bones[row]:
                    h = floor     # the dog-bone: Activ to the contact floor around the contact only
                    geo.add("Activ", (xs[j] - half_diff, yn0, xs[j] + half_diff, yn0 + h) if row == "n"
                            else (xs[j] - half_diff, yp1 - h, xs[j] + half_diff, yp1))
                lo = yn0 if row == "n" else yp1 - h
                count = max(1, (h - 2 * cnt_enc + cnt_sp) // (cnt + cnt_sp))
                span = count * cnt + (count - 1) * cnt_sp
                start = lo + (h - span) // 2 // g * g
                if start - lo < cnt_enc:
                    raise ReskewError(f"{placement.cell}: diffusion {h} nm too narrow for a contact")
                for c in range(count):
                    y = start + c * (cnt + cnt_sp)
                    geo.add("Cont", (xs[j] - cnt // 2, y, xs[j] - cnt // 2 + cnt, y + cnt))
                y0, y1 = start - m1_end, start + span + m1_end
                if net in SUPPLIES:
                    if row == "n":
                        y0 = 0
                    else:
                        y1 = H
                straps[row].append((net, xs[j], y0, y1))

    if shared_top:
        _cut_tie(geo, r, g, W, H, tie, poly_cols)

    # ---- gate pads, bridges and links ----
    poly_pad = cnt + 2 * nm(r.Cnt_d)
    by_input = {}
    for name, gx in gate_x:
        by_input.setdefault(name, []).append(gx)
        geo.add("GatPoly", _centred(gx, y_pad, poly_pad, poly_pad))
        geo.add("Cont", _centred(gx, y_pad, cnt, cnt))
        pad = _centred(gx, y_pad, pad_w, pad_h)
        geo.add("Metal1", pad)
        geo.add_pin(name, pad)
    links = []
    for name, xs_in in by_input.items():
        xs_in.sort()
        geo.pin_use[name] = "input"
        geo.labels[name] = (xs_in[0], y_pad)
        if len(xs_in) == 1:
            continue
        order = [gx for _, gx in sorted(gate_x, key=lambda t: t[1])]
        adjacent = all(order.index(b) - order.index(a) == 1 for a, b in zip(xs_in, xs_in[1:]))
        if adjacent:
            first = _centred(xs_in[0], y_pad, pad_w, pad_h)
            last = _centred(xs_in[-1], y_pad, pad_w, pad_h)
            bridge = (first[0], first[1], last[2], last[3])
            geo.add("Metal1", bridge)
            geo.add_pin(name, bridge)
        else:
            if link_inputs is None or name in link_inputs:   # else the other row links them
                links.append((name, xs_in))
    # ---- Metal2: input links and row tracks, placed against what is there ----
    m2 = Metal2Plan(m2_sp, nm(r.V1_b), W, H, m2_margin)
    # Over every gate pad, room for a router's Via1 with its Metal2 landing in
    # either direction (Via1 + Mn_c1 endcaps, both ways) that no other net may crowd.
    # (All pads, or where that leaves no room, one pad per input; a landing both
    # ways, or where that leaves no room, the horizontal one only.)
    reserved_inputs = set()
    for name, gx in gate_x:
        if reserve_all_pads or name not in reserved_inputs:
            tall = via + 2 * m2_end if reserve_both_ways else m2_w
            m2.reserved.append((name, _centred(gx, y_pad, via + 2 * m2_end, tall, g)))
            reserved_inputs.add(name)
    if shared_top:
        # each output's riser: Metal2 over its crossing bar from the gate-contact
        # row to the shared rail (the mirrored row's riser continues it)
        for out, bx in bars.items():
            x0 = bx - m2_w // 2 // g * g
            m2.rects.append((out, (x0, y_pad, x0 + m2_w, H)))
    pitch2 = m2_w + m2_sp
    # Nested links: innermost first, at the pad row or at levels alternating
    # above and below it; a level's stubs must not cross a link already drawn.
    for name, xs_in in sorted(links, key=lambda t: t[1][-1] - t[1][0]):
        for k in range(0, 9):
            level = (k + 1) // 2 * (1 if k % 2 else -1)
            y = y_pad + level * pitch2
            rects = [(xs_in[0] - via // 2 - m2_end, y - m2_w // 2, xs_in[-1] + via // 2 + m2_end, y - m2_w // 2 + m2_w)]
            for gx in xs_in:
                if level:
                    # a stub from the pad's Via1 to the link: endcaps on its sides,
                    # so it ends Mn_c past the Via1 at the pad and keeps the gap clear
                    stub_w = via + 2 * m2_end
                    if level > 0:
                        y0s, y1s = y_pad - via // 2 - nm(r.Mn_c), y + m2_w // 2
                    else:
                        y0s, y1s = y - m2_w // 2, y_pad - via // 2 + via + nm(r.Mn_c)
                    rects.append((gx - stub_w // 2 // g * g, y0s, gx - stub_w // 2 // g * g + stub_w, y1s))
            vias = [_centred(gx, y_pad, via, via, g) for gx in xs_in]
            if m2.fits(name, rects, vias):
                m2.add(name, rects, vias)
                break
        else:
            raise ReskewError(f"{placement.cell}: no Metal2 level free for the link of input {name}")

    # Row nets: each net's track is the free y nearest its rail at which every
    # terminal strap can be stretched (within the row's Metal1 limits) to hold a Via1.
    need = via + 2 * via_end1
    min_len = max(need, _snap(r.M1_d / frame.strap_w * 1000, g))
    pad_lo, pad_hi = y_pad - pad_h // 2 - m1_sp, y_pad - pad_h // 2 + pad_h + m1_sp
    limits = {"n": (nm(r.rail_width / 2 + r.M1_b), pad_lo), "p": (pad_hi, H - nm(r.rail_width / 2 + r.M1_b))}
    mn_c = nm(r.Mn_c)
    area_len = _snap(r.Mn_d / (m2_w / 1000) * 1000, g)   # Metal2 length for Mn_d at the track width

    def track_options(row, net, terms):
        """Every way to draw this net's track, nearest the rail first."""
        lo_lim, hi_lim = limits[row]
        candidates = range(-(-(lo_lim + need // 2) // g) * g, hi_lim - need // 2 + 1, g)
        if row == "p":
            candidates = reversed(candidates)
        for ty in candidates:
            fixed = []
            for (_, sx, y0, y1) in terms:
                if y0 is None:
                    fixed.append((sx, None, None))
                    continue
                y0, y1 = min(y0, ty - need // 2), max(y1, ty + need // 2)
                if y1 - y0 < min_len:   # Metal1 area: grow toward the rail
                    if row == "n":
                        y0 = y1 - min_len
                    else:
                        y1 = y0 + min_len
                fixed.append((sx, y0, y1))
            if any(a_ is not None and (a_ < lo_lim or b_ > hi_lim) for _, a_, b_ in fixed):
                continue
            xs_t = sorted(sx for sx, _, _ in fixed)
            pads, ends = [], []
            for x_end in (xs_t[0], xs_t[-1]):
                at_bar = net in bars and x_end == bars[net]
                ends.append(mn_c if at_bar else m2_end)
                if at_bar:
                    pads.append(_centred(x_end, ty, via + 2 * mn_c, via + 2 * m2_end, g))
            length = xs_t[-1] - xs_t[0] + via + ends[0] + ends[1]
            extra = max(0, area_len - length)
            base = xs_t[0] - via // 2 - ends[0]
            vias = [_centred(sx, ty, via, via, g) for sx, _, _ in fixed]
            # Metal2 area: lengthen to the right, to the left, both ways, or thicken
            shapes = []
            for x0 in dict.fromkeys((base, base - extra, base - extra // 2 // g * g)):
                x0 = min(max(m2_margin, x0), W - m2_margin - length - extra)
                shapes.append((x0, ty - m2_w // 2, x0 + length + extra, ty - m2_w // 2 + m2_w))
            if extra:
                thick = _snap(r.Mn_d * 1e6 / length, 2 * g)
                shapes.append((base, ty - thick // 2, base + length, ty - thick // 2 + thick))
            for shape in shapes:
                yield ty, fixed, pads + [shape], vias

    def route_row(row, nets):
        """Place the row's tracks in some order of nets (backtracking over orders).

        Depth first over the orders in the order itertools.permutations gives
        them; an order's prefix that leaves a net no track is not extended
        (each net's track depends only on the nets placed before it), so the
        first order that routes is the one the plain walk over every
        permutation finds, without retrying the prefixes that failed."""
        def extend(placed, rest):
            if not rest:
                return placed
            for k, net in enumerate(rest):
                terms = [s_ for s_ in straps[row] if s_[0] == net]
                for ty, fixed, rects, vias in track_options(row, net, terms):
                    if m2.fits(net, rects, vias):
                        m2.add(net, rects, vias)
                        break
                else:
                    continue
                done = extend(placed + [(net, ty, fixed, rects, vias)], rest[:k] + rest[k + 1:])
                if done is not None:
                    return done
                m2.remove(net, rects, vias)
            return None

        placed = []
        for group in independent(row, nets):
            done = extend([], group)
            if done is None:
                for net, _, _, rects, vias in placed:
                    m2.remove(net, rects, vias)
                raise ReskewError(f"{placement.cell}: the {row} row nets {', '.join(nets)} find no free Metal2 tracks")
            placed += done
        return placed

    def independent(row, nets):
        """The nets in groups whose tracks cannot come within Mn_b of each other's
        (the x extent of every track option of a net, widened by the space, meets
        no other group's), each in the given order: the depth-first walk per group
        finds the same tracks as over all the nets, and a group that fails is not
        retried for every order of the others."""
        spans = []
        for net in nets:
            terms = [s_ for s_ in straps[row] if s_[0] == net]
            x0s, x1s = [], []
            for _, _, rects, _ in track_options(row, net, terms):
                x0s += [b[0] for b in rects]
                x1s += [b[2] for b in rects]
            if not x0s:                  # no option at all: the walk reports it
                return [list(nets)]
            spans.append([min(x0s) - m2_sp, max(x1s) + m2_sp, [net]])
        merged = []
        for a in sorted(spans, key=lambda t: t[0]):
            if merged and a[0] < merged[-1][1]:
                merged[-1][1] = max(merged[-1][1], a[1])
                merged[-1][2] += a[2]
            else:
                merged.append(a)
        groups = [[n_ for n_ in nets if n_ in m[2]] for m in merged]
        return sorted(groups, key=lambda grp: nets.index(grp[0]))

    m1_w = nm(r.M1_a)
    pad_y0 = _centred(0, y_pad, pad_w, pad_h)[1]

    def _route_with_jumpers(row, nets, straps, limits, route_row, first_error):
        """Route the row with some inner nets joined by a horizontal Metal1 jumper
        instead of a Metal2 track.  The jumper lies between the row's diffusion
        straps and the gate-contact row (M1_b from both), so the tracks of the
        other nets must keep their straps M1_b below (n) or above (p) it.
        Jumpered nets' spans must not share a column; larger sets are tried first."""
        terms = {n_: sorted(sx for s_n, sx, y0, _ in straps[row] if s_n == n_ and y0 is not None)
                 for n_ in nets}
        inner = [n_ for n_ in nets if n_ not in outputs and len(terms[n_]) >= 2]
        real = [s_ for s_ in straps[row] if s_[2] is not None]
        # as near the gate pads as M1_b allows: the most room for the tracks
        if row == "n":
            jy1 = pad_y0 - m1_sp
            jy0 = jy1 - m1_w
            room = jy0 - m1_sp >= max(s_[3] for s_ in real)
        else:
            jy0 = pad_y0 + pad_h + m1_sp
            jy1 = jy0 + m1_w
            room = jy1 + m1_sp <= min(s_[2] for s_ in real)
        if not room or not inner:
            raise first_error
        sets = []
        for k in range(len(inner), 0, -1):
            for chosen in itertools.combinations(inner, k):
                spans = sorted((terms[n_][0], terms[n_][-1]) for n_ in chosen)
                if all(a[1] < b[0] for a, b in zip(spans, spans[1:])):
                    sets.append(chosen)
        saved = limits[row]
        limits[row] = (saved[0], jy0 - m1_sp) if row == "n" else (jy1 + m1_sp, saved[1])
        try:
            for chosen in sets:
                try:
                    routed = route_row(row, [n_ for n_ in nets if n_ not in chosen])
                except ReskewError:
                    continue
                for n_ in chosen:
                    xs_j = terms[n_]
                    geo.add("Metal1", (xs_j[0] - strap_w // 2, jy0, xs_j[-1] - strap_w // 2 + strap_w, jy1))
                    straps[row][:] = [(sn, sx, min(y0, jy0), max(y1, jy1)) if sn == n_ and y0 is not None
                                      else (sn, sx, y0, y1) for sn, sx, y0, y1 in straps[row]]
                geo.notes.append(f"{row} row: {', '.join(chosen)} joined by Metal1 jumpers "
                                 "(no Metal2 room for every track)")
                return routed
        finally:
            limits[row] = saved
        raise ReskewError(f"{placement.cell}: the {row} row nets {', '.join(nets)} find no free Metal2 tracks, "
                          "with or without Metal1 jumpers")

    tracks = {}
    for row in ("n", "p"):
        nets = []
        for net in sorted({s_[0] for s_ in straps[row] if s_[0] not in SUPPLIES}):
            count = sum(1 for s_ in straps[row] if s_[0] == net) + (1 if net in bars else 0)
            if count >= 2:
                nets.append(net)
        for net in nets:
            if net in bars:
                straps[row].append((net, bars[net], None, None))
        try:
            routed = route_row(row, nets)
        except ReskewError as exc:
            # Only where Metal2 alone does not route (so every cell that routed
            # before is drawn as before): join some inner nets on Metal1 jumpers.
            routed = _route_with_jumpers(row, nets, straps, limits, route_row, exc)
        for net, ty, fixed, _, _ in routed:
            straps[row] = [s_ for s_ in straps[row] if s_[0] != net] + \
                [(net, sx, y0, y1) for sx, y0, y1 in fixed if y0 is not None]
            tracks[(row, net)] = ty
        straps[row] = [s_ for s_ in straps[row] if s_[2] is not None]
    for layer, boxes in (("Metal2", m2.rects), ("Via1", m2.vias)):
        for _, box in boxes:
            geo.add(layer, box)

    for row in ("n", "p"):
        for net, sx, y0, y1 in straps[row]:
            box = (sx - strap_w // 2, y0, sx - strap_w // 2 + strap_w, y1)
            geo.add("Metal1", box)
            if net in outputs:
                geo.add_pin(net, box)

    # ---- one crossing bar per output ----
    for out, bx in bars.items():
        tn, tp = tracks.get(("n", out)), tracks.get(("p", out))
        if tn is None or tp is None:
            raise ReskewError(f"{placement.cell}: output {out} is missing from a diffusion row")
        bar = (bx - strap_w // 2, tn - via // 2 - via_end1, bx - strap_w // 2 + strap_w, tp + via // 2 + via_end1)
        geo.add("Metal1", bar)
        geo.add_pin(out, bar)
        geo.labels[out] = (bx, y_pad)
        geo.pin_use[out] = "output"
        for y in (tn, tp):
            geo.add("Via1", _centred(bx, y, via, via))

    for pin, boxes in geo.pins.items():
        for b in boxes:
            geo.add("Metal1.pin", b)
    return geo


def _cut_tie(geo: CellGeometry, r: Rules, g: int, W: int, H: int, tie: int, poly_cols) -> None:
    """The n+ well tie under a shared VDD rail, cut Gat_d clear of every gate
    that runs through it.  Contacts: at the site centres where they fit (as in
    an uncut tie), else one centred in the piece; a contact keeps Cnt_c inside
    its piece, max(Cnt_f, Gat_d + Cnt_c) from the poly and half of Cnt_b from
    the cell edge (a neighbour's contact may sit as close on its side)."""
    cnt, site = nm(r.Cnt_a), nm(r.site_width)
    gap = nm(r.Gat_d)
    edge_clear = max(nm(r.Cnt_c), _snap(r.Cnt_b / 2 * 1000, g))
    pieces, x = [], 0
    for x0, x1 in sorted(poly_cols):
        pieces.append((x, x0 - gap, x > 0))
        x = x1 + gap
    pieces.append((x, W, x > 0))
    for a, b, cut_left in pieces:
        if b - a <= 0:
            continue
        cut_right = b < W
        if (b - a < nm(r.Act_a) or (b - a) * 2 * tie < r.Act_d * 1e6) and (cut_left and cut_right):
            continue            # too small for Activ between two gates: no tie there
        if b - a < nm(r.Act_a) or (b - a) * 2 * tie < r.Act_d * 1e6:
            raise ReskewError(f"{geo.name}: well-tie piece at the cell edge below Act_a / Act_d")
        geo.add("Activ", (a, H - tie, b, H + tie))
        lo = a + (nm(r.Cnt_c) if cut_left else edge_clear)
        hi = b - (nm(r.Cnt_c) if cut_right else edge_clear)
        if cut_left:
            lo = max(lo, a - gap + nm(r.Cnt_f))
        if cut_right:
            hi = min(hi, b + gap - nm(r.Cnt_f))
        centres = [k * site + site // 2 for k in range(W // site)]
        placed = [cx for cx in centres if lo <= cx - cnt // 2 and cx - cnt // 2 + cnt <= hi]
        if not placed and hi - lo >= cnt:
            placed = [(lo + hi) // 2 // g * g]
        for cx in placed:
            geo.add("Cont", _centred(cx, H, cnt, cnt))
