#!/usr/bin/env python3
"""Write the function-check vectors (one file per function and polarity).

Monotonic use: inputs leave their reset values (LS: all low, its inputs rise; HS:
all high, its inputs fall) towards their evaluate values and, for a clocked cell,
the clock leaves its precharge phase.  Each file walks every input vector as an
evaluation phase twice:

- from reset: a reset phase, then the vector (a clocked cell's data inputs first take
  their values while the clock still resets, a hold phase, then the clock evaluates);
- from the all-evaluated state: every input at its evaluate value (the clock in
  evaluate), then the vector again, i.e. the inputs that the vector holds at their
  reset value return first.  Such a partial reset occurs in real use, since inputs
  return at different times, and the cells are static CMOS (a clocked cell with its
  clock in evaluate is static too).  It is the one state in which every device of the
  reset network is off and the output is at its evaluated level, so each reset-network
  device is the only path for some vector: an HS cell's nmos (which the reset phase
  only ever finds pulling an output already low) and an LS cell's pmos are each seen.
  A clocked cell then resets its clock first with the data held (a second hold phase,
  the order of real use), so its precharge stack alone moves the output for every
  vector that leaves the logic off.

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
    evaluate = "1" if polarity == "ls" else "0"
    cols = pins + ([clock] if clock else [])
    clk_reset = {"CLK": "0", "CLKN": "1"}.get(clock)
    clk_eval = {"CLK": "1", "CLKN": "0"}.get(clock)
    clk_r = [clk_reset] if clock else []
    clk_e = [clk_eval] if clock else []
    lines = [f"# {name} ({polarity.upper()}): phase then values of: {' '.join(cols)}",
             "# per vector: reset, (hold,) eval from reset; all (every input evaluated), eval from it"
             + (", hold (the clock resets first)" if clock else "")]
    for vec in product("01", repeat=len(pins)):
        v = list(vec)
        lines.append("reset " + " ".join([reset] * len(pins) + clk_r))
        if clock:     # the inputs settle while the clock still resets: every state, clock included
            lines.append("hold " + " ".join(v + clk_r))
        lines.append("eval " + " ".join(v + clk_e))
        lines.append("all " + " ".join([evaluate] * len(pins) + clk_e))
        lines.append("eval " + " ".join(v + clk_e))
        if clock:     # the clock resets before the inputs do
            lines.append("hold " + " ".join(v + clk_r))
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
