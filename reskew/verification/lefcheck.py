"""LEF against GDS: does each macro describe the layout it names?

Independent of the LEF writer (reskew/views/lef.py works on the drawing's own
data): this reads the GDS file with KLayout, extracts its nets with
`kdb.LayoutToNetlist` (diffusion = Activ less GatPoly, GatPoly, Cont, Metal1,
Via1, Metal2; names from the Metal1 labels) and compares, per macro:
  - SIZE with the prBoundary;
  - each PIN's PORT shapes, per layer, with the metal of the net carrying that
    pin's label: the two regions must be equal (a PORT rect moved, grown or
    dropped shows up as a difference);
  - OBS: inside the layout's metal of that layer and on no pin's net.
A router trusts the LEF alone, so a pin that sits off its Metal1 is a cell
that cannot be connected.
"""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from ..drawing.layers import LAYERS

METALS = {"Metal1": "m1", "Metal2": "m2"}


@dataclass
class Macro:
    name: str
    size: tuple[float, float] = (0.0, 0.0)
    pins: dict = field(default_factory=dict)      # pin -> {layer: [(x0, y0, x1, y1) um]}
    obs: dict = field(default_factory=dict)       # layer -> [(x0, y0, x1, y1) um]


def parse_lef(text: str) -> dict[str, Macro]:
    """The MACROs of a LEF file (as far as a cell library needs: SIZE, PIN PORT RECTs, OBS RECTs)."""
    macros: dict[str, Macro] = {}
    macro = pin = target = None
    layer = None
    for raw in text.splitlines():
        tok = raw.split()
        if not tok:
            continue
        key = tok[0]
        if key == "MACRO":
            macro = macros.setdefault(tok[1], Macro(tok[1]))
        elif macro is None:
            continue
        elif key == "SIZE":
            macro.size = (float(tok[1]), float(tok[3]))
        elif key == "PIN":
            pin = tok[1]
            target = macro.pins.setdefault(pin, {})
        elif key == "OBS":
            target = macro.obs
        elif key == "LAYER" and target is not None:
            layer = tok[1]
        elif key == "RECT" and target is not None:
            target.setdefault(layer, []).append(tuple(float(v) for v in tok[1:5]))
        elif key == "END" and len(tok) > 1 and tok[1] == pin:
            pin, target = None, None
        elif key == "END" and len(tok) == 1 and target is macro.obs:
            target = None
        elif key == "END" and len(tok) > 1 and tok[1] == macro.name:
            macro = pin = target = None
    return macros


def _region(rects, dbu: float) -> kdb.Region:
    r = kdb.Region()
    for x0, y0, x1, y1 in rects:
        r.insert(kdb.Box(round(x0 / dbu), round(y0 / dbu), round(x1 / dbu), round(y1 / dbu)))
    return r.merged()


def layout_nets(gds: Path) -> tuple[dict, dict, kdb.Box, float]:
    """(net name -> {layer: Region}, layer -> Region of all its metal, prBoundary box, dbu)."""
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    get = lambda name: l2n.make_layer(layout.layer(*LAYERS[name]), name)
    activ, poly, cont = get("Activ"), get("GatPoly"), get("Cont")
    m1, via1, m2 = get("Metal1"), get("Via1"), get("Metal2")
    diff = activ - poly
    l2n.register(diff, "diff")
    labels = l2n.make_text_layer(layout.layer(*LAYERS["Metal1.text"]), "m1_labels")
    for lay in (diff, poly, cont, m1, via1, m2):
        l2n.connect(lay)
    l2n.connect(diff, cont)
    l2n.connect(poly, cont)
    l2n.connect(cont, m1)
    l2n.connect(m1, via1)
    l2n.connect(via1, m2)
    l2n.connect(m1, labels)
    l2n.extract_netlist()
    circuit = next(l2n.netlist().each_circuit_top_down())
    nets = {}
    for net in circuit.each_net():      # pieces labelled alike (the two VSS rails of a two-row cell) are one pin
        if net.name:
            have = nets.setdefault(net.name, {"Metal1": kdb.Region(), "Metal2": kdb.Region()})
            have["Metal1"] = (have["Metal1"] + l2n.shapes_of_net(net, m1, True)).merged()
            have["Metal2"] = (have["Metal2"] + l2n.shapes_of_net(net, m2, True)).merged()
    whole = {name: kdb.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged() for name in METALS}
    boundary = kdb.Region(top.begin_shapes_rec(layout.layer(*LAYERS["prBoundary"]))).bbox()
    return nets, whole, boundary, layout.dbu


def check_macro(macro: Macro, gds: Path) -> list[str]:
    """Every way the macro differs from the layout; [] when it describes it."""
    nets, whole, boundary, dbu = layout_nets(gds)
    problems = []
    size = (round(boundary.width() * dbu, 3), round(boundary.height() * dbu, 3))
    if tuple(round(v, 3) for v in macro.size) != size:
        problems.append(f"{macro.name}: SIZE {macro.size} but prBoundary {size}")
    pin_metal = {layer: kdb.Region() for layer in METALS}
    for pin, shapes in macro.pins.items():
        if pin not in nets:
            problems.append(f"{macro.name}: pin {pin} has no labelled net in the layout")
            continue
        for layer in METALS:
            lef = _region(shapes.get(layer, []), dbu)
            gds_net = nets[pin][layer]
            pin_metal[layer] += gds_net
            extra, missing = lef - gds_net, gds_net - lef
            if not extra.is_empty():
                problems.append(f"{macro.name}: pin {pin} {layer} PORT off its net's metal at "
                                f"{extra.bbox().to_dtype(dbu)}")
            if not missing.is_empty():
                problems.append(f"{macro.name}: pin {pin} {layer} metal at {missing.bbox().to_dtype(dbu)} "
                                f"not in its PORT")
    for layer in METALS:
        obs = _region(macro.obs.get(layer, []), dbu)
        if not (obs - whole[layer]).is_empty():
            problems.append(f"{macro.name}: OBS {layer} where the layout has no metal")
        if not (obs & pin_metal[layer]).is_empty():
            problems.append(f"{macro.name}: OBS {layer} covers a pin's metal")
        uncovered = whole[layer] - pin_metal[layer] - obs
        if not uncovered.is_empty():
            problems.append(f"{macro.name}: {layer} at {uncovered.bbox().to_dtype(dbu)} is neither pin nor OBS")
    return problems


def check_lef(lef_text: str, gds_of: dict[str, Path]) -> dict[str, list[str]]:
    """cell -> problems, for every macro in the LEF (a macro with no GDS is a problem too)."""
    out = {}
    for name, macro in parse_lef(lef_text).items():
        gds = gds_of.get(name)
        out[name] = check_macro(macro, gds) if gds else [f"{name}: no GDS for this macro"]
    return out
