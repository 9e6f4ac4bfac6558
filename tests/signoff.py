"""What the sign-off tests saw, gathered in one place for the sign-off report.

Tests put their results here; the session's end writes the report only when
pytest is given `--signoff-report PATH` (`make signoff` passes
reports/signoff.md), and then only when the whole sign-off ran (every part
present); without the option nothing is written."""

import time
from collections import defaultdict
from pathlib import Path

RESULTS = {
    "cells": {},         # cell -> {"drc": ..., "lvs": ..., "typ": ..., "slow": ..., "xor": ...}
    "faults": None,      # tests/test_faults.py: faults, targets, caught {(fault, cell, check): bool}, ...
    "stages": defaultdict(float),   # stage -> seconds
}
PARTS = ("drc", "lvs", "lef", "typ", "slow", "xor", "lib")


class stage:
    """Time a stage: `with stage("kit DRC"): ...`."""

    def __init__(self, name):
        self.name = name

    def __enter__(self):
        self.t0 = time.perf_counter()

    def __exit__(self, *exc):
        RESULTS["stages"][self.name] += time.perf_counter() - self.t0


def cell(name):
    return RESULTS["cells"].setdefault(name, {})


def missing() -> list[str]:
    """What the sign-off lacks in this test session (empty: the whole sign-off ran)."""
    cells = RESULTS["cells"]
    gaps = [] if cells else ["no cell results"]
    for p in PARTS:
        lacking = sorted(n for n, c in cells.items() if p not in c)
        if lacking:
            gaps.append(f"{p} for {len(lacking)} cells (e.g. {lacking[0]})")
    if not RESULTS["faults"]:
        gaps.append("no fault table (tests/test_faults.py did not run)")
    return gaps


def complete() -> bool:
    return not missing()


def header(identity: str) -> list[str]:
    return ["# Sign-off", "",
            f"Written by `make signoff` (pytest `--signoff-report`, tests/signoff.py) on a full run at {identity}.",
            "Per cell: the kit's DRC (`--no_density`, alone and in the abutment arrays), the kit's LVS deck against",
            "our CDL with the cell in its port-order harness, the post-extraction function check (klayout-pex 2.5D",
            "netlist in ngspice against the Verilog model in Icarus, every vector from reset and from the",
            "all-evaluated state, full swing, and every Liberty arc within 1.10 x its delay) at typ (mos_tt, 1.20 V,",
            "25 °C) and slow (mos_ss, 1.08 V, 125 °C), and the XOR against every kit cell of its size.", "",
            "Liberty/Verilog: the cell characterised fresh (extraction, every arc at all 49 points, typ and slow) prints",
            "exactly as the committed `lib/*.lib` and `lib/rsm.v`.", ""]


def write_report(path: Path, run: str):
    """run: what made it (the commit checked out and the date, from make signoff)."""
    cells = RESULTS["cells"]
    lines = header(run) + [
             "| cell | DRC | LVS | LEF vs GDS | function typ | function slow | XOR vs kit | Liberty/Verilog vs fresh |",
             "|---|---|---|---|---|---|---|---|"]
    ok = defaultdict(int)
    for name in sorted(cells):
        c = cells[name]
        lines.append(f"| {name} | " + " | ".join(c.get(p, "not run") for p in PARTS) + " |")
        for p in PARTS:
            ok[p] += c.get(p, "").startswith(("PASS", "clean", "matches", "0 errors", "differs", "no kit cell", "equal"))
    lines += ["", "Totals (passing / cells): " + ", ".join(f"{p} {ok[p]}/{len(cells)}" for p in PARTS), "",
              "## Faults (tests/faults/faults.toml)", "",
              "Each fault planted on a copy of every cell it applies to; the checks named for it run once over",
              "all the copies (tests/test_faults.py). Per cell, the checks that caught each fault (`-`: the fault",
              "does not apply; `ESCAPED`: a named check passed the damaged copy, a row of reports/unmet.md).", "",
              "```"] + fault_table(RESULTS["faults"]) + ["```"]
    lines += ["", "## Stage times (this run)", "", "| stage | seconds |", "|---|---|"]
    lines += [f"| {s} | {t:.1f} |" for s, t in RESULTS["stages"].items()]
    path.write_text("\n".join(lines) + "\n")


SHORT = {"kit DRC M1.b": "DRC", "kit LVS": "LVS", "function after extraction (typ)": "fn", "LEF against GDS": "LEF",
         "independent Liberty check (typ)": "lib", "Liberty function against the Verilog model": "fnV",
         "Verilog paths against the typ Liberty": "path", "Liberty limits, both sides": "lim",
         "Liberty sdf_cond against when": "sdf", "Liberty area against the LEF": "area"}


def fault_table(results: dict) -> list[str]:
    """The fault table: a header, a legend, one line per cell with, per fault, the checks that caught it."""
    faults, caught = results["faults"], results["caught"]
    width = max(len(c) for c in results["targets"])
    cols = [max(len(f.id), 12) for f in faults]
    lines = [f"{'cell':{width}}  " + "  ".join(f"{f.id:{w}}" for f, w in zip(faults, cols)),
             "checks: " + ", ".join(f"{v} = {k}" for k, v in SHORT.items())]
    for cell in results["targets"]:
        row = []
        for f, w in zip(faults, cols):
            verdicts = [(chk, caught.get((f.id, cell, chk))) for chk in f.checks]
            if all(v is None for _c, v in verdicts):
                text = "-"
            elif all(verdicts_ok for _c, verdicts_ok in verdicts):
                text = "+".join(SHORT[c] for c, _v in verdicts)
            else:
                text = "ESCAPED " + "+".join(SHORT[c] for c, v in verdicts if not v)
            row.append(f"{text:{w}}")
        lines.append(f"{cell:{width}}  " + "  ".join(row))
    return lines
