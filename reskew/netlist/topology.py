"""Transistor-level description of each cell function.

A function is written as its pull-down network: ``*`` is series, ``+`` is
parallel, parentheses group, names are input pins.  The pull-up network is the
dual (series <-> parallel).  Both the layout and the CDL are made from the
networks built here, so they cannot disagree.
"""

from __future__ import annotations

import re
from dataclasses import dataclass

from .. import ReskewError


@dataclass(frozen=True)
class Function:
    name: str
    pulldown: str          # series/parallel expression of the n network
    inputs: tuple[str, ...]
    output: str = "Y"
    logic: str = ""        # Liberty/Verilog style boolean of the output


FUNCTIONS: dict[str, Function] = {
    "nand2": Function("nand2", "A*B", ("A", "B"), logic="!(A&B)"),
    "nor2": Function("nor2", "A+B", ("A", "B"), logic="!(A|B)"),
}


def get_function(name: str) -> Function:
    try:
        return FUNCTIONS[name]
    except KeyError:
        known = ", ".join(sorted(FUNCTIONS))
        raise ReskewError(f"unknown cell function '{name}' (known: {known})") from None


# --- expression trees --------------------------------------------------------
# A tree is either an input name (str) or (op, [children]) with op 's' or 'p'.

def parse(expr: str):
    tokens = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|[()*+]", expr)
    pos = 0

    def peek():
        return tokens[pos] if pos < len(tokens) else None

    def take():
        nonlocal pos
        pos += 1
        return tokens[pos - 1]

    def parallel():
        kids = [series()]
        while peek() == "+":
            take()
            kids.append(series())
        return kids[0] if len(kids) == 1 else ("p", kids)

    def series():
        kids = [atom()]
        while peek() == "*":
            take()
            kids.append(atom())
        return kids[0] if len(kids) == 1 else ("s", kids)

    def atom():
        tok = take()
        if tok == "(":
            node = parallel()
            if take() != ")":
                raise ReskewError(f"unbalanced parentheses in '{expr}'")
            return node
        if not re.match(r"[A-Za-z_]", tok or ""):
            raise ReskewError(f"bad token '{tok}' in '{expr}'")
        return tok

    tree = parallel()
    if pos != len(tokens):
        raise ReskewError(f"trailing tokens in '{expr}'")
    return tree


def dual(tree):
    if isinstance(tree, str):
        return tree
    op, kids = tree
    return ("p" if op == "s" else "s", [dual(k) for k in kids])


def depth(tree) -> int:
    """Most transistors in series on one path through the tree."""
    if isinstance(tree, str):
        return 1
    op, kids = tree
    ds = [depth(k) for k in kids]
    return sum(ds) if op == "s" else max(ds)


@dataclass(frozen=True)
class Transistor:
    name: str
    kind: str          # 'n' or 'p'
    gate: str
    source: str        # the terminal nearer the supply
    drain: str         # the terminal nearer the output
    stack: float       # resistance share: width = unit * stack (equivalent inverter)


def network(tree, kind: str, supply: str, output: str) -> list[Transistor]:
    """Transistors of a series/parallel tree between supply and output.

    Each transistor's `stack` is the factor by which it is upsized so that
    the network's worst single path has the resistance of one unit device:
    series children share the path resistance in proportion to their depth.
    """
    out: list[Transistor] = []
    counter = {"node": 0}

    def fresh() -> str:
        counter["node"] += 1
        return f"{kind}{counter['node']}"

    def build(node, lo: str, hi: str, share: float):
        if isinstance(node, str):
            out.append(Transistor(f"M{kind.upper()}{len(out)}", kind, node, lo, hi, share))
            return
        op, kids = node
        if op == "p":
            for k in kids:
                build(k, lo, hi, share)
            return
        total = sum(depth(k) for k in kids)
        nodes = [lo] + [fresh() for _ in kids[:-1]] + [hi]
        for i, k in enumerate(kids):
            build(k, nodes[i], nodes[i + 1], share * total / depth(k))

    build(tree, supply, output, 1.0)
    return out


def cell_networks(function: Function) -> tuple[list[Transistor], list[Transistor]]:
    """(pull-down, pull-up) transistors of a single-output complementary gate."""
    pdn = parse(function.pulldown)
    return (network(pdn, "n", "VSS", function.output),
            network(dual(pdn), "p", "VDD", function.output))
