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
    pin_use: dict = field(default_factory=dict)     # pin -> 'input' | 'output' | 'power' | 'ground'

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


def draw(placement: Placement, inputs, outputs, rules: Rules, frame: RowFrame,
         template: RowTemplate = RowTemplate()) -> CellGeometry:
    global GRID_NM
    r = rules
    g = nm(r.grid)
    GRID_NM = g
    if template.rows != 1:
        raise ReskewError(f"{placement.cell}: drawing of {template.rows}-row templates is not built yet")
    H = nm(r.row_height)
    site = nm(r.site_width)
    P = nm(frame.pitch)
    L = nm(max(r.Gat_a1, r.Gat_a2))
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

    # ---- x positions: strips of columns, then one crossing bar per output ----
    cols = []        # per strip: list of column x
    x = _snap(r.Act_b / 2 * 1000, g) + half_diff
    for k, strip in enumerate(placement.strips):
        if k:
            x += 2 * half_diff + nm(r.Act_b)
        xs = [x + i * P for i in range(len(strip.gates) + 1)]
        cols.append(xs)
        x = xs[-1]
    last_x = x
    if len(outputs) > 1:
        raise ReskewError(f"{placement.cell}: cells with {len(outputs)} outputs are not drawn yet")
    # centre of the output crossing bar: Metal1 and Via1 clear of the last column
    bar_x = last_x + _snap(max(strap_w + m1_sp, via + nm(r.V1_b)), g)
    m2_margin = _snap(r.Mn_b / 2 * 1000, g)     # Metal2 keeps half a space from the cell edge
    right = max(bar_x + strap_w // 2 + _snap(r.M1_b / 2 * 1000, g),
                bar_x + via // 2 + nm(r.Mn_c) + m2_margin,
                last_x + half_diff + _snap(r.Act_b / 2 * 1000, g))
    W = -(-right // site) * site
    geo.width = W

    # ---- y positions ----
    yn0 = nm(frame.n_bottom)
    yp1 = nm(frame.p_top)
    yn1_max = yn0 + nm(placement.n_height)
    yp0_min = yp1 - nm(placement.p_height)
    y_pad = (yn1_max + yp0_min) // 2 // g * g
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

    # ---- which diffusion nets need contacts ----
    net_cols = {}
    for si, strip in enumerate(placement.strips):
        for row, nets in (("n", strip.n_nets), ("p", strip.p_nets)):
            for j, net in enumerate(nets):
                net_cols.setdefault(net, []).append((row, si, j))

    def needs_contact(net):
        return net in SUPPLIES or net in outputs or len(net_cols[net]) > 1

    straps = {"n": [], "p": []}   # (net, x, y0, y1)
    gate_x = []                   # (input, x)
    for si, strip in enumerate(placement.strips):
        xs = cols[si]
        for i, gate in enumerate(strip.gates):
            x0, x1 = xs[i], xs[i + 1]
            wn, wp = nm(gate.n_width), nm(gate.p_width)
            ext_l = half_diff if i == 0 else 0
            ext_r = half_diff if i == len(strip.gates) - 1 else 0
            geo.add("Activ", (x0 - ext_l, yn0, x1 + ext_r, yn0 + wn))
            geo.add("Activ", (x0 - ext_l, yp1 - wp, x1 + ext_r, yp1))
            gx = (x0 + x1) // 2
            gate_x.append((gate.input, gx))
            geo.add("GatPoly", (gx - L // 2, yn0 - nm(r.Gat_c), gx - L // 2 + L, yp1 + nm(r.Gat_c)))
        for row, nets in (("n", strip.n_nets), ("p", strip.p_nets)):
            for j, net in enumerate(nets):
                if not needs_contact(net):
                    continue
                widths = [nm(strip.gates[k].n_width if row == "n" else strip.gates[k].p_width)
                          for k in (j - 1, j) if 0 <= k < len(strip.gates)]
                h = min(widths)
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
            links.append((name, xs_in))
    for k, (name, xs_in) in enumerate(links):
        for a_name, a in links[:k]:
            if not (xs_in[-1] < a[0] or a[-1] < xs_in[0]):
                raise ReskewError(f"{placement.cell}: inputs {a_name} and {name} both need a gap link over "
                                  f"the same columns; this router cannot draw that")
        for gx in xs_in:
            geo.add("Via1", _centred(gx, y_pad, via, via))
        geo.add("Metal2", (xs_in[0] - via // 2 - m2_end, y_pad - m2_w // 2,
                           xs_in[-1] + via // 2 + m2_end, y_pad - m2_w // 2 + m2_w))

    # ---- nets inside the nmos and pmos rows: Metal2 tracks ----
    out = outputs[0]
    tracks = {}
    for row in ("n", "p"):
        lo_lim = nm(r.rail_width / 2 + r.M1_b) if row == "n" else nm(frame.p_bottom) - (m1_end - cnt_enc)
        hi_lim = yn0 + nm(frame.n_budget) + (m1_end - cnt_enc) if row == "n" else H - nm(r.rail_width / 2 + r.M1_b)
        nets = sorted({s[0] for s in straps[row] if s[0] not in SUPPLIES})
        level = 0
        for net in nets:
            terms = [s for s in straps[row] if s[0] == net]
            if net == out:
                terms = terms + [(net, bar_x, None, None)]
            if len(terms) < 2:
                continue
            need = via + 2 * via_end1
            # Each strap is stretched, if short, to carry a Via1 and M1_d of area.
            min_len = max(need, _snap(r.M1_d / frame.strap_w * 1000, g))
            fixed = []
            for (n_, sx, y0, y1) in terms:
                if y0 is None:
                    fixed.append((sx, None, None))
                    continue
                if y1 - y0 < min_len:
                    grow = min_len - (y1 - y0)
                    if row == "n":
                        y0 = max(lo_lim, y0 - grow)
                        y1 = max(y1, y0 + min_len)
                    else:
                        y1 = min(hi_lim, y1 + grow)
                        y0 = min(y0, y1 - min_len)
                    if y1 > hi_lim or y0 < lo_lim:
                        raise ReskewError(f"{placement.cell}: no room for a Via1 on net {net}")
                fixed.append((sx, y0, y1))
            spans = [(a, b) for _, a, b in fixed if a is not None]
            lows = [a + need // 2 for a, _ in spans]
            highs = [b - need // 2 for _, b in spans]
            if row == "n":
                ty = max(lows) + level * (m2_w + m2_sp)
            else:
                ty = min(highs) - level * (m2_w + m2_sp)
            ty = ty // g * g
            if ty > min(highs) or ty < max(lows):
                raise ReskewError(f"{placement.cell}: net {net} has no common Metal2 track in the {row} row")
            level += 1
            xs_t = sorted(sx for sx, _, _ in fixed)
            # At the output bar (the rightmost terminal) the track ends with Mn_c
            # beside the Via1 and a pad gives the Mn_c1 endcaps above and below.
            right_end = nm(r.Mn_c) if xs_t[-1] == bar_x else m2_end
            if xs_t[-1] == bar_x:
                geo.add("Metal2", _centred(bar_x, ty, via + 2 * nm(r.Mn_c), via + 2 * m2_end, g))
            length = xs_t[-1] - xs_t[0] + via + m2_end + right_end
            min_m2 = _snap(r.Mn_d / (m2_w / 1000) * 1000, g)
            extra = max(0, min_m2 - length)
            x0 = max(m2_margin, xs_t[0] - via // 2 - m2_end - extra // 2 // g * g)
            x1 = x0 + length + extra
            if x1 > W - m2_margin:
                x0, x1 = x0 - (x1 - (W - m2_margin)), W - m2_margin
            if x0 < m2_margin:
                raise ReskewError(f"{placement.cell}: Metal2 track of {net} does not fit the cell")
            geo.add("Metal2", (x0, ty - m2_w // 2, x1, ty - m2_w // 2 + m2_w))
            for sx, _, _ in fixed:
                geo.add("Via1", _centred(sx, ty, via, via))
            # replace straps with stretched ones
            straps[row] = [s for s in straps[row] if s[0] != net] + \
                [(net, sx, y0, y1) for sx, y0, y1 in fixed if y0 is not None]
            tracks[(row, net)] = ty

    for row in ("n", "p"):
        for net, sx, y0, y1 in straps[row]:
            box = (sx - strap_w // 2, y0, sx - strap_w // 2 + strap_w, y1)
            geo.add("Metal1", box)
            if net in outputs:
                geo.add_pin(net, box)

    # ---- the output crossing bar ----
    tn, tp = tracks.get(("n", out)), tracks.get(("p", out))
    if tn is None or tp is None:
        raise ReskewError(f"{placement.cell}: output {out} is missing from a diffusion row")
    bar = (bar_x - strap_w // 2, tn - via // 2 - via_end1, bar_x - strap_w // 2 + strap_w, tp + via // 2 + via_end1)
    geo.add("Metal1", bar)
    geo.add_pin(out, bar)
    geo.labels[out] = (bar_x, y_pad)
    geo.pin_use[out] = "output"
    for y in (tn, tp):
        geo.add("Via1", _centred(bar_x, y, via, via))

    for pin, boxes in geo.pins.items():
        for b in boxes:
            geo.add("Metal1.pin", b)
    return geo
