# Deliberate test bug: swaps two input pins of an asymmetric cell in its layout
# (their text labels trade places), so each name marks the other input's metal.
# It breaks the cell's function as its pins name it; the kit's LVS must fail.
"""Which pins: the pair that faults.toml names for the cell's function (a pair
whose exchange changes the function or, in a clocked cell, the devices)."""

from reskew.drawing.layers import LAYERS


def plant(layout, cell, a: str, b: str) -> str:
    li = layout.layer(*LAYERS["Metal1.text"])
    seen = set()
    for shape in cell.shapes(li).each():
        if shape.is_text() and shape.text_string in (a, b):
            seen.add(shape.text_string)
            shape.text_string = b if shape.text_string == a else a
    if seen != {a, b}:
        raise ValueError(f"{cell.name}: labels {a} and {b} not both found (found {sorted(seen)})")
    return f"labels {a} <-> {b}"
