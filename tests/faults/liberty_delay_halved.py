# Deliberate test bug: halves every value of one delay table of a cell in a Liberty file.
# It breaks the timing that STA reads; the function check, which replays every arc of
# the Liberty it is given on the extracted cell (at most 1.10 x its delay), must fail.
"""Which table: cell_rise of the cell's first timing group."""

import re


def plant(text: str, cell: str) -> tuple[str, str]:
    start = text.index(f"  cell ({cell}) {{")
    end = text.find("\n  cell (", start + 1)
    end = len(text) if end < 0 else end
    block = text[start:end]
    group = block.index("timing () {")
    m = re.compile(r"cell_rise \(\w+\) \{.*?values \((.*?)\);", re.S).search(block, group)
    if not m:
        raise ValueError(f"{cell}: no cell_rise table")
    related = re.search(r'related_pin : "(\w+)"', block[group:]).group(1)
    halved = re.sub(r"[-+0-9.eE]+", lambda v: f"{float(v.group(0)) / 2:.5g}", m.group(1))
    block = block[:m.start(1)] + halved + block[m.end(1):]
    return text[:start] + block + text[end:], f"cell_rise of the first arc (from {related}) halved"
