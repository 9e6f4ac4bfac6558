#!/usr/bin/env python3
"""Write tests/cases/adder16_vectors.txt: the operand pairs of the 16-bit adder bench.

Corner vectors first: every single-bit carry chain (a carry generated at bit i, a & b both 1
there, and propagated through every bit up to j: a has bits i..j set, b only bit i), all ones
plus one, alternating patterns, max + max and zero; then RANDOM pairs drawn with Python's
random.Random(SEED) (the seed is printed in the file's header).

Run from the repository root:  .venv/bin/python tests/cases/make_adder16_vectors.py
"""

import random
from pathlib import Path

OUT = Path(__file__).resolve().parent / "adder16_vectors.txt"
BITS = 16
MASK = (1 << BITS) - 1
SEED = 20261217
RANDOM = 2000


def corner_vectors() -> list[tuple[int, int, str]]:
    out = []
    for i in range(BITS):
        for j in range(i, BITS):
            a = ((1 << (j + 1)) - 1) & ~((1 << i) - 1)
            out.append((a, 1 << i, f"carry generated at bit {i}, propagated to bit {j + 1}"))
    out += [(MASK, 1, "all ones + 1"), (1, MASK, "1 + all ones"), (MASK, MASK, "max + max"), (0, 0, "zero"),
            (0xAAAA, 0x5555, "alternating, no carry"), (0x5555, 0xAAAA, "alternating, no carry"),
            (0xAAAA, 0xAAAA, "alternating, carries"), (0x5555, 0x5555, "alternating, carries"),
            (0xAAAA, 0x5556, "alternating + 1: ripple through all"), (0xFFFF, 0x0000, "max + 0"),
            (0x8000, 0x8000, "carry out of the top bit only"), (0x7FFF, 0x0001, "carry into the top bit")]
    return out


def main():
    rng = random.Random(SEED)
    corners = corner_vectors()
    lines = [f"# adder16 bench vectors: a b (hex), one pair per line; written by "
             f"tests/cases/make_adder16_vectors.py",
             f"# {len(corners)} corner vectors, then {RANDOM} random pairs from random.Random({SEED})"]
    lines += [f"{a:04x} {b:04x}" for a, b, _ in corners]
    lines += [f"{rng.getrandbits(BITS):04x} {rng.getrandbits(BITS):04x}" for _ in range(RANDOM)]
    OUT.write_text("\n".join(lines) + "\n")
    print(f"seed {SEED}: {len(corners)} corner + {RANDOM} random vectors -> {OUT}")


if __name__ == "__main__":
    main()
