# Deliberate test bug: shifts every PORT rectangle of one pin of a cell's LEF macro by
# one placement site, so that it no longer matches the pin's metal in the layout.
# It breaks the abstract a router connects to; the LEF-against-GDS check must fail.
"""Which pin: the first signal pin of the macro (USE SIGNAL)."""

import re


def plant(text: str, cell: str, dx_um: float) -> tuple[str, str]:
    out, in_macro, pin, moved, seen = [], False, None, 0, None
    for line in text.splitlines(keepends=True):
        tok = line.split()
        if tok[:2] == ["MACRO", cell]:
            in_macro = True
        elif in_macro and tok[:2] == ["END", cell]:
            in_macro = False
        elif in_macro and tok[:1] == ["PIN"]:
            pin = tok[1]
        elif in_macro and pin and tok[:2] == ["END", pin]:
            pin = None
        elif in_macro and pin and tok[:2] == ["USE", "SIGNAL"] and seen is None:
            seen = pin
        elif in_macro and pin and pin == seen and tok[:1] == ["RECT"]:
            x0, y0, x1, y1 = (float(v) for v in tok[1:5])
            indent = re.match(r"\s*", line).group(0)
            line = f"{indent}RECT {x0 + dx_um:.3f} {y0:.3f} {x1 + dx_um:.3f} {y1:.3f} ;\n"
            moved += 1
        out.append(line)
    if not moved:
        raise ValueError(f"{cell}: no signal pin rectangle found")
    return "".join(out), f"pin {seen}: {moved} rectangle(s) shifted {dx_um} µm"
