#!/usr/bin/env python3
"""Precharge time of the clocked-precharge cells, measured with ngspice.

Requirement: precharge must finish within the reset half of a 1 GHz clock at
typ, i.e. within 500 ps.  For each clocked cell of cells.toml (16 cells) the
cell's CDL is built with reskew (in memory), its M cards are turned into X
calls (the kit's FETs are subcircuits) and two transients are run at mos_tt,
1.20 V, 25 C, with Y loaded by 0.0234 pF (the library's common
characterisation point):

  (a) stack: the precharge devices alone (the CDL lines of the precharge
      stack, MPC*/MNC*: the clock's gates but the foot) drive the load from
      the opposite rail (Y and the stack's inner nodes start at 0 V for LS,
      at VDD for HS);
  (b) cell: the whole cell in a realistic sequence: precharged, clock goes
      to evaluate, inputs go to their evaluating values (LS high, HS low) and
      Y evaluates; then clock goes to precharge and the inputs return to
      their reset values (LS low, HS high) on the same edge.

Both measure clock 50 % -> Y 90 % of VDD (LS, rising) or 10 % (HS,
falling).  Clock: 1 ns period, 50 % duty, 50 ps edges.

Writes benches/precharge.result.yaml, prints a table, and exits non-zero if
any cell fails 500 ps or any .measure is missing (ngspice -b prints "failed"
and still exits 0, so the log is scanned).  Each ngspice run has its own
folder under a temporary folder (kept, and printed, only on failure) with the
kit's .spiceinit after `set num_threads=1`, and OMP_NUM_THREADS=1; the runs go
in parallel on the cores this process may use (taskset).

Options:
  --cell NAME     only that cell (repeatable); result is not written
  --no-write      do not write the result file
  --sweep         sweep the PMOS precharge width (at its length factor) by
                  patching reskew.netlist.sizing in memory (sizing.py is not
                  edited) and report the smallest width at which every cell
                  passes
Run with the repo's .venv python.
"""
from __future__ import annotations

import argparse
import datetime
import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPO = HERE.parent
sys.path.insert(0, str(REPO))

from reskew.tools import usable_cpus  # noqa: E402

OUT = HERE / "precharge.result.yaml"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
TECH = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "ngspice"

VDD = 1.20
TEMP = 25
CORNER = "mos_tt"
LOAD_PF = 0.0234
LIMIT_PS = 500.0
PERIOD = 1e-9
EDGE = 50e-12
MEASURES = ("t_pre", "y_eval")


def die(msg):
    sys.exit(f"precharge: ERROR: {msg}")


# --------------------------------------------------------------------------
# netlist handling

def parse_cdl(cdl: str):
    """Return (subckt name, pin list, [M card token lists])."""
    name, pins, cards = None, None, []
    for line in cdl.splitlines():
        tok = line.split()
        if not tok:
            continue
        if tok[0].upper() == ".SUBCKT":
            name, pins = tok[1], tok[2:]
        elif tok[0][0] in "Mm" and name is not None:
            cards.append(tok)
    if name is None or not cards:
        die("could not parse the cell CDL")
    return name, pins, cards


def x_card(tok):
    """M<n> d g s b model params -> X<n> d g s b model params."""
    return " ".join(["X" + tok[0][1:]] + tok[1:])


def clock_pin(pins):
    for p in ("CLK", "CLKN"):
        if p in pins:
            return p
    die(f"no CLK/CLKN pin in {pins}")


def precharge_devices(cards, clk):
    """The precharge stack's cards (MPC0, MNC1_0 ...): the clock's gates but the foot (MNF/MPF)."""
    return [t for t in cards if t[2] == clk and re.match(r"M[NP]C\d", t[0])]


def wl(tok):
    kv = dict(p.split("=", 1) for p in tok[6:] if "=" in p)
    to_um = lambda s: float(s.rstrip("uU"))
    return to_um(kv["w"]), to_um(kv["l"]), int(kv.get("m", 1))


def deck(cell, pins, cards, mode, skew):
    """Deck text for mode 'stack' (a) or 'cell' (b)."""
    clk = clock_pin(pins)
    ls = skew == "ls"
    inputs = [p for p in pins if p not in ("Y", "VDD", "VSS", clk)]
    body = precharge_devices(cards, clk) if mode == "stack" else cards
    sub = [f".subckt {cell} {' '.join(pins)}"] + [x_card(t) for t in body] + [".ends"]
    inner = sorted({n for t in body for n in t[1:5]} - set(pins))

    v = "{vdd}"
    # Clock: precharge phase is CLK=0 (LS) / CLKN=1 (HS).  Start precharged,
    # go to evaluate at 0.5 ns, back to precharge at 1.0 ns (1 GHz, 50 %).
    pre, ev = ("0", v) if ls else (v, "0")
    # inputs: reset value LS 0 / HS 1, evaluating value the other
    rst, evv = ("0", v) if ls else (v, "0")
    lines = [f"* precharge bench ({mode}) for {cell}: {CORNER}, {VDD} V, {TEMP} C, load {LOAD_PF} pF",
             f".param vdd={VDD}", f".temp {TEMP}", f".lib cornerMOSlv.lib {CORNER}", ""]
    lines += sub + [""]
    lines += ["Vdd vdd 0 {vdd}", "Vss vss 0 0"]
    e = f"{EDGE:.3e}"
    if mode == "stack":
        # clock off (evaluate) until 0.2 ns, then the precharge edge
        lines.append(f"Vclk clk 0 PWL(0 {ev} 200p {ev} {200e-12 + EDGE:.4e} {pre})")
        for p in inputs:
            lines.append(f"V{p} in_{p} 0 {rst}")
        t_edge_dir = "fall" if ls else "rise"
        td = "0"
    else:
        lines.append(f"Vclk clk 0 PULSE({pre} {ev} 500p {e} {e} {PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})")
        # inputs switch to evaluating values once the clock is in evaluate,
        # and back to reset on the same edge that starts precharge (1.0 ns)
        for p in inputs:
            lines.append(f"V{p} in_{p} 0 PULSE({rst} {evv} 550p {e} {e} {PERIOD / 2 - 2 * EDGE:.4e} 10n)")
        t_edge_dir = "fall" if ls else "rise"
        td = "0.9n"
    conn = {"Y": "y", "VDD": "vdd", "VSS": "vss", clk: "clk"}
    conn.update({p: f"in_{p}" for p in inputs})
    lines.append(f"Xdut {' '.join(conn[p] for p in pins)} {cell}")
    lines.append(f"Cload y 0 {LOAD_PF}p")
    if mode == "stack":
        start = "0" if ls else v
        ics = ["v(y)=" + start] + [f"v(xdut.{n})={start}" for n in inner]
        lines.append(".ic " + " ".join(ics))
    lines.append("")
    lines.append(".tran 1p 2.5n")
    ydir, yval = ("rise", "{0.9*vdd}") if ls else ("fall", "{0.1*vdd}")
    lines.append(f".measure tran t_pre trig v(clk) val={{vdd/2}} td={td} {t_edge_dir}=1 "
                 f"targ v(y) val={yval} td={td} {ydir}=1")
    if mode == "stack":
        lines.append(".measure tran y_eval find v(y) at=150p")
    else:
        # Y just before the precharge edge: must have evaluated
        lines.append(".measure tran y_eval find v(y) at=990p")
    lines += ["", ".control", "run", ".endc", ".end", ""]
    return "\n".join(lines)


# --------------------------------------------------------------------------
# running

def make_run_dir(base: Path | None = None) -> Path:
    """The folder this measurement's runs go under: a fresh temporary folder (in `base`
    when given, e.g. a test's tmp_path; else the system's), never the checkout."""
    if base is not None:
        Path(base).mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix="precharge.", dir=base))


def ngspice_run_dir(run: Path, key: str) -> Path:
    """One folder per ngspice run, under `run`, holding the kit's .spiceinit preceded by
    `set num_threads=1` (as reskew.verification.simulate._run_dir): ngspice reads
    .spiceinit from its working folder, and parallel runs must not share one."""
    folder = Path(tempfile.mkdtemp(prefix=f"{key}.", dir=run))
    (folder / ".spiceinit").write_text("set num_threads=1\n" + (TECH / ".spiceinit").read_text())
    return folder


def simulate(job):
    """Run one deck in its own folder; return (key, {measure: value} or None, error text)."""
    key, run, text = job
    run = ngspice_run_dir(Path(run), key)
    f = run / f"{key}.sp"
    f.write_text(text)
    # one thread each: the OSDI models use OpenMP, and 8 ngspice x 8 threads thrash
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT, OMP_NUM_THREADS="1")
    p = subprocess.run(["ngspice", "-b", f.name], cwd=run, env=env, capture_output=True, text=True)
    log = p.stdout + p.stderr
    (run / f"{key}.log").write_text(log)
    bad = [l for l in log.splitlines()
           if re.match(r"\s*(error|.*\berror:)", l, re.I) or "failed" in l.lower()]
    meas = {}
    for name in MEASURES:
        m = re.search(rf"(?m)^{name}\s*=\s*(\S+)", log)
        if m:
            meas[name] = float(m.group(1))
    missing = [n for n in MEASURES if n not in meas]
    if p.returncode != 0 or bad or missing:
        return key, None, f"rc={p.returncode} missing={missing} log={run / (key + '.log')}: " + "; ".join(bad[:5])
    return key, meas, ""


def build_cells(names=None, width=None):
    """{cell: (skew, pins, cards)} for the clocked cells (optionally patched width)."""
    from reskew.library import load_set
    from reskew.netlist import sizing
    from reskew.synth import build_request

    if width is not None:   # sweep the LS (PMOS) precharge width at its length factor
        sizing.PRECHARGE_SIZE["p"] = (width, sizing.PRECHARGE_SIZE["p"][1])
    cells = {}
    for req in load_set():
        if not req.clocked:
            continue
        from reskew.synth import cell_name_for
        name = cell_name_for(req)
        if names and name not in names:
            continue
        cdl = build_request(req).cdl
        cell, pins, cards = parse_cdl(cdl)
        cells[cell] = (req.skew, pins, cards)
    if names:
        unknown = set(names) - set(cells)
        if unknown:
            die(f"not a clocked cell of cells.toml: {sorted(unknown)}")
    if not cells:
        die("no clocked cells found")
    return cells


def measure(cells, run, tag=""):
    jobs = []
    for cell, (skew, pins, cards) in cells.items():
        for mode in ("stack", "cell"):
            jobs.append((f"{cell}{tag}.{mode}", str(run), deck(cell, pins, cards, mode, skew)))
    res, errs = {}, {}
    with ThreadPoolExecutor(max_workers=len(usable_cpus())) as ex:   # each job is an ngspice process
        for key, meas, err in ex.map(simulate, jobs):
            if meas is None:
                errs[key] = err
            res[key] = meas
    rows = {}
    for cell, (skew, pins, cards) in cells.items():
        clk = clock_pin(pins)
        dev = precharge_devices(cards, clk)
        w, l, m = wl(dev[0])
        a = res.get(f"{cell}{tag}.stack")
        b = res.get(f"{cell}{tag}.cell")
        ta = a["t_pre"] * 1e12 if a else None
        tb = b["t_pre"] * 1e12 if b else None
        # (b) sanity: Y must have evaluated before the precharge edge
        evaluated = b is not None and (b["y_eval"] < 0.1 * VDD if skew == "ls" else b["y_eval"] > 0.9 * VDD)
        if b is not None and not evaluated:
            errs[f"{cell}{tag}.cell"] = f"Y did not evaluate (v(y)={b['y_eval']:.3f} V before the precharge edge)"
        # (a) sanity: Y must start at the opposite rail
        started = a is not None and (a["y_eval"] < 0.1 * VDD if skew == "ls" else a["y_eval"] > 0.9 * VDD)
        if a is not None and not started:
            errs[f"{cell}{tag}.stack"] = f"Y did not start at the opposite rail (v(y)={a['y_eval']:.3f} V)"
        evaluated = evaluated and started
        ok = ta is not None and tb is not None and evaluated and ta < LIMIT_PS and tb < LIMIT_PS
        rows[cell] = dict(skew=skew, clock=clk, devices=len(dev), w_um=w, l_um=l,
                          total_w_per_position_um=round(w * m * len(dev) / 2, 3),
                          t_stack_ps=None if ta is None else round(ta, 1),
                          t_cell_ps=None if tb is None else round(tb, 1), ok=ok)
    return rows, errs



def ngspice_version():
    p = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    m = re.search(r"ngspice-(\S+)", p.stdout + p.stderr)
    return m.group(1) if m else "unknown"


def print_table(rows):
    print(f"{'cell':22} {'clk':4} {'n':>2} {'W/um':>6} {'L/um':>6} {'(a) stack/ps':>13} {'(b) cell/ps':>12}  result")
    for cell, r in rows.items():
        f = lambda x: "missing" if x is None else f"{x:.1f}"
        print(f"{cell:22} {r['clock']:4} {r['devices']:2d} {r['w_um']:6.3f} {r['l_um']:6.3f} "
              f"{f(r['t_stack_ps']):>13} {f(r['t_cell_ps']):>12}  {'pass' if r['ok'] else 'FAIL'}")


def write_result(rows, sizes):
    lines = ["# Generated by benches/precharge.py -- do not edit by hand.",
             "# Precharge time of the clocked cells: clock edge 50 % -> Y 90 % of VDD (LS)",
             "# or 10 % (HS).  (a) t_stack: the precharge stack alone from the opposite",
             "# rail; (b) t_cell: whole cell, evaluate then precharge with the inputs",
             "# returning to reset on the precharge edge.  1 GHz clock, 50 ps edges.",
             "# w_um/l_um are per device; devices: 2 = one stack of two, 4 = two such",
             "# stacks in parallel (x2).  Smallest passing width: run --sweep.",
             f"limit_ps: {LIMIT_PS}",
             f"corner: {CORNER}", f"vdd: {VDD}", f"temp: {TEMP}", f"load_pf: {LOAD_PF}",
             f"clock_period_ns: {PERIOD * 1e9:g}", f"edge_ps: {EDGE * 1e12:g}",
             f"precharge_size: {{{', '.join(f'{k}: {{width_um: {w}, length_factor: {f}}}' for k, (w, f) in sizes.items())}}}",
             f"ngspice: \"{ngspice_version()}\"",
             f"date: \"{datetime.date.today().isoformat()}\"",
             f"pass: {str(all(r['ok'] for r in rows.values())).lower()}",
             "cells:"]
    for cell, r in rows.items():
        lines.append(f"  {cell}: {{skew: {r['skew']}, clock: {r['clock']}, devices: {r['devices']}, "
                     f"w_um: {r['w_um']}, l_um: {r['l_um']}, t_stack_ps: {r['t_stack_ps']}, "
                     f"t_cell_ps: {r['t_cell_ps']}, pass: {str(r['ok']).lower()}}}")
    OUT.write_text("\n".join(lines) + "\n")


def sweep(widths):
    run = make_run_dir()
    from reskew.netlist import sizing
    print(f"sweep of the PMOS precharge width (per device at x1, length factor {sizing.PRECHARGE_SIZE['p'][1]}):")
    found = None
    for w in widths:
        from reskew import ReskewError
        try:
            cells = build_cells(width=w)
        except ReskewError as exc:
            print(f"  W={w:.3f} um: does not build: {exc}", flush=True)
            continue
        rows, errs = measure(cells, run, tag=f".w{w:.3f}")
        worst = max(rows.items(), key=lambda kv: max(kv[1]["t_stack_ps"] or 1e9, kv[1]["t_cell_ps"] or 1e9))
        ok = all(r["ok"] for r in rows.values())
        print(f"  W={w:.3f} um: worst {worst[0]} (a) {worst[1]['t_stack_ps']} ps (b) {worst[1]['t_cell_ps']} ps  "
              f"{'all pass' if ok else 'FAIL'}" + (f"  errors: {len(errs)}" if errs else ""), flush=True)
        if ok and found is None:
            found = w
    print(f"smallest passing width: {found}" if found else "no width of the sweep passes")
    shutil.rmtree(run)
    return 0 if found else 1


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--cell", action="append", help="only this cell (repeatable); no result file")
    ap.add_argument("--no-write", action="store_true", help="do not write the result file")
    ap.add_argument("--sweep", action="store_true", help="sweep the PMOS precharge width in memory")
    ap.add_argument("--widths", default="0.8:2.4:0.1",
                    help="sweep range start:stop:step in um (default 0.8:2.4:0.1)")
    args = ap.parse_args(argv)
    if not shutil.which("ngspice"):
        die("ngspice not on PATH")
    if not (TECH / ".spiceinit").is_file():
        die(f"kit .spiceinit not found in {TECH}")
    if args.sweep:
        a, b, st = (float(x) for x in args.widths.split(":"))
        return sweep([round(a + st * i, 4) for i in range(int(round((b - a) / st)) + 1)])

    from reskew.netlist import sizing
    cells = build_cells(set(args.cell) if args.cell else None)
    run = make_run_dir()
    rows, errs = measure(cells, run)
    print(f"precharge bench: {CORNER}, {VDD} V, {TEMP} C, load {LOAD_PF} pF on Y, 1 GHz clock, limit {LIMIT_PS:g} ps")
    print_table(rows)
    for k, e in errs.items():
        print(f"  {k}: {e}")
    if not args.cell and not args.no_write:
        write_result(rows, sizing.PRECHARGE_SIZE)
        print(f"wrote {OUT}")
    ok = all(r["ok"] for r in rows.values()) and not errs
    if ok:
        shutil.rmtree(run)  # logs kept only on failure
    else:
        print(f"FAIL (logs in {run})")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
