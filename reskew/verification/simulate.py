"""ngspice benches on an extracted cell netlist, and their measurements.

Conventions (the kit's Liberty): delay from 50 % of the input to 50 % of the
output; transitions 20-80 % (the input ramp is linear, its 0-100 % time is
slew / 0.6, so its 20-80 % time is the table's index value); energies from
each copy's own supply source.  Ports of the extracted netlist are connected
by name (kpex reorders them).

`arc_bench` builds ONE deck holding one copy of the cell per (slew, load)
point: each copy has its own input ramp, load and VDD source, so one
transient gives a whole 7x7 table.  The input rises at T1 and falls at T2, so
both edges of the arc are measured in the same run.  The window is checked:
if an output has not settled to within 2 % of its rail before the next edge
or the end, the run is repeated with a window twice as long.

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

BENCH_VERSION = "1"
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
    bad = [l for l in log.splitlines()
           if re.match(r"\s*error", l, re.I) or "fatal" in l.lower()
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


def step_ceiling(points) -> float:
    """ns: ngspice's step ceiling (tstep caps it) for one deck.

    Only the output edge needs it: the input is a PWL ramp (its corners are
    breakpoints and a threshold crossing on a straight line interpolates
    exactly).  The fastest output edge at a load is at least about
    16 ps + 1.5 ns/pF x load here; the ceiling is 1/12 of the fastest in the
    deck, 1..30 ps (accuracy against a 0.5 ps ceiling: see the README)."""
    edge = min(0.016 + 1.5 * l for _, l in points)
    return min(0.03, max(0.001, edge / 12))


def deck_groups(points) -> list[list]:
    """Points split into decks.  Every copy in a deck shares the step of the
    fastest output edge (set by the smallest load) and the window of the
    slowest ramp and the largest load; every deck also costs about 0.25 s of
    ngspice start-up.  So: four load classes (1 fF / < 60 fF / < 150 fF /
    larger); within the two light classes, slews grouped by ramp length."""
    def key(p):
        s, l = p
        if l < 0.005:
            return (0, 0 if s < 0.3 else 1 if s < 1.0 else 2)
        if l < 0.06:
            return (1, 0 if s < 0.7 else 1)
        return (2 if l < 0.15 else 3, 0)
    return [[p for p in points if key(p) == k] for k in sorted({key(p) for p in points})]


def settle_window(points, c: "Corner") -> float:
    """ns: first guess of the time an output needs to settle (doubled on a miss)."""
    guess = 2.0 + 40.0 * max(l for _, l in points)
    return guess * (1.6 if c.model == "mos_ss" else 1.0)


def arc_bench(cell: str, netlist: Path, c: Corner, arc: Arc, points: list, outputs: list,
              settle: float) -> tuple[str, float, float]:
    """The deck for one arc at every (slew ns, load pF) point; returns (deck, T2, Tend)."""
    text = Path(netlist).read_text()
    ports = subckt_ports(text, cell)
    rmax = max(s for s, _ in points) / (SLEW_HI - SLEW_LO)
    t2 = T1 + rmax + settle
    tend = t2 + rmax + settle
    v = c.vdd
    lines = _header(netlist, c, f"{cell} arc {arc.related}->{arc.output} at {c.tag}")
    side = dict(arc.side)
    for k, (slew, load) in enumerate(points):
        r = slew / (SLEW_HI - SLEW_LO)
        conn = {"VSS": "0", "VDD": f"vdd{k}", arc.related: f"in{k}"}
        for p, val in side.items():
            conn[p] = "vhi" if val else "vlo"
        for o in outputs:
            conn[o] = f"out{k}" if o == arc.output else f"oth{k}_{o}"
        lines.append(f"Vdd{k} vdd{k} 0 {{vdd}}")
        lines.append(f"Vin{k} in{k} 0 PWL(0 0 {T1}n 0 {T1 + r:.6g}n {v} {t2}n {v} {t2 + r:.6g}n 0)")
        lines.append(_instance(f"dut{k}", cell, ports, conn))
        lines.append(f"Cl{k} out{k} 0 {load}p")
        for o in outputs:
            if o != arc.output:
                lines.append(f"Co{k}_{o} oth{k}_{o} 0 1f")
    # Output edges: edge 1 (input rises) and edge 2 (input falls).
    e1 = "rise" if arc.out_at_high > arc.out_at_low else "fall"
    e2 = "fall" if e1 == "rise" else "rise"
    lo, hi, mid = SLEW_LO * v, SLEW_HI * v, 0.5 * v
    for k in range(len(points)):
        for n, (ein, eout, t0, t1) in enumerate((("rise", e1, T1, t2), ("fall", e2, t2, tend)), 1):
            lines.append(f".measure tran d{n}_{k} trig v(in{k}) val={mid} {ein}=1 "
                         f"targ v(out{k}) val={mid} {eout}=1")
            a, b = (lo, hi) if eout == "rise" else (hi, lo)
            lines.append(f".measure tran t{n}_{k} trig v(out{k}) val={a} {eout}=1 "
                         f"targ v(out{k}) val={b} {eout}=1")
            lines.append(f".measure tran q{n}_{k} integ i(Vdd{k}) from={t0}n to={t1}n")
            lines.append(f".measure tran s{n}_{k} find i(Vdd{k}) at={t1 - 0.001}n")
            lines.append(f".measure tran qi{n}_{k} integ i(Vin{k}) from={t0}n to={t1}n")
            lines.append(f".measure tran v{n}_{k} find v(out{k}) at={t1 - 0.001}n")
            lines.append(f".measure tran w{n}_{k} find v(out{k}) at={t0}n")
    # Step ceiling: a fraction of the fastest input ramp, 1..20 ps (see step_ceiling).
    lines += [f".tran {step_ceiling(points):.4g}n {tend:.6g}n", ".end"]
    return "\n".join(lines) + "\n", t2, tend


def simulate_arc(cell: str, netlist: Path, c: Corner, arc: Arc, points: list, outputs: list,
                 out: Path, settle: float | None = None) -> list[dict]:
    """Per point: delay/transition of both output edges (ns), internal energy (pJ), input charge (C).

    One deck per input slew and load class (small < 60 fF <= large): the step
    ceiling follows the slew, the window the load."""
    res = {}
    for group in deck_groups(points):
        win = settle or settle_window(group, c)
        for p, r in zip(group, _simulate_group(cell, netlist, c, arc, group, outputs, out, win)):
            res[p] = r
    return [res[p] for p in points]


def _simulate_group(cell, netlist, c, arc, points, outputs, out, settle):
    v = c.vdd
    e1_rise = arc.out_at_high > arc.out_at_low
    for _attempt in range(4):
        deck, t2, tend = arc_bench(cell, netlist, c, arc, points, outputs, settle)
        m = _measures(run_ngspice(deck, out))
        ok = True
        for k in range(len(points)):
            want1 = v if e1_rise else 0.0
            want2 = v - want1
            for n, want in ((1, want1), (2, want2)):
                if f"v{n}_{k}" not in m or abs(m[f"v{n}_{k}"] - want) > 0.02 * v:
                    ok = False
        if ok:
            break
        settle *= 2
    else:
        raise ReskewError(f"{cell}: {arc.related}->{arc.output} output never settles at {c.tag} "
                          f"(window {settle / 2:g} ns)")
    res = []
    for k, (slew, load) in enumerate(points):
        need = [f"{q}{n}_{k}" for q in ("d", "t", "q", "s", "qi", "v", "w") for n in (1, 2)]
        miss = [x for x in need if x not in m]
        if miss:
            raise ReskewError(f"{cell}: measure(s) {miss} failed for {arc.related}->{arc.output} "
                              f"at slew {slew}, load {load}, {c.tag}")
        edges = {}
        for n, (t0, t1) in ((1, (T1, t2)), (2, (t2, tend))):
            eout = ("rise" if e1_rise else "fall") if n == 1 else ("fall" if e1_rise else "rise")
            # Charge drawn from VDD in the window, less the static current after the edge.
            q = -(m[f"q{n}_{k}"] - m[f"s{n}_{k}"] * (t1 - t0) * 1e-9)
            energy = q * v * 1e12                      # pJ
            if eout == "rise":
                # the charge that went into the load (its C V^2 is switching power); the
                # swing actually reached in the window, so a not quite settled edge is fair
                energy -= load * (m[f"v{n}_{k}"] - m[f"w{n}_{k}"]) * v
            edges[eout] = {"delay": m[f"d{n}_{k}"] * 1e9, "transition": m[f"t{n}_{k}"] * 1e9,
                           "energy": energy, "input_charge": abs(m[f"qi{n}_{k}"]),
                           "input_edge": "rise" if n == 1 else "fall"}
        res.append({"slew": slew, "load": load, **edges})
    return res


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
