#!/usr/bin/env python3
"""Write the function-check vectors (one file per function and polarity).

Monotonic use: every evaluation phase starts from the reset values of the
inputs (LS: all low, its inputs rise; HS: all high, its inputs fall) and, for a
clocked cell, from the precharge phase of the clock.  Each file walks every
input vector as an evaluation phase, each preceded by a reset phase; a clocked
cell's data inputs first take their evaluation values while the clock still
resets (a hold phase), so every input state, clock included, is sampled.

Run from the repository root:  .venv/bin/python tests/cases/vectors/make_vectors.py
"""

from itertools import product
from pathlib import Path

HERE = Path(__file__).resolve().parent

FUNCTIONS = {
    "inv": ["A"], "nand2": ["A", "B"], "nand3": ["A", "B", "C"], "nand4": ["A", "B", "C", "D"],
    "nor2": ["A", "B"], "nor3": ["A", "B", "C"], "aoi21": ["A1", "A2", "B1"], "oai21": ["A1", "A2", "B1"],
    "aoi22": ["A1", "A2", "B1", "B2"], "oai22": ["A1", "A2", "B1", "B2"],
}
CLOCKED = {"nand2": ["A", "B"], "nor2": ["A", "B"]}
PG2 = {"ls": ["G1", "P1", "G0", "P0"], "hs": ["G1N", "P1N", "G0N", "P0N"]}
# Double-height cells (two rows): NOR6 is offered as LS only.
NOR6 = {"ls": ["A", "B", "C", "D", "E", "F"]}
PG4 = {"ls": ["G3", "P3", "G2", "P2", "G1", "P1", "G0", "P0"],
       "hs": ["G3N", "P3N", "G2N", "P2N", "G1N", "P1N", "G0N", "P0N"]}


def write(name: str, pins: list[str], polarity: str, clock: str | None = None):
    reset = "0" if polarity == "ls" else "1"
    cols = pins + ([clock] if clock else [])
    clk_reset = {"CLK": "0", "CLKN": "1"}.get(clock)
    clk_eval = {"CLK": "1", "CLKN": "0"}.get(clock)
    lines = [f"# {name} ({polarity.upper()}): phase then values of: {' '.join(cols)}"]
    for vec in product("01", repeat=len(pins)):
        r = [reset] * len(pins) + ([clk_reset] if clock else [])
        e = list(vec) + ([clk_eval] if clock else [])
        lines.append("reset " + " ".join(r))
        if clock:     # the inputs settle while the clock still resets: every state, clock included
            lines.append("hold " + " ".join(list(vec) + [clk_reset]))
        lines.append("eval " + " ".join(e))
    (HERE / f"{name}_{polarity}.txt").write_text("\n".join(lines) + "\n")


def main():
    for fn, pins in FUNCTIONS.items():
        for pol in ("ls", "hs"):
            write(fn, pins, pol)
    for fn, pins in CLOCKED.items():
        write(f"{fn}c", pins, "ls", "CLK")
        write(f"{fn}c", pins, "hs", "CLKN")
    for pol, pins in PG2.items():
        write("pg2", pins, pol)
    for pol, pins in NOR6.items():
        write("nor6", pins, pol)
    for pol, pins in PG4.items():
        write("pg4", pins, pol)


if __name__ == "__main__":
    main()
