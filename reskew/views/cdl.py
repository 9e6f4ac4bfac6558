"""CDL written from the transistor description (never extracted from layout).

Widths are those drawn: a folded gate is written as its parallel copies.
"""

from __future__ import annotations

from ..netlist.sizing import CellSpec

DEVICE = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}


def _um(v: float) -> str:
    return f"{v:.3f}u"


def cdl_text(spec: CellSpec, drawn: list) -> str:
    """One card per drawn finger (a folded gate is parallel copies of itself), named by
    the finger (MN0_1: a finger of the sized device MN0), so that each device's drawn
    total width can be read back from the CDL."""
    pins = spec.ports
    info = " ".join([f"{p}:I" for p in spec.inputs] + [f"{p}:O" for p in spec.outputs] + ["VDD:B", "VSS:B"])
    lines = [f"* {spec.name}: {spec.function}, written by reskew-mill from its transistor description",
             f".SUBCKT {spec.name} {' '.join(pins)}", f"*.PININFO {info}"]
    for name, kind, gate, a, b, width, length in drawn:
        bulk = "VSS" if kind == "n" else "VDD"
        lines.append(f"{name} {b} {gate} {a} {bulk} {DEVICE[kind]} "
                     f"w={_um(width)} l={_um(length)} ng=1 m=1")
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"
