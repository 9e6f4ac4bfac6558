"""Checks of the written views against each other, with their own readers.

The Liberty and Verilog views are read here by a small Liberty parser and a small
Verilog reader of this module alone (nothing of reskew.views, reskew.char or
resim), so that a fault of the writers is not read back by the same code:

- `check_functions(liberty, verilog)`: the `function` of every output of every
  cell of a Liberty file, evaluated here on every input vector, against the cell's
  Verilog model simulated by Icarus (one testbench for the whole file, walking
  every module through every input vector).  Any X/Z output, a missing module,
  output or vector, a pin set that differs, or a function that does not parse
  fails.  The post-extraction function check ties each Verilog model to the
  extracted layout; this closes the chain layout -> Verilog -> Liberty.
- `check_specify(verilog, liberty_typ)`: every specify path `(REL [+-]=> OUT) =
  (rise, fall);` against the typ Liberty's cell_rise / cell_fall of the first
  timing group of REL under OUT, at the table point SPECIFY_SLEW_NS /
  SPECIFY_LOAD_PF, within SPECIFY_TOL_NS (the 4 decimals the Verilog prints);
  the sign follows the group's timing_sense; every (related, output) pair of the
  Liberty has exactly one path and every path has a group.  Each timing group's
  timing_sense must be the unateness of the output's function in its related pin
  (in the group's `when` state where it has one), the group's state must
  sensitise the arc, and every input the function depends on has a group.
- `check_limits(liberty)`: within the file's own limits (input slew <= the
  output's max_transition, load <= its max_capacitance, each the pin's own, else
  the library's default) no rise/fall_transition table entry of an output exceeds
  max_transition; neither may the table linearly interpolated (as STA does) at
  exactly max_capacitance (and at exactly max_transition in input slew).  And from
  below: max_capacitance is the greatest such load on the writer's 0.1 fF grid (it
  rounds down to MAXCAP_STEP_FF), so with the load bound at max_capacitance + 0.1 fF
  some transition must exceed max_transition, unless max_capacitance is already
  the tables' last load.
- `check_conditions(liberty)`: every timing group's `sdf_cond` (read by its own
  parser: `PIN == 1'b0 && PIN == 1'b1 ...`) states the same pins at the same levels
  as the group's `when` (a product of pins, read by the function parser); a group
  without `when` has no sdf_cond.
- `check_area(liberty, lef)`: every cell's `area` equals the SIZE width x height of
  the MACRO of the same name in the LEF (read by a small LEF reader of its own)
  within half a unit of the 5th significant digit (the writer prints 5); a cell in
  one file and not the other fails.

Each returns an `Outcome`: what was judged and every failure.  A check that
cannot run (missing or unreadable file, a line the readers do not parse, a tool
that fails or hangs, nothing judged) fails; it never passes by default.
"""

from __future__ import annotations

import itertools
import re
from fractions import Fraction
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from .. import ReskewError
from ..tools import run_tool

SPECIFY_SLEW_NS = Fraction("0.0966")
SPECIFY_LOAD_PF = Fraction("0.0234")
SPECIFY_TOL_NS = Fraction("6e-5")
SLEW_VARIABLE = "input_net_transition"
LOAD_VARIABLE = "total_output_net_capacitance"
SENSE_SIGN = {"negative_unate": "-", "positive_unate": "+", "non_unate": ""}
POWER_PINS = {"VDD": 1, "VSS": 0}
ICARUS_HANG_S = 300
# The Liberty writer rounds each output's max_capacitance down to 0.1 fF (README, Liberty); the
# check from below looks one such step above the written value.
MAXCAP_STEP_FF = Fraction("0.1")
LOAD_UNITS_FF = {"ff": Fraction(1), "pf": Fraction(1000)}
# The Liberty writer prints numbers with 5 significant digits (README, Liberty): the area is
# judged to that precision, half a unit of its 5th significant digit.
AREA_DIGITS = 5
VECTOR_NS = 10


class ViewError(ReskewError):
    """A view that cannot be read (missing, unparsed text, an inconsistent table)."""


@dataclass
class Outcome:
    """What one check judged (`judged` items) and its failures; it passes only when
    something was judged and nothing failed."""
    check: str
    subject: str
    judged: int = 0
    failures: list[str] = field(default_factory=list)
    notes: list[str] = field(default_factory=list)

    @property
    def ok(self) -> bool:
        return self.judged > 0 and not self.failures

    def fail(self, msg: str) -> None:
        self.failures.append(msg)

    def summary(self) -> str:
        head = f"{self.check} {self.subject}: {self.judged} judged, {len(self.failures)} failed"
        if self.judged == 0 and not self.failures:
            head += " (nothing judged)"
        return "\n".join([head] + [f"  FAIL {f}" for f in self.failures[:40]] +
                         ([f"  ... {len(self.failures) - 40} more"] if len(self.failures) > 40 else []))


# ---- Liberty: the file's syntax ----------------------------------------------

@dataclass
class Group:
    """A Liberty group `kind (args) { ... }`: its simple attributes (name, value, line), complex
    attributes `name (args);` and subgroups, in file order."""
    kind: str
    args: list[str]
    line: int
    attrs: list[tuple[str, str, int]] = field(default_factory=list)
    complex: list[tuple[str, list[str], int]] = field(default_factory=list)
    groups: list["Group"] = field(default_factory=list)

    def attr(self, name: str) -> str | None:
        vals = [v for n, v, _ in self.attrs if n == name]
        if len(vals) > 1:
            raise ViewError(f"{self.kind} ({', '.join(self.args)}) at line {self.line}: {name} given {len(vals)} times")
        return vals[0] if vals else None

    def complex_attr(self, name: str) -> list[str] | None:
        vals = [a for n, a, _ in self.complex if n == name]
        if len(vals) > 1:
            raise ViewError(f"{self.kind} ({', '.join(self.args)}) at line {self.line}: {name} given {len(vals)} times")
        return vals[0] if vals else None

    def sub(self, kind: str) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind]

    @property
    def name(self) -> str:
        return self.args[0] if self.args else ""


_LIB_TOKEN = re.compile(r'(?P<ws>\s+)|(?P<comment>/\*.*?\*/)|(?P<cont>\\\r?\n)|(?P<str>"(?:[^"\\\n]|\\\r?\n|\\[^\n])*")'
                        r'|(?P<punct>[(){}:;,])|(?P<word>(?:[^\s(){}:;,"\\/]|/(?!\*))+)', re.S)


def _lib_tokens(text: str) -> list[tuple[str, str, int]]:
    toks = []
    pos, line = 0, 1
    while pos < len(text):
        m = _LIB_TOKEN.match(text, pos)
        if not m:
            raise ViewError(f"line {line}: unparsed text {text[pos:pos + 30]!r}")
        kind = m.lastgroup
        if kind == "str":
            toks.append(("str", re.sub(r"\\\r?\n", " ", m.group()[1:-1]), line))
        elif kind == "punct":
            toks.append((m.group(), m.group(), line))
        elif kind == "word":
            toks.append(("word", m.group(), line))
        line += m.group().count("\n")
        pos = m.end()
    return toks


def parse_liberty(text: str) -> Group:
    """The `library` group of a Liberty text; ViewError on anything it does not parse."""
    toks = _lib_tokens(text)
    pos = 0

    def peek(k=0):
        return toks[pos + k] if pos + k < len(toks) else ("end", "", toks[-1][2] if toks else 0)

    def take(kind):
        nonlocal pos
        t = peek()
        if t[0] != kind:
            raise ViewError(f"line {t[2]}: expected {kind!r}, found {t[1] or t[0]!r}")
        pos += 1
        return t

    def value_token():
        t = peek()
        if t[0] not in ("word", "str"):
            raise ViewError(f"line {t[2]}: expected a value, found {t[1] or t[0]!r}")
        return take(t[0])[1]

    def statement(parent: Group | None) -> Group | None:
        name = take("word")
        if peek()[0] == ":":
            take(":")
            vals = [value_token()]
            while peek()[0] in ("word", "str"):
                vals.append(value_token())
            take(";")
            if parent is None:
                raise ViewError(f"line {name[2]}: attribute {name[1]} outside the library group")
            parent.attrs.append((name[1], " ".join(vals), name[2]))
            return None
        take("(")
        args = []
        if peek()[0] != ")":
            args.append(value_token())
            while peek()[0] == ",":
                take(",")
                args.append(value_token())
        take(")")
        if peek()[0] == "{":
            take("{")
            g = Group(name[1], args, name[2])
            while peek()[0] != "}":
                if peek()[0] == "end":
                    raise ViewError(f"line {name[2]}: group {name[1]} ({', '.join(args)}) is not closed")
                sub = statement(g)
                if sub is not None:
                    g.groups.append(sub)
            take("}")
            return g
        take(";")
        if parent is None:
            raise ViewError(f"line {name[2]}: attribute {name[1]} outside the library group")
        parent.complex.append((name[1], args, name[2]))
        return None

    if not toks:
        raise ViewError("empty Liberty text")
    lib = statement(None)
    if lib is None or lib.kind != "library":
        raise ViewError("the text is not one library group")
    if pos != len(toks):
        raise ViewError(f"line {peek()[2]}: text after the library group")
    return lib


def _read(path, parse):
    """A view file parsed, every failure (unreadable, unparsed) a ViewError naming the file."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise ViewError(f"cannot read {path}: {e}") from None
    try:
        return parse(text)
    except ViewError as e:
        raise ViewError(f"{path}: {e}") from None


def read_liberty(path) -> Group:
    return _read(path, parse_liberty)


# ---- Liberty: boolean functions ----------------------------------------------

_FN_TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<const>[01])(?![0-9A-Za-z_])|(?P<op>[!'+|*&^()]))")


def parse_function(text: str):
    """A Liberty boolean expression (! and postfix ' for NOT, ^ XOR, * and & AND, + and | OR,
    in that precedence, parentheses, the constants 0 and 1) as a tree of tuples:
    ('var', name), ('const', v), ('not', e), ('and'|'or'|'xor', a, b).  Juxtaposition (AND by
    a space) is not accepted: two operands side by side are a ViewError, as is anything else."""
    toks = []
    pos = 0
    src = text.strip()
    while pos < len(src):
        m = _FN_TOKEN.match(src, pos)
        if not m or m.end() == pos:
            raise ViewError(f"function {text!r}: unparsed at {src[pos:]!r}")
        kind = m.lastgroup
        toks.append((kind, m.group(kind)))
        pos = m.end()
        while pos < len(src) and src[pos].isspace():
            pos += 1
    i = 0

    def peek():
        return toks[i] if i < len(toks) else ("end", "")

    def eat():
        nonlocal i
        i += 1
        return toks[i - 1]

    def binary(sub, ops, tag):
        def parse():
            left = sub()
            while peek()[0] == "op" and peek()[1] in ops:
                eat()
                left = (tag, left, sub())
            return left
        return parse

    def unary():
        if peek() == ("op", "!"):
            eat()
            return ("not", unary())
        e = primary()
        while peek() == ("op", "'"):
            eat()
            e = ("not", e)
        return e

    def primary():
        t = peek()
        if t[0] == "name":
            eat()
            return ("var", t[1])
        if t[0] == "const":
            eat()
            return ("const", int(t[1]))
        if t == ("op", "("):
            eat()
            e = disjunction()
            if peek() != ("op", ")"):
                raise ViewError(f"function {text!r}: ')' expected")
            eat()
            return e
        raise ViewError(f"function {text!r}: an operand expected, found {t[1] or 'the end'!r}")

    xor = binary(unary, "^", "xor")
    conjunction = binary(xor, "*&", "and")
    disjunction = binary(conjunction, "+|", "or")
    if not toks:
        raise ViewError(f"function {text!r}: empty")
    tree = disjunction()
    if i != len(toks):
        raise ViewError(f"function {text!r}: unparsed from {''.join(v for _, v in toks[i:])!r}")
    return tree


def evaluate(tree, env: dict) -> int:
    kind = tree[0]
    if kind == "var":
        return env[tree[1]]
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], env)
    a, b = evaluate(tree[1], env), evaluate(tree[2], env)
    return {"and": a & b, "or": a | b, "xor": a ^ b}[kind]


def variables(tree) -> set[str]:
    if tree[0] == "var":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(variables(t) for t in tree[1:]))


def unateness(tree, pins: list[str], pin: str, when=None) -> str | None:
    """'positive_unate', 'negative_unate' or 'non_unate' of `tree` in `pin`, over the states of
    the other `pins` (those where `when` holds, if given); None where `pin` never moves it."""
    others = [p for p in pins if p != pin]
    rises = falls = False
    for bits in itertools.product((0, 1), repeat=len(others)):
        env = dict(zip(others, bits))
        if when is not None and not evaluate(when, {**env, pin: 0}):
            continue
        lo, hi = evaluate(tree, {**env, pin: 0}), evaluate(tree, {**env, pin: 1})
        rises |= hi > lo
        falls |= hi < lo
    if rises and falls:
        return "non_unate"
    if rises:
        return "positive_unate"
    if falls:
        return "negative_unate"
    return None


# ---- Liberty: cells, pins, tables --------------------------------------------

def _numbers(arg: str) -> list[Fraction]:
    """The numbers of a Liberty list ("0.1, 0.2, ...") exactly as written (no rounding)."""
    try:
        return [Fraction(x) for x in arg.replace(",", " ").split()]
    except ValueError:
        raise ViewError(f"not a list of numbers: {arg!r}") from None


@dataclass
class Table:
    """A lookup table: its axes (variable, index values) in order and its values (rows of the
    first axis; a one-axis table is one row), exact as written."""
    axes: list[tuple[str, list[Fraction]]]
    values: list[list[Fraction]]

    def axis(self, variable: str) -> int | None:
        for k, (v, _) in enumerate(self.axes):
            if v == variable:
                return k
        return None


def templates(lib: Group) -> dict[str, Group]:
    return {g.name: g for g in lib.groups if g.kind in ("lu_table_template", "power_lut_template")}


def table(group: Group, temps: dict[str, Group]) -> Table:
    """The Table of a table group (cell_rise (TEMPLATE) { [index_N (...);] values (...); })."""
    where = f"{group.kind} ({group.name}) at line {group.line}"
    values = group.complex_attr("values")
    if values is None:
        raise ViewError(f"{where}: no values")
    rows = [_numbers(r) for r in values]
    if group.name == "scalar":
        if len(rows) != 1 or len(rows[0]) != 1:
            raise ViewError(f"{where}: a scalar table with {sum(map(len, rows))} values")
        return Table([], rows)
    temp = temps.get(group.name)
    if temp is None:
        raise ViewError(f"{where}: no template {group.name}")
    axes = []
    for k in (1, 2, 3):
        var = temp.attr(f"variable_{k}")
        own = group.complex_attr(f"index_{k}")
        ref = temp.complex_attr(f"index_{k}")
        if var is None:
            if own is not None:
                raise ViewError(f"{where}: index_{k} without a variable_{k} in {group.name}")
            break
        if k == 3:
            raise ViewError(f"{where}: a three-axis table is not read here")
        idx = own if own is not None else ref
        if idx is None or len(idx) != 1:
            raise ViewError(f"{where}: no index_{k}")
        axes.append((var, _numbers(idx[0])))
    if not axes:
        raise ViewError(f"{where}: template {group.name} has no variable")
    shape = [len(a[1]) for a in axes]
    if len(axes) == 1:
        ok = len(rows) == 1 and len(rows[0]) == shape[0]
    else:
        ok = len(rows) == shape[0] and all(len(r) == shape[1] for r in rows)
    if not ok:
        raise ViewError(f"{where}: values {len(rows)} x {[len(r) for r in rows]} for an index of {shape}")
    return Table(axes, rows)


def cells(lib: Group) -> list[Group]:
    return lib.sub("cell")


def pins(cell: Group) -> list[Group]:
    """The cell's own pin groups (not those of a test_cell), bus/bundle members not read here."""
    out = []
    for g in cell.groups:
        if g.kind == "pin":
            if len(g.args) != 1:
                raise ViewError(f"cell {cell.name}: pin group with {len(g.args)} names at line {g.line}")
            out.append(g)
        elif g.kind in ("bus", "bundle"):
            raise ViewError(f"cell {cell.name}: {g.kind} groups are not read here (line {g.line})")
    return out


def direction(pin: Group) -> str | None:
    return pin.attr("direction")


def related_pins(timing: Group) -> list[str]:
    rel = timing.attr("related_pin")
    if rel is None:
        raise ViewError(f"timing group at line {timing.line} has no related_pin")
    return rel.split()


def _num(x: Fraction) -> str:
    """A number for a message: exact when it is a short decimal, else to 9 significant digits."""
    return f"{float(x):.9g}"


def library_limit(lib: Group, name: str) -> Fraction | None:
    v = lib.attr(name)
    return None if v is None else Fraction(v)


# ---- Verilog -----------------------------------------------------------------

@dataclass
class Module:
    name: str
    ports: list[str]
    inputs: list[str]
    outputs: list[str]
    inouts: list[str]
    paths: list[tuple[str, str, str, Fraction, Fraction, int]]  # related, sign, output, rise, fall, line


_V_COMMENT = re.compile(r"//[^\n]*|/\*.*?\*/", re.S)
_V_MODULE = re.compile(r"\bmodule\s+(\w+)\s*\(([^)]*)\)\s*;(.*?)\bendmodule\b", re.S)
_V_DECL = re.compile(r"^(input|output|inout)\s+(?:wire\s+)?(\w+(?:\s*,\s*\w+)*)$")
_V_NUM = r"(\d+(?:\.\d*)?(?:[eE][+-]?\d+)?)"
_V_PATH = re.compile(r"^\(\s*(\w+)\s*([+-]?)=>\s*(\w+)\s*\)\s*=\s*\(\s*" + _V_NUM + r"\s*,\s*" + _V_NUM + r"\s*\)$")


_V_TIMESCALE = re.compile(r"\s*`timescale\s+\d+\s*[munpf]?s\s*/\s*\d+\s*[munpf]?s\s*")


def _outside_modules(clean: str, start: int, end: int) -> None:
    """Between modules only blank lines, comments (already blanked) and `timescale."""
    line = clean.count("\n", 0, start) + 1
    for k, ln in enumerate(clean[start:end].split("\n")):
        if ln.strip() and not _V_TIMESCALE.fullmatch(ln):
            raise ViewError(f"line {line + k}: unparsed outside a module: {ln.strip()[:60]!r}")


def parse_verilog(text: str) -> dict[str, Module]:
    """The modules of a Verilog model file: ports, their directions and the specify paths.
    Other statements of a module (assign, ...) are left to the simulator; outside the modules
    only comments and `timescale are accepted, inside a specify block only paths
    `(REL [+-]=> OUT) = (rise, fall);`.  ViewError on anything else."""
    def blank(m):
        return re.sub(r"[^\n]", " ", m.group())
    clean = _V_COMMENT.sub(blank, text)
    mods: dict[str, Module] = {}
    pos = 0
    for m in _V_MODULE.finditer(clean):
        _outside_modules(clean, pos, m.start())
        pos = m.end()
        name = m.group(1)
        if name in mods:
            raise ViewError(f"module {name} given twice")
        ports = [p.strip() for p in m.group(2).split(",") if p.strip()]
        body = m.group(3)
        if re.search(r"\bmodule\b", body):
            raise ViewError(f"module {name} has no endmodule before the next module")
        body_line = clean.count("\n", 0, m.start(3)) + 1
        dirs: dict[str, str] = {}
        paths = []
        sp = re.search(r"\bspecify\b(.*?)\bendspecify\b", body, re.S)
        if sp:
            spec_line = body_line + body.count("\n", 0, sp.start(1))
            outside = body[:sp.start()] + body[sp.end():]
            off = 0
            for st in sp.group(1).split(";"):
                s = " ".join(st.split())
                line = spec_line + sp.group(1).count("\n", 0, off + len(st) - len(st.lstrip()))
                off += len(st) + 1
                if not s:
                    continue
                p = _V_PATH.match(s)
                if not p:
                    raise ViewError(f"line {line}: module {name}: unparsed specify statement {s[:60]!r}")
                paths.append((p.group(1), p.group(2), p.group(3), Fraction(p.group(4)), Fraction(p.group(5)),
                              line))
        else:
            outside = body
        if re.search(r"\b(end)?specify\b", outside):
            raise ViewError(f"module {name}: an unmatched specify/endspecify")
        for st in outside.split(";"):
            s = " ".join(st.split())
            d = _V_DECL.match(s)
            if d:
                for port in (x.strip() for x in d.group(2).split(",")):
                    if port in dirs:
                        raise ViewError(f"module {name}: port {port} declared twice")
                    dirs[port] = d.group(1)
            elif re.match(r"(input|output|inout)\b", s):
                raise ViewError(f"module {name}: unparsed declaration {s[:60]!r}")
        if set(dirs) != set(ports):
            raise ViewError(f"module {name}: ports {ports} but declarations for {sorted(dirs)}")
        mods[name] = Module(name, ports, [p for p in ports if dirs[p] == "input"],
                            [p for p in ports if dirs[p] == "output"],
                            [p for p in ports if dirs[p] == "inout"], paths)
    _outside_modules(clean, pos, len(clean))
    if not mods:
        raise ViewError("no module")
    return mods


def read_verilog(path) -> dict[str, Module]:
    return _read(path, parse_verilog)


# ---- (a) Liberty function against the Verilog model --------------------------

def _cell_outputs(cell: Group) -> tuple[list[str], list[Group]]:
    """The cell's input pin names and output pin groups (internal pins aside); a pin of another
    direction or none is a ViewError."""
    ps = pins(cell)
    for p in ps:
        if direction(p) not in ("input", "output", "internal"):
            raise ViewError(f"{cell.name}: pin {p.name} has direction {direction(p)!r}, not judged here")
    ins = [p.name for p in ps if direction(p) == "input"]
    outs = [p for p in ps if direction(p) == "output"]
    return ins, outs


def icarus_truth_tables(verilog: Path, modules: list[Module], work: Path) -> dict[str, dict[str, str]]:
    """{module: {output: levels}} from one Icarus run walking every module of `modules` through
    every vector of its inputs (the first input the most significant bit; VDD 1, VSS 0): per
    output one character per vector, '0', '1', 'x' or 'z'.  ViewError when Icarus fails, hangs
    or prints a line that is not a result, or a result is missing or given twice."""
    tb = ["`timescale 1ns/1ps", "module viewcheck_walk;", "  wire vdd = 1'b1;", "  wire vss = 1'b0;",
          "  integer i;"]
    body = ["  initial begin"]
    for k, mod in enumerate(modules):
        n = len(mod.inputs)
        if n:
            tb.append(f"  reg [{n - 1}:0] v{k};")
        for j, _ in enumerate(mod.outputs):
            tb.append(f"  wire y{k}_{j};")
        conn = [f".{p}(v{k}[{n - 1 - j}])" for j, p in enumerate(mod.inputs)]
        conn += [f".{p}(y{k}_{j})" for j, p in enumerate(mod.outputs)]
        conn += [f".{p}({'vdd' if POWER_PINS[p] else 'vss'})" for p in mod.inouts]
        tb.append(f"  {mod.name} u{k} ({', '.join(conn)});")
        fmt = " ".join("%b" for _ in mod.outputs)
        outs = ", ".join(f"y{k}_{j}" for j, _ in enumerate(mod.outputs))
        body.append(f"    for (i = 0; i < {2 ** n}; i = i + 1) begin")
        if n:
            body.append(f"      v{k} = i;")
        body.append(f"      #{VECTOR_NS};")
        body.append(f'      $display("R {k} %0d {fmt}", i, {outs});')
        body.append("    end")
    tb += body + ["  end", "endmodule"]
    work.mkdir(parents=True, exist_ok=True)
    (work / "viewcheck_walk.v").write_text("\n".join(tb) + "\n")
    try:
        p = run_tool(["iverilog", "-g2005", "-s", "viewcheck_walk", "-o", work / "walk.vvp", verilog,
                      work / "viewcheck_walk.v"], hang_s=ICARUS_HANG_S)
        if p.returncode != 0:
            raise ViewError(f"iverilog exit {p.returncode}: {(p.stderr or p.stdout).strip()[:400]}")
        p = run_tool(["vvp", "-n", work / "walk.vvp"], hang_s=ICARUS_HANG_S)
    except (OSError, ReskewError) as e:
        raise ViewError(f"Icarus: {e}") from None
    if p.returncode != 0:
        raise ViewError(f"vvp exit {p.returncode}: {(p.stderr or p.stdout).strip()[:400]}")
    got: dict[tuple[int, int], list[str]] = {}
    for line in p.stdout.splitlines():
        parts = line.split()
        if len(parts) < 3 or parts[0] != "R" or not parts[1].isdigit() or not parts[2].isdigit():
            raise ViewError(f"vvp printed a line that is not a result: {line[:80]!r}")
        k, i = int(parts[1]), int(parts[2])
        if (k, i) in got or k >= len(modules):
            raise ViewError(f"vvp printed result {k} {i} twice or for no module")
        if len(parts) - 3 != len(modules[k].outputs):
            raise ViewError(f"vvp printed {len(parts) - 3} levels for {modules[k].name}: {line[:80]!r}")
        got[(k, i)] = parts[3:]
    out = {}
    for k, mod in enumerate(modules):
        n = len(mod.inputs)
        missing = [i for i in range(2 ** n) if (k, i) not in got]
        if missing:
            raise ViewError(f"no Icarus result for {mod.name} at {len(missing)} vectors (first {missing[0]})")
        out[mod.name] = {o: "".join(got[(k, i)][j].lower() for i in range(2 ** n))
                         for j, o in enumerate(mod.outputs)}
    return out


def _open_views(res: "Outcome", liberty, **others):
    """The Liberty file read, its cells and each other view read by its reader ({name: (reader,
    path)}), or None when one cannot be read (recorded in `res`: a view that cannot be read fails);
    a Liberty file without a cell fails too."""
    try:
        lib = read_liberty(liberty)
        views = {name: reader(path) for name, (reader, path) in others.items()}
    except ViewError as e:
        res.fail(str(e))
        return None
    lib_cells = cells(lib)
    if not lib_cells:
        res.fail(f"{liberty}: no cell")
    return lib, lib_cells, views


def check_functions(liberty, verilog, work=None) -> Outcome:
    """(a): every cell's every output `function` of the Liberty file, on every input vector,
    against the cell's Verilog model in Icarus.  `work`: a folder for the testbench (a temporary
    one when not given)."""
    res = Outcome("function", f"{liberty} against {verilog}")
    opened = _open_views(res, liberty, mods=(read_verilog, verilog))
    if opened is None:
        return res
    lib, lib_cells, views = opened
    mods = views["mods"]
    jobs = []  # (cell, module, [(output, function text, function tree)])
    for cell in lib_cells:
        try:
            ins, outs = _cell_outputs(cell)
        except ViewError as e:
            res.fail(str(e))
            continue
        mod = mods.get(cell.name)
        if mod is None:
            res.fail(f"{cell.name}: no Verilog module")
            continue
        if sorted(ins) != sorted(mod.inputs):
            res.fail(f"{cell.name}: Liberty inputs {ins}, Verilog inputs {mod.inputs}")
            continue
        extra = [p for p in mod.inouts if p not in POWER_PINS]
        if extra:
            res.fail(f"{cell.name}: Verilog inout ports {extra} besides VDD/VSS")
            continue
        if not outs:
            res.fail(f"{cell.name}: no output pin")
        funcs = []
        for pin in outs:
            f = pin.attr("function")
            if f is None:
                res.fail(f"{cell.name} {pin.name}: no function")
                continue
            if pin.name not in mod.outputs:
                res.fail(f"{cell.name} {pin.name}: not an output of the Verilog module")
                continue
            try:
                tree = parse_function(f)
            except ViewError as e:
                res.fail(f"{cell.name} {pin.name}: {e}")
                continue
            unknown = variables(tree) - set(ins)
            if unknown:
                res.fail(f"{cell.name} {pin.name}: function {f!r} names {sorted(unknown)}, not inputs of the cell")
                continue
            funcs.append((pin.name, f, tree))
        for o in mod.outputs:
            if o not in {p.name for p in outs}:
                res.fail(f"{cell.name}: Verilog output {o} is no output pin of the Liberty cell")
        jobs.append((cell, mod, funcs))
    for name in sorted(set(mods) - {c.name for c in lib_cells}):
        res.fail(f"{name}: a Verilog module with no Liberty cell")
    if not jobs:
        return res
    try:
        with tempfile.TemporaryDirectory(prefix="viewcheck_") as tmp:
            tables = icarus_truth_tables(Path(verilog), [m for _, m, _ in jobs], Path(work) if work else Path(tmp))
    except ViewError as e:
        res.fail(str(e))
        return res
    for cell, mod, funcs in jobs:
        for o in mod.outputs:
            bad = [c for c in tables[mod.name][o] if c not in "01"]
            if bad:
                res.fail(f"{cell.name} {o}: the Verilog model gives {bad[0]!r} at some input vector")
        for out, text, tree in funcs:
            res.judged += 1
            levels = tables[mod.name][out]
            wrong = []
            for i, bits in enumerate(itertools.product((0, 1), repeat=len(mod.inputs))):
                want = evaluate(tree, dict(zip(mod.inputs, bits)))
                if levels[i] != str(want):
                    wrong.append((bits, want, levels[i]))
            if wrong:
                bits, want, got = wrong[0]
                at = " ".join(f"{p}={b}" for p, b in zip(mod.inputs, bits))
                res.fail(f"{cell.name} {out}: function {text!r} gives {want} at {at}, the Verilog model {got} "
                         f"({len(wrong)} of {len(levels)} vectors differ)")
    return res


# ---- (b) Verilog specify paths against the typ Liberty -----------------------

def _point(t: Table, slew: Fraction, load: Fraction, where: str) -> tuple[int, int]:
    ks, kl = t.axis(SLEW_VARIABLE), t.axis(LOAD_VARIABLE)
    if ks is None or kl is None or len(t.axes) != 2:
        raise ViewError(f"{where}: the table's axes are {[a[0] for a in t.axes]}, not input slew and load")
    try:
        i, j = t.axes[ks][1].index(slew), t.axes[kl][1].index(load)
    except ValueError:
        raise ViewError(f"{where}: no index point at {_num(slew)} ns / {_num(load)} pF") from None
    return (i, j) if ks == 0 else (j, i)


def check_specify(verilog, liberty_typ) -> Outcome:
    """(b): the specify paths of the Verilog file against the typ Liberty, and each timing
    group's timing_sense against its output's function."""
    res = Outcome("specify", f"{verilog} against {liberty_typ}")
    opened = _open_views(res, liberty_typ, mods=(read_verilog, verilog))
    if opened is None:
        return res
    lib, lib_cells, views = opened
    mods = views["mods"]
    try:
        temps = templates(lib)
    except ViewError as e:
        res.fail(str(e))
        return res
    for name in sorted(set(mods) - {c.name for c in lib_cells}):
        res.fail(f"{name}: a Verilog module with no Liberty cell")
    for cell in lib_cells:
        mod = mods.get(cell.name)
        if mod is None:
            res.fail(f"{cell.name}: no Verilog module")
            continue
        try:
            ins, outs = _cell_outputs(cell)
            first: dict[tuple[str, str], Group] = {}
            for pin in outs:
                f = pin.attr("function")
                tree = parse_function(f) if f is not None else None
                if tree is None:
                    res.fail(f"{cell.name} {pin.name}: no function to judge timing_sense by")
                elif variables(tree) - set(ins):
                    res.fail(f"{cell.name} {pin.name}: function {f!r} names pins that are not inputs")
                    tree = None
                timed = set()
                for tg in pin.sub("timing"):
                    ttype = tg.attr("timing_type") or "combinational"
                    if ttype != "combinational":
                        res.fail(f"{cell.name} {pin.name}: timing_type {ttype} at line {tg.line} is not judged here")
                        continue
                    for rel in related_pins(tg):
                        timed.add(rel)
                        first.setdefault((rel, pin.name), tg)
                        sense = tg.attr("timing_sense")
                        if tree is None:
                            continue
                        if rel not in ins:
                            res.fail(f"{cell.name} {rel}->{pin.name}: related pin {rel} is not an input")
                            continue
                        w = tg.attr("when")
                        when = parse_function(w) if w is not None else None
                        if when is not None and rel in variables(when):
                            res.fail(f"{cell.name} {rel}->{pin.name}: when {w!r} names the related pin")
                            continue
                        if when is not None and variables(when) - set(ins):
                            res.fail(f"{cell.name} {rel}->{pin.name}: when {w!r} names pins that are not inputs")
                            continue
                        want = unateness(tree, ins, rel, when)
                        res.judged += 1
                        state = f" when {w!r}" if w is not None else ""
                        if want is None:
                            res.fail(f"{cell.name} {rel}->{pin.name}{state}: the function "
                                     f"{pin.attr('function')!r} does not move with {rel} there")
                        elif sense != want:
                            res.fail(f"{cell.name} {rel}->{pin.name}{state}: timing_sense {sense}, the function "
                                     f"{pin.attr('function')!r} is {want} in {rel}")
                if tree is not None:
                    for rel in ins:
                        if rel not in timed and unateness(tree, ins, rel) is not None:
                            res.fail(f"{cell.name} {pin.name}: no timing group for input {rel}, "
                                     f"on which its function depends")
            paths: dict[tuple[str, str], list] = {}
            for p in mod.paths:
                paths.setdefault((p[0], p[2]), []).append(p)
            for key in sorted(set(paths) | set(first)):
                rel, out = key
                got = paths.get(key, [])
                tg = first.get(key)
                if tg is None:
                    res.fail(f"{cell.name} ({rel} => {out}): a Verilog path with no Liberty timing group")
                    continue
                res.judged += 1
                if len(got) != 1:
                    res.fail(f"{cell.name} ({rel} => {out}): {len(got)} Verilog paths for one Liberty arc")
                    continue
                _, sign, _, rise, fall, line = got[0]
                sense = tg.attr("timing_sense")
                want_sign = SENSE_SIGN.get(sense)
                if want_sign is None:
                    res.fail(f"{cell.name} {rel}->{out}: timing_sense {sense!r} at line {tg.line}")
                    continue
                vals = {}
                for edge in ("cell_rise", "cell_fall"):
                    grp = tg.sub(edge)
                    if len(grp) != 1:
                        raise ViewError(f"{cell.name} {rel}->{out}: {len(grp)} {edge} tables at line {tg.line}")
                    t = table(grp[0], temps)
                    i, j = _point(t, SPECIFY_SLEW_NS, SPECIFY_LOAD_PF, f"{cell.name} {rel}->{out} {edge}")
                    vals[edge] = t.values[i][j]
                faults = []
                if sign != want_sign:
                    faults.append(f"sign {sign or 'none'!r}, timing_sense {sense}")
                if abs(rise - vals["cell_rise"]) > SPECIFY_TOL_NS:
                    faults.append(f"rise {_num(rise)} ns, Liberty cell_rise {_num(vals['cell_rise'])} ns")
                if abs(fall - vals["cell_fall"]) > SPECIFY_TOL_NS:
                    faults.append(f"fall {_num(fall)} ns, Liberty cell_fall {_num(vals['cell_fall'])} ns")
                if faults:
                    res.fail(f"{cell.name} ({rel} {sign}=> {out}) = ({_num(rise)}, {_num(fall)}) at line {line}: "
                             + "; ".join(faults))
        except ViewError as e:
            res.fail(f"{cell.name}: {e}")
    return res


# ---- (c) transitions within the limits ---------------------------------------

def _interp(xs: list[Fraction], ys: list[Fraction], x: Fraction) -> Fraction:
    """Linear interpolation of ys over xs at x, extrapolating from the two end points."""
    if len(xs) == 1:
        return ys[0]
    k = 0
    while k < len(xs) - 2 and x > xs[k + 1]:
        k += 1
    x0, x1, y0, y1 = xs[k], xs[k + 1], ys[k], ys[k + 1]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def worst_transition(t: Table, max_slew: Fraction, max_capacitance: Fraction) -> tuple[Fraction, str]:
    """The greatest value of a transition table within input slew <= max_slew and load <=
    max_capacitance: over its index points in that range and the table linearly interpolated
    (extrapolated beyond its index) at exactly max_capacitance and at exactly max_slew, as STA
    reads it; with where it lies."""
    ks, kl = t.axis(SLEW_VARIABLE), t.axis(LOAD_VARIABLE)
    if len(t.axes) != sum(k is not None for k in (ks, kl)):
        raise ViewError(f"a transition table over {[a[0] for a in t.axes]}")

    def line_at(slew_k: int | None):
        """The values over load (a function of the load index) at slew index slew_k."""
        if kl is None:
            return None
        if ks is None:
            return t.values[0]
        if ks == 0:
            return t.values[slew_k]
        return [row[slew_k] for row in t.values]

    slews = t.axes[ks][1] if ks is not None else [None]
    loads = t.axes[kl][1] if kl is not None else None
    # rows (input slews) to judge: the index points within the bound and the bound itself
    rows: list[tuple[str, list[Fraction] | Fraction]] = []
    for a, s in enumerate(slews):
        if s is None or s <= max_slew:
            rows.append((f"slew {_num(s)}" if s is not None else "", line_at(a) if kl is not None else t.values[0][a]))
    if ks is not None and max_slew not in slews:
        label = f"slew {_num(max_slew)} (interpolated)"
        if kl is not None:
            cols = list(zip(*[line_at(a) for a in range(len(slews))]))
            rows.append((label, [_interp(slews, list(c), max_slew) for c in cols]))
        else:
            rows.append((label, _interp(slews, t.values[0], max_slew)))
    worst, where = None, ""
    for label, line in rows:
        if loads is None:
            cands = [(line, label)]
        else:
            cands = [(v, f"{label} load {_num(c)}") for v, c in zip(line, loads) if c <= max_capacitance]
            cands.append((_interp(loads, line, max_capacitance),
                          f"{label} load {_num(max_capacitance)} (interpolated)"))
        for v, w in cands:
            if worst is None or v > worst:
                worst, where = v, w.strip()
    return worst, where


def load_step(lib: Group) -> Fraction:
    """MAXCAP_STEP_FF in the library's capacitive_load_unit; ViewError when the unit is not stated
    or not read here."""
    unit = lib.complex_attr("capacitive_load_unit")
    if unit is None or len(unit) != 2 or unit[1].strip().lower() not in LOAD_UNITS_FF:
        raise ViewError(f"capacitive_load_unit {unit!r}: not one of (N, {'|'.join(LOAD_UNITS_FF)})")
    try:
        scale = Fraction(unit[0].strip())
    except ValueError:
        raise ViewError(f"capacitive_load_unit {unit!r}: not a number") from None
    if scale <= 0:
        raise ViewError(f"capacitive_load_unit {unit!r}: not a positive number")
    return MAXCAP_STEP_FF / (scale * LOAD_UNITS_FF[unit[1].strip().lower()])


def check_limits(liberty) -> Outcome:
    """(c): no output transition beyond max_transition within the file's own limits.  The
    output's limit is its max_transition (else default_max_transition), the load bound its
    max_capacitance (else default_max_capacitance); the input slews of an arc are bounded by its
    related input pin's max_transition (else default_max_transition).  And from below: with the
    load bound one writer's rounding step (MAXCAP_STEP_FF) above max_capacitance some transition
    must exceed max_transition (max_capacitance is the greatest load on that grid), unless
    max_capacitance is at or past the greatest last load of the output's transition tables."""
    res = Outcome("limits", str(liberty))
    try:
        lib = read_liberty(liberty)
        temps = templates(lib)
        dmt = library_limit(lib, "default_max_transition")
        dmc = library_limit(lib, "default_max_capacitance")
        step = load_step(lib)
    except (ViewError, ValueError) as e:
        res.fail(str(e))
        return res
    lib_cells = cells(lib)
    if not lib_cells:
        res.fail(f"{liberty}: no cell")
    for cell in lib_cells:
        try:
            input_limits = {p.name: (Fraction(p.attr("max_transition")) if p.attr("max_transition") else None)
                            for p in pins(cell) if direction(p) in ("input", "inout")}
            for pin in pins(cell):
                if direction(pin) not in ("output", "inout"):
                    continue
                where = f"{cell.name} {pin.name}"
                timings = pin.sub("timing")
                if not timings:
                    f = pin.attr("function")
                    if direction(pin) == "inout" or (f is not None and not variables(parse_function(f))):
                        res.notes.append(f"{where}: no timing ({direction(pin)}, function {f!r})")
                        continue
                    res.fail(f"{where}: an output with no timing group (function {f!r})")
                    continue
                mt = pin.attr("max_transition")
                mc = pin.attr("max_capacitance")
                mt = Fraction(mt) if mt is not None else dmt
                mc = Fraction(mc) if mc is not None else dmc
                if mt is None or mc is None:
                    res.fail(f"{where}: no max_transition or max_capacitance (neither the pin's nor a default)")
                    continue
                worst, at, tabs = None, "", 0
                above, above_at, last = None, "", None
                for tg in timings:
                    bound = None
                    for rel in related_pins(tg):
                        b = input_limits.get(rel, "missing")
                        if b == "missing":
                            raise ViewError(f"{where}: related pin {rel} at line {tg.line} is not an input of the cell")
                        b = b if b is not None else dmt
                        if b is None:
                            raise ViewError(f"{where}: input {rel} has no max_transition and there is no default")
                        bound = b if bound is None else max(bound, b)
                    for g in tg.groups:
                        if g.kind not in ("rise_transition", "fall_transition"):
                            continue
                        tabs += 1
                        t = table(g, temps)
                        rel = tg.attr("related_pin")
                        w, wat = worst_transition(t, bound, mc)
                        if worst is None or w > worst:
                            worst, at = w, f"{g.kind} of {rel} at line {g.line}, {wat}"
                        kl = t.axis(LOAD_VARIABLE)
                        if kl is not None:
                            end = t.axes[kl][1][-1]
                            last = end if last is None else max(last, end)
                        w, wat = worst_transition(t, bound, mc + step)
                        if above is None or w > above:
                            above, above_at = w, f"{g.kind} of {rel} at line {g.line}, {wat}"
                if not tabs:
                    res.fail(f"{where}: timing groups without any transition table")
                    continue
                res.judged += 1
                if worst > mt:
                    res.fail(f"{where}: {_num(worst)} ns > max_transition {_num(mt)} ns within max_capacitance "
                             f"{_num(mc)} pF ({at})")
                elif last is None:
                    res.fail(f"{where}: no transition table over load: max_capacitance {_num(mc)} pF cannot be "
                             f"judged from below")
                elif mc >= last:
                    res.notes.append(f"{where}: max_capacitance {_num(mc)} pF is the tables' last load "
                                     f"{_num(last)} pF (judged from above only)")
                elif above <= mt:
                    res.fail(f"{where}: max_capacitance {_num(mc)} pF is not the greatest: within "
                             f"{_num(mc + step)} pF the worst transition is {_num(above)} ns <= max_transition "
                             f"{_num(mt)} ns ({above_at})")
        except (ViewError, ValueError) as e:
            res.fail(f"{cell.name}: {e}")
    return res


# ---- (d) sdf_cond against when -------------------------------------------------

_SDF_TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<level>1'b[01])|(?P<op>&&|==|[()]))")


def parse_sdf_cond(text: str) -> dict[str, int]:
    """The state an `sdf_cond` names, {pin: level}: terms `PIN == 1'b0` / `PIN == 1'b1` joined by
    `&&` (any spacing; the whole or any part may be in parentheses, as the kit writes it).  Anything
    else (another operator, a missing term, a pin named twice) is a ViewError: it is never judged
    as if it agreed."""
    toks = []
    pos, src = 0, text.rstrip()
    while pos < len(src):
        m = _SDF_TOKEN.match(src, pos)
        if not m:
            raise ViewError(f"sdf_cond {text!r}: unparsed at {src[pos:].strip()!r}")
        toks.append((m.lastgroup, m.group(m.lastgroup)))
        pos = m.end()
    state: dict[str, int] = {}
    i = 0

    def peek():
        return toks[i] if i < len(toks) else ("end", "")

    def eat(kind, value=None):
        nonlocal i
        t = peek()
        if t[0] != kind or (value is not None and t[1] != value):
            raise ViewError(f"sdf_cond {text!r}: {value or kind} expected, found {t[1] or 'the end'!r}")
        i += 1
        return t[1]

    def atom():
        if peek() == ("op", "("):
            eat("op", "(")
            conj()
            eat("op", ")")
            return
        pin = eat("name")
        eat("op", "==")
        level = eat("level")
        if pin in state:
            raise ViewError(f"sdf_cond {text!r}: pin {pin} named twice")
        state[pin] = int(level[-1])

    def conj():
        atom()
        while peek() == ("op", "&&"):
            eat("op", "&&")
            atom()

    if not toks:
        raise ViewError(f"sdf_cond {text!r}: empty")
    conj()
    if i != len(toks):
        raise ViewError(f"sdf_cond {text!r}: unparsed from {' '.join(v for _, v in toks[i:])!r}")
    return state


def when_state(text: str) -> dict[str, int]:
    """The state a `when` names, {pin: level}, read by parse_function: a product (AND) of pins and
    negated pins.  Anything else (an OR, an XOR, a constant, a pin named twice) is a ViewError."""
    state: dict[str, int] = {}

    def walk(t):
        if t[0] == "and":
            walk(t[1])
            walk(t[2])
            return
        if t[0] == "var":
            pin, level = t[1], 1
        elif t[0] == "not" and t[1][0] == "var":
            pin, level = t[1][1], 0
        else:
            raise ViewError(f"when {text!r}: not a product of pins")
        if pin in state:
            raise ViewError(f"when {text!r}: pin {pin} named twice")
        state[pin] = level

    try:
        tree = parse_function(text)
    except ViewError as e:
        raise ViewError(f"when {text!r}: {e}") from None
    walk(tree)
    return state


def _state_text(state: dict[str, int]) -> str:
    return " ".join(f"{p}={v}" for p, v in sorted(state.items()))


def check_conditions(liberty) -> Outcome:
    """(d): every timing group's sdf_cond against its when: the same pins at the same levels; a
    group without when has no sdf_cond.  Each timing group of every pin is judged."""
    res = Outcome("sdf_cond", str(liberty))
    opened = _open_views(res, liberty)
    if opened is None:
        return res
    _lib, lib_cells, _views = opened
    n_when = 0
    for cell in lib_cells:
        try:
            cell_pins = pins(cell)
        except ViewError as e:
            res.fail(f"{cell.name}: {e}")
            continue
        for pin in cell_pins:
            for tg in pin.sub("timing"):
                res.judged += 1
                try:
                    rel = " ".join(related_pins(tg))
                    w, s = tg.attr("when"), tg.attr("sdf_cond")
                    where = f"{cell.name} {rel}->{pin.name} at line {tg.line}"
                    if w is None:
                        if s is not None:
                            res.fail(f"{where}: sdf_cond {s!r} in a group without when")
                        continue
                    n_when += 1
                    if s is None:
                        res.fail(f"{where} when {w!r}: no sdf_cond")
                        continue
                    ws, ss = when_state(w), parse_sdf_cond(s)
                    if ws != ss:
                        differ = sorted(set(ws) ^ set(ss) | {p for p in set(ws) & set(ss) if ws[p] != ss[p]})
                        res.fail(f"{where} when {w!r} ({_state_text(ws)}): sdf_cond {s!r} ({_state_text(ss)}) "
                                 f"names another state (differs in {', '.join(differ)})")
                except ViewError as e:
                    res.fail(f"{cell.name} {pin.name} timing group at line {tg.line}: {e}")
    res.notes.append(f"{res.judged} timing groups, {n_when} with when")
    return res


# ---- (e) Liberty area against the LEF's SIZE ------------------------------------

_LEF_NUM = r"(\d+(?:\.\d*)?|\.\d+)"
_LEF_SIZE = re.compile(r"SIZE\s+" + _LEF_NUM + r"\s+BY\s+" + _LEF_NUM + r"\s*;")


def parse_lef_sizes(text: str) -> dict[str, tuple[Fraction, Fraction]]:
    """{macro: (width, height)} in um, exact as written, from each MACRO's SIZE statement.  A
    MACRO not closed by `END name` before the next MACRO or the end of the text, given twice, with
    no SIZE or two, or a SIZE line not `SIZE w BY h ;` is a ViewError, as is a text with no MACRO."""
    sizes: dict[str, tuple[Fraction, Fraction]] = {}
    macro, size, line0 = None, None, 0
    props = False
    for k, raw in enumerate(text.splitlines(), 1):
        tok = raw.split("#", 1)[0].split()
        if not tok:
            continue
        if props:       # PROPERTYDEFINITIONS ... END PROPERTYDEFINITIONS: its lines name object types
            props = tok != ["END", "PROPERTYDEFINITIONS"]
            continue
        if tok == ["PROPERTYDEFINITIONS"] and macro is None:
            props = True
            continue
        if tok[0] == "MACRO":
            if macro is not None:
                raise ViewError(f"line {k}: MACRO inside MACRO {macro} (line {line0}), which has no END {macro}")
            if len(tok) != 2:
                raise ViewError(f"line {k}: unparsed MACRO line {raw.strip()!r}")
            macro, size, line0 = tok[1], None, k
            if macro in sizes:
                raise ViewError(f"line {k}: MACRO {macro} given twice")
        elif macro is None:
            continue
        elif tok[0] == "SIZE":
            m = _LEF_SIZE.fullmatch(raw.strip())
            if not m:
                raise ViewError(f"line {k}: MACRO {macro}: unparsed SIZE line {raw.strip()!r}")
            if size is not None:
                raise ViewError(f"line {k}: MACRO {macro}: SIZE given twice")
            size = (Fraction(m.group(1)), Fraction(m.group(2)))
        elif tok == ["END", macro]:
            if size is None:
                raise ViewError(f"line {k}: MACRO {macro} (line {line0}) has no SIZE")
            sizes[macro] = size
            macro = None
    if props:
        raise ViewError("PROPERTYDEFINITIONS is not closed")
    if macro is not None:
        raise ViewError(f"MACRO {macro} (line {line0}) is not closed by END {macro}")
    if not sizes:
        raise ViewError("no MACRO")
    return sizes


def read_lef_sizes(path) -> dict[str, tuple[Fraction, Fraction]]:
    return _read(path, parse_lef_sizes)


def area_tolerance(area: Fraction) -> Fraction:
    """Half a unit of the AREA_DIGITS-th significant digit of `area` (> 0)."""
    e = 0
    while area >= Fraction(10) ** (e + 1):
        e += 1
    while area < Fraction(10) ** e:
        e -= 1
    return Fraction(10) ** (e - AREA_DIGITS + 1) / 2


def check_area(liberty, lef) -> Outcome:
    """(e): every cell's Liberty `area` against the SIZE (width x height, um^2) of the MACRO of the
    same name in the LEF, within area_tolerance of the LEF's; a cell with no macro, a macro with no
    cell, a cell without area fail."""
    res = Outcome("area", f"{liberty} against {lef}")
    opened = _open_views(res, liberty, sizes=(read_lef_sizes, lef))
    if opened is None:
        return res
    _lib, lib_cells, views = opened
    sizes = views["sizes"]
    for cell in lib_cells:
        try:
            a = cell.attr("area")
            if a is None:
                res.fail(f"{cell.name}: no area")
                continue
            try:
                area = Fraction(a)
            except ValueError:
                res.fail(f"{cell.name}: area {a!r} is not a number")
                continue
            if cell.name not in sizes:
                res.fail(f"{cell.name}: no MACRO {cell.name} in {lef}")
                continue
            w, h = sizes[cell.name]
            res.judged += 1
            want = w * h
            if want <= 0:
                res.fail(f"{cell.name}: LEF SIZE {_num(w)} BY {_num(h)} has no area")
            elif abs(area - want) > area_tolerance(want):
                res.fail(f"{cell.name}: area {a} um^2, LEF SIZE {_num(w)} x {_num(h)} = {_num(want)} um^2 "
                         f"(differs by {_num(abs(area - want))}, more than {_num(area_tolerance(want))})")
        except ViewError as e:
            res.fail(f"{cell.name}: {e}")
    for name in sorted(set(sizes) - {c.name for c in lib_cells}):
        res.fail(f"{name}: a LEF MACRO with no Liberty cell")
    return res
