"""Re-simulation check: does a Liberty file tell the truth about a cell?

For each cell, arcs are read back from the Liberty text (related pin, output,
the side inputs written in the comment before each timing group), one table
point is simulated fresh on the extracted netlist with the same benches, and
cell_rise / cell_fall must agree with the table within a tolerance.  The
Liberty is the thing under test: nothing is taken from the characterisation
cache.
"""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from .. import char as ch
from . import simulate as sim

TOLERANCE = 0.10


@dataclass(frozen=True)
class Probe:
    cell: str
    related: str
    output: str
    side: tuple
    out_at_low: int
    out_at_high: int
    i: int            # slew index
    j: int            # load index
    table: dict       # "cell_rise"/"cell_fall" -> value in the Liberty (ns)


@dataclass(frozen=True)
class Finding:
    probe: Probe
    kind: str
    table: float
    fresh: float

    @property
    def ok(self) -> bool:
        """Within TOLERANCE of the table's value; of its magnitude, as a delay can be
        negative (an input slower than the output: the output's 50 % comes first)."""
        return abs(self.fresh - self.table) <= TOLERANCE * abs(self.table)

    def __str__(self) -> str:
        p = self.probe
        return (f"{p.cell} {p.related}->{p.output} {self.kind}[{p.i}][{p.j}]: table {self.table}, "
                f"fresh {self.fresh:.5g}")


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


def arcs_of(block: str, info: dict) -> list[dict]:
    """Every timing group of a cell block: related, output, side, out_at_low/high, its text."""
    arcs = []
    for g in timing_groups(block):
        side, out, rel, group = g["side"], g["output"], g["related"], g["text"]
        expr = info["logic"].get(out)
        if expr and rel in ch.variables(expr):
            lo = ch.evaluate(expr, {**dict(side), rel: 0})
            hi = ch.evaluate(expr, {**dict(side), rel: 1})
        else:   # a clock pin: the direction from the sense written in the table
            sense = re.search(r"timing_sense : (\w+);", group).group(1)
            lo, hi = (1, 0) if sense == "negative_unate" else (0, 1)
        arcs.append({"related": rel, "output": out, "side": side, "lo": lo, "hi": hi, "text": group})
    return arcs


def probes(lib_text: str, cells: list[dict], every_arc: bool = False) -> list[Probe]:
    """One probe per cell (arc and point rotating with the cell's position), or
    one per arc of every cell (`every_arc`), at a rotating table point."""
    blocks = cell_blocks(lib_text)
    out = []
    for k, cell in enumerate(cells):
        arcs = arcs_of(blocks[cell["name"]], cell["info"])
        if not arcs:
            raise ValueError(f"{cell['name']}: no timing group in the Liberty")
        chosen = list(enumerate(arcs)) if every_arc else [(k % len(arcs), arcs[k % len(arcs)])]
        for n, a in chosen:
            i, j = (2 + k + n) % 7, (3 + 2 * k + n) % 7
            table = {kind: _values(a["text"], kind, i, j) for kind in ("cell_rise", "cell_fall")}
            out.append(Probe(cell["name"], a["related"], a["output"], a["side"], a["lo"], a["hi"], i, j, table))
    return out


def resimulate(lib_text: str, cells: list[dict], corner: sim.Corner, build: Path, out: Path,
               every_arc: bool = False, workers: int | None = None) -> list[Finding]:
    """Fresh single-point runs of the probes; a Finding per delay compared."""
    workers = workers or sim.cpu_count()
    nets = ch.extract_cells(cells, build, workers)
    net_of = {x["name"]: n for x, n in zip(cells, nets)}
    outputs_of = {x["name"]: x["info"]["outputs"] for x in cells}
    ps = probes(lib_text, cells, every_arc)
    jobs = [(ch._job_arc, (p.cell, net_of[p.cell], ch.asdict(corner),
                           (p.related, p.output, p.side, p.out_at_low, p.out_at_high),
                           [(ch.INDEX_SLEW[p.i], ch.INDEX_LOAD[p.j])], outputs_of[p.cell], str(out)))
            for p in ps]
    res = ch._run(jobs, workers, "re-simulate", None)
    findings = []
    for p, r in zip(ps, res):
        for kind, edge in (("cell_rise", "rise"), ("cell_fall", "fall")):
            findings.append(Finding(p, kind, p.table[kind], r[0][edge]["delay"]))
    return findings
