# Deliberate test bug: writes a cell's area at half its footprint, as a writer taking one row's
# height (width x 3.78 um) writes every two-row cell: synthesis and STA report area from the
# Liberty.  The area check, which judges every cell's area against its LEF SIZE (width x height),
# must fail.
"""Which value: the cell's `area`."""

import re

AREA = re.compile(r"(\n    area : )([0-9.eE+-]+)(;)")


def plant(text: str, cell: str) -> tuple[str, str]:
    start = text.index(f"  cell ({cell}) {{")
    end = text.find("\n  cell (", start + 1)
    end = len(text) if end < 0 else end
    block, n = AREA.subn(lambda m: m.group(1) + f"{float(m.group(2)) / 2:.5g}" + m.group(3), text[start:end], count=1)
    if not n:
        raise ValueError(f"{cell}: no area")
    return text[:start] + block + text[end:], "area halved"
