# Deliberate test bug: exchanges AND and OR in the function of a cell's first output in a
# Liberty file (an inverter's function, which has neither, is negated instead).  The cell
# still computes what it did; synthesis and STA would map logic onto it by the wrong function.
# The check of each Liberty function against the cell's Verilog model (which the function
# check after extraction ties to the layout) must fail.
"""Which function: the first `function :` of the cell block."""

import re


def plant(text: str, cell: str) -> tuple[str, str]:
    start = text.index(f"  cell ({cell}) {{")
    end = text.find("\n  cell (", start + 1)
    end = len(text) if end < 0 else end
    block = text[start:end]
    m = re.search(r'function : "([^"]+)";', block)
    if not m:
        raise ValueError(f"{cell}: no function")
    old = m.group(1)
    if "*" in old or "+" in old:
        new = old.translate(str.maketrans({"*": "+", "+": "*"}))
        what = f"AND and OR exchanged in {old!r}: {new!r}"
    else:
        new = f"!({old})"
        what = f"{old!r} negated: {new!r}"
    block = block[:m.start(1)] + new + block[m.end(1):]
    return text[:start] + block + text[end:], what
