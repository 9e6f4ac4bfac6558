"""ngspice benches on an extracted cell netlist, and their measurements.

Conventions (the kit's Liberty): delay from 50 % of the input to 50 % of the
output; transitions 20-80 % (the input ramp is linear, its 0-100 % time is
slew / 0.6, so its 20-80 % time is the table's index value); energies from
each copy's own supply source.  Ports of the extracted netlist are connected
by name (kpex reorders them).

`simulate_arc` runs every (slew, load) point of an arc in ONE ngspice process
(`arc_session`): one copy of the cell, its load and input ramp altered
between transients, so the models load once per arc and every point gets its
own window and steps.  The input rises at T1 and falls at T2, so both output
edges of the arc come from one transient.  Steps: see EDGE_DIV below (fine
only around the output edges, located by a first coarse pass).  The window
is checked: if an output has not settled to within 2 % of its rail before
the next edge or the end, that point is rerun with a window twice as long.

`static_bench` is one `.op` with one copy per input vector: leakage from each
copy's VDD source and the DC output levels (the cell's truth table as the
extracted layout computes it).
"""

from __future__ import annotations

import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from .. import ReskewError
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
    p = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=run, env=env,
                       capture_output=True, text=True)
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


# Step control (measured against a 0.5 ps ceiling everywhere: see benches/char_accuracy.py).
# A fixed step ceiling over the whole window spends almost every step on an idle output,
# so the step is forced small only around each output edge: breakpoints (a dummy PWL
# source's corners; ngspice lands on each and restarts at a tenth of the spacing) every
# transition / EDGE_DIV over the edge, and at most window / IDLE_STEPS elsewhere.
EDGE_DIV = 5.0        # breakpoint spacing = 20-80 % transition / EDGE_DIV
EDGE_ACCEPT = 4.0     # ... accepted when the spacing used was <= transition / EDGE_ACCEPT
IDLE_STEPS = 80       # step ceiling away from the edges: window / IDLE_STEPS
LOCATE_STEPS = 40     # ... in the first pass, which only locates the edges
MAX_PASSES = 8
# A zone spans the 10-90 % crossings the last pass found, widened on each side by
# ZONE_WIDEN_EDGE x (their distance) + ZONE_WIDEN_STEP x (the step that pass had there).
# Its crossings must fall inside the zone of the pass that measures them, so these
# only trade passes against zone length.
ZONE_WIDEN_EDGE = 0.5
ZONE_WIDEN_STEP = 1.0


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
    """One (slew, load) point of an arc and what the passes so far learnt about it."""
    slew: float
    load: float
    settle: float                 # ns after each input ramp
    windows: dict                 # edge n -> (start ns, end ns, spacing ns): fine-step zone
    tries: int = 0                # settle-window doublings
    result: dict | None = None
    fixed_step: float | None = None   # reference runs: this ceiling everywhere, no zones

    @property
    def ramp(self) -> float:
        return self.slew / (SLEW_HI - SLEW_LO)

    @property
    def t2(self) -> float:
        return T1 + self.ramp + self.settle

    @property
    def tend(self) -> float:
        return self.t2 + self.ramp + self.settle

    @property
    def tmax(self) -> float:
        return self.fixed_step or self.tend / (IDLE_STEPS if self.windows else LOCATE_STEPS)


RAMP_DIV = 10.0       # breakpoints every ramp / RAMP_DIV along each input ramp (its charge)


def _breakpoints(pt: _Point) -> list[float]:
    ts = []
    zones = [pt.windows[n] for n in sorted(pt.windows)]
    if pt.fixed_step is None and pt.windows:     # not in the first pass, which only locates the edges
        zones += [(t, t + pt.ramp, pt.ramp / RAMP_DIV) for t in (T1, pt.t2)]
    for a, b, h in zones:
        n = max(2, int((b - a) / h) + 1)
        ts += [a + (b - a) * i / (n - 1) for i in range(n)]
    ts = sorted(t for t in ts if 0 < t < pt.tend)
    out = []
    for t in ts:                     # strictly increasing (windows may touch)
        if not out or t > out[-1] + 1e-6:
            out.append(t)
    return out


BP_SOURCES = 16      # dummy PWL sources that carry the breakpoints
BP_PER_SOURCE = 150  # ngspice silently ignores an `alter` line much longer than ~4000 characters


def _breakpoint_pwls(bps: list[float]) -> list[str]:
    """The PWL vectors of the BP_SOURCES dummy sources: a corner at every breakpoint
    (the value toggles by 1 uV so that no corner is redundant)."""
    if len(bps) > BP_SOURCES * BP_PER_SOURCE:
        raise ReskewError(f"{len(bps)} breakpoints: more than the {BP_SOURCES * BP_PER_SOURCE} the bench holds")
    out = []
    for j in range(BP_SOURCES):
        chunk = bps[j * BP_PER_SOURCE:(j + 1) * BP_PER_SOURCE]
        pairs = [(0.0, 0.0)] + [(t, 0.0 if i % 2 else 1e-6) for i, t in enumerate(chunk)]
        if not chunk:
            pairs.append((1.0, 0.0))
        out.append(" ".join(f"{t:.7g}n {x:g}" for t, x in pairs))
    return out


def arc_session(cell: str, netlist: Path, c: Corner, arc: Arc, pts: list, outputs: list) -> str:
    """ONE deck (one ngspice process) that runs one transient per point, one copy of the
    cell each: the load, input ramp and breakpoints are altered between runs."""
    text = Path(netlist).read_text()
    ports = subckt_ports(text, cell)
    v = c.vdd
    lines = _header(netlist, c, f"{cell} arc {arc.related}->{arc.output} at {c.tag}")
    conn = {"VSS": "0", "VDD": "vdd0", arc.related: "in0"}
    for p, val in dict(arc.side).items():
        conn[p] = "vhi" if val else "vlo"
    for o in outputs:
        conn[o] = "out0" if o == arc.output else f"oth0_{o}"
    lines += ["Vdd0 vdd0 0 {vdd}", f"Vin0 in0 0 PWL(0 0 1n 0 2n {v})", _instance("dut0", cell, ports, conn),
              "Cl0 out0 0 1f"]
    for j in range(BP_SOURCES):
        lines += [f"Vbp{j} bp{j} 0 PWL(0 0 1n 0)", f"Rbp{j} bp{j} 0 1meg"]
    for o in outputs:
        if o != arc.output:
            lines.append(f"Co0_{o} oth0_{o} 0 1f")
    e1 = "rise" if arc.out_at_high > arc.out_at_low else "fall"
    e2 = "fall" if e1 == "rise" else "rise"
    lo, hi, mid = SLEW_LO * v, SLEW_HI * v, 0.5 * v
    # Static supply current of the cell with the input low and high (the state after each
    # output edge), from operating points: subtracted from the energy over the window.
    lines += [".control", f"alter @vin0[pwl] = [ 0 {v} 1n {v} ]", "op", "let ihigh = i(vdd0)", "print ihigh",
              f"alter @vin0[pwl] = [ 0 0 1n 0 ]", "op", "let ilow = i(vdd0)", "print ilow", "destroy all"]
    for k, pt in enumerate(pts):
        r, t2, tend = pt.ramp, pt.t2, pt.tend
        lines += [f"alter cl0 = {pt.load}p",
                  f"alter @vin0[pwl] = [ 0 0 {T1}n 0 {T1 + r:.7g}n {v} {t2:.7g}n {v} {t2 + r:.7g}n 0 ]"]
        lines += [f"alter @vbp{j}[pwl] = [ {pwl} ]" for j, pwl in enumerate(_breakpoint_pwls(_breakpoints(pt)))]
        lines += [
                  f"tran {pt.tmax / 10:.5g}n {tend:.7g}n 0 {pt.tmax:.5g}n"]
        for n, (ein, eout, t0, t1) in enumerate((("rise", e1, T1, t2), ("fall", e2, t2, tend)), 1):
            a, b = (lo, hi) if eout == "rise" else (hi, lo)
            a10, b90 = ((0.1 * v, 0.9 * v) if eout == "rise" else (0.9 * v, 0.1 * v))
            lines += [f"meas tran d{n}_{k} trig v(in0) val={mid} {ein}=1 targ v(out0) val={mid} {eout}=1",
                      f"meas tran t{n}_{k} trig v(out0) val={a} {eout}=1 targ v(out0) val={b} {eout}=1",
                      f"meas tran c{n}_{k} when v(out0)={a10} {eout}=1",
                      f"meas tran e{n}_{k} when v(out0)={b90} {eout}=1",
                      f"meas tran q{n}_{k} integ i(Vdd0) from={t0:.7g}n to={t1:.7g}n",
                      f"meas tran qi{n}_{k} integ i(Vin0) from={t0:.7g}n to={t1:.7g}n",
                      f"meas tran v{n}_{k} find v(out0) at={t1 - 0.001:.7g}n",
                      f"meas tran w{n}_{k} find v(out0) at={t0:.7g}n"]
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate_arc(cell: str, netlist: Path, c: Corner, arc: Arc, points: list, outputs: list,
                 out: Path, settle: float | None = None, reference_step: float | None = None,
                 settle_scale: float = 1.0) -> list[dict]:
    """Per point: delay/transition of both output edges (ns), internal energy (pJ), input charge (C).

    `reference_step` (ns): one plain pass with that step ceiling over the whole
    window instead (the accuracy reference; still retried until settled);
    `settle_scale` lengthens the first-guess windows (the reference's).

    Passes, each one ngspice session over the points not yet done: the first
    with the idle step ceiling only, each next with breakpoints every
    transition / EDGE_DIV over each output edge as the last pass located it
    (10-90 % crossing, widened by the 10-90 % time plus twice the step that
    pass had there).  A point is done when both edges were measured inside
    their zones with a spacing <= transition / EDGE_ACCEPT and the output
    settled (2 % of VDD) before the next edge and the end; an unsettled
    output doubles that point's window (at most 3 times)."""
    pts = [_Point(s, l, settle_scale * (settle or settle_window([(s, l)], c)), {}, fixed_step=reference_step)
           for s, l in points]
    v = c.vdd
    e1_rise = arc.out_at_high > arc.out_at_low
    for _pass in range(MAX_PASSES):
        todo = [p for p in pts if p.result is None]
        if not todo:
            break
        log = run_ngspice(arc_session(cell, netlist, c, arc, todo, outputs), out)
        m = _measures(log)
        rows = [int(x) for x in re.findall(r"No\. of Data Rows : (\d+)", log)][2:]   # after the two .op
        if len(rows) != len(todo):
            raise ReskewError(f"{cell}: {len(rows)} transients ran for {len(todo)} points ({arc.related}->"
                              f"{arc.output}, {c.tag})")
        for pt, n_rows in zip(todo, rows):
            if n_rows < len(_breakpoints(pt)):      # an alter that did not take
                raise ReskewError(f"{cell}: {n_rows} time points for {len(_breakpoints(pt))} breakpoints "
                                  f"(slew {pt.slew}, load {pt.load}, {c.tag})")
        for k, pt in enumerate(todo):
            settled = True
            for n, want in ((1, v if e1_rise else 0.0), (2, 0.0 if e1_rise else v)):
                if f"v{n}_{k}" not in m or abs(m[f"v{n}_{k}"] - want) > 0.02 * v:
                    settled = False
            if not settled:
                if pt.tries >= 3:
                    raise ReskewError(f"{cell}: {arc.related}->{arc.output} output never settles at {c.tag} "
                                      f"(slew {pt.slew}, load {pt.load}, window {pt.settle:g} ns)")
                pt.settle *= 2
                pt.tries += 1
                pt.windows = {}
                continue
            need = [f"{q}{n}_{k}" for q in ("d", "t", "c", "e", "q", "qi", "v", "w") for n in (1, 2)]
            miss = [x for x in need if x not in m]
            if miss:
                raise ReskewError(f"{cell}: measure(s) {miss} failed for {arc.related}->{arc.output} "
                                  f"at slew {pt.slew}, load {pt.load}, {c.tag}")
            done, windows = True, {}
            for n in (1, 2):
                a, b = sorted((m[f"c{n}_{k}"] * 1e9, m[f"e{n}_{k}"] * 1e9))
                trans = m[f"t{n}_{k}"] * 1e9
                old = pt.windows.get(n)
                inside = old is not None and old[0] <= a and b <= old[1]
                if not (inside and old[2] <= trans / EDGE_ACCEPT):
                    done = False
                step = old[2] if inside else pt.tmax
                widen = ZONE_WIDEN_EDGE * (b - a) + ZONE_WIDEN_STEP * step
                windows[n] = (max(0.0, a - widen), min(pt.tend, b + widen), max(trans / EDGE_DIV, 1e-4))
            if done or reference_step:
                pt.result = _point_result(m, k, pt, e1_rise, v, (m["ihigh"], m["ilow"]))
            else:
                pt.windows = windows
    left = [p for p in pts if p.result is None]
    if left:
        raise ReskewError(f"{cell}: {arc.related}->{arc.output} at {c.tag}: the output edge was not resolved "
                          f"in {MAX_PASSES} passes at {[(p.slew, p.load) for p in left][:3]}")
    return [p.result for p in pts]


def _point_result(m: dict, k: int, pt: _Point, e1_rise: bool, v: float, static: tuple) -> dict:
    """static: VDD source current (A, ngspice's sign) with the input high, low."""
    edges = {}
    for n, (t0, t1) in ((1, (T1, pt.t2)), (2, (pt.t2, pt.tend))):
        eout = ("rise" if e1_rise else "fall") if n == 1 else ("fall" if e1_rise else "rise")
        # Charge drawn from VDD in the window, less the static current of the state after
        # the edge (an operating point: the current at the window's end would still hold
        # the tail of a slow edge)
        q = -(m[f"q{n}_{k}"] - static[n - 1] * (t1 - t0) * 1e-9)
        energy = q * v * 1e12                      # pJ
        if eout == "rise":
            # the charge that went into the load (its C V^2 is switching power); the
            # swing actually reached in the window, so a not quite settled edge is fair
            energy -= pt.load * (m[f"v{n}_{k}"] - m[f"w{n}_{k}"]) * v
        edges[eout] = {"delay": m[f"d{n}_{k}"] * 1e9, "transition": m[f"t{n}_{k}"] * 1e9,
                       "energy": energy, "input_charge": abs(m[f"qi{n}_{k}"]),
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
    """Cores this process may use (taskset/cgroup affinity), else os.cpu_count()."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1
