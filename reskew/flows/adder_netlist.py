"""The 16-bit radix-2 MS-CMOS lookahead adder as structural Verilog, and the checks a netlist of it
must pass.

Plain data in and out: `ms_adder()` gives the gates, `verilog()` the text, and the checks
(`parse`, `alternation_problems`, `ms_nodes`) read a netlist's *text*, so that they judge a
patched copy as they judge the generated one.

The tree is Brent-Kung's (a radix-2 parallel prefix tree): an up-sweep of 4 levels (8 + 4 + 2 + 1
blocks: the dissertation's 16-bit radix-2 lookahead adder, its section 4.3.3 and Figs 4.19-4.24, is
this binary tree of 15 lookahead blocks, which gives the carry out) and a down-sweep of 3 levels
(1 + 3 + 7 grey blocks) that gives every other bit its carry.  Why Brent-Kung:
- it is the dissertation's tree, completed for the carry into every bit;
- it needs the fewest blocks of the radix-2 trees (26: 11 black, 15 grey; Sklansky 32 with 17 black,
  Kogge-Stone 49), a fanout of at most 2 per block, and the fewest skewed inverters: a signal
  that skips a level of its own producer's parity needs one, 5 here against 19 for Sklansky's
  tree from this generator (`prefix_tree(16, "Sklansky")`).  Area is a target next to the kit's
  adder: measured from the LEF, 1137.6 µm² against 1342.7 µm² for the Sklansky netlist;
- its cost is depth: 2 log2 n - 1 = 7 levels against Sklansky's 4, paid on the evaluate path
  and again on the reset path, where each gate switches through its weak (downsized) network.
A net over the kit Liberty's max fanout of 8 (none in this tree; Sklansky's G[7:0] has 9) gets a
second copy of its gate; a gate driving X2_FROM_LOADS inputs or more is drawn x2.

Polarity: the bit level is LS (NAND2 for generate, NOR2 for propagate as OR, active-low
outputs), level 1 HS, level 2 LS, ... strictly alternating: an LS gate is driven only by HS
gates or primary inputs, an HS gate only by LS gates.  A signal that reaches a level of its
own producer's parity (it skipped a level) goes through one skewed inverter of the other
skew, which is both the polarity and the alternation fix.  Net names say the polarity:
`gn_`/`pn_` (active low, LS outputs, reset value 1), `g_`/`p_` (true, HS outputs, reset 0).

The sum is not monotonic: s_i = x_i ^ c_i with x_i = a_i ^ b_i from the kit's XOR2, and the
kit's XOR2 (true carry) or XNOR2 (active-low carry) after the tree.  Nothing else of the kit's.

Reset: with clk low every primary input is 0, so every LS output is 1 and every HS output 0.
The clocked-precharge cells (`..c`, LS NAND2/NOR2 with CLK) can only stand at the bit level
(the tree's only NAND2/NOR2).  They go to the bit-level cells that start the longest reset
paths: most MS gates to an MS output, ties broken by the loads summed along the chain (the
reset edges are the downsized networks' edges, slower with every load); as many as the
port clk may drive without a buffer (MAX_FANOUT).
"""

from __future__ import annotations

import re
from dataclasses import dataclass, field

from .. import ReskewError
from ..netlist.sizing import cell_name
from ..netlist.topology import get_function

BITS = 16
DESIGN = "adder16_ms"
SKEW_S = 2                     # every MS gate at S = 2
MAX_FANOUT = 8                 # the kit Liberty's default_max_fanout (the resizer cannot buffer our dont_touch cells)
X2_FROM_LOADS = 4              # a gate whose busiest output has this many loads or more is drawn x2
# The kit cells of the sum: (cell, inputs, output).
KIT_CELLS = {"sg13g2_xor2_1": (("A", "B"), "X"), "sg13g2_xnor2_1": (("A", "B"), "Y")}
KIT_XOR, KIT_XNOR = "sg13g2_xor2_1", "sg13g2_xnor2_1"
CLOCK_PORT = "clk"
TREE = "Brent-Kung"
RADIX = 2                      # the prefix tree combines two groups a block (pg2, AOI21/OAI21)


@dataclass(frozen=True)
class Gate:
    inst: str
    function: str              # our function (nand2, pg2, ...) or a kit cell name
    skew: str | None           # 'ls' / 'hs'; None for a kit cell
    pins: tuple                # ((pin, net), ...): inputs first, then outputs
    outputs: tuple             # output pin names
    level: int | None          # MS level (0: the bit level); None for the kit's sum cells
    role: str                  # generate, propagate, black, grey, restore, xor, sum
    drive: int = 1
    clocked: bool = False

    @property
    def cell(self) -> str:
        if self.skew is None:
            return self.function
        return cell_name(self.function, self.skew, SKEW_S, self.drive, self.clocked)

    def net(self, pin: str) -> str:
        return dict(self.pins)[pin]


@dataclass
class Adder:
    name: str
    bits: int
    gates: list[Gate]
    levels: int                                      # lookahead levels after the bit level
    clocked: list[str] = field(default_factory=list) # instances of clocked cells
    tree: str = TREE


def _skew(level: int) -> str:
    return "ls" if level % 2 == 0 else "hs"


def _polar(kind: str, span: tuple[int, int], level: int) -> str:
    """The net of signal kind 'g'/'p' over bits span=(hi, lo), as produced at a level of this parity."""
    return f"{kind}{'n' if level % 2 == 0 else ''}_{span[0]}_{span[1]}"


def prefix_tree(bits: int, tree: str = TREE) -> list[list[tuple[int, int]]]:
    """The tree's nodes, level by level: (i, j) joins the group ending at bit i with the one ending
    at bit j (the next lower bits), and the result is bit i's group from then on."""
    n = bits.bit_length() - 1
    if tree == "Sklansky":
        return [[(i, ((i >> (l - 1)) << (l - 1)) - 1) for i in range(bits) if (i >> (l - 1)) & 1]
                for l in range(1, n + 1)]
    if tree == "Brent-Kung":
        up = [[(i, i - (1 << (l - 1))) for i in range((1 << l) - 1, bits, 1 << l)] for l in range(1, n + 1)]
        down = [[(i, i - (1 << (l - 1))) for i in range((1 << l) + (1 << (l - 1)) - 1, bits, 1 << l)]
                for l in range(n - 1, 0, -1)]
        return up + [d for d in down if d]
    raise ReskewError(f"unknown prefix tree '{tree}' (Sklansky, Brent-Kung)")


def ms_adder(bits: int = BITS, name: str = DESIGN, tree: str = TREE) -> Adder:
    """The whole adder as gates (plain data)."""
    if bits < 2 or bits & (bits - 1):
        raise ReskewError(f"the radix-2 tree takes a power of two bits, not {bits}")
    gates: list[Gate] = []
    # signal (kind, span) -> (net, level of its producer)
    made: dict[tuple, tuple[str, int]] = {}
    restored: dict[str, str] = {}

    def at(kind: str, span: tuple, level: int) -> str:
        """The net of a signal as a gate of `level` must read it: of the other parity than that
        level, through a skewed inverter when its producer has the same parity."""
        net, m = made[(kind, span)]
        if (level - m) % 2:
            return net
        if net not in restored:
            out = _polar(kind, span, m + 1)
            gates.append(Gate(f"u_{out}", "inv", _skew(m + 1), (("A", net), ("Y", out)), ("Y",), m + 1, "restore"))
            restored[net] = out
        return restored[net]

    for i in range(bits):
        gn = _polar("g", (i, i), 0)
        gates.append(Gate(f"u_{gn}", "nand2", "ls", (("A", f"a[{i}]"), ("B", f"b[{i}]"), ("Y", gn)), ("Y",), 0,
                          "generate"))
        made[("g", (i, i))] = (gn, 0)
        if i > 0:                      # bit 0's propagate is never read: its groups are all grey
            pn = _polar("p", (i, i), 0)
            gates.append(Gate(f"u_{pn}", "nor2", "ls", (("A", f"a[{i}]"), ("B", f"b[{i}]"), ("Y", pn)), ("Y",), 0,
                              "propagate"))
            made[("p", (i, i))] = (pn, 0)
    group = {i: (i, i) for i in range(bits)}      # bit -> the span of its group so far
    levels = prefix_tree(bits, tree)
    for level, nodes in enumerate(levels, 1):
        skew = _skew(level)
        new = {}
        for i, j in nodes:
            hi, lo = group[i], group[j]
            span = (i, lo[1])
            g_hi, g_lo = at("g", hi, level), at("g", lo, level)
            p_hi = at("p", hi, level)
            g_out = _polar("g", span, level)
            if lo[1] == 0:             # grey: the group reaches bit 0, only G
                # HS: G = !(G1N & (P1N | G0N)) (OAI21); LS: GN = !(G1 | P1 & G0) (AOI21)
                pins = (("A1", p_hi), ("A2", g_lo), ("B1", g_hi), ("Y", g_out))
                gates.append(Gate(f"u_{g_out}", "oai21" if skew == "hs" else "aoi21", skew, pins, ("Y",), level,
                                  "grey"))
            else:                      # black: G and P
                p_lo = at("p", lo, level)
                p_out = _polar("p", span, level)
                if skew == "hs":
                    pins = (("G1N", g_hi), ("P1N", p_hi), ("G0N", g_lo), ("P0N", p_lo), ("G", g_out), ("P", p_out))
                    outs = ("G", "P")
                else:
                    pins = (("G1", g_hi), ("P1", p_hi), ("G0", g_lo), ("P0", p_lo), ("GN", g_out), ("PN", p_out))
                    outs = ("GN", "PN")
                gates.append(Gate(f"u_{g_out}", "pg2", skew, pins, outs, level, "black"))
                made[("p", span)] = (p_out, level)
            made[("g", span)] = (g_out, level)
            new[i] = span
        group.update(new)
    if any(group[i][1] != 0 for i in range(bits)):
        raise ReskewError(f"the {tree} tree leaves bits without their carry: "
                          f"{[i for i in range(bits) if group[i][1] != 0]}")
    # the sum: x_i = a_i ^ b_i, s_i = x_i ^ c_i (c_i = G[i-1:0]), XNOR where the carry is active low
    for i in range(bits):
        x = f"x_{i}"
        gates.append(Gate(f"u_{x}", KIT_XOR, None, (("A", f"a[{i}]"), ("B", f"b[{i}]"), ("X", x if i else "s[0]")),
                          ("X",), None, "xor"))
        if i == 0:
            continue
        c_net, m = made[("g", (i - 1, 0))]
        kit = KIT_XNOR if m % 2 == 0 else KIT_XOR
        out = KIT_CELLS[kit][1]
        gates.append(Gate(f"u_s_{i}", kit, None, (("A", x), ("B", c_net), (out, f"s[{i}]")), (out,), None, "sum"))
    c_net, m = made[("g", (bits - 1, 0))]
    if m % 2 == 0:                     # active low from an LS level: one HS inverter to the port
        gates.append(Gate("u_cout", "inv", "hs", (("A", c_net), ("Y", "cout")), ("Y",), m + 1, "restore"))
    else:
        raise ReskewError("the tree's last level is HS: cout would need a port driven by a tree gate")
    gates = _split_fanout(gates)
    gates = _size(gates)
    adder = Adder(name, bits, gates, len(levels), tree=tree)
    _clock(adder)
    return adder


def _loads(gates: list[Gate]) -> dict[str, int]:
    n: dict[str, int] = {}
    for g in gates:
        for pin, net in g.pins:
            if pin not in g.outputs:
                n[net] = n.get(net, 0) + 1
    return n


def _split_fanout(gates: list[Gate]) -> list[Gate]:
    """A net of a tree gate with more than MAX_FANOUT loads: the gate is copied (same inputs, outputs
    suffixed _d<k>) and the loads shared evenly between the copies, in their order."""
    while True:
        loads = _loads(gates)
        over = next(((g, net) for g in gates if g.skew for p, net in g.pins
                     if p in g.outputs and loads.get(net, 0) > MAX_FANOUT), None)
        if over is None:
            return gates
        g, net = over
        copies = -(-loads[net] // MAX_FANOUT)
        seen = 0
        out = []
        for h in gates:
            pins = []
            for p, n in h.pins:
                if n == net and p not in h.outputs:
                    k = seen * copies // loads[net]
                    seen += 1
                    n = net if k == 0 else f"{net}_d{k}"
                pins.append((p, n))
            out.append(Gate(h.inst, h.function, h.skew, tuple(pins), h.outputs, h.level, h.role, h.drive, h.clocked))
        for k in range(1, copies):
            out.append(Gate(f"{g.inst}_d{k}", g.function, g.skew,
                            tuple((p, f"{n}_d{k}" if p in g.outputs else n) for p, n in g.pins),
                            g.outputs, g.level, g.role))
        gates = out


def _size(gates: list[Gate]) -> list[Gate]:
    loads = _loads(gates)
    out = []
    for g in gates:
        busiest = max((loads.get(n, 0) for p, n in g.pins if p in g.outputs), default=0)
        drive = 2 if g.skew and busiest >= X2_FROM_LOADS else 1
        out.append(Gate(g.inst, g.function, g.skew, g.pins, g.outputs, g.level, g.role, drive, g.clocked))
    return out


def reset_chains(gates: list[Gate]) -> dict[str, tuple[int, int]]:
    """Each MS gate -> (most MS gates on a chain from it to an MS output, loads summed along that chain)."""
    readers: dict[str, list[Gate]] = {}
    for g in gates:
        if g.skew:
            for p, n in g.pins:
                if p not in g.outputs:
                    readers.setdefault(n, []).append(g)
    loads = _loads(gates)
    memo: dict[str, tuple[int, int]] = {}

    def chain(g: Gate) -> tuple[int, int]:
        if g.inst not in memo:
            best = (1, 0)
            for p, n in g.pins:
                if p in g.outputs:
                    best = max(best, (1, loads.get(n, 0)))
                    for r in readers.get(n, []):
                        d, w = chain(r)
                        best = max(best, (d + 1, w + loads.get(n, 0)))
            memo[g.inst] = best
        return memo[g.inst]

    return {g.inst: chain(g) for g in gates if g.skew}


def _clock(adder: Adder) -> None:
    """The bit-level cells that start the longest reset chains become clocked LS cells on clk."""
    chains = reset_chains(adder.gates)
    bit = [g for g in adder.gates if g.level == 0]
    pick = sorted(bit, key=lambda g: (-chains[g.inst][0], -chains[g.inst][1], g.inst))[:MAX_FANOUT]
    names = {g.inst for g in pick}
    for k, g in enumerate(adder.gates):
        if g.inst in names:
            pins = g.pins[:-1] + (("CLK", CLOCK_PORT),) + g.pins[-1:]
            adder.gates[k] = Gate(g.inst, g.function, g.skew, pins, g.outputs, g.level, g.role, g.drive, True)
    adder.clocked = sorted(names)


def verilog(adder: Adder) -> str:
    n = adder.bits
    outs = {net for g in adder.gates for p, net in g.pins if p in g.outputs}
    wires = sorted(w for w in outs if not re.match(r"s\[|cout$", w))
    L = [f"// {adder.name}: {n}-bit radix-2 MS-CMOS lookahead adder ({adder.tree} tree, {adder.levels} levels),",
         "// generated by reskew.flows.adder_netlist from our cells; the sum by the kit's XOR2/XNOR2.",
         "// Do not edit: regenerate.",
         f"module {adder.name} (a, b, {CLOCK_PORT}, s, cout);",
         f"  input [{n - 1}:0] a;", f"  input [{n - 1}:0] b;", f"  input {CLOCK_PORT};",
         f"  output [{n - 1}:0] s;", "  output cout;"]
    L += [f"  wire {w};" for w in wires]
    for g in adder.gates:
        L.append(f"  {g.cell} {g.inst} ({', '.join(f'.{p}({net})' for p, net in g.pins)});")
    L.append("endmodule")
    return "\n".join(L) + "\n"


# ---- reading a netlist back (the checks judge text, so a patched copy too) ------------------------

_INST = re.compile(r"^\s*(\w+)\s+(\w+)\s*\((.*)\);\s*$")
_PIN = re.compile(r"\.(\w+)\(\s*([^()\s]+)\s*\)")
_OURS = re.compile(r"rsm_(\w+?)_(s1|ls\d|hs\d)(c?)_x(\d)$")


@dataclass(frozen=True)
class Instance:
    inst: str
    cell: str
    pins: dict
    skew: str | None           # ls / hs / bal for ours, None for a kit cell
    inputs: tuple
    clocks: tuple
    outputs: tuple


def parse(text: str) -> tuple[dict[str, str], list[Instance]]:
    """(ports {name: 'input'|'output'}, instances) of a structural netlist of our cells and the kit's
    sum cells.  A line that is neither a declaration nor an instance of a known cell is an error."""
    ports: dict[str, str] = {}
    insts: list[Instance] = []
    for k, line in enumerate(text.splitlines(), 1):
        s = line.split("//")[0].strip()
        if not s or s.startswith(("module", "endmodule", "wire")):
            continue
        m = re.match(r"(input|output)\s*(\[\d+:\d+\])?\s*(\w+)\s*;$", s)
        if m:
            ports[m.group(3)] = m.group(1)
            continue
        m = _INST.match(s)
        if not m:
            raise ReskewError(f"netlist line {k} not understood: {s}")
        cell, inst, body = m.groups()
        pins = dict(_PIN.findall(body))
        if cell in KIT_CELLS:
            ins, out = KIT_CELLS[cell]
            insts.append(Instance(inst, cell, pins, None, ins, (), (out,)))
            continue
        o = _OURS.match(cell)
        if not o:
            raise ReskewError(f"netlist line {k}: {cell} is neither our cell nor a kit sum cell")
        fn, tag, clocked = o.group(1), o.group(2), bool(o.group(3))
        skew = "bal" if tag == "s1" else tag[:2]
        f = get_function(fn, skew if skew != "bal" else None, clocked)
        clocks = (f.clock.pin,) if f.clock else ()
        outs = tuple(p for p, _ in f.outputs)
        insts.append(Instance(inst, cell, pins, skew, tuple(f.inputs), clocks, outs))
    return ports, insts


def alternation_problems(text: str) -> list[str]:
    """Where the netlist breaks the MS rules: an LS gate driven by anything but HS gates or primary
    inputs, an HS gate by anything but LS gates, a balanced gate in the tree, a kit cell driving the
    tree, a clock pin not on the port clk, an input nothing drives, a pin missing."""
    ports, insts = parse(text)
    driver: dict[str, Instance] = {}
    problems = []
    for i in insts:
        for p in i.outputs:
            if p not in i.pins:
                problems.append(f"{i.inst} ({i.cell}): output {p} not connected")
            elif i.pins[p] in driver:
                problems.append(f"{i.pins[p]} driven twice ({driver[i.pins[p]].inst}, {i.inst})")
            else:
                driver[i.pins[p]] = i
    for i in insts:
        if i.skew is None:
            continue
        if i.skew == "bal":
            problems.append(f"{i.inst} ({i.cell}) is balanced: the tree takes LS and HS gates only")
            continue
        for p in i.clocks:
            if i.pins.get(p) != CLOCK_PORT:
                problems.append(f"{i.inst} ({i.cell}): clock pin {p} on {i.pins.get(p)}, not on the port {CLOCK_PORT}")
        for p in i.inputs:
            net = i.pins.get(p)
            if net is None:
                problems.append(f"{i.inst} ({i.cell}): input {p} not connected")
                continue
            port = net.split("[")[0]
            if net not in driver:
                if ports.get(port) == "input" and port != CLOCK_PORT:
                    if i.skew != "ls":
                        problems.append(f"{i.inst} ({i.cell}, HS) reads the primary input {net}: only LS gates may")
                else:
                    problems.append(f"{i.inst} ({i.cell}): input {p} on {net}, which nothing drives")
                continue
            d = driver[net]
            if d.skew is None:
                problems.append(f"{i.inst} ({i.cell}) is driven by the kit's {d.cell} ({d.inst}): "
                                "a non-monotonic gate inside the tree")
            elif d.skew == i.skew or d.skew == "bal":
                problems.append(f"{i.inst} ({i.cell}, {i.skew.upper()}) is driven by {d.inst} "
                                f"({d.cell}, {d.skew.upper()}) on {net}: levels must alternate")
    return problems


def ms_nodes(text: str) -> dict[str, int]:
    """Every net an MS gate drives, with its reset value (LS outputs 1, HS outputs 0)."""
    _ports, insts = parse(text)
    return {i.pins[p]: (1 if i.skew == "ls" else 0) for i in insts if i.skew in ("ls", "hs")
            for p in i.outputs if p in i.pins}


def summary(adder: Adder) -> dict:
    """Counts for the report: cells by type, tree levels, clocked cells, restoring inverters."""
    cells: dict[str, int] = {}
    for g in adder.gates:
        cells[g.cell] = cells.get(g.cell, 0) + 1
    roles: dict[str, int] = {}
    for g in adder.gates:
        roles[g.role] = roles.get(g.role, 0) + 1
    return {"cells": cells, "roles": roles, "levels": adder.levels, "clocked": list(adder.clocked),
            "ms_levels": 1 + max(g.level for g in adder.gates if g.level is not None)}
