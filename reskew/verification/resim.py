"""Reading a Liberty file as this library writes it: cell blocks, timing groups (with the side
inputs of each written in the comment before it), table values and input capacitances.

The function check (reskew.verification.function) and the list of unmet figures read the committed
Liberty with these.  Until 2026-12-18 this module also re-simulated one arc of every cell with the
characteriser's own bench (char._job_arc), which repeated whatever that bench measured; the Liberty is
now judged by reskew.verification.libcheck, whose benches share no code with the characteriser.
"""

from __future__ import annotations

import re


def cell_blocks(text: str) -> dict:
    """cell name -> its text block in a Liberty file."""
    body = text.rstrip()
    if not body.endswith("\n}"):
        raise ValueError("library not closed")
    parts = re.split(r"(?m)^(?=  cell \()", body[:-2])
    return {re.match(r"  cell \((\w+)\)", p).group(1): p.rstrip() for p in parts[1:]}


def input_capacitances(text: str) -> dict[str, dict[str, float]]:
    """cell -> {input pin: capacitance pF} of a Liberty text (an input without one: 0.0)."""
    out = {}
    for cell, block in cell_blocks(text).items():
        out[cell] = {}
        for m in re.finditer(r'pin \("?(\w+)"?\) \{([^{}]*)\}', block):
            if 'direction : "input"' in m.group(2):
                c = re.search(r"(?<![_a-z])capacitance : ([0-9.eE+-]+);", m.group(2))
                out[cell][m.group(1)] = float(c.group(1)) if c else 0.0
    return out


def _values(group: str, kind: str, i: int, j: int) -> float:
    m = re.search(rf"{kind} \(\w+\) \{{.*?values \((.*?)\);", group, re.S)
    rows = re.findall(r'"([^"]+)"', m.group(1))
    return float(rows[i].split(",")[j])


def timing_groups(block: str) -> list[dict]:
    """Every timing group of a cell block, in order: related pin, output pin, side inputs and its
    text (from its side-input comment to the next one: the timing and internal_power groups)."""
    groups = []
    pins = [(m.start(), m.group(1)) for m in re.finditer(r"(?m)^    pin \((\w+)\) \{", block)]
    for m in re.finditer(r"/\* side inputs held at (.*?) \*/\s*timing \(\) \{\s*related_pin : \"(\w+)\";", block):
        end = block.find("/* side inputs held at", m.end())
        groups.append({"related": m.group(2), "output": [name for pos, name in pins if pos < m.start()][-1],
                       "side": tuple((p, int(v)) for p, v in re.findall(r"(\w+)=(\d)", m.group(1))),
                       "text": block[m.start(): end if end > 0 else len(block)]})
    return groups
