"""ngspice benches on an extracted cell netlist, and their measurements.

Conventions (the kit's Liberty): delay from 50 % of the input to 50 % of the
output; transitions 20-80 % (the input ramp is linear, its 0-100 % time is
slew / 0.6, so its 20-80 % time is the table's index value); energies from
each copy's own supply source.  Ports of the extracted netlist are connected
by name (kpex reorders them).

`simulate_arc` runs every (slew, load) point of an arc in ONE ngspice process
(`arc_session`): one copy of the cell, its load and input source altered
between transients, so the models load once per arc and every point gets its
own window and steps.  Each point runs two transients, one an input edge, each
starting from the DC operating point of the state before its edge (an input
held for ever: the inner nodes of a series stack where leakage leaves them).
Charges (supply, input) come from charge meters the simulator integrates, not
from `.meas integ` (see METER_FARAD).  Steps: ngspice's error control with the
options below.  The window is checked: if an output has not settled to within
2 % of its rail by the end, that point is rerun with a window twice as long.

`static_bench` is one `.op` with one copy per input vector: leakage from each
copy's VDD source and the DC output levels (the cell's truth table as the
extracted layout computes it).
"""

from __future__ import annotations

import os
import re
import shutil
import tempfile
from dataclasses import dataclass
from pathlib import Path

from .. import ReskewError
from ..tools import run_tool, usable_cpus
from .extract import subckt_ports
from .kit import kit_env, tech

BENCH_VERSION = "2"
SLEW_LO, SLEW_HI = 0.2, 0.8
T1 = 0.1  # ns: first input edge starts here


@dataclass(frozen=True)
class Corner:
    name: str          # typ | slow
    model: str         # mos_tt | mos_ss
    vdd: float
    temp: float

    @property
    def tag(self) -> str:
        v = f"{self.vdd:.2f}".replace(".", "p")
        t = f"{self.temp:g}".replace("-", "m")
        return f"{self.name}_{v}V_{t}C"


def corner(name: str, vdd_nominal: float = 1.2) -> Corner:
    """typ: mos_tt, VDD, 25 C.  slow: mos_ss, 0.9 VDD, 125 C (the kit's)."""
    if name == "typ":
        return Corner("typ", "mos_tt", round(vdd_nominal, 3), 25.0)
    if name == "slow":
        return Corner("slow", "mos_ss", round(0.9 * vdd_nominal, 3), 125.0)
    raise ReskewError(f"unknown corner '{name}' (typ or slow)")


def _run_dir(out: Path) -> Path:
    out.mkdir(parents=True, exist_ok=True)
    run = Path(tempfile.mkdtemp(prefix="ng.", dir=out))
    # The kit's .spiceinit, with one thread per ngspice: by default ngspice runs its
    # device evaluation on 2 threads that spin; with several runs in parallel on a
    # busy machine that made each deck ~10x slower (measured).
    kit = (tech() / "ngspice" / ".spiceinit").read_text()
    (run / ".spiceinit").write_text("set num_threads=1\n" + kit)
    return run


def run_ngspice(deck: str, out: Path, keep: bool = False) -> str:
    """Run one deck in a fresh folder under `out`; return the log.  Raise on error."""
    run = _run_dir(Path(out))
    (run / "bench.sp").write_text(deck)
    env = dict(kit_env(), OMP_NUM_THREADS="1")   # one core per run: runs go in parallel
    p = run_tool(["ngspice", "-b", "bench.sp"], cwd=run, env=env)
    log = p.stdout + "\n" + p.stderr
    (run / "bench.log").write_text(log)
    # a measure that finds no crossing is not an error of the run: the caller sees it missing
    bad = [l for l in log.splitlines()
           if (re.match(r"\s*error", l, re.I) and not re.match(r"\s*error: measure", l, re.I)) or "fatal" in l.lower()
           or re.search(r"\b(singular|timestep too small)\b", l, re.I)]
    if p.returncode != 0 or bad:
        raise ReskewError(f"ngspice failed (rc {p.returncode}) in {run}: {'; '.join(bad[:3])}")
    if not keep:
        shutil.rmtree(run)
    return log


def read_raw(path: Path) -> dict:
    """ngspice's binary raw file of a real analysis -> {vector name (lower case): numpy array}."""
    import numpy as np

    data = Path(path).read_bytes()
    mark = data.find(b"Binary:\n")
    if mark < 0:
        raise ReskewError(f"{path} is not a binary ngspice raw file")
    head = data[:mark].decode(errors="replace").splitlines()
    try:
        nvar = int(next(l for l in head if l.startswith("No. Variables:")).split(":")[1])
        npts = int(next(l for l in head if l.startswith("No. Points:")).split(":")[1])
        flags = next((l for l in head if l.startswith("Flags:")), "Flags: real")
        start = head.index("Variables:") + 1
    except (StopIteration, ValueError):
        raise ReskewError(f"the header of {path} is not understood") from None
    if "complex" in flags:
        raise ReskewError(f"{path} holds complex data, a transient was expected")
    names = [head[start + j].split()[1].lower() for j in range(nvar)]
    values = np.frombuffer(data[mark + 8: mark + 8 + 8 * nvar * npts], dtype="<f8")
    if values.size != nvar * npts:
        raise ReskewError(f"{path} holds {values.size} values, its header promises {nvar * npts}")
    table = values.reshape(npts, nvar)
    return {n: table[:, j] for j, n in enumerate(names)}


def _header(netlist: Path, c: Corner, title: str) -> list[str]:
    return [f"* {title}", f".include {Path(netlist).resolve()}", f".lib cornerMOSlv.lib {c.model}",
            f".temp {c.temp:g}", f".param vdd={c.vdd}", "Vhi vhi 0 {vdd}", "Vlo vlo 0 0"]


def _instance(name: str, cell: str, ports: list[str], conn: dict) -> str:
    missing = [p for p in ports if p not in conn]
    if missing:
        raise ReskewError(f"{cell}: bench does not connect port(s) {missing}")
    return f"X{name} " + " ".join(conn[p] for p in ports) + f" {cell}"


def _measures(log: str) -> dict:
    out = {}
    for m in re.finditer(r"(?m)^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)", log):
        out[m.group(1)] = float(m.group(2))
    return out


@dataclass(frozen=True)
class Arc:
    related: str                 # the switching input
    output: str
    side: tuple                  # ((pin, 0|1), ...) other inputs, held
    out_at_low: int              # output value with related = 0
    out_at_high: int             # with related = 1


# Step control (measured against a 0.49 ps ceiling everywhere: benches/char_accuracy.py).
# One transient per point, its steps chosen by ngspice's truncation-error control, made
# strict enough to follow a fast output edge: with its default charge floor (chgtol
# 1e-14 C) the error estimate of a node of a few fF is always "small", so ngspice strode
# over the edges (delays 20 % off).  The options set the floor well below an output
# node's charge and tighten trtol/reltol; the step is then fine where charges move and
# coarse where they do not, with no pass that first locates the edges.  The ceiling away
# from the edges is window / IDLE_STEPS, and each input ramp has RAMP_DIV corners.
# Two settings, chosen per transient:
# - STEP_OPTIONS, every table point: charge floor 1e-16 C (0.1 fF at 1 V).  Against the
#   reference (6 cases, 98 edges each): delay within 0.63 %, transition 0.79 %, internal
#   energy 0.84 % of a cycle's energy; 30 % fewer Newton iterations than STRICT_OPTIONS.
#   The floor mostly trims the exponential tails after an edge, where a floor of 1e-18
#   kept relative accuracy on an ever smaller charge.
# - STRICT_OPTIONS, the points asked for as strict (the characterisation's common point,
#   where pin capacitances, the Verilog delays and the report's numbers are taken): floor
#   1e-18 C.  An input's charge is a small integral of a current that rings under a coarse
#   floor: 4 % off at the common point with STEP_OPTIONS, 0.04 % with these (delay 0.40 %,
#   transition 0.48 %, energy 0.08 % everywhere).
STEP_OPTIONS = "chgtol=1e-16 trtol=0.5 reltol=2e-4"
STRICT_OPTIONS = "chgtol=1e-18 trtol=0.5 reltol=2e-4"
IDLE_STEPS = 30       # step ceiling: window / IDLE_STEPS
RAMP_DIV = 4          # corners along each input ramp
MAX_SETTLE_TRIES = 3  # window doublings for an output that has not settled


def deck_groups(points) -> list[list]:
    """One session (one ngspice process) runs all points of an arc, one copy at a time."""
    return [list(points)]


def settle_window(points, c: "Corner") -> float:
    """ns: first guess of the time an output needs to settle (doubled on a miss).
    Generous, as the number of steps away from the edges does not depend on it (window /
    IDLE_STEPS): with half of it, the stack nodes of rsm_nor2_hs3_x2 had not settled before
    the second edge, whose delay moved by 1.1 % at 1 fF (slow) against this window."""
    guess = 4.0 + 80.0 * max(l for _, l in points)
    return guess * (1.6 if c.model == "mos_ss" else 1.0)


@dataclass
class _Point:
    """One (slew, load) point of an arc."""
    slew: float
    load: float
    settle: float                 # ns after the input ramp
    tries: int = 0                # settle-window doublings
    result: dict | None = None
    fixed_step: float | None = None   # reference runs: this ceiling everywhere, default options
    strict: bool = False              # STRICT_OPTIONS instead of STEP_OPTIONS

    @property
    def options(self) -> str | None:
        """The step options of this point's transients (None: ngspice's defaults)."""
        if self.fixed_step:
            return None
        return STRICT_OPTIONS if self.strict else STEP_OPTIONS

    @property
    def ramp(self) -> float:
        return self.slew / (SLEW_HI - SLEW_LO)

    @property
    def tend(self) -> float:
        """ns: the end of each of the point's two transients (one input edge each)."""
        return T1 + self.ramp + self.settle

    @property
    def tmax(self) -> float:
        return self.fixed_step or self.tend / IDLE_STEPS


def _input_pwl(pt: _Point, v: float, edge: str) -> list[tuple[float, float]]:
    """The related input of one transient: held at its start level (the operating point the
    transient starts from), then ONE linear ramp at T1 ('rise': 0 -> v, 'fall': v -> 0) with
    RAMP_DIV corners on its line (breakpoints that bound the step along it)."""
    a, b = (0.0, v) if edge == "rise" else (v, 0.0)
    pairs = [(0.0, a)]
    for i in range(int(RAMP_DIV) + 1):
        f = i / RAMP_DIV
        pairs.append((T1 + f * pt.ramp, a + (b - a) * f))
    return pairs


# Charge meters.  The charge a source delivers over a window is read from a capacitor that a
# current-controlled current source charges with that source's current: the simulator integrates
# it step by step with the circuit's own integration method, so the meter holds what the
# circuit's capacitances received.  `.meas integ` of the sampled current does not (it joins the
# time points by straight lines): with this bench's coarse steps away from the edges it put
# rsm_pg4_hs3_x1's P3N->G rise energy (slow, 0.0186 ns / 0.3 pF) 7 fJ off.  The resistor gives
# the meter node a DC path (the operating point puts it at I x METER_OHM); `_meter_charge` takes
# the resistor's share out.
METER_FARAD, METER_OHM = 1e-12, 1e9     # 1 V a pC; time constant 1 ms, far beyond a window
END_NS = 0.001                          # end readings this long before the transient's end
# Every operating point (the static currents and the start of each transient) by gmin stepping
# rather than by Newton from the previous solution: a state whose inner nodes are set by
# leakage alone can have two solutions, and which one Newton finds would then depend on the
# transient before (the order of the transients in one ngspice run).
OP_OPTIONS = "noopiter gminsteps=3"


def arc_session(cell: str, netlist: Path, c: Corner, work: list, outputs: list) -> str:
    """ONE deck (one ngspice process) for several arcs of a cell: `work` is a list of
    (arc, points).  Every input has its own source and every output its own load;
    between transients the sources of the arc's inputs, the load and the step options
    are altered, so the models load once per cell and corner.

    Each point runs two transients, one a input edge, each from the DC operating point of
    the state before its edge (the related input held at its start level for ever, as an
    input of a block that has been steady): a series stack's inner nodes are then where
    leakage leaves them.  A single transient whose input rises and, some nanoseconds later,
    falls again starts the second edge from a state that depends on that hold (the reset
    edge of rsm_nor6_ls2_x1, typ, 0.0186 ns / 1 fF: 0.176 ns after a 4 ns hold, 0.203 ns
    from the operating point)."""
    text = Path(netlist).read_text()
    ports = subckt_ports(text, cell)
    v = c.vdd
    inputs = sorted({a.related for a, _ in work} | {p for a, _ in work for p, _ in a.side})
    lines = _header(netlist, c, f"{cell} arcs at {c.tag}")
    conn = {"VSS": "0", "VDD": "vdd0"}
    for p in inputs:
        conn[p] = f"in_{p}"
        lines.append(f"Vin_{p} in_{p} 0 PWL(0 0 1n 0)")
    for o in outputs:
        conn[o] = f"out_{o}"
        lines.append(f"Cl_{o} out_{o} 0 1f")
    lines += ["Vdd0 vdd0 0 {vdd}", _instance("dut0", cell, ports, conn)]
    # charge meters of the supply and of every input source (current out of the source's +
    # terminal into the meter node)
    for name, src in [("vdd", "Vdd0")] + [(f"in_{p}", f"Vin_{p}") for p in inputs]:
        lines += [f"Fq_{name} 0 q_{name} {src} -1", f"Cq_{name} q_{name} 0 {METER_FARAD:g}",
                  f"Rq_{name} q_{name} 0 {METER_OHM:g}"]
    # Operating points converge under reltol, which both settings share; each transient
    # sets its own step options (the last `option` holds until changed).
    if not all(pt.fixed_step for _a, pts in work for pt in pts):
        lines.append(f".option {STEP_OPTIONS}")
    lines += [".control", "set numdgt=10", f"option {OP_OPTIONS}"]
    lo, hi, mid = SLEW_LO * v, SLEW_HI * v, 0.5 * v
    for j, (arc, pts) in enumerate(work):
        src, out = f"vin_{arc.related}", f"out_{arc.output}"
        for p, val in arc.side:
            lines.append(f"alter @vin_{p}[pwl] = [ 0 {v if val else 0} 1n {v if val else 0} ]")
        for o in outputs:
            lines.append(f"alter cl_{o} = 1f")
        e1 = "rise" if arc.out_at_high > arc.out_at_low else "fall"
        e2 = "fall" if e1 == "rise" else "rise"
        # Static supply current of the cell with the input high and low (the state after
        # each output edge), from operating points: subtracted from the energy over the window.
        lines += [f"alter @{src}[pwl] = [ 0 {v} 1n {v} ]", "op", f"let ihigh_{j} = i(vdd0)", f"print ihigh_{j}",
                  f"alter @{src}[pwl] = [ 0 0 1n 0 ]", "op", f"let ilow_{j} = i(vdd0)", f"print ilow_{j}",
                  "destroy all"]
        for k, pt in enumerate(pts):
            lines.append(f"alter cl_{arc.output} = {pt.load}p")
            for n, (ein, eout) in enumerate((("rise", e1), ("fall", e2)), 1):
                pwl = " ".join(f"{t:.7g}n {x:.6g}" for t, x in _input_pwl(pt, v, ein))
                lines.append(f"alter @{src}[pwl] = [ {pwl} ]")
                if pt.options:
                    lines.append(f"option {pt.options}")
                lines.append(f"tran {pt.tmax / 10:.5g}n {pt.tend:.7g}n 0 {pt.tmax:.5g}n")
                a, b = (lo, hi) if eout == "rise" else (hi, lo)
                t0, t1 = T1, pt.tend - END_NS
                tag = f"{n}_{j}_{k}"
                lines += [f"meas tran d{tag} trig v(in_{arc.related}) val={mid} {ein}=1 targ v({out}) val={mid} {eout}=1",
                          f"meas tran t{tag} trig v({out}) val={a} {eout}=1 targ v({out}) val={b} {eout}=1",
                          f"meas tran qa{tag} find v(q_vdd) at={t0:.7g}n",
                          f"meas tran qb{tag} find v(q_vdd) at={t1:.7g}n",
                          f"meas tran ia{tag} find v(q_in_{arc.related}) at={t0:.7g}n",
                          f"meas tran ib{tag} find v(q_in_{arc.related}) at={t1:.7g}n",
                          f"meas tran v{tag} find v({out}) at={t1:.7g}n",
                          f"meas tran w{tag} find v({out}) at={t0:.7g}n",
                          "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _meter_charge(v_start: float, v_end: float, ns: float) -> float:
    """C: the charge into a meter between two readings `ns` apart: its capacitor's change and,
    through its resistor, the mean of the two readings over the time."""
    return METER_FARAD * (v_end - v_start) + 0.5 * (v_start + v_end) / METER_OHM * ns * 1e-9


def point_key(slew: float, load: float) -> tuple[float, float]:
    """A (slew, load) point as a set key, whatever rounding its floats came through."""
    return round(slew, 9), round(load, 9)


def simulate_arcs(cell: str, netlist: Path, c: Corner, arcs: list, points: list, outputs: list,
                  out: Path, settle: float | None = None, reference_step: float | None = None,
                  settle_scale: float = 1.0, strict_points=()) -> list[list[dict]]:
    """Per arc, per point: delay/transition of both output edges (ns), internal energy
    (pJ), input charge (C).  All arcs in one ngspice session.  Points in
    `strict_points` run with STRICT_OPTIONS, the others with STEP_OPTIONS.

    `reference_step` (ns): that step ceiling over the whole window and ngspice's default
    options instead (the accuracy reference); `settle_scale` lengthens the first-guess
    windows (the reference's).  A point whose output has not settled (2 % of VDD) before
    the next edge or the end is rerun with its window doubled (at most MAX_SETTLE_TRIES
    times), in one more session with the other such points."""
    strict = {point_key(s, l) for s, l in strict_points}
    work = [(arc, [_Point(s, l, settle_scale * (settle or settle_window([(s, l)], c)), fixed_step=reference_step,
                          strict=point_key(s, l) in strict)
                   for s, l in points]) for arc in arcs]
    v = c.vdd
    for _try in range(MAX_SETTLE_TRIES + 1):
        todo = [(arc, [p for p in pts if p.result is None]) for arc, pts in work]
        todo = [(arc, pts) for arc, pts in todo if pts]
        if not todo:
            break
        log = run_ngspice(arc_session(cell, netlist, c, todo, outputs), out)
        m = _measures(log)
        rows = [int(x) for x in re.findall(r"No\. of Data Rows : (\d+)", log)]
        want = sum(2 + 2 * len(pts) for _a, pts in todo)    # two operating points, two transients a point
        if len(rows) != want:
            raise ReskewError(f"{cell}: {len(rows)} analyses ran for {want} ({c.tag})")
        i = 0
        for j, (arc, pts) in enumerate(todo):
            tran_rows, i = rows[i + 2:i + 2 + 2 * len(pts)], i + 2 + 2 * len(pts)
            e1_rise = arc.out_at_high > arc.out_at_low
            for k, pt in enumerate(pts):
                for n, n_rows in enumerate(tran_rows[2 * k:2 * k + 2], 1):
                    if n_rows < len(_input_pwl(pt, v, "rise")):      # an alter that did not take
                        raise ReskewError(f"{cell}: {n_rows} time points for the {len(_input_pwl(pt, v, 'rise'))} "
                                          f"corners of the input (slew {pt.slew}, load {pt.load}, {c.tag})")
                # output levels: (start, end) of transient 1 (input rises) and 2 (input falls)
                want_levels = {1: (0.0, v) if e1_rise else (v, 0.0), 2: (v, 0.0) if e1_rise else (0.0, v)}
                miss = [f"{q}{n}_{j}_{k}" for q in ("d", "t", "qa", "qb", "ia", "ib", "v", "w") for n in (1, 2)
                        if f"{q}{n}_{j}_{k}" not in m]
                started = all(f"w{n}_{j}_{k}" in m and abs(m[f"w{n}_{j}_{k}"] - want_levels[n][0]) <= 0.02 * v
                              for n in (1, 2))
                if not started:
                    raise ReskewError(f"{cell}: {arc.related}->{arc.output} at {c.tag} (slew {pt.slew}, load "
                                      f"{pt.load}): the operating point before an edge does not hold the output "
                                      f"at its rail")
                settled = all(f"v{n}_{j}_{k}" in m and abs(m[f"v{n}_{j}_{k}"] - want_levels[n][1]) <= 0.02 * v
                              for n in (1, 2))
                if not settled:
                    if pt.tries >= MAX_SETTLE_TRIES:
                        raise ReskewError(f"{cell}: {arc.related}->{arc.output} output never settles at {c.tag} "
                                          f"(slew {pt.slew}, load {pt.load}, window {pt.settle:g} ns)")
                    pt.settle *= 2
                    pt.tries += 1
                    continue
                if miss:
                    raise ReskewError(f"{cell}: measure(s) {miss} failed for {arc.related}->{arc.output} "
                                      f"at slew {pt.slew}, load {pt.load}, {c.tag}")
                pt.result = _point_result(m, f"{j}_{k}", pt, e1_rise, v, (m[f"ihigh_{j}"], m[f"ilow_{j}"]))
    return [[p.result for p in pts] for _a, pts in work]


def simulate_arc(cell: str, netlist: Path, c: Corner, arc: Arc, points: list, outputs: list,
                 out: Path, settle: float | None = None, reference_step: float | None = None,
                 settle_scale: float = 1.0, strict_points=()) -> list[dict]:
    """One arc: see simulate_arcs."""
    return simulate_arcs(cell, netlist, c, [arc], points, outputs, out, settle, reference_step, settle_scale,
                         strict_points)[0]


def _point_result(m: dict, k: str, pt: _Point, e1_rise: bool, v: float, static: tuple) -> dict:
    """static: VDD source current (A, ngspice's sign) with the input high, low."""
    edges = {}
    window = pt.tend - END_NS - T1            # ns, the same in both transients
    for n in (1, 2):
        eout = ("rise" if e1_rise else "fall") if n == 1 else ("fall" if e1_rise else "rise")
        # Charge drawn from VDD in the window, less the static current of the state after
        # the edge (an operating point: the current at the window's end would still hold
        # the tail of a slow edge; ngspice's sign: negative out of the supply)
        q = _meter_charge(m[f"qa{n}_{k}"], m[f"qb{n}_{k}"], window) + static[n - 1] * window * 1e-9
        energy = q * v * 1e12                      # pJ
        if eout == "rise":
            # the charge that went into the load (its C V^2 is switching power); the
            # swing actually reached in the window, so a not quite settled edge is fair
            energy -= pt.load * (m[f"v{n}_{k}"] - m[f"w{n}_{k}"]) * v
        edges[eout] = {"delay": m[f"d{n}_{k}"] * 1e9, "transition": m[f"t{n}_{k}"] * 1e9,
                       "energy": energy,
                       "input_charge": abs(_meter_charge(m[f"ia{n}_{k}"], m[f"ib{n}_{k}"], window)),
                       "input_edge": "rise" if n == 1 else "fall"}
    return {"slew": pt.slew, "load": pt.load, **edges}


def static_bench(cell: str, netlist: Path, c: Corner, inputs: list, outputs: list) -> str:
    text = Path(netlist).read_text()
    ports = subckt_ports(text, cell)
    lines = _header(netlist, c, f"{cell} static, {c.tag}")
    n = len(inputs)
    for k in range(2 ** n):
        conn = {"VSS": "0", "VDD": f"vdd{k}"}
        for i, p in enumerate(inputs):
            conn[p] = "vhi" if (k >> (n - 1 - i)) & 1 else "vlo"
        for o in outputs:
            conn[o] = f"o{k}_{o}"
        lines.append(f"Vdd{k} vdd{k} 0 {{vdd}}")
        lines.append(_instance(f"dut{k}", cell, ports, conn))
    lines += [".control", "op"]
    for k in range(2 ** n):
        lines.append(f"print i(vdd{k})")
        for o in outputs:
            lines.append(f"print v(o{k}_{o})")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate_static(cell: str, netlist: Path, c: Corner, inputs: list, outputs: list,
                    out: Path) -> list[dict]:
    """Per input vector: leakage (pW) and output levels (V)."""
    log = run_ngspice(static_bench(cell, netlist, c, inputs, outputs), out)
    vals = {}
    for m in re.finditer(r"(?m)^\s*(i\(vdd\d+\)|v\(o\d+_\w+\))\s*=\s*([-+0-9.eE]+)", log):
        vals[m.group(1).lower()] = float(m.group(2))
    n = len(inputs)
    res = []
    for k in range(2 ** n):
        key = f"i(vdd{k})"
        if key not in vals:
            raise ReskewError(f"{cell}: operating point of vector {k} missing at {c.tag}")
        vec = {p: (k >> (n - 1 - i)) & 1 for i, p in enumerate(inputs)}
        res.append({"vector": vec, "leakage": -vals[key] * c.vdd * 1e12,
                    "levels": {o: vals[f"v(o{k}_{o})".lower()] for o in outputs}})
    return res


def cpu_count() -> int:
    """How many cores this process may use (reskew.tools.usable_cpus)."""
    return len(usable_cpus())
