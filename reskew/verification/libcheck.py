"""Independent check of a Liberty file against the extracted cells.

A Liberty file is judged against a fresh simulation that shares no code with the
characteriser (reskew.char, reskew.verification.simulate, reskew.verification.resim):
its own Liberty reader, its own ngspice decks with `.meas`, its own `.SUBCKT` port
reader and its own log parsing.  The object under test is the Liberty text; the
kpex netlists (reskew.verification.extract) are the cells it claims to describe.
`measure(text, netlists, out)` simulates what the text's structure names (cells,
pins, timing groups and their side states, leakage states, table points) and returns
plain data; `compare(text, measured)` judges a text against such data, so that damaged
copies of a text can be judged against one measurement.

Conventions (the kit's Liberty; the header must state them): delays from 50 % of the
input to 50 % of the output; transitions 20-80 % of VDD; the input is a linear ramp
whose 20-80 % time is the table's slew index (0-100 % = slew / 0.6); index_1 the
input slew (ns), index_2 the load (pF); ns, pF, pJ (internal_power), pW (leakage).
The corner comes from the file: VDD and temperature from nom_voltage and
nom_temperature, the model section from the library's name (rsm_typ_* -> mos_tt,
rsm_slow_* -> mos_ss, the kit's cornerMOSlv.lib).

What `compare` judges, for every cell of the file:
- every timing group (each arc and side state; the side inputs read from the comment
  `/* side inputs held at A2=1, B1=0 */` before the group, its `when` must hold in that
  state, its internal_power group found by related_pin and when) at ONE table point
  chosen by a fixed rule: the file's k-th timing group (k = 0, 1, ... in text order over
  the cells, output pins and groups) at slew index i = k mod 7 and load index
  j = (k div 7 + k) mod 7 (`check_point`), which walks all 49 points in every 49
  consecutive groups, each step changing both slew and load.  The first group of each
  input pin also runs at the common point (slew 0.0966 ns, load 0.0234 pF), where its
  tables are judged too.  At a point: cell_rise, cell_fall, rise_transition,
  fall_transition within max(5 %, 2 ps) of the simulation; rise_power and fall_power
  within `energy_tolerance`; timing_sense (the simulated output edge on a rising input:
  falling = negative_unate) and timing_type combinational;
- every input pin: rise_capacitance and fall_capacitance (the charge the input's
  source delivers over its rising / falling edge at the common point, the output
  loaded, over VDD, in the pin's FIRST timing group's side state) and capacitance (their
  mean) within 5 %; rise_capacitance - fall_capacitance within 1 % of the mean (the two
  differ by at most 4.0 % in these cells, so a swap of the two stays inside each one's
  5 %; both benches agree on the difference within 0.26 % of the mean, below); the
  least and greatest of rise_capacitance_range / fall_capacitance_range over the pin's
  groups within 5 % (a group that did not run at the common point gives its charge at
  its check point: the charge of a settled input edge is a change of state, the same
  at every point but for what has not settled; measured over the four files, the
  first groups' check-point charge against their common-point charge: at most 1.73 %,
  rsm_nand2_ls2c_x1 CLK fall at 0.6408 ns / 0.3 pF, slow);
- every leakage_power state within 5 %, every input state once, cell_leakage_power
  (their mean) within 5 %.
A group, pin, state or table the text has and the measurement has not (or the other
way round), a text that does not parse, a header with other units or thresholds, a
bench that failed or did not settle: each is a failure, never a pass.

The bench (`measure`): one ngspice process per cell and corner, its groups' transients
one after the other (sources and loads changed with `alter`, the models loaded once),
the cells of all the files given in one pool of processes (`measure_all`), one thread
each (`set num_threads=1` before the kit's .spiceinit, OMP_NUM_THREADS=1), each in its
own run folder.  Every input has its own source, the side inputs held at the comment's
values; the group's output carries the point's load, every other output the least
table load (index_2[0]).  Two transients a point, one an input edge: the related
input held at its start level (low, then high) rises or falls once at T0_NS, and each
transient starts from the DC operating point of that state, the state of an input held
for ever (Static timing takes a table for every edge whatever the input's history; the
inner nodes of a series stack settle by leakage while an input is held, and the reset
edge of a NOR6 after a few nanoseconds' hold is up to 15 % faster than from the settled
state).  Window: the ramp is followed by SETTLE_NS + SETTLE_NS_PER_PF x load (x
SLOW_SETTLE at mos_ss); the output must be at its rail (within 1 %) at the window's end
and at the other rail at its start, else the point runs again with the window doubled
(at most MAX_RERUNS times) or fails.  Steps: ngspice's own error control with
STEP_OPTIONS, the step ceiling the transient's length / WINDOW_STEPS, the ramp's
corners as breakpoints.  Charges come from meters (each source's current into a
capacitor the simulator integrates step by step), not from `.meas integ` of the
sampled current.  Internal energy of an output edge: the charge the supply delivers
over the edge's window, less the supply's static current in the state after the edge
(its operating point) times the window, times VDD; on a rising output also less the
load's charge over the swing reached in the window (load x swing x VDD).  Leakage:
an operating point per input state, reached by gmin stepping (OP_OPTIONS).

Accuracy of the bench (benches/libcheck_accuracy.py -> benches/libcheck_accuracy.result.md):
these settings against the same bench with a 1.9 ps step ceiling and reltol 1e-5, chgtol
1e-18 (2 ps stops ngspice with "Timestep too small" on rsm_nor3_ls3_x1), the first 12
groups of 6 cell-corners (rsm_nor3_ls3_x1 typ and slow, rsm_aoi21_ls3_x2, rsm_nor6_ls2_x1,
rsm_nand2_hs3c_x1 slow, rsm_pg4_ls2_x1 typ; 53 points), 2026-12-18: delays within 0.43 %,
transitions 1.18 %, internal energy 0.081 fJ (rsm_pg4_ls2_x1 G3 fall at 2.5074 ns / 108 fF;
the others within 0.029 fJ), input charge 0.001 %.  Before every edge started from its own
operating point, a comparison of this kind on 29 groups gave delays within 0.36 %,
transitions 1.0 %, internal energy 0.002 fJ, input charge 0.005 %.

Agreement with the committed files (the characteriser's benches of 2026-12-18, every edge
from its operating point, charges from meters; every group of the four files at its check
point: 2 x 634 groups of lib/, 2 x 356 of lib/pg4/; 2,816 points an entry kind; measured
by this module's measure_all on the kpex netlists of a build of those files' layouts), the
greatest relative difference where the relative part of the tolerance governs, and the
entry nearest its tolerance:
  cell_rise        1.01 % (rsm_nor3_hs2_x1 C->Y, slow, 2.5074 ns / 1 fF); 0.33 x its tolerance
  cell_fall        0.45 %; 0.14 x
  rise_transition  0.98 % (rsm_inv_ls2_x1, slow, 2.5074 ns / 39 fF); 0.20 x
  fall_transition  1.05 % (rsm_aoi22_ls3_x1 A2->Y, slow, 2.5074 ns / 39 fF); 0.21 x
  capacitance      rise - fall 0.28 x its tolerance (rsm_nand4_ls3_x1 A, slow)
  leakage          2.60 % (rsm_pg4_hs3_x1, slow, a state whose inner nodes are set by
                   leakage alone); 0.52 x
  rise_power       0.515 fJ (2.1 %) the most (rsm_nand4_ls2_x2 A->Y, slow); 0.20 x
  fall_power       0.222 fJ the most (rsm_pg4_hs2_x1 P3N->G, slow); 0.78 x (the same
                   cell's 0.214 fJ against 0.090 fJ at 0.0186 ns / 1 fF, where the two
                   benches' windows differ and the inner nodes still move by leakage)
Before (the characteriser's `.meas integ` and a reset edge after a window's hold): rise
energies up to 7.09 fJ off (27 %, rsm_pg4_hs3_x1 P3N->G, slow, 0.0186 ns / 0.3 pF), and the
rsm_nor6_ls2_x2 reset delay grew with the hold (0.2354 to 0.2608 ns for 3.4 to 103 ns).

Internal energy tolerance (`energy_tolerance`): ENERGY_REL (10 %) of the simulated energy
+ ENERGY_ABS_PJ (0.15 fJ), on every edge and load (until 2026-12-18 a rising output also
had 2 % of the load's C VDD^2, which the characteriser's `.meas integ` needed: up to 7 fJ
at 0.3 pF).  The absolute part covers where the two benches' windows differ on an edge
whose inner nodes still settle by leakage (the 0.12 fJ above); measured over the 5,632
energy entries of the four files, the least absolute part that passes them all with the
10 % is 0.115 fJ.  What it does not catch: a factor of 2 on an entry |E| <= 0.167 fJ
(401 of the 5,632) and a factor of 1/2 on an entry |E| <= 0.375 fJ (802); every other
entry is caught either way.

Cost, the four committed files, the extraction done before (in `make test` the function
check's), measure_all and compare called from a script on this 8-core machine beside other
jobs, 2026-12-18, with two transients a point: lib/ typ + slow on 2 cores 79.7 s wall,
154 CPU-s; lib/pg4/ typ + slow on 4 cores 62.2 s wall, 242 CPU-s.  With one transient a
point (before): `benches/libcheck_time.py` 234.5 s wall, 438.6 CPU-s on 2 cores
(benches/libcheck_time.result.yaml).
"""

from __future__ import annotations

import json
import math
import os
import re
import shutil
import tempfile
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import ReskewError
from ..tools import process_pool, run_tool, usable_cpus
from .kit import kit_env, tech

# ---- conventions and limits ---------------------------------------------------

SLEW_LO, SLEW_HI = 0.2, 0.8           # transition thresholds (fraction of VDD)
RAMP_PER_SLEW = 1.0 / (SLEW_HI - SLEW_LO)   # 0-100 % ramp time per 20-80 % slew
COMMON_POINT = (0.0966, 0.0234)       # ns, pF: where the input capacitances are defined
MODELS = {"typ": "mos_tt", "slow": "mos_ss"}   # rsm_<corner>_... -> cornerMOSlv.lib section

TIME_REL, TIME_ABS_NS = 0.05, 0.002   # delays, transitions: max(5 %, 2 ps)
CAP_REL = 0.05                        # input capacitances
CAP_DIFF_REL = 0.01                   # rise_capacitance - fall_capacitance, of their mean
LEAK_REL = 0.05                       # leakage per state and its mean
ENERGY_REL = 0.10                     # internal energy: see energy_tolerance
ENERGY_ABS_PJ = 0.00015

# ---- bench settings -----------------------------------------------------------

T0_NS = 0.2                 # the related input starts rising here
SETTLE_NS = 2.0             # settling after each input ramp: SETTLE_NS + SETTLE_NS_PER_PF x load
SETTLE_NS_PER_PF = 100.0
SLOW_SETTLE = 1.6           # x at the slow model
SETTLED = 0.01              # the output within this fraction of VDD of its rail at a window's end
MAX_RERUNS = 2              # window doublings for a point whose output has not settled
# ngspice's error control for the transients.  Against the 2 ps reference (module docstring):
# these, delays 0.36 % / transitions 1.0 %; trtol=2 (chgtol 1e-17) 0.49 % / 1.2 % and 1.8 ps at the
# slowest slew and least load (the 2 ps floor); chgtol=1e-17 (trtol 1) the same as these at 1.4 x
# the CPU time; chgtol=1e-15 2.3 % on transitions.
STEP_OPTIONS = "reltol=2e-4 abstol=1e-14 vntol=1e-7 chgtol=1e-16 trtol=1"
OP_OPTIONS = "noopiter gminsteps=3"   # the leakage operating points (after every transient)
WINDOW_STEPS = 40           # step ceiling: the window / WINDOW_STEPS
METER_C, METER_R = 1e-12, 1e9   # F, ohm: 1 V a pC; 1 ms, far beyond any window
END_GAP_NS = 0.001          # levels are read this long before a window's end (the end itself may be
                            # past the last time point)
HANG_S = 1800               # a guard against a hung ngspice only


class LibcheckError(ReskewError):
    """The check cannot run (a text that does not parse, a missing netlist or tool)."""


# ---- Liberty reader --------------------------------------------------------------

@dataclass
class Node:
    """One Liberty statement: a group `name (args) { ... }`, a simple attribute `name : value ;`
    or a complex attribute `name (args) ;`; `comment` is the comment just before it."""
    kind: str                  # group | simple | complex
    name: str
    args: list = field(default_factory=list)
    value: str | None = None
    children: list = field(default_factory=list)
    comment: str | None = None
    line: int = 0

    def all(self, name: str) -> list:
        return [c for c in self.children if c.name == name]

    def one(self, name: str, where: str):
        found = self.all(name)
        if len(found) != 1:
            raise LibcheckError(f"{where}: {len(found)} '{name}' statements (line {self.line}), one expected")
        return found[0]

    def attr(self, name: str, where: str) -> str:
        node = self.one(name, where)
        if node.kind != "simple":
            raise LibcheckError(f"{where}: '{name}' is not a simple attribute (line {node.line})")
        return node.value


_TOKENS = re.compile(r"""
    (?P<space>(?:[ \t\r\n]|\\[ \t]*\r?\n)+)
  | (?P<comment>/\*.*?\*/)
  | (?P<string>"[^"\n]*")
  | (?P<punct>[(){}:;,])
  | (?P<word>[A-Za-z0-9_.+\-!&|*'\[\]]+)
  | (?P<bad>.)
""", re.S | re.X)


def _tokens(text: str) -> list[tuple[str, str, int]]:
    """(kind, text, line) of every token but white space; raises on a character no token takes."""
    out, line, last = [], 1, 0
    for m in _TOKENS.finditer(text):
        kind = m.lastgroup
        if kind == "space":
            continue
        line += text.count("\n", last, m.start())
        last = m.start()
        if kind == "bad":
            raise LibcheckError(f"Liberty: text not understood at line {line}: {text[m.start():m.start() + 40]!r}")
        out.append((kind, m.group(), line))
    return out


def parse_liberty(text: str) -> Node:
    """The library group of a Liberty text (the statements as a tree); raises LibcheckError
    on anything it does not understand."""
    toks = _tokens(text)
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else ("end", "", toks[-1][2] if toks else 0)

    def take(kind=None, value=None):
        nonlocal pos
        t = peek()
        if (kind and t[0] != kind) or (value is not None and t[1] != value):
            raise LibcheckError(f"Liberty: expected {value or kind} at line {t[2]}, found {t[1]!r}")
        pos += 1
        return t

    def value_token():
        t = take()
        if t[0] not in ("word", "string"):
            raise LibcheckError(f"Liberty: a value expected at line {t[2]}, found {t[1]!r}")
        return t[1].strip('"') if t[0] == "string" else t[1]

    def statements(depth: int) -> list:
        items, comment = [], None
        while True:
            t = peek()
            if t[0] == "comment":
                comment = t[1][2:-2].strip()
                take()
                continue
            if t[0] == "end":
                if depth:
                    raise LibcheckError("Liberty: the text ends inside a group (a '}' is missing)")
                return items
            if t == ("punct", "}", t[2]) or (t[0] == "punct" and t[1] == "}"):
                if not depth:
                    raise LibcheckError(f"Liberty: '}}' without a group at line {t[2]}")
                take()
                return items
            name = take("word")
            t = peek()
            if t[0] == "punct" and t[1] == ":":
                take()
                node = Node("simple", name[1], value=value_token(), comment=comment, line=name[2])
                take("punct", ";")
            elif t[0] == "punct" and t[1] == "(":
                take()
                args = []
                while not (peek()[0] == "punct" and peek()[1] == ")"):
                    args.append(value_token())
                    if peek()[0] == "punct" and peek()[1] == ",":
                        take()
                take("punct", ")")
                if peek()[0] == "punct" and peek()[1] == "{":
                    take()
                    node = Node("group", name[1], args, comment=comment, line=name[2])
                    node.children = statements(depth + 1)
                else:
                    take("punct", ";")
                    node = Node("complex", name[1], args, comment=comment, line=name[2])
            else:
                raise LibcheckError(f"Liberty: ':' or '(' expected after '{name[1]}' at line {name[2]}")
            items.append(node)
            comment = None

    top = statements(0)
    libs = [n for n in top if n.kind == "group" and n.name == "library"]
    if len(libs) != 1 or len(top) != 1:
        raise LibcheckError(f"Liberty: {len(libs)} library groups and {len(top) - len(libs)} other top-level "
                            "statements; exactly one library expected")
    return libs[0]


def _number(text: str, where: str) -> float:
    try:
        x = float(text)
    except (TypeError, ValueError):
        raise LibcheckError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(x):
        raise LibcheckError(f"{where}: '{text}' is not a finite number")
    return x


def _numbers(args: list, where: str) -> list[float]:
    try:
        values = [float(x) for a in args for x in a.split(",") if x.strip()]
    except ValueError:
        values = [_number(x.strip(), where) for a in args for x in a.split(",") if x.strip()]
    if not all(map(math.isfinite, values)):
        raise LibcheckError(f"{where}: a value is not a finite number")
    return values


TIMING_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")


@dataclass
class Group:
    """One timing group with its internal_power group: an arc in one side state."""
    cell: str
    output: str
    related: str
    side: tuple                  # ((pin, 0|1), ...) in the comment's order
    when: str | None
    sense: str
    type: str
    tables: dict                 # cell_rise ... fall_power -> rows of values
    index: int                   # k: the group's place in the file

    @property
    def key(self) -> str:
        return group_key(self.output, self.related, self.side)


def group_key(output: str, related: str, side) -> str:
    """A group's identity: output, related pin and side state (pins sorted)."""
    state = ",".join(f"{p}={v}" for p, v in sorted(side))
    return f"{related}->{output} [{state}]"


@dataclass
class Pin:
    name: str
    capacitance: float | None
    rise: float | None
    fall: float | None
    rise_range: tuple | None
    fall_range: tuple | None


@dataclass
class Cell:
    name: str
    inputs: list                 # Pin, in the file's order
    outputs: list                # names
    leakage: list                # (when, pW)
    cell_leakage: float | None
    groups: list                 # Group
    problems: list               # what in the cell's text is not as the format wants


@dataclass
class Library:
    name: str
    corner: str                  # typ | slow
    model: str
    vdd: float
    temp: float
    index_1: list
    index_2: list
    cells: dict                  # name -> Cell, in the file's order


_SIDE = re.compile(r"side inputs held at (.*)$")


def _side_state(comment: str | None, where: str) -> tuple:
    m = _SIDE.match(comment or "")
    if not m:
        raise LibcheckError(f"{where}: no '/* side inputs held at ... */' comment before the timing group")
    text = m.group(1).strip()
    if text == "none":
        return ()
    side = []
    for part in text.split(","):
        mm = re.fullmatch(r"\s*(\w+)=([01])\s*", part)
        if not mm:
            raise LibcheckError(f"{where}: side state '{text}' not understood")
        side.append((mm.group(1), int(mm.group(2))))
    return tuple(side)


def _when_terms(when: str, where: str) -> dict:
    terms = {}
    for t in when.split("&"):
        t = t.strip()
        mm = re.fullmatch(r"(!?)(\w+)", t)
        if not mm:
            raise LibcheckError(f"{where}: when '{when}' is not a product of pins")
        terms[mm.group(2)] = 0 if mm.group(1) else 1
    return terms


def _table(group: Node, name: str, n1: int, n2: int, lib_index: tuple, where: str) -> list:
    found = group.all(name)
    if len(found) != 1:
        raise LibcheckError(f"{where}: {len(found)} {name} tables, one expected")
    t = found[0]
    for k, idx in (("index_1", lib_index[0]), ("index_2", lib_index[1])):
        own = t.all(k)
        if own and _numbers(own[0].args, where) != idx:
            raise LibcheckError(f"{where}: {name} has its own {k}, not the template's")
    vals = t.all("values")
    if len(vals) != 1 or vals[0].kind != "complex":
        raise LibcheckError(f"{where}: {name} has no values")
    rows = [_numbers([a], f"{where} {name}") for a in vals[0].args]
    if len(rows) != n1 or any(len(r) != n2 for r in rows):
        raise LibcheckError(f"{where}: {name} is not {n1} x {n2}")
    return rows


def read_library(text: str) -> Library:
    """The Liberty text as the check reads it.  Raises LibcheckError on a text that does not
    parse or lacks a library-level statement; a cell's own defects are listed in its
    `problems` (so one bad cell fails alone)."""
    lib = parse_liberty(text)
    if len(lib.args) != 1:
        raise LibcheckError("Liberty: the library group has no name")
    name = lib.args[0]
    m = re.match(r"rsm_(typ|slow)_", name)
    if not m:
        raise LibcheckError(f"Liberty: library {name}: its corner (rsm_typ_* or rsm_slow_*) is not named")
    where = f"library {name}"
    vdd = _number(lib.attr("nom_voltage", where), where)
    temp = _number(lib.attr("nom_temperature", where), where)
    for attr, want in (("time_unit", "1ns"), ("leakage_power_unit", "1pW")):
        if lib.attr(attr, where) != want:
            raise LibcheckError(f"{where}: {attr} is {lib.attr(attr, where)}, the check reads {want}")
    cap_unit = lib.one("capacitive_load_unit", where)
    if [a.strip() for a in cap_unit.args] != ["1", "pf"]:
        raise LibcheckError(f"{where}: capacitive_load_unit {cap_unit.args}, the check reads (1,pf)")
    for attr, want in (("input_threshold_pct_rise", 50), ("input_threshold_pct_fall", 50),
                       ("output_threshold_pct_rise", 50), ("output_threshold_pct_fall", 50),
                       ("slew_lower_threshold_pct_rise", 100 * SLEW_LO), ("slew_lower_threshold_pct_fall", 100 * SLEW_LO),
                       ("slew_upper_threshold_pct_rise", 100 * SLEW_HI), ("slew_upper_threshold_pct_fall", 100 * SLEW_HI)):
        if abs(_number(lib.attr(attr, where), where) - want) > 1e-9:
            raise LibcheckError(f"{where}: {attr} is {lib.attr(attr, where)}, the check measures at {want:g}")
    if abs(_number(lib.attr("slew_derate_from_library", where), where) - 1) > 1e-12:
        raise LibcheckError(f"{where}: slew_derate_from_library is not 1")
    templates = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for t in lib.all(kind):
            idx = (_numbers(t.one("index_1", where).args, where), _numbers(t.one("index_2", where).args, where))
            templates[t.args[0] if t.args else ""] = idx
    if not templates:
        raise LibcheckError(f"{where}: no table template")
    indexes = {tuple(map(tuple, v)) for v in templates.values()}
    if len(indexes) != 1:
        raise LibcheckError(f"{where}: the templates have different index values")
    index_1, index_2 = (list(x) for x in indexes.pop())
    for p, idx in zip(COMMON_POINT, (index_1, index_2)):
        if not any(abs(p - x) < 1e-9 for x in idx):
            raise LibcheckError(f"{where}: the common point {COMMON_POINT} is not on the index")
    cells, k = {}, 0
    for c in lib.all("cell"):
        cell = _read_cell(c, (index_1, index_2), k)
        k += len(cell.groups)
        if cell.name in cells:
            raise LibcheckError(f"{where}: cell {cell.name} twice")
        cells[cell.name] = cell
    if not cells:
        raise LibcheckError(f"{where}: no cell")
    return Library(name, m.group(1), MODELS[m.group(1)], vdd, temp, index_1, index_2, cells)


def _read_cell(c: Node, index: tuple, k0: int) -> Cell:
    name = c.args[0] if c.args else "?"
    cell = Cell(name, [], [], [], None, [], [])
    n1, n2 = len(index[0]), len(index[1])

    def problem(exc):
        cell.problems.append(str(exc))

    try:
        cell.cell_leakage = _number(c.attr("cell_leakage_power", name), f"{name} cell_leakage_power")
    except LibcheckError as exc:
        problem(exc)
    for lk in c.all("leakage_power"):
        try:
            cell.leakage.append((lk.attr("when", f"{name} leakage_power"),
                                 _number(lk.attr("value", f"{name} leakage_power"), f"{name} leakage_power")))
        except LibcheckError as exc:
            problem(exc)
    for p in c.all("pin"):
        pname = p.args[0] if p.args else "?"
        where = f"{name} pin {pname}"
        try:
            direction = p.attr("direction", where)
        except LibcheckError as exc:
            problem(exc)
            continue
        if direction == "input":
            vals = {}
            for attr in ("capacitance", "rise_capacitance", "fall_capacitance"):
                try:
                    vals[attr] = _number(p.attr(attr, where), f"{where} {attr}")
                except LibcheckError as exc:
                    problem(exc)
            ranges = {}
            for attr in ("rise_capacitance_range", "fall_capacitance_range"):
                found = p.all(attr)
                if found:
                    try:
                        r = _numbers(found[0].args, f"{where} {attr}")
                        if len(found) != 1 or len(r) != 2:
                            raise LibcheckError(f"{where}: {attr} is not one (least, greatest) pair")
                        ranges[attr] = tuple(r)
                    except LibcheckError as exc:
                        problem(exc)
            cell.inputs.append(Pin(pname, vals.get("capacitance"), vals.get("rise_capacitance"),
                                   vals.get("fall_capacitance"), ranges.get("rise_capacitance_range"),
                                   ranges.get("fall_capacitance_range")))
        elif direction == "output":
            cell.outputs.append(pname)
            powers = {}
            for ip in p.all("internal_power"):
                try:
                    rel = ip.attr("related_pin", f"{where} internal_power")
                    when = ip.attr("when", where) if ip.all("when") else None
                    if (rel, when) in powers:
                        raise LibcheckError(f"{where}: two internal_power groups of {rel} with when {when}")
                    powers[(rel, when)] = ip
                except LibcheckError as exc:
                    problem(exc)
            used = set()
            for t in p.all("timing"):
                k = k0 + len(cell.groups)
                gwhere = f"{where} timing group {k - k0 + 1}"
                try:
                    rel = t.attr("related_pin", gwhere)
                    gwhere += f" ({rel})"
                    side = _side_state(t.comment, gwhere)
                    when = t.attr("when", gwhere) if t.all("when") else None
                    if when is not None:
                        for pin, v in _when_terms(when, gwhere).items():
                            if dict(side).get(pin) != v:
                                raise LibcheckError(f"{gwhere}: when '{when}' does not hold in the side state "
                                                    f"{side}")
                    tables = {n: _table(t, n, n1, n2, index, gwhere) for n in TIMING_TABLES}
                    ip = powers.get((rel, when))
                    if ip is None:
                        raise LibcheckError(f"{gwhere}: no internal_power group of {rel} with when {when}")
                    used.add((rel, when))
                    tables.update({n: _table(ip, n, n1, n2, index, gwhere + " internal_power") for n in POWER_TABLES})
                    g = Group(name, pname, rel, side, when, t.attr("timing_sense", gwhere),
                              t.attr("timing_type", gwhere), tables, k)
                except LibcheckError as exc:
                    problem(exc)
                    g = None
                if g is not None:
                    cell.groups.append(g)
                else:          # keep the file's numbering: the group still takes its place
                    cell.groups.append(Group(name, pname, "?", (), None, "?", "?", {}, k))
            for key in set(powers) - used:
                problem(LibcheckError(f"{where}: internal_power of {key[0]} (when {key[1]}) has no timing group"))
        else:
            problem(LibcheckError(f"{where}: direction '{direction}'"))
    return cell


def check_point(k: int, n1: int = 7, n2: int = 7) -> tuple[int, int]:
    """The table point (slew index, load index) of the file's k-th timing group."""
    return k % n1, (k // n1 + k) % n2


def common_point(lib: Library) -> tuple[int, int]:
    """The indexes of COMMON_POINT (read_library made sure it is on the index)."""
    return (min(range(len(lib.index_1)), key=lambda n: abs(lib.index_1[n] - COMMON_POINT[0])),
            min(range(len(lib.index_2)), key=lambda n: abs(lib.index_2[n] - COMMON_POINT[1])))


def group_points(lib: Library, cell: Cell) -> list[list[tuple]]:
    """Per timing group of `cell` (in order) the table points it is simulated and checked at: its
    check point, and for the first group of each input pin (whose side state defines the pin's
    capacitance) also the common point."""
    common, first, out = common_point(lib), set(), []
    for g in cell.groups:
        pts = [check_point(g.index, len(lib.index_1), len(lib.index_2))]
        if g.tables and g.related not in first:
            first.add(g.related)
            if common not in pts:
                pts.append(common)
        out.append(pts)
    return out


# ---- the .SUBCKT ports of a netlist ---------------------------------------------

def subckt_pins(text: str, cell: str) -> list[str]:
    """The ports of `.SUBCKT cell` in a SPICE text (continuation lines followed; parameters
    `k=v` left out)."""
    lines = text.splitlines()
    for n, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            k = n + 1
            while k < len(lines) and lines[k].startswith("+"):
                words += lines[k][1:].split()
                k += 1
            return [w for w in words[2:] if "=" not in w]
    raise LibcheckError(f"no .SUBCKT {cell} in the netlist")


# ---- the bench --------------------------------------------------------------------

def _fmt(x: float) -> str:
    return f"{x:.9g}"


def _pwl(points: list) -> str:
    return " ".join(f"{_fmt(t)}n {_fmt(v)}" for t, v in points)


@dataclass
class _Run:
    """A group at one table point: two transients, one an input edge (1: the related input
    rises, 2: it falls), each from the operating point of the state before its edge."""
    group: int          # position in the job's groups
    point: tuple        # (i, j)
    slew: float
    load: float
    settle: float       # ns after the ramp
    tag: str = ""

    @property
    def ramp(self) -> float:
        return self.slew * RAMP_PER_SLEW

    @property
    def t_end(self) -> float:
        return T0_NS + self.ramp + self.settle

    @property
    def marks(self) -> tuple:
        """ns: where each transient's window starts (its ramp) and ends (END_GAP_NS before
        the transient's last point)."""
        return T0_NS, self.t_end - END_GAP_NS


def _vector_name(vec: dict, order: list) -> str:
    return "&".join(p if vec[p] else f"!{p}" for p in order)


def _deck(job: dict, runs: list, vectors: list) -> str:
    v = job["vdd"]
    cell, inputs, outputs = job["cell"], job["inputs"], job["outputs"]
    ports = subckt_pins(Path(job["netlist"]).read_text(), cell)
    node = {"VDD": "sup", "VSS": "0"}
    node.update({p: f"in_{p.lower()}" for p in inputs})
    node.update({o: f"out_{o.lower()}" for o in outputs})
    missing = [p for p in ports if p not in node]
    extra = [p for p in node if p not in ports]
    if missing or extra:
        raise LibcheckError(f"{cell}: the netlist's ports {ports} are not the Liberty's pins "
                            f"{inputs + outputs} with VDD and VSS")
    least = job["least_load"]
    lines = [f"* libcheck: {cell}, {job['library']}",
             f".lib {tech() / 'ngspice' / 'models' / 'cornerMOSlv.lib'} {job['model']}",
             f".include {Path(job['netlist']).resolve()}",
             f".temp {job['temp']:g}",
             f".options {STEP_OPTIONS}",
             f"vsup sup 0 dc {_fmt(v)}"]
    lines += [f"vi_{p.lower()} in_{p.lower()} 0 pwl(0 0 1n 0)" for p in inputs]
    lines += [f"cl_{o.lower()} out_{o.lower()} 0 {_fmt(least)}p" for o in outputs]
    lines.append("xdut " + " ".join(node[p] for p in ports) + f" {cell}")
    # Charge meters: each source's current into a capacitor, integrated by the simulator's own
    # integration step by step, so that a meter follows the charge the circuit's capacitances
    # actually received (an integral of the sampled current over the window, .meas integ, does
    # not: 2 % off on an input's charge, 11 % on the supply's, measured on rsm_inv_hs3_x1 at
    # 0.174 ns / 0.18 pF against a 2 ps step; the meter agreed to 6 digits).  The resistor holds
    # the meter at the operating point's current (V = I R), a constant the reading takes out.
    for src, m in [("vsup", "m_sup")] + [(f"vi_{p.lower()}", f"m_{p.lower()}") for p in inputs]:
        lines += [f"f{m} 0 {m} {src} 1", f"c{m} {m} 0 {METER_C:g}", f"r{m} {m} 0 {METER_R:g}"]
    # Every operating point (each transient's start and the leakage states) by gmin stepping
    # (noopiter) rather than by Newton from the previous solution: in some states the
    # leakage-set inner nodes of rsm_pg4_hs3_x1 (slow) have two solutions, and Newton from the
    # state before stopped on the other one (5.8 % more leakage, reltol 1e-6 or 2e-4 alike); a
    # fresh ngspice's op, and these, agree within 1e-5 whatever the order.
    lines += [".control", "set numdgt=9", f"option {OP_OPTIONS}"]

    def hold(pin, val):
        return f"alter @vi_{pin.lower()}[pwl] = [ 0 {_fmt(val * v)} 1n {_fmt(val * v)} ]"

    lo, hi, mid = SLEW_LO * v, SLEW_HI * v, 0.5 * v
    for r in runs:
        g = job["groups"][r.group]
        rel, out = g["related"].lower(), g["output"].lower()
        lines += [hold(p, val) for p, val in g["side"]]
        lines += [f"alter cl_{o.lower()} = {_fmt(least)}p" for o in outputs if o != g["output"]]
        lines.append(f"alter cl_{out} = {_fmt(r.load)}p")
        t = r.tag
        i_in, o_v = f"v(in_{rel})", f"v(out_{out})"
        for e, edge in ((1, "rise"), (2, "fall")):
            start, end = (0.0, v) if edge == "rise" else (v, 0.0)
            wave = [(0, start), (T0_NS, start), (T0_NS + r.ramp, end), (r.t_end, end)]
            lines.append(f"alter @vi_{rel}[pwl] = [ {_pwl(wave)} ]")
            tmax = r.t_end / WINDOW_STEPS
            lines.append(f"tran {_fmt(min(tmax, r.ramp) / 20)}n {_fmt(r.t_end)}n 0 {_fmt(tmax)}n")
            a, b = (lo, hi) if edge == "rise" else (hi, lo)
            lines += [
                f"meas tran s{e}_{t} trig {i_in} val={_fmt(a)} {edge}=1 targ {i_in} val={_fmt(b)} {edge}=1",
                f"meas tran d{e}_{t} trig {i_in} val={_fmt(mid)} {edge}=1 targ {o_v} val={_fmt(mid)} cross=1",
                f"meas tran x{e}_{t} trig {o_v} val={_fmt(lo)} cross=1 targ {o_v} val={_fmt(hi)} cross=1"]
            for n, at in zip("ab", r.marks):
                lines += [f"meas tran v{n}{e}_{t} find {o_v} at={_fmt(at)}n",
                          f"meas tran q{n}{e}_{t} find v(m_sup) at={_fmt(at)}n",
                          f"meas tran c{n}{e}_{t} find v(m_{rel}) at={_fmt(at)}n"]
            lines.append("destroy all")
    # Leakage: an operating point per input state.
    for n, vec in enumerate(vectors):
        lines += [hold(p, vec[p]) for p in inputs]
        lines += ["op", f"let lk_{n} = -i(vsup)", f"print lk_{n}", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


_RESULT = re.compile(r"(?m)^\s*([a-z][a-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)")


def _run_ngspice(deck: str, folder: Path) -> dict:
    """Run one deck in `folder`; {result name: value} of every `print`ed and `meas`ured value.
    Raises on a failed run (an error line, a fatal message, a non-zero exit)."""
    folder.mkdir(parents=True, exist_ok=True)
    init = (tech() / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text("set num_threads=1\n" + init)
    (folder / "check.sp").write_text(deck)
    env = dict(kit_env(), OMP_NUM_THREADS="1")
    p = run_tool(["ngspice", "-b", "check.sp"], hang_s=HANG_S, cwd=folder, env=env)
    log = p.stdout + "\n" + p.stderr
    (folder / "check.log").write_text(log)
    bad = [l.strip() for l in log.splitlines()
           if re.search(r"\b(error|fatal|singular|timestep too small|aborted)\b", l, re.I)
           and not re.search(r"measure\b.*\b(failed|out of interval)|meas.*failed", l, re.I)]
    if p.returncode != 0 or bad:
        raise LibcheckError(f"ngspice failed (exit {p.returncode}) in {folder}: {'; '.join(bad[:3]) or log[-300:]}")
    values = {}
    for m in _RESULT.finditer(log):
        values[m.group(1)] = float(m.group(2))
    return values


def _edge_results(vals: dict, r: _Run, vdd: float, static: tuple, job: dict) -> dict:
    """The output edges of one run (its two transients): {'rise'|'fall': {delay, transition,
    energy}, 'charge': {'rise'|'fall': C}, 'direction'}; raises LibcheckError on a missing or
    wrong result.  `static`: the supply's static current after the input rose, after it fell."""
    t = r.tag
    need = [f"{q}{e}_{t}" for q in "sdx" for e in (1, 2)] + [f"{q}{n}{e}_{t}" for q in "vqc" for n in "ab"
                                                             for e in (1, 2)]
    miss = [n for n in need if n not in vals]
    if miss:
        raise LibcheckError(f"no result {', '.join(miss[:4])} (the output may not switch)")
    # the output at the start and the end of transient 1 (input rises) and 2 (input falls)
    level = {(n, e): vals[f"v{n}{e}_{t}"] for n in "ab" for e in (1, 2)}
    rail = lambda x: 1 if x > (1 - SETTLED) * vdd else 0 if x < SETTLED * vdd else None
    if None in (rail(level["a", 1]), rail(level["a", 2])):
        raise LibcheckError(f"the operating point before an edge holds the output at {level['a', 1]:.4f} / "
                            f"{level['a', 2]:.4f} V, not at a rail")
    if None in (rail(level["b", 1]), rail(level["b", 2])):
        raise _Unsettled(f"output at {level['b', 1]:.4f} / {level['b', 2]:.4f} V at the windows' ends")
    if (rail(level["a", 1]) == rail(level["b", 1]) or rail(level["a", 2]) != rail(level["b", 1])
            or rail(level["b", 2]) != rail(level["a", 1])):
        raise LibcheckError("the output does not follow the input (levels "
                            + ", ".join(f"{level[n, e]:.3f}" for e in (1, 2) for n in "ab") + " V)")
    for e in (1, 2):
        if abs(vals[f"s{e}_{t}"] * 1e9 - r.slew) > 1e-3 * r.slew + 1e-6:
            raise LibcheckError(f"input slew {vals[f's{e}_{t}'] * 1e9:.6g} ns, {r.slew} wanted (an alter that did "
                                "not take)")
    first = "rise" if level["b", 1] > level["a", 1] else "fall"
    out = {"direction": first, "charge": {}}
    window = r.marks[1] - r.marks[0]
    for e, edge_in in ((1, "rise"), (2, "fall")):
        edge_out = first if e == 1 else ("fall" if first == "rise" else "rise")
        drawn = -_metered(vals[f"qa{e}_{t}"], vals[f"qb{e}_{t}"], window)   # C, from the supply
        drawn -= static[e - 1] * window * 1e-9                           # less the static current after the edge
        energy = drawn * vdd
        if edge_out == "rise":
            energy -= r.load * 1e-12 * (level["b", e] - level["a", e]) * vdd  # less the load's charge x VDD
        out[edge_out] = {"delay": vals[f"d{e}_{t}"] * 1e9, "transition": abs(vals[f"x{e}_{t}"]) * 1e9,
                         "energy": energy * 1e12}
        out["charge"][edge_in] = abs(_metered(vals[f"ca{e}_{t}"], vals[f"cb{e}_{t}"], window))
    return out


def _metered(v_a: float, v_b: float, ns: float) -> float:
    """C: the charge into a meter between two readings `ns` apart (its capacitor's and its
    resistor's share)."""
    return METER_C * (v_b - v_a) + (v_a + v_b) / 2 / METER_R * ns * 1e-9


class _Unsettled(LibcheckError):
    pass


def measure_cell(job: dict) -> dict:
    """One cell at one corner (a job from `plan`): {'leakage': {state: pW}, 'groups': [{'points':
    {'i,j': result}, 'error'}], 'error'}.  A failed run is reported in 'error', never raised."""
    cell, inputs = job["cell"], job["inputs"]
    vdd = job["vdd"]
    res = {"leakage": {}, "groups": [{"points": {}, "error": None} for _ in job["groups"]], "error": None}
    vectors = [{p: (n >> (len(inputs) - 1 - k)) & 1 for k, p in enumerate(inputs)} for n in range(2 ** len(inputs))]
    runs = []
    for gi, g in enumerate(job["groups"]):
        for (i, j) in g["points"]:
            slew, load = job["index_1"][i], job["index_2"][j]
            settle = (SETTLE_NS + SETTLE_NS_PER_PF * load) * (SLOW_SETTLE if job["model"] == "mos_ss" else 1.0)
            runs.append(_Run(gi, (i, j), slew, load, settle, f"{gi}_{i}_{j}"))
    base = Path(job["out"])
    base.mkdir(parents=True, exist_ok=True)
    leak_done = False
    for attempt in range(MAX_RERUNS + 1):
        if not runs and leak_done:
            break
        folder = Path(tempfile.mkdtemp(prefix=f"{cell}.", dir=base))
        try:
            vals = _run_ngspice(_deck(job, runs, [] if leak_done else vectors), folder)
        except (ReskewError, OSError) as exc:    # a failed or hung run, no ngspice, ports that do not match
            res["error"] = str(exc)
            return res
        if not leak_done:
            for n, vec in enumerate(vectors):
                if f"lk_{n}" not in vals:
                    res["error"] = f"no operating point for {_vector_name(vec, inputs)}"
                    return res
                res["leakage"][_vector_name(vec, inputs)] = vals[f"lk_{n}"] * vdd * 1e12
            res["static"] = {_vector_name(vec, inputs): vals[f"lk_{n}"] for n, vec in enumerate(vectors)}
            leak_done = True
        again = []
        for r in runs:
            g = job["groups"][r.group]
            state = dict(g["side"])
            after = (_vector_name({**state, g["related"]: 1}, inputs), _vector_name({**state, g["related"]: 0}, inputs))
            try:
                got = _edge_results(vals, r, vdd, (res["static"][after[0]], res["static"][after[1]]), job)
            except _Unsettled as exc:
                if attempt == MAX_RERUNS:
                    res["groups"][r.group]["error"] = f"at {r.point}: {exc} (windows {r.settle:g} ns)"
                    continue
                r.settle *= 2
                again.append(r)
                continue
            except LibcheckError as exc:
                res["groups"][r.group]["error"] = f"at {r.point}: {exc}"
                continue
            got.update(slew=r.slew, load=r.load, settle_ns=r.settle)
            res["groups"][r.group]["points"][f"{r.point[0]},{r.point[1]}"] = got
        if not any(g["error"] for g in res["groups"]):
            shutil.rmtree(folder, ignore_errors=True)      # kept for a look when a group failed
        runs = again
    res.pop("static", None)
    return res


def _job_entry(job: dict) -> dict:
    t0 = _cpu_now()
    out = measure_cell(job)
    out["cpu_s"] = _cpu_now() - t0       # this worker and its ngspice runs
    return out


def plan(lib: Library, netlists: dict, out: Path) -> list[dict]:
    """One job per cell of the library (plain data): pins, groups and their table points."""
    jobs = []
    for cell in lib.cells.values():
        groups = []
        for g, pts in zip(cell.groups, group_points(lib, cell)):
            groups.append({"output": g.output, "related": g.related, "side": [list(x) for x in g.side],
                           "key": g.key, "points": pts, "usable": bool(g.tables)})
        jobs.append({"cell": cell.name, "library": lib.name, "model": lib.model, "vdd": lib.vdd, "temp": lib.temp,
                     "index_1": lib.index_1, "index_2": lib.index_2, "least_load": lib.index_2[0],
                     "inputs": [p.name for p in cell.inputs], "outputs": list(cell.outputs),
                     "groups": [g for g in groups if g["usable"]],
                     "netlist": str(netlists.get(cell.name, "")), "out": str(Path(out) / lib.name)})
    return jobs


def measure(lib_text: str, netlists: dict, out: Path, workers: int | None = None) -> dict:
    """Simulate what the Liberty text describes, on the cells' extracted netlists ({cell: path}):
    per cell its leakage in every input state and, per timing group, both output edges at the
    group's check point (and the pin's first group also at the common point).  Plain data for
    `compare`; a cell whose bench fails carries its error (and fails there), the others are
    measured."""
    return measure_all({"": lib_text}, netlists, out, workers)[""]


def measure_all(lib_texts: dict, netlists: dict, out: Path, workers: int | None = None) -> dict:
    """`measure` for several Liberty texts ({name: text} -> {name: measurement}), their cells in
    ONE pool of `workers` processes (default: every core this process may use), the longest
    first."""
    libs = {name: read_library(text) for name, text in lib_texts.items()}
    jobs, owner = [], []
    for name, lib in libs.items():
        for j in plan(lib, netlists, out):
            if not j["netlist"] or not Path(j["netlist"]).is_file():
                raise LibcheckError(f"{j['cell']}: no extracted netlist ({j['netlist'] or 'none given'})")
            jobs.append(j)
            owner.append(name)
    order = sorted(range(len(jobs)), key=lambda n: -(len(jobs[n]["groups"]) * Path(jobs[n]["netlist"]).stat().st_size))
    workers = max(1, min(workers or len(usable_cpus()), len(jobs)))
    results = [None] * len(jobs)
    t0 = time.perf_counter()
    if workers == 1:
        for n in order:
            results[n] = _job_entry(jobs[n])
    else:
        with process_pool(workers) as pool:
            for n, r in zip(order, pool.map(_job_entry, [jobs[n] for n in order])):
                results[n] = r
    wall = time.perf_counter() - t0
    out_: dict = {}
    for name, lib in libs.items():
        mine = [(j, r) for j, r, o in zip(jobs, results, owner) if o == name]
        cells = {}
        for j, r in mine:
            groups = {g["key"]: {**g, **rg} for g, rg in zip(j["groups"], r["groups"])}
            cells[j["cell"]] = {"inputs": j["inputs"], "outputs": j["outputs"], "leakage": r["leakage"],
                                "groups": groups, "error": r["error"], "cpu_s": r["cpu_s"]}
        out_[name] = {"library": lib.name, "model": lib.model, "vdd": lib.vdd, "temp": lib.temp,
                      "index_1": lib.index_1, "index_2": lib.index_2, "cells": cells,
                      "cpu_s": sum(r["cpu_s"] for _j, r in mine), "wall_s": wall, "workers": workers}
    return out_


# ---- judging a text against a measurement --------------------------------------------

@dataclass
class Verdict:
    kind: str              # cell_rise ... fall_power, capacitance, leakage, structure, ...
    cell: str
    where: str
    liberty: float | None
    measured: float | None
    tolerance: float | None
    ok: bool
    note: str = ""

    def __str__(self) -> str:
        if self.liberty is None or self.measured is None:
            return f"{self.cell} {self.where}: {self.kind}: {self.note}"
        return (f"{self.cell} {self.where}: {self.kind} Liberty {self.liberty:.6g}, simulated {self.measured:.6g} "
                f"(tolerance {self.tolerance:.3g}){' ' + self.note if self.note else ''}")


@dataclass
class CheckResult:
    verdicts: list

    @property
    def failures(self) -> list:
        return [v for v in self.verdicts if not v.ok]

    @property
    def passed(self) -> bool:
        return bool(self.verdicts) and not self.failures

    def failed_cells(self) -> set:
        return {v.cell for v in self.failures}

    def worst_relative(self, kind: str):
        """The verdict of `kind` with the greatest difference relative to the simulated value, among
        those whose tolerance is relative (over TIME_ABS_NS / the energy floor; a capacitance, not
        the difference of two)."""
        def relative(v):
            if v.kind in TIMING_TABLES:
                return TIME_REL * abs(v.measured) > TIME_ABS_NS
            if v.kind in POWER_TABLES:
                return ENERGY_REL * abs(v.measured) > v.tolerance / 2
            return not v.where.endswith("rise - fall")
        vs = [v for v in self.verdicts if v.kind == kind and v.measured and relative(v)]
        return max(vs, key=lambda v: abs(v.liberty - v.measured) / abs(v.measured), default=None)

    def worst(self, kind: str):
        """The verdict of `kind` with the greatest difference relative to its tolerance."""
        vs = [v for v in self.verdicts if v.kind == kind and v.tolerance]
        return max(vs, key=lambda v: abs(v.liberty - v.measured) / v.tolerance, default=None)


def time_tolerance(measured: float) -> float:
    return max(TIME_REL * abs(measured), TIME_ABS_NS)


def energy_tolerance(measured: float) -> float:
    """pJ: ENERGY_REL of the simulated internal energy plus ENERGY_ABS_PJ, on every edge and load
    (see the module docstring)."""
    return ENERGY_REL * abs(measured) + ENERGY_ABS_PJ


def compare(lib_text: str, measured: dict) -> CheckResult:
    """Judge a Liberty text against a measurement (`measure`'s data, of this or another copy of
    the text): every entry the module docstring names, every structural difference a failure."""
    out: list = []

    def fail(cell, where, note, kind="structure"):
        out.append(Verdict(kind, cell, where, None, None, None, False, note))

    try:
        lib = read_library(lib_text)
    except LibcheckError as exc:
        fail("*", "library", str(exc))
        return CheckResult(out)
    for attr, want in (("library", lib.name), ("model", lib.model)):
        if measured.get(attr) != want:
            fail("*", "library", f"measured {attr} {measured.get(attr)}, the text's {want}")
    for attr, want in (("vdd", lib.vdd), ("temp", lib.temp)):
        if measured.get(attr) is None or abs(measured[attr] - want) > 1e-9:
            fail("*", "library", f"measured at {attr} {measured.get(attr)}, the text's {want}")
    if measured.get("index_1") != lib.index_1 or measured.get("index_2") != lib.index_2:
        fail("*", "library", "measured on other table index values")
    mcells = measured.get("cells", {})
    for name in mcells:
        if name not in lib.cells:
            fail(name, "cell", "measured but not in the text")
    for name, cell in lib.cells.items():
        for p in cell.problems:
            fail(name, "text", p)
        m = mcells.get(name)
        if m is None:
            fail(name, "cell", "in the text but not measured")
            continue
        if m.get("error"):
            fail(name, "bench", m["error"])
            continue
        if [p.name for p in cell.inputs] != m["inputs"] or cell.outputs != m["outputs"]:
            fail(name, "pins", f"text {[p.name for p in cell.inputs]} -> {cell.outputs}, measured "
                               f"{m['inputs']} -> {m['outputs']}")
            continue
        _compare_groups(lib, cell, m, out, fail)
        _compare_pins(lib, cell, m, out, fail)
        _compare_leakage(cell, m, out, fail)
    return CheckResult(out)


def _compare_groups(lib: Library, cell: Cell, m: dict, out: list, fail) -> None:
    seen = set()
    for g, points in zip(cell.groups, group_points(lib, cell)):
        if not g.tables:
            continue               # its defect is one of the cell's problems
        where = f"{g.key} (group {g.index})"
        if g.key in seen:
            fail(cell.name, where, "two timing groups of one arc and side state")
            continue
        seen.add(g.key)
        mg = m["groups"].get(g.key)
        if mg is None:
            fail(cell.name, where, "not measured")
            continue
        if mg.get("error"):
            fail(cell.name, where, f"bench: {mg['error']}")
            continue
        want_pts = set(points)
        got_pts = {tuple(int(x) for x in k.split(",")) for k in mg["points"]}
        if not want_pts <= got_pts:
            fail(cell.name, where, f"measured at {sorted(got_pts)}, the check wants {sorted(want_pts)} "
                                   "(another group's measurement?)")
            continue
        directions = {mg["points"][f"{i},{j}"]["direction"] for i, j in want_pts}
        if len(directions) != 1:
            fail(cell.name, where, "the output edge on a rising input differs between points")
            continue
        sense = "positive_unate" if directions.pop() == "rise" else "negative_unate"
        out.append(Verdict("timing_sense", cell.name, where, None, None, None, g.sense == sense,
                           f"text {g.sense}, simulated {sense}"))
        out.append(Verdict("timing_type", cell.name, where, None, None, None, g.type == "combinational",
                           f"text {g.type}"))
        for i, j in sorted(want_pts):
            p = mg["points"][f"{i},{j}"]
            at = f"{where} at [{i}][{j}] ({lib.index_1[i]} ns, {lib.index_2[j]} pF)"
            for table, edge, q in (("cell_rise", "rise", "delay"), ("rise_transition", "rise", "transition"),
                                   ("cell_fall", "fall", "delay"), ("fall_transition", "fall", "transition")):
                lv, mv = g.tables[table][i][j], p[edge][q]
                tol = time_tolerance(mv)
                out.append(Verdict(table, cell.name, at, lv, mv, tol, abs(lv - mv) <= tol))
            for table, edge in (("rise_power", "rise"), ("fall_power", "fall")):
                lv, mv = g.tables[table][i][j], p[edge]["energy"]
                tol = energy_tolerance(mv)
                out.append(Verdict(table, cell.name, at, lv, mv, tol, abs(lv - mv) <= tol))
    for key in m["groups"]:
        if key not in seen:
            fail(cell.name, key, "measured, but the text has no such timing group")


def _compare_pins(lib: Library, cell: Cell, m: dict, out: list, fail) -> None:
    i, j = common_point(lib)
    key = f"{i},{j}"
    caps: dict = {}          # pin -> [(rise, fall) per group in text order], pF
    for g, points in zip(cell.groups, group_points(lib, cell)):
        mg = m["groups"].get(g.key) if g.tables else None
        if mg is None or mg.get("error"):
            caps.setdefault(g.related, []).append(None)
            continue
        # at the common point where the group ran there; else at its check point (see
        # INPUT_CHARGE_NOTE: the charge of a settled input edge is a change of state)
        at = key if key in mg["points"] else "{},{}".format(*points[0])
        if at not in mg["points"]:
            caps.setdefault(g.related, []).append(None)
            continue
        ch = mg["points"][at]["charge"]
        caps.setdefault(g.related, []).append((ch["rise"] / lib.vdd * 1e12, ch["fall"] / lib.vdd * 1e12,
                                               at == key))
    for pin in cell.inputs:
        where = f"pin {pin.name}"
        mine = caps.get(pin.name, [])
        if not mine or None in mine or not mine[0][2]:
            fail(cell.name, where, "a timing group of this pin not measured (or its first not at the common "
                                   "point): its capacitance cannot be judged")
            continue
        rise, fall = mine[0][:2]
        checks = [("rise_capacitance", pin.rise, rise), ("fall_capacitance", pin.fall, fall),
                  ("capacitance", pin.capacitance, (rise + fall) / 2)]
        rs, fs = [c[0] for c in mine], [c[1] for c in mine]
        for attr, rng, vals in (("rise_capacitance_range", pin.rise_range, rs),
                                ("fall_capacitance_range", pin.fall_range, fs)):
            if rng is None:
                fail(cell.name, where, f"no {attr}")
                continue
            checks += [(f"{attr} least", rng[0], min(vals)), (f"{attr} greatest", rng[1], max(vals))]
        for attr, lv, mv in checks:
            if lv is None:
                fail(cell.name, where, f"no {attr}")
                continue
            tol = CAP_REL * abs(mv)
            out.append(Verdict("capacitance", cell.name, f"{where} {attr}", lv, mv, tol, abs(lv - mv) <= tol))
        if pin.rise is not None and pin.fall is not None:
            # rise and fall differ by at most a few % (4.0 % the most, rsm_nand4_ls3_x2 A): within
            # CAP_REL of each other, so a swap shows only in their difference
            tol = CAP_DIFF_REL * (rise + fall) / 2
            out.append(Verdict("capacitance", cell.name, f"{where} rise - fall", pin.rise - pin.fall, rise - fall,
                               tol, abs((pin.rise - pin.fall) - (rise - fall)) <= tol))


def _compare_leakage(cell: Cell, m: dict, out: list, fail) -> None:
    order = [p.name for p in cell.inputs]
    measured = m["leakage"]
    seen = set()
    for when, lv in cell.leakage:
        try:
            terms = _when_terms(when, f"{cell.name} leakage_power")
        except LibcheckError as exc:
            fail(cell.name, "leakage_power", str(exc))
            continue
        if set(terms) != set(order):
            fail(cell.name, f"leakage_power when {when}", "does not name every input once")
            continue
        state = _vector_name(terms, order)
        if state in seen:
            fail(cell.name, f"leakage_power when {when}", "twice")
            continue
        seen.add(state)
        mv = measured.get(state)
        if mv is None:
            fail(cell.name, f"leakage_power when {when}", "not measured")
            continue
        tol = LEAK_REL * abs(mv)
        out.append(Verdict("leakage", cell.name, f"leakage_power when {when}", lv, mv, tol, abs(lv - mv) <= tol))
    for state in measured:
        if state not in seen:
            fail(cell.name, f"leakage_power {state}", "input state missing from the text")
    if cell.cell_leakage is not None and measured:
        mv = sum(measured.values()) / len(measured)
        tol = LEAK_REL * abs(mv)
        out.append(Verdict("leakage", cell.name, "cell_leakage_power", cell.cell_leakage, mv, tol,
                           abs(cell.cell_leakage - mv) <= tol))


# ---- command line ------------------------------------------------------------------

def main(argv=None) -> int:
    """python -m reskew.verification.libcheck LIB... --pex DIR [--json OUT]: measure and judge each
    Liberty file against the netlists DIR/<cell>/<cell>.pex.spice; prints the failures, the worst
    agreement per entry kind, the wall and CPU time."""
    import argparse

    ap = argparse.ArgumentParser(description="Liberty against an independent simulation")
    ap.add_argument("liberty", nargs="+", type=Path)
    ap.add_argument("--pex", type=Path, required=True, help="folder of <cell>/<cell>.pex.spice")
    ap.add_argument("--out", type=Path, default=None, help="run folders (default: a temporary folder)")
    ap.add_argument("--json", type=Path, default=None, help="write the measurements here (one file per Liberty)")
    ap.add_argument("--workers", type=int, default=None)
    args = ap.parse_args(argv)
    os.environ["PDK"] = "ihp-sg13g2"
    bad, worker_cpu = 0, 0.0
    wall0 = time.perf_counter()
    cpu0 = _cpu_now()
    texts = {str(f): f.read_text() for f in args.liberty}
    nets = {}
    for text in texts.values():
        nets.update({c: args.pex / c / f"{c}.pex.spice" for c in read_library(text).cells})
    with tempfile.TemporaryDirectory(prefix="libcheck.") as tmp:
        got = measure_all(texts, nets, args.out or Path(tmp), args.workers)
    for f in args.liberty:
        text, m = texts[str(f)], got[str(f)]
        worker_cpu += m["cpu_s"] if m["workers"] > 1 else 0.0
        if args.json:
            args.json.mkdir(parents=True, exist_ok=True)
            (args.json / f"{f.parent.name}_{f.stem}.json").write_text(json.dumps(m, indent=0))
        res = compare(text, m)
        bad += len(res.failures)
        lib = read_library(text)
        n_groups = sum(len(c.groups) for c in lib.cells.values())
        print(f"{f}: {len(lib.cells)} cells, {n_groups} timing groups, {len(res.verdicts)} verdicts, "
              f"{len(res.failures)} failed; its cells' benches {m['cpu_s']:.1f} CPU-s")
        for v in res.failures[:20]:
            print("  FAIL", v)
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power",
                     "capacitance", "leakage"):
            w, r = res.worst(kind), res.worst_relative(kind)
            if w:
                print(f"  {kind}: nearest its tolerance {abs(w.liberty - w.measured) / w.tolerance:.3f} x ({w}); "
                      f"greatest relative difference {abs(r.liberty - r.measured) / abs(r.measured):.4f} ({r})")
    # CPU: this process and its children, plus the pool's workers with their ngspice runs (a
    # forkserver's workers are not children of this process)
    print(f"wall {time.perf_counter() - wall0:.1f} s, CPU {_cpu_now() - cpu0 + worker_cpu:.1f} s "
          f"on {len(usable_cpus())} core(s)")
    return 1 if bad else 0


def _cpu_now() -> float:
    import resource

    return sum(r.ru_utime + r.ru_stime for r in (resource.getrusage(resource.RUSAGE_SELF),
                                                  resource.getrusage(resource.RUSAGE_CHILDREN)))


if __name__ == "__main__":
    import sys

    sys.exit(main())
