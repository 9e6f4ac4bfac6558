# Deliberate test bug: multiplies both delays of every specify path of a cell's Verilog model
# by 1.3, as a writer reading another point of the tables would (a heavier load column gave
# paths 22-55 % slower).  Gate-level simulation would time the cell by delays the typ Liberty
# does not hold at the stated point; the check of every specify path against the typ Liberty
# must fail.
"""Which paths: every `(A -=> Y) = (rise, fall);` of the cell's module."""

import re

PATH = re.compile(r"(\(\w+ [+-]?=> \w+\) = \()([0-9.]+), ([0-9.]+)(\);)")


def plant(text: str, cell: str) -> tuple[str, str]:
    m = re.search(rf"(?s)module {re.escape(cell)} \(.*?endmodule", text)
    if not m:
        raise ValueError(f"{cell}: no module")
    module, n = PATH.subn(lambda p: f"{p.group(1)}{float(p.group(2)) * 1.3:.4f}, {float(p.group(3)) * 1.3:.4f}"
                          f"{p.group(4)}", m.group(0))
    if not n:
        raise ValueError(f"{cell}: no specify path")
    return text[:m.start()] + module + text[m.end():], f"{n} specify path(s) with both delays x1.3"
