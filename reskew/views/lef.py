"""LEF macros written from a cell's layout (CellGeometry), never by hand.

Nets are traced through the drawn layers (diffusion = Activ less GatPoly,
GatPoly, Cont, Metal1, Via1, Metal2) with klayout.db regions, so that
  - each pin's PORT is every Metal1 (and Metal2) shape of its net;
  - OBS is every other Metal1/Metal2 shape (internal nets);
  - ANTENNAGATEAREA of an input is the gate area (GatPoly over Activ) its net
    drives, ANTENNADIFFAREA of an output the diffusion area on its net.
Rails (VDD/VSS) are POWER/GROUND with SHAPE ABUTMENT, as in the kit's LEF.
"""

from __future__ import annotations

import klayout.db as kdb

SITE = "CoreSite"
# The site of two-row cells (VSS, VDD, VSS): 0.48 x 7.56, declared by our LEF.
# OpenROAD places such a cell only on rows of this site, given to
# initialize_floorplan -additional_sites (ORFS: ADDITIONAL_SITES), and always
# on an R0 row (VSS below), so its rails meet the rows'.
DOUBLE_SITE = "rsm_DoubleSite"


def site_of(height: int, row_height: int = 3780) -> str:
    """The site a macro of this height (nm) stands on."""
    return DOUBLE_SITE if height == 2 * row_height else SITE


def _region(boxes) -> kdb.Region:
    r = kdb.Region()
    for b in boxes:
        r.insert(kdb.Box(*b))
    return r


def trace_nets(geo) -> dict:
    """pin -> {'Metal1': [boxes], 'Metal2': [boxes], 'gate_area': um2, 'diff_area': um2}."""
    sh = geo.shapes
    act, poly = _region(sh.get("Activ", [])), _region(sh.get("GatPoly", []))
    diff = (act - poly).merged()
    gate = (act & poly).merged()
    cont, via = _region(sh.get("Cont", [])), _region(sh.get("Via1", []))
    layers = {"diff": list(diff.each()), "poly": list(poly.merged().each()),
              "m1": list(_region(sh.get("Metal1", [])).merged().each()),
              "m2": list(_region(sh.get("Metal2", [])).merged().each())}
    nodes = [(k, i) for k, polys in layers.items() for i in range(len(polys))]
    parent = {n: n for n in nodes}

    def find(n):
        while parent[n] != n:
            parent[n] = parent[parent[n]]
            n = parent[n]
        return n

    def join(a, b):
        parent[find(a)] = find(b)

    def touching(kind, region):
        out = []
        for i, p in enumerate(layers[kind]):
            if not (kdb.Region(p) & region).is_empty():
                out.append((kind, i))
        return out

    for c in cont.each():
        cr = kdb.Region(c)
        below = touching("poly", cr) or touching("diff", cr)
        for a in below:
            for b in touching("m1", cr):
                join(a, b)
    for v in via.each():
        vr = kdb.Region(v)
        for a in touching("m1", vr):
            for b in touching("m2", vr):
                join(a, b)
    nets = {}
    for pin, boxes in geo.pins.items():
        pr = _region(boxes)
        roots = {find(n) for n in touching("m1", pr)}
        members = [n for n in nodes if find(n) in roots]
        m2 = [n for n in members if n[0] == "m2"]
        polys = kdb.Region()
        for k, i in members:
            if k == "poly":
                polys.insert(layers["poly"][i])
        diffs = kdb.Region()
        for k, i in members:
            if k == "diff":
                diffs.insert(layers["diff"][i])
        nets[pin] = {"m1": {i for k, i in members if k == "m1"}, "m2": {i for k, i in m2},
                     "gate_area": (gate & polys).area() / 1e6, "diff_area": diffs.area() / 1e6}
    return {"nets": nets, "layers": layers}


def _rects(poly: kdb.Polygon) -> list[kdb.Box]:
    """A merged polygon as rectangles (LEF RECTs)."""
    return [p.bbox() for p in kdb.Region(poly).decompose_trapezoids_to_region(
        kdb.Polygon.TD_simple).each()] if not poly.is_box() else [poly.bbox()]


def _um(v: int) -> str:
    return f"{v / 1000:.3f}".rstrip("0").rstrip(".") if v % 1000 else f"{v // 1000}"


def _rect_line(b: kdb.Box) -> str:
    return f"RECT {_um(b.left)} {_um(b.bottom)} {_um(b.right)} {_um(b.top)} ;"


def macro_text(geo, inputs=None, outputs=None) -> str:
    t = trace_nets(geo)
    nets, layers = t["nets"], t["layers"]
    # Via1 cuts go into the LEF too (with their pin, or as OBS): the router must keep its own
    # Via1 the cut space from them (measured: without them it dropped Via1 onto and next to
    # the cells' cuts, kit DRC V1.a / V1.b / M2.c1 on the routed block).
    cuts = sorted(set(geo.shapes.get("Via1", [])))
    def cuts_of(m2_indices):
        reg = kdb.Region()
        for i in m2_indices:
            reg.insert(layers["m2"][i])
        return [c for c in cuts if not (kdb.Region(kdb.Box(*c)) & reg).is_empty()]
    L = [f"MACRO {geo.name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {geo.name} 0 0 ;",
         f"  SIZE {_um(geo.width)} BY {_um(geo.height)} ;", "  SYMMETRY X Y ;", f"  SITE {site_of(geo.height)} ;"]
    order = [p for p, u in geo.pin_use.items() if u in ("input", "output")]
    order += [p for p, u in geo.pin_use.items() if u in ("power", "ground")]
    used_m1, used_m2 = set(), set()
    for pin in order:
        use = geo.pin_use[pin]
        n = nets[pin]
        used_m1 |= n["m1"]
        used_m2 |= n["m2"]
        L.append(f"  PIN {pin}")
        if use in ("power", "ground"):
            L += ["    DIRECTION INOUT ;", f"    USE {use.upper()} ;", "    SHAPE ABUTMENT ;"]
        else:
            L += [f"    DIRECTION {use.upper()} ;", "    USE SIGNAL ;"]
            if use == "input" and n["gate_area"] > 0:
                L += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {n['gate_area']:.4f} LAYER Metal1 ;"]
            if use == "output" and n["diff_area"] > 0:
                L.append(f"    ANTENNADIFFAREA {n['diff_area']:.4f} LAYER Metal1 ;")
        L += ["    PORT", "      LAYER Metal1 ;"]
        for i in sorted(n["m1"]):
            L += [f"        {_rect_line(b)}" for b in _rects(layers["m1"][i])]
        if n["m2"]:
            L.append("      LAYER Metal2 ;")
            for i in sorted(n["m2"]):
                L += [f"        {_rect_line(b)}" for b in _rects(layers["m2"][i])]
            pin_cuts = cuts_of(n["m2"])
            if pin_cuts:
                L.append("      LAYER Via1 ;")
                L += [f"        {_rect_line(kdb.Box(*c))}" for c in sorted(pin_cuts)]
        L += ["    END", f"  END {pin}"]
    obs1 = [i for i in range(len(layers["m1"])) if i not in used_m1]
    obs2 = [i for i in range(len(layers["m2"])) if i not in used_m2]
    obs_cuts = sorted(cuts_of(obs2))
    if obs1 or obs2:
        L.append("  OBS")
        for name, idx, key in (("Metal1", obs1, "m1"), ("Metal2", obs2, "m2")):
            if idx:
                L.append(f"    LAYER {name} ;")
                for i in idx:
                    L += [f"      {_rect_line(b)}" for b in _rects(layers[key][i])]
        if obs_cuts:
            L.append("    LAYER Via1 ;")
            L += [f"      {_rect_line(kdb.Box(*c))}" for c in obs_cuts]
        L.append("  END")
    L.append(f"END {geo.name}")
    return "\n".join(L) + "\n"


def lef_text(geos, site=(480, 3780)) -> str:
    """The library LEF: header, the site (as the kit's: 0.48 x 3.78, SYMMETRY Y),
    one MACRO per cell (sorted by name).  OpenDB keeps sites per LEF library,
    so ours declares CoreSite itself."""
    site_w, site_h = _um(site[0]), _um(site[1])
    L = ["# reskew-mill cells for IHP SG13G2, written by `reskew lib --views lef` from the layouts.",
         "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
         f"SITE {SITE}", "  CLASS CORE ;", "  SYMMETRY Y ;", f"  SIZE {site_w} BY {site_h} ;", f"END {SITE}", ""]
    if any(site_of(g.height, site[1]) == DOUBLE_SITE for g in geos):
        L += [f"SITE {DOUBLE_SITE}", "  CLASS CORE ;", "  SYMMETRY Y ;",
              f"  SIZE {site_w} BY {_um(2 * site[1])} ;", f"END {DOUBLE_SITE}", ""]
    body = [macro_text(g) for g in sorted(geos, key=lambda g: g.name)]
    return "\n".join(L) + "\n".join(body) + "END LIBRARY\n"
