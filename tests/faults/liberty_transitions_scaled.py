# Deliberate test bug: multiplies every rise_transition and fall_transition table of a cell
# in a Liberty file by 1.35, as a characteriser measuring 10-90 % instead of the kit's
# 20-80 % would write them (measured 1.3-1.5x).  STA would propagate slews the cell does
# not make; the independent Liberty check, which simulates every timing group afresh with
# a bench of its own, must fail.
"""Which tables: every transition table of the cell block."""

import re

TABLE = re.compile(r"((?:rise|fall)_transition \(\w+\) \{.*?values \()(.*?)(\);)", re.S)


def plant(text: str, cell: str) -> tuple[str, str]:
    start = text.index(f"  cell ({cell}) {{")
    end = text.find("\n  cell (", start + 1)
    end = len(text) if end < 0 else end
    block, n = TABLE.subn(lambda m: m.group(1) + re.sub(r"[-+0-9.eE]+(?=[,\"])",
                                                        lambda v: f"{float(v.group(0)) * 1.35:.5g}", m.group(2))
                          + m.group(3), text[start:end])
    if not n:
        raise ValueError(f"{cell}: no transition table")
    return text[:start] + block + text[end:], f"{n} transition table(s) x1.35"
