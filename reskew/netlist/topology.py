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
class Clock:
    """A clock pin with its two networks (the dissertation's clocked MS-CMOS gate, Fig. 5.4 b):
    a precharge stack of `stack` devices, and one clocked device in series with the
    evaluation network, so that in the reset phase the clock alone decides the output.

    kind 'p' (LS, pin CLK): PMOS precharge from VDD pulls the output high while
    CLK = 0; an NMOS foot between VSS and the pull-down opens it only while CLK = 1.
    kind 'n' (HS, pin CLKN): NMOS precharge to VSS pulls the output low while
    CLKN = 1; a PMOS head between VDD and the pull-up opens it only while CLKN = 0.
    """
    pin: str
    kind: str
    stack: int = 2

    @property
    def evaluate(self) -> int:
        """The clock's level in the evaluate phase."""
        return 1 if self.kind == "p" else 0

    @property
    def reset_level(self) -> int:
        """The output's level in the reset phase (LS precharges high, HS low)."""
        return 1 if self.kind == "p" else 0

    def logic(self, data: str) -> str:
        """The whole function: the data logic while evaluating, the reset level otherwise."""
        return f"!{self.pin}|({data})" if self.kind == "p" else f"!{self.pin}&({data})"


@dataclass(frozen=True)
class Function:
    name: str
    outputs: tuple[tuple[str, str], ...]   # (output pin, pull-down expression)
    inputs: tuple[str, ...]
    logic: tuple[tuple[str, str], ...]     # (output pin, Liberty boolean)
    clock: Clock | None = None

    @property
    def output(self) -> str:
        return self.outputs[0][0]


def _gate(name, pulldown, inputs, logic, out="Y", clock=None):
    return Function(name, ((out, pulldown),), inputs, ((out, logic),), clock)


FUNCTIONS: dict[str, Function] = {
    # The skewed inverter restores polarity where a signal of a monotonic chain skips a level.
    "inv": _gate("inv", "A", ("A",), "!A"),
    "nand2": _gate("nand2", "A*B", ("A", "B"), "!(A&B)"),
    "nand3": _gate("nand3", "A*B*C", ("A", "B", "C"), "!(A&B&C)"),
    "nand4": _gate("nand4", "A*B*C*D", ("A", "B", "C", "D"), "!(A&B&C&D)"),
    "nor2": _gate("nor2", "A+B", ("A", "B"), "!(A|B)"),
    "nor3": _gate("nor3", "A+B+C", ("A", "B", "C"), "!(A|B|C)"),
    "aoi21": _gate("aoi21", "A1*A2+B1", ("A1", "A2", "B1"), "!((A1&A2)|B1)"),
    "oai21": _gate("oai21", "(A1+A2)*B1", ("A1", "A2", "B1"), "!((A1|A2)&B1)"),
    "aoi22": _gate("aoi22", "A1*A2+B1*B2", ("A1", "A2", "B1", "B2"), "!((A1&A2)|(B1&B2))"),
    "oai22": _gate("oai22", "(A1+A2)*(B1+B2)", ("A1", "A2", "B1", "B2"), "!((A1|A2)&(B1|B2))"),
    # Radix-2 lookahead: LS takes true inputs and gives active-low outputs,
    # HS takes active-low inputs and gives true outputs.
    "pg2_ls": Function("pg2_ls", (("GN", "G1+P1*G0"), ("PN", "P1*P0")), ("G1", "P1", "G0", "P0"),
                       (("GN", "!(G1|(P1&G0))"), ("PN", "!(P1&P0)"))),
    "pg2_hs": Function("pg2_hs", (("G", "G1N*(P1N+G0N)"), ("P", "P1N+P0N")), ("G1N", "P1N", "G0N", "P0N"),
                       (("G", "!(G1N&(P1N|G0N))"), ("P", "!(P1N|P0N)"))),
    # Double-height cells (two rows, VSS outer rails, VDD shared in the middle).
    # NOR6: the wide parallel pull-down is what makes an LS NOR fast.
    "nor6": _gate("nor6", "A+B+C+D+E+F", ("A", "B", "C", "D", "E", "F"), "!(A|B|C|D|E|F)"),
    # Radix-4 lookahead, factored: G3 + P3*(G2 + P2*(G1 + P1*G0)), the dual for HS.
    "pg4_ls": Function("pg4_ls", (("GN", "G3+P3*(G2+P2*(G1+P1*G0))"), ("PN", "P3*P2*P1*P0")),
                       ("G3", "P3", "G2", "P2", "G1", "P1", "G0", "P0"),
                       (("GN", "!(G3|(P3&G2)|(P3&P2&G1)|(P3&P2&P1&G0))"), ("PN", "!(P3&P2&P1&P0)"))),
    "pg4_hs": Function("pg4_hs", (("G", "G3N*(P3N+G2N*(P2N+G1N*(P1N+G0N)))"), ("P", "P3N+P2N+P1N+P0N")),
                       ("G3N", "P3N", "G2N", "P2N", "G1N", "P1N", "G0N", "P0N"),
                       (("G", "!(G3N&(P3N|(G2N&(P2N|(G1N&(P1N|G0N))))))"), ("P", "!(P3N|P2N|P1N|P0N)"))),
}

# Functions drawn on two rows (RowTemplate rows=2); every other one on one row.
DOUBLE_HEIGHT = {"nor6", "pg4"}
# Double-height functions offered at one skew only.
ONLY_SKEW = {"nor6": "ls"}


def rows_of(name: str) -> int:
    """How many rows a function's cell spans."""
    return 2 if name in DOUBLE_HEIGHT else 1

# Clocked-precharge variants: the same logic plus a precharge stack.
CLOCKED = {
    ("nand2", "ls"): Function("nand2", (("Y", "A*B"),), ("A", "B"), (("Y", "!(A&B)"),), Clock("CLK", "p")),
    ("nor2", "ls"): Function("nor2", (("Y", "A+B"),), ("A", "B"), (("Y", "!(A|B)"),), Clock("CLK", "p")),
    ("nand2", "hs"): Function("nand2", (("Y", "A*B"),), ("A", "B"), (("Y", "!(A&B)"),), Clock("CLKN", "n")),
    ("nor2", "hs"): Function("nor2", (("Y", "A+B"),), ("A", "B"), (("Y", "!(A|B)"),), Clock("CLKN", "n")),
}


# The clock pins of the clocked variants (LS CLK, HS CLKN).
CLOCK_PINS = tuple(sorted({f.clock.pin for f in CLOCKED.values()}))


def get_function(name: str, skew: str | None = None, clocked: bool = False) -> Function:
    if name in ("pg2", "pg4") and skew in ("ls", "hs"):
        name = f"{name}_{skew}"
    if clocked:
        if (name, skew) not in CLOCKED:
            raise ReskewError(f"no clocked-precharge variant of '{name}' ({skew or 'no skew'})")
        return CLOCKED[(name, skew)]
    try:
        return FUNCTIONS[name]
    except KeyError:
        known = ", ".join(sorted({k.split("_")[0] for k in FUNCTIONS}))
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


def network(tree, kind: str, supply: str, output: str, prefix: str = "") -> list[Transistor]:
    """Transistors of a series/parallel tree between supply and output.

    Each transistor's `stack` is the factor by which it is upsized so that
    the network's worst single path has the resistance of one unit device:
    series children share the path resistance in proportion to their depth.
    """
    out: list[Transistor] = []
    counter = {"node": 0}

    def fresh() -> str:
        counter["node"] += 1
        # an underscore keeps inner nodes apart from pin names (SPICE ignores case: p1 == P1)
        return f"{prefix}{kind}_{counter['node']}"

    def build(node, lo: str, hi: str, share: float):
        if isinstance(node, str):
            tag = prefix.rstrip("_").upper()
            out.append(Transistor(f"M{kind.upper()}{tag}{len(out)}", kind, node, lo, hi, share))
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


def cell_networks(function: Function) -> list[tuple[str, list[Transistor], list[Transistor]]]:
    """(output, pull-down, pull-up) transistors for each output of the cell.

    Inner nodes and device names of the second and later outputs carry a
    prefix (g1_, ...) so that every name in the cell is unique.
    """
    out = []
    for k, (pin, expr) in enumerate(function.outputs):
        prefix = "" if k == 0 else f"{pin.lower()}_"
        pdn = parse(expr)
        out.append((pin, network(pdn, "n", "VSS", pin, prefix), network(dual(pdn), "p", "VDD", pin, prefix)))
    return out
