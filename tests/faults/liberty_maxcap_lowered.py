# Deliberate test bug: writes every output's max_capacitance of a cell one rounding step (0.1 fF)
# below the value in the file, as a writer that rounds the greatest load down once too often, or
# bounds it against a lower transition (against the 1.263 ns slew index, about half), would:
# synthesis and STA would refuse loads the cell drives within max_transition.  The limits check,
# which judges max_capacitance from below too (one step above it a transition must exceed
# max_transition, unless it is the tables' last load), must fail.
"""Which values: every max_capacitance of the cell block (the file's loads in pF)."""

import re
from fractions import Fraction

CAP = re.compile(r"(max_capacitance : )([0-9.eE+-]+)(;)")
STEP_PF = Fraction("0.0001")


def plant(text: str, cell: str) -> tuple[str, str]:
    if "capacitive_load_unit (1,pf);" not in text:
        raise ValueError("the Liberty's load unit is not (1,pf)")
    start = text.index(f"  cell ({cell}) {{")
    end = text.find("\n  cell (", start + 1)
    end = len(text) if end < 0 else end
    block, n = CAP.subn(lambda m: m.group(1) + f"{float(Fraction(m.group(2)) - STEP_PF):.5g}" + m.group(3),
                        text[start:end])
    if not n:
        raise ValueError(f"{cell}: no max_capacitance")
    return text[:start] + block + text[end:], f"{n} max_capacitance value(s) 0.1 fF lower"
