"""ngspice benches on the extracted 16-bit adders: delay, energy per window, standby leakage.

Each bench is a sequence of *waves* on one copy of the adder's flat extracted netlist: at a wave's
start every input that changes ramps linearly to its new level in EDGE_NS (0-100 %), then the wave
runs for its window.  The same drivers and loads for both adders: ideal voltage sources on every
input (a, b; and clk for ours), LOAD_FF on every output (the flow's `set_load`), VDD from its own
source.  One thread per ngspice; the waves are cut into chunks run in parallel, each chunk starting
from a settled state (the chunk's first wave is preceded by the state it starts from).

- ours (`ms`): one operation is an evaluate wave (clk rises with the operands) and a reset wave (clk
  falls and every operand returns to 0: the reset state of the bit-level LS cells).
- the kit's adder (`kit`): one wave per operand pair, in a row (`row`) or each followed by a return to
  0+0 (`return`).

Measured per wave from the ngspice raw file (numpy): the delay from 50 % of the input edge to the
LAST 50 % crossing of any output in the window (outputs that do not move do not count), that edge's
10-90 % time, the energy from VDD over the window (VDD x the integral of its current), the charge
the input sources deliver while they drive a node up (their positive charge; VDD x that charge is
what drivers on the same supply would take), and the output levels at the end of the window against
the sum the wave should give (a wave whose outputs are wrong or not settled is an error).

Standby leakage: the DC operating point (ngspice `.op`) with every input held at the state's level,
VDD x the VDD source's current; the outputs' DC levels must be the state's sum.  A transient hold is
no measure of it: after a wave the current through the stacked devices' inner nodes drifts for
microseconds (on the kit's adder after 0+0 -> FFFF+FFFF it was still falling from 5-15 ns to
200-300 ns after the edge, measured with this module's transient bench), so no window we can
simulate is the stable state the dissertation measures (section 5.1.1); the operating point is.
"""

from __future__ import annotations

import os
import random
import re
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from .. import ReskewError
from ..verification.extract import subckt_ports
from ..verification.simulate import read_raw, run_ngspice

VECTOR_SEED = 20261217         # the random operand pairs
RANDOM_PAIRS = 40
EDGE_NS = 0.1                  # every input ramp, 0-100 %
T_START_NS = 0.5               # the first wave starts here (the state before it settles from t = 0)
MAX_STEP_NS = 0.005            # ngspice's largest time step
DELAY_WINDOW_NS = 4.0          # each wave of the delay cases: long enough for the slowest wave to end
LOGIC_L = "1.3e-07"
FLOATING_TIE_OHM = 1e12        # ties each net that only capacitors touch (the fill cells' lone poly) to VSS            # logic gate length of the kit's lv devices (m)
BITS = 16


# ---- the vectors ----------------------------------------------------------------------------------

def carry_cases() -> list[tuple[str, int, int]]:
    """A carry made at bit i (a_i = b_i = 1) and propagated to cout (a = FFFF): every i, both operand orders."""
    out = []
    for i in range(BITS):
        out.append((f"FFFF+{1 << i:04X}", 0xFFFF, 1 << i))
        out.append((f"{1 << i:04X}+FFFF", 1 << i, 0xFFFF))
    return out


def worst_vectors() -> list[tuple[str, int, int]]:
    """The dissertation's worst-case vectors for the bit-level gates (section 5.3.2: 11 for the NAND,
    10 for the NOR), on every bit: GN = NAND(a, b) all falling, PN = NOR(a, b) all falling each way."""
    return [("FFFF+FFFF (NAND 11)", 0xFFFF, 0xFFFF), ("FFFF+0000 (NOR 10)", 0xFFFF, 0),
            ("0000+FFFF (NOR 01)", 0, 0xFFFF)]


def random_pairs(n: int = RANDOM_PAIRS, seed: int = VECTOR_SEED) -> list[tuple[str, int, int]]:
    rng = random.Random(seed)
    out = []
    for _ in range(n):
        a, b = rng.getrandbits(BITS), rng.getrandbits(BITS)
        out.append((f"{a:04X}+{b:04X}", a, b))
    return out


def standby_states() -> list[tuple[str, int, int]]:
    """The operand pairs the standby leakage is held in: 0+0, the worst-case vectors, one carry case
    and the first eight random pairs."""
    return [("0000+0000", 0, 0), *worst_vectors(), carry_cases()[0], *random_pairs()[:8]]


# ---- waves ----------------------------------------------------------------------------------------

@dataclass
class Wave:
    """One window: the inputs' levels from its start (a, b bit patterns; clk for ours), its length,
    the outputs it must end with, and the operation it belongs to."""
    name: str
    kind: str                  # evaluate | reset | vector | return | row
    a: int
    b: int
    clk: int | None
    window_ns: float
    op: int                    # index of the operation (energy per operation sums its waves)

    def expected(self) -> dict[str, int]:
        if self.kind == "reset":
            total = 0
        else:
            total = self.a + self.b
        out = {f"s_{i}": (total >> i) & 1 for i in range(BITS)}
        out["cout"] = (total >> BITS) & 1
        return out


def ms_waves(cases, window_ns: float, reset_ns: float | None = None) -> list[Wave]:
    """Ours: evaluate then reset, per case."""
    reset_ns = window_ns if reset_ns is None else reset_ns
    out = []
    for k, (name, a, b) in enumerate(cases):
        out.append(Wave(name, "evaluate", a, b, 1, window_ns, k))
        out.append(Wave(name, "reset", 0, 0, 0, reset_ns, k))
    return out


def kit_waves(cases, window_ns: float, mode: str) -> list[Wave]:
    """The kit's adder: each pair then back to 0+0 (`return`), or the pairs in a row (`row`)."""
    out = []
    for k, (name, a, b) in enumerate(cases):
        if mode == "return":
            out.append(Wave(name, "vector", a, b, None, window_ns, k))
            out.append(Wave(name, "return", 0, 0, None, window_ns, k))
        elif mode == "row":
            out.append(Wave(name, "row", a, b, None, window_ns, k))
        else:
            raise ReskewError(f"kit waves: mode '{mode}' is neither 'return' nor 'row'")
    return out


# ---- the deck -------------------------------------------------------------------------------------

def node(name: str) -> str:
    """A port of the layout (`a[3]`) as an ngspice node (`a_3`)."""
    return re.sub(r"\[(\d+)\]", r"_\1", name)


def prepared_netlist(kpex_text: str, design: str) -> tuple[str, list[str]]:
    """kpex's flat netlist of one adder, ngspice-safe (no `$`, no brackets); returns it and its ports.
    A net that no device touches (a lone poly shape of a fill cell: only capacitors) gets a tie of
    FLOATING_TIE_OHM to VSS, or the DC operating point is singular; no current flows in it at DC and
    its time constant is far above any window here."""
    from ..verification.extract import sanitize

    text = sanitize(kpex_text)
    text = re.sub(r"\[(\d+)\]", r"_\1", text)
    try:
        ports = subckt_ports(text, design)
    except ReskewError:
        raise ReskewError(f"the extracted netlist has no subcircuit {design}") from None
    if not re.search(r"(?m)^X\S*\s.*sg13_lv_[np]mos", text):
        raise ReskewError(f"the extracted netlist of {design} has no transistors")
    on_devices, on_caps = set(ports), set()
    for line in text.splitlines():
        w = line.split()
        if len(w) > 4 and w[0][:1] in "Xx":
            on_devices.update(w[1:5])
        elif len(w) > 3 and w[0][:1] in "Cc":
            on_caps.update(w[1:3])
    floating = sorted(on_caps - on_devices)
    if floating:
        ties = "".join(f"Rfloat_{n} {n} VSS {FLOATING_TIE_OHM:g}\n" for n in floating)
        text = re.sub(r"(?mi)^(\.ends\b)", lambda m: ties + m.group(1), text, count=1)
    return text, ports


def logic_length_precharge(text: str, long_l: str = "1.7e-07") -> tuple[str, int]:
    """The same netlist with every long-L pmos (the stacked precharge devices of our clocked cells) at
    the logic length; returns it and how many devices changed."""
    n = 0

    def repl(m):
        nonlocal n
        n += 1
        return m.group(1) + LOGIC_L

    out = re.sub(rf"(?m)^(X\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+sg13_lv_pmos\s.*?\bl=){re.escape(long_l)}(?=\s|$)",
                 repl, text)
    return out, n


@dataclass
class Bench:
    """One chunk of waves on one adder; `deck()` is the ngspice input, `t0` the start of each wave."""
    design: str
    netlist: Path
    ports: list[str]
    waves: list[Wave]
    vdd: float
    model: str = "mos_tt"
    temp: float = 25.0
    load_ff: float = 5.0
    before: Wave | None = None      # the state the chunk starts from (held until T_START_NS)
    max_step_ns: float = MAX_STEP_NS
    starts: list[float] = field(default_factory=list)

    def inputs(self) -> list[str]:
        return [p for p in self.ports if re.fullmatch(r"(a|b)_\d+|clk", p)]

    def outputs(self) -> list[str]:
        return [p for p in self.ports if re.fullmatch(r"s_\d+|cout", p)]

    def levels(self, w: Wave) -> dict[str, int]:
        out = {}
        for p in self.inputs():
            if p == "clk":
                out[p] = w.clk if w.clk is not None else 0
            else:
                word = w.a if p[0] == "a" else w.b
                out[p] = (word >> int(p[2:])) & 1
        return out

    def deck(self, raw: Path) -> str:
        missing = [p for p in ("VDD", "VSS") if p not in self.ports]
        if missing or not self.outputs() or not any(p.startswith("a_") for p in self.inputs()):
            raise ReskewError(f"{self.design}: the extracted netlist's ports lack {missing or 'inputs or outputs'}")
        first = self.before or Wave("start", "reset", 0, 0, 0, 0.0, -1)
        level = self.levels(first)
        pwl = {p: [(0.0, level[p])] for p in self.inputs()}
        t = T_START_NS
        self.starts = []
        for w in self.waves:
            self.starts.append(t)
            new = self.levels(w)
            for p in self.inputs():
                if new[p] != level[p]:
                    pwl[p] += [(t, level[p]), (t + EDGE_NS, new[p])]
            level = new
            t += w.window_ns
        stop = t
        L = [f"* {self.design}: {len(self.waves)} waves (reskew.flows.adder_spice)",
             f".include {self.netlist.resolve()}", f".lib cornerMOSlv.lib {self.model}", f".temp {self.temp:g}",
             f"Vdd VDD 0 {self.vdd}", "Vss VSS 0 0"]
        for p in self.inputs():
            pts = " ".join(f"{tt:.4f}n {v * self.vdd:g}" for tt, v in pwl[p])
            L.append(f"Vin_{p} {p} 0 PWL({pts})")
        for p in self.outputs():
            L.append(f"Cload_{p} {p} 0 {self.load_ff:g}f")
        L.append(f"Xdut {' '.join(self.ports)} {self.design}")
        saves = " ".join([f"v({p})" for p in self.outputs()] + ["i(Vdd)"] + [f"i(Vin_{p})" for p in self.inputs()])
        L += [".control", "set filetype=binary", f"save {saves}",
              f"tran 1p {stop:.4f}n 0 {self.max_step_ns:g}n", f"write {raw.resolve()}", "quit", ".endc", ".end"]
        return "\n".join(L) + "\n"


# ---- ngspice and its raw file ---------------------------------------------------------------------

def run_bench(bench: Bench, out: Path, keep: bool = False):
    """Run one bench in its own folder under `out` (simulate.run_ngspice: the kit's .spiceinit, one
    thread); returns the raw file's vectors as {name: numpy array}."""
    out.mkdir(parents=True, exist_ok=True)
    fd, name = tempfile.mkstemp(prefix=f"{bench.design}.", suffix=".raw", dir=out)
    os.close(fd)
    raw = Path(name)
    try:
        run_ngspice(bench.deck(raw), out, keep)
        if raw.stat().st_size == 0:
            raise ReskewError(f"ngspice wrote no raw file for {bench.design} ({raw})")
        return read_raw(raw)
    finally:
        if not keep:
            raw.unlink(missing_ok=True)


# ---- measuring ------------------------------------------------------------------------------------

def crossings(t, v, level: float, t_from: float, t_to: float) -> list[float]:
    """Times where v crosses `level` in [t_from, t_to), linearly interpolated, in order."""
    import numpy as np

    sel = np.nonzero((t >= t_from) & (t < t_to))[0]
    if sel.size < 2:
        return []
    tt, vv = t[sel], v[sel] - level
    above = vv >= 0           # a sample exactly at the level counts as reached
    idx = np.nonzero(above[:-1] != above[1:])[0]
    return [float(tt[i] - vv[i] * (tt[i + 1] - tt[i]) / (vv[i + 1] - vv[i])) for i in idx]


def integral(t, y, t_from: float, t_to: float) -> float:
    """Trapezoidal integral of y over [t_from, t_to], the ends interpolated."""
    import numpy as np

    inner = (t > t_from) & (t < t_to)
    tt = np.concatenate([[t_from], t[inner], [t_to]])
    yy = np.concatenate([[np.interp(t_from, t, y)], y[inner], [np.interp(t_to, t, y)]])
    return float(np.trapezoid(yy, tt))


@dataclass
class WaveResult:
    wave: Wave
    start_ns: float
    delay_ns: float | None         # 50 % of the input edge -> last 50 % output crossing; None: nothing moved
    last_output: str | None
    edge_ns: float | None          # that output's 10-90 % time
    energy_fj: float               # from VDD over the window
    input_charge_fc: float         # delivered by the input sources while driving up
    wrong: list[str]               # outputs not at their expected level at the end of the window


def measure(bench: Bench, data: dict) -> list[WaveResult]:
    import numpy as np

    t = data.get("time")
    if t is None:
        raise ReskewError(f"{bench.design}: the raw file has no time vector")
    t = t * 1e9
    vdd = bench.vdd
    i_vdd = data.get("i(vdd)")
    if i_vdd is None:
        raise ReskewError(f"{bench.design}: the raw file has no VDD current")
    outs = {}
    for p in bench.outputs():
        v = data.get(f"v({p})", data.get(p))
        if v is None:
            raise ReskewError(f"{bench.design}: the raw file has no v({p})")
        outs[p] = v
    ins = {}
    for p in bench.inputs():
        i = data.get(f"i(vin_{p})")
        if i is None:
            raise ReskewError(f"{bench.design}: the raw file has no current of the source on {p}")
        ins[p] = i
    results = []
    for w, start in zip(bench.waves, bench.starts):
        end = start + w.window_ns
        last, last_p = None, None
        for p, v in outs.items():
            xs = crossings(t, v, 0.5 * vdd, start, end)
            if xs and (last is None or xs[-1] > last):
                last, last_p = xs[-1], p
        delay = None if last is None else last - (start + EDGE_NS / 2)
        edge = None
        if last_p is not None:
            v = outs[last_p]
            rising = bool(np.interp(last + 1e-3, t, v) > np.interp(last - 1e-3, t, v))
            before = [x for x in crossings(t, v, (0.1 if rising else 0.9) * vdd, start, end) if x <= last]
            after = [x for x in crossings(t, v, (0.9 if rising else 0.1) * vdd, start, end) if x >= last]
            if before and after:
                edge = after[0] - before[-1]
        energy = -vdd * integral(t, i_vdd, start, end) * 1e6          # V * A * ns -> fJ
        charge = sum(integral(t, np.maximum(-i, 0.0), start, end) for i in ins.values()) * 1e6   # A * ns -> fC
        wrong = []
        for p, want in w.expected().items():
            if p not in outs:
                continue
            v_end = float(np.interp(end - 1e-3, t, outs[p]))
            if (want and v_end < 0.9 * vdd) or (not want and v_end > 0.1 * vdd):
                wrong.append(f"{p}={v_end:.2f} V")
        results.append(WaveResult(w, start, delay, last_p, edge, energy, charge, wrong))
    return results


# ---- standby: the DC operating point -------------------------------------------------------------

def op_deck(bench: Bench, wave: Wave) -> str:
    """One `.op` with every input held at `wave`'s level; prints the VDD power and each output."""
    L = [f"* {bench.design}: standby state {wave.name} ({wave.kind}), reskew.flows.adder_spice",
         f".include {bench.netlist.resolve()}", f".lib cornerMOSlv.lib {bench.model}", f".temp {bench.temp:g}",
         f"Vdd VDD 0 {bench.vdd}", "Vss VSS 0 0"]
    level = bench.levels(wave)
    L += [f"Vin_{p} {p} 0 {level[p] * bench.vdd:g}" for p in bench.inputs()]
    L.append(f"Xdut {' '.join(bench.ports)} {bench.design}")
    L += [".control", "op", f"let standby_w = -i(Vdd) * {bench.vdd}", "print standby_w"]
    L += [f"print v({p})" for p in bench.outputs()]
    L += ["quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


def run_op(bench: Bench, wave: Wave, out: Path) -> dict:
    """The standby power (nW) of one state and the outputs that are not the state's sum."""
    log = run_ngspice(op_deck(bench, wave), out)
    values = {m.group(1).lower(): float(m.group(2))
              for m in re.finditer(r"(?m)^\s*(standby_w|v\(\w+\))\s*=\s*([-+0-9.eE]+)\s*$", log)}
    missing = [k for k in ["standby_w", *(f"v({q})" for q in bench.outputs())] if k not in values]
    if missing:
        raise ReskewError(f"ngspice .op on {bench.design} {wave.name} printed no {', '.join(missing[:3])}")
    wrong = []
    for q, want in wave.expected().items():
        v = values.get(f"v({q})")
        if v is not None and ((want and v < 0.9 * bench.vdd) or (not want and v > 0.1 * bench.vdd)):
            wrong.append(f"{q}={v:.2f} V")
    return {"leak_nw": values["standby_w"] * 1e9, "wrong": wrong}
