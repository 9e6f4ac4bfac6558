"""A second, independent bench for the extracted 16-bit adders: every figure again, by other means.

Input: the plan of the adders' benches (a list of plain dicts, `build/adders_pex/plan.json`).  For each
bench this module writes its own ngspice deck from the plan's stimulus description and lets ngspice
measure (`meas tran` in the deck's .control part); nothing of the main bench's decks, raw files or
results is read.

Stimulus (from the plan): every input port (a_i, b_i, clk) is an ideal voltage source; at t = 0 the
inputs sit at the levels of the bench's `before` wave (none: every input 0); wave k starts at
t_k = t_start_ns + the earlier windows; at t_k each input whose level changes ramps linearly over
edge_ns to its new level (0 or vdd; clk null = 0).  Each output (s_i, cout) carries load_ff to ground,
VDD and VSS have their own sources (VSS = 0 V).

Measured per wave with window [t_k, t_k + window_ns]:
- delay: for each output, MIN and MAX over the window; an output whose range spans vdd/2 gets
  `WHEN v=vdd/2 CROSS=LAST` in the window; the latest of those minus (t_k + edge_ns / 2); none if no
  output crosses;
- energy: vdd x `INTEG` of the VDD source's current over the window (fJ);
- input charge: `INTEG` over the window of the sum over the input sources of the positive part of the
  current each drives out of its + terminal into the adder, (|i| - i) / 2 with ngspice's sign (fC);
- the 10-90 % time of the last output's edge: for each output `WHEN v=0.1 vdd CROSS=LAST` and
  `WHEN v=0.9 vdd CROSS=LAST` in the window, their distance for the output whose 50 % crossing is the
  latest (none if either is missing);
- the level of every output 1 ps before the window's end (`FIND ... AT`) against the wave's expected
  sum (a + b on s_0..s_15 and cout; 0 for a reset wave): `outputs_ok`.
The time step is at most STEP_FRACTION x the plan's max_step_ns.

Leakage: for a bench with purpose `leakage`, every wave is a standby state; one
DC operating point (`op`) per state with the inputs at that wave's levels (ours: evaluate -> clk 1 and
its a, b; reset -> all 0; the kit: its a, b): power = vdd x the VDD source's current (nW), and the
outputs of the operating point against the expected sum.

`recheck` returns the per-wave figures, the leakage per state and the aggregate figures (computed
here, from the figures above); `compare` lists where two sets of aggregate figures differ by more
than TOLERANCE, `compare_cases` the same for each delay case's delay and energy.

    python -m reskew.verification.adder_recheck --plan build/adders_pex/plan.json --out DIR [--only id,id]
"""

from __future__ import annotations

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from .. import ReskewError

BITS = 16
STEP_FRACTION = 0.8            # the largest time step, of the plan's max_step_ns
END_PROBE_NS = 0.001           # outputs are read this long before a window's end
HIGH, LOW = 0.9, 0.1           # an output is 1 at or above HIGH x vdd, 0 at or below LOW x vdd
TOLERANCE = {"_ns": 0.03, "_fj": 0.05, "_fc": 0.05, "_nw": 0.05}
HANG_S = 7200                  # a guard against a hung ngspice, far above any bench's length
TAG = "@rk"                    # the prefix of every line the decks print for the parser


# ---- the netlist's ports ---------------------------------------------------------------------------

def subckt_ports(netlist: Path, design: str) -> list[str]:
    """The port order of `.SUBCKT <design>` in the netlist file (continuation lines joined)."""
    lines = Path(netlist).read_text().splitlines()
    for k, line in enumerate(lines):
        w = line.split()
        if len(w) >= 2 and w[0].lower() == ".subckt" and w[1].lower() == design.lower():
            ports = w[2:]
            for cont in lines[k + 1:]:
                if not cont.startswith("+"):
                    break
                ports += cont[1:].split()
            ports = [p for p in ports if "=" not in p]
            if not ports:
                raise ReskewError(f"{netlist}: .SUBCKT {design} has no ports")
            return ports
    raise ReskewError(f"{netlist}: no .SUBCKT {design}")


def port_roles(ports: list[str]) -> tuple[list[str], list[str]]:
    """(inputs, outputs) of the adder; any port that is neither, nor VDD/VSS, is an error."""
    ins = [p for p in ports if re.fullmatch(r"[ab]_\d+|clk", p)]
    outs = [p for p in ports if re.fullmatch(r"s_\d+|cout", p)]
    other = [p for p in ports if p not in ins and p not in outs and p not in ("VDD", "VSS")]
    if other or "VDD" not in ports or "VSS" not in ports:
        raise ReskewError(f"adder ports not understood: {other or 'no VDD/VSS'}")
    if not any(p.startswith("a_") for p in ins) or not outs:
        raise ReskewError("adder ports: no a_i inputs or no outputs")
    return ins, outs


# ---- the stimulus ---------------------------------------------------------------------------------

def input_levels(wave: dict | None, inputs: list[str]) -> dict[str, int]:
    """Each input's logic level (0/1) during `wave` (None: the rest state, everything 0)."""
    out = {}
    for p in inputs:
        if wave is None:
            out[p] = 0
        elif p == "clk":
            out[p] = 1 if wave.get("clk") else 0
        else:
            word = wave["a"] if p[0] == "a" else wave["b"]
            out[p] = (int(word) >> int(p[2:])) & 1
    return out


def expected_outputs(wave: dict, outputs: list[str]) -> dict[str, int]:
    """The level each output ends a wave at: the bits of a + b (cout = bit 16); 0 after a reset wave."""
    total = 0 if wave["kind"] == "reset" else int(wave["a"]) + int(wave["b"])
    return {p: (total >> (BITS if p == "cout" else int(p[2:]))) & 1 for p in outputs}


def wave_starts(bench: dict) -> tuple[list[float], float]:
    """(t_k of every wave, the end of the last) in ns."""
    t = float(bench["t_start_ns"])
    starts = []
    for w in bench["waves"]:
        starts.append(t)
        t += float(w["window_ns"])
    return starts, t


def pwl_points(bench: dict, inputs: list[str]) -> dict[str, list[tuple[float, float]]]:
    """Input port -> its PWL corner points [(t in ns, volts)], from t = 0."""
    vdd = float(bench["vdd"])
    edge = float(bench["edge_ns"])
    level = input_levels(bench.get("before"), inputs)
    points = {p: [(0.0, level[p] * vdd)] for p in inputs}
    starts, _ = wave_starts(bench)
    for w, t in zip(bench["waves"], starts):
        new = input_levels(w, inputs)
        for p in inputs:
            if new[p] != level[p]:
                points[p].append((t, level[p] * vdd))
                points[p].append((t + edge, new[p] * vdd))
        level = new
    return points


def _s(t_ns: float) -> str:
    """ns -> seconds as ngspice text."""
    return f"{t_ns * 1e-9:.12g}"


def _tag(p: str) -> str:
    return p.lower()


def transient_deck(bench: dict, ports: list[str]) -> str:
    """The ngspice input for one bench's transient: sources, loads, the adder and the measures."""
    ins, outs = port_roles(ports)
    vdd = float(bench["vdd"])
    edge = float(bench["edge_ns"])
    starts, stop = wave_starts(bench)
    step = STEP_FRACTION * float(bench["max_step_ns"])
    half = vdd / 2
    L = [f"* reskew adder recheck: bench {bench['id']} ({bench['design']}), {len(bench['waves'])} waves",
         f".include {Path(bench['netlist']).resolve()}",
         f".lib cornerMOSlv.lib {bench['model']}",
         f".temp {float(bench['temp']):g}",
         f"VPWR VDD 0 DC {vdd:g}",
         "VGND VSS 0 DC 0"]
    for p, pts in pwl_points(bench, ins).items():
        L.append(f"VIN_{p} {p} 0 PWL(" + " ".join(f"{_s(t)} {v:g}" for t, v in pts) + ")")
    for p in outs:
        L.append(f"CLOAD_{p} {p} 0 {float(bench['load_ff']) * 1e-15:.6g}")
    L.append(f"XADDER {' '.join(ports)} {bench['design']}")
    saves = [f"v({p})" for p in outs] + ["i(VPWR)"] + [f"i(VIN_{p})" for p in ins]
    L += [".control", "save " + " ".join(saves),
          f"tran {_s(step / 4)} {_s(stop)} 0 {_s(step)}",
          f"let rk_qin = (abs(i(VIN_{ins[0]})) - i(VIN_{ins[0]})) / 2"]
    L += [f"let rk_qin = rk_qin + (abs(i(VIN_{p})) - i(VIN_{p})) / 2" for p in ins[1:]]
    for k, (w, t0) in enumerate(zip(bench["waves"], starts)):
        t1 = t0 + float(w["window_ns"])
        win = f"from={_s(t0)} to={_s(t1)}"
        ref = _s(t0 + edge / 2)
        L += [f"meas tran w{k}_q integ i(VPWR) {win}", f"echo \"{TAG} w{k}.qvdd $&w{k}_q\"",
              f"meas tran w{k}_qin integ rk_qin {win}", f"echo \"{TAG} w{k}.qin $&w{k}_qin\""]
        for p in outs:
            n = f"w{k}_{_tag(p)}"
            L += [f"meas tran {n}_lo min v({p}) {win}",
                  f"meas tran {n}_hi max v({p}) {win}",
                  f"if {n}_lo < {half:g} & {n}_hi > {half:g}",
                  f"  meas tran {n}_x when v({p})={half:g} cross=last {win}",
                  f"  let {n}_d = {n}_x - {ref}",
                  f"  echo \"{TAG} w{k}.cross.{p} $&{n}_d\"",
                  "else",
                  f"  echo \"{TAG} w{k}.cross.{p} none\"",
                  "end"]
            for frac, tag in ((LOW, "e10"), (HIGH, "e90")):
                lvl = f"{frac * vdd:g}"
                L += [f"if {n}_lo < {lvl} & {n}_hi > {lvl}",
                      f"  meas tran {n}_{tag} when v({p})={lvl} cross=last {win}",
                      f"  echo \"{TAG} w{k}.{tag}.{p} $&{n}_{tag}\"",
                      "else",
                      f"  echo \"{TAG} w{k}.{tag}.{p} none\"",
                      "end"]
            L += [
                  f"meas tran {n}_end find v({p}) at={_s(t1 - END_PROBE_NS)}",
                  f"echo \"{TAG} w{k}.end.{p} $&{n}_end\""]
    L += [f"echo \"{TAG} done 1\"", "quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


def transient_keys(bench: dict, outputs: list[str]) -> tuple[list[str], set[str]]:
    """(every key the transient deck prints, those of them that may be `none`)."""
    keys, optional = ["done"], set()
    for k in range(len(bench["waves"])):
        keys += [f"w{k}.qvdd", f"w{k}.qin"]
        for p in outputs:
            keys += [f"w{k}.cross.{p}", f"w{k}.e10.{p}", f"w{k}.e90.{p}", f"w{k}.end.{p}"]
            optional.update((f"w{k}.cross.{p}", f"w{k}.e10.{p}", f"w{k}.e90.{p}"))
    return keys, optional


def held_waves(bench: dict) -> list[int]:
    """Indices of the standby states of a leakage bench: every wave."""
    return list(range(len(bench["waves"])))


def op_deck(bench: dict, ports: list[str], k: int) -> str:
    """One DC operating point with the inputs at the levels of wave k."""
    ins, outs = port_roles(ports)
    vdd = float(bench["vdd"])
    w = bench["waves"][k]
    level = input_levels(w, ins)
    L = [f"* reskew adder recheck: bench {bench['id']} ({bench['design']}), standby state of wave {k} "
         f"({w['kind']} {w['name']})",
         f".include {Path(bench['netlist']).resolve()}",
         f".lib cornerMOSlv.lib {bench['model']}",
         f".temp {float(bench['temp']):g}",
         f"VPWR VDD 0 DC {vdd:g}",
         "VGND VSS 0 DC 0"]
    L += [f"VIN_{p} {p} 0 DC {level[p] * vdd:g}" for p in ins]
    L.append(f"XADDER {' '.join(ports)} {bench['design']}")
    L += [".control", "op", "let rk_ivdd = i(VPWR)", f"echo \"{TAG} ivdd $&rk_ivdd\""]
    for p in outs:
        L += [f"let rk_v_{_tag(p)} = v({p})", f"echo \"{TAG} out.{p} $&rk_v_{_tag(p)}\""]
    L += [f"echo \"{TAG} done 1\"", "quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


# ---- running ngspice and reading what it printed ----------------------------------------------------

def parse_measures(text: str, keys: list[str], optional: set[str] = frozenset(), where: str = "") -> dict:
    """The values the deck printed as `@rk <key> <value>`: every key in `keys` exactly once, a number
    (or `none` for a key in `optional`); anything else is an error."""
    found: dict[str, float | None] = {}
    for line in text.splitlines():
        if not line.startswith(TAG):
            continue
        w = line.split()
        if len(w) != 3:
            raise ReskewError(f"{where}: unreadable measure line '{line.strip()}'")
        key, val = w[1], w[2]
        if key in found:
            raise ReskewError(f"{where}: measure {key} printed twice")
        if val == "none":
            if key not in optional:
                raise ReskewError(f"{where}: measure {key} is required but ngspice gave none")
            found[key] = None
            continue
        try:
            x = float(val)
        except ValueError:
            raise ReskewError(f"{where}: measure {key} is not a number: '{val}'") from None
        if not math.isfinite(x):
            raise ReskewError(f"{where}: measure {key} is {val}")
        found[key] = x
    missing = [k for k in keys if k not in found]
    if missing:
        raise ReskewError(f"{where}: ngspice printed no value for {len(missing)} measure(s), first {missing[0]}")
    extra = [k for k in found if k not in set(keys)]
    if extra:
        raise ReskewError(f"{where}: unexpected measure {extra[0]}")
    return found


def failure_lines(log: str) -> list[str]:
    """Lines of an ngspice log that mean the run failed."""
    return [line.strip() for line in log.splitlines()
            if re.match(r"\s*error", line, re.I) or re.search(r"singular matrix|timestep too small", line, re.I)]


def spiceinit_text() -> str:
    root = os.environ.get("PDK_ROOT") or "/opt/pdk"
    kit = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not kit.is_file():
        raise ReskewError(f"no ihp-sg13g2 ngspice .spiceinit under PDK_ROOT={root}")
    return "set num_threads=1\n" + kit.read_text()


def run_ngspice(deck: str, folder: Path, name: str) -> str:
    """Write `<name>.sp` in `folder` (with its .spiceinit) and run ngspice in batch; returns its log
    (stdout + stderr, also kept as `<name>.log`).  A failed run is an error."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit_text())
    (folder / f"{name}.sp").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.environ.get("PDK_ROOT") or "/opt/pdk",
               OMP_NUM_THREADS="1")
    try:
        p = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env, capture_output=True,
                           text=True, timeout=HANG_S)
    except subprocess.TimeoutExpired:
        raise ReskewError(f"ngspice hung on {folder / name}.sp (no exit after {HANG_S} s)") from None
    log = p.stdout + "\n" + p.stderr
    (folder / f"{name}.log").write_text(log)
    bad = failure_lines(log)
    if p.returncode != 0 or bad:
        raise ReskewError(f"ngspice failed on {folder / name}.sp (exit {p.returncode}): {'; '.join(bad[:2])}")
    return log


def _checked_ports(bench: dict) -> list[str]:
    ports = subckt_ports(Path(bench["netlist"]), bench["design"])
    if sorted(ports) != sorted(bench["ports"]):
        raise ReskewError(f"{bench['id']}: the plan's ports differ from the netlist's .SUBCKT {bench['design']}")
    return ports


def transient_job(bench: dict, folder: str) -> list[dict]:
    """One bench's transient (a pool job): a row per wave."""
    ports = _checked_ports(bench)
    _, outs = port_roles(ports)
    log = run_ngspice(transient_deck(bench, ports), Path(folder), "tran")
    keys, optional = transient_keys(bench, outs)
    m = parse_measures(log, keys, optional, where=f"{bench['id']} transient")
    return wave_rows(bench, outs, m)


def wave_rows(bench: dict, outputs: list[str], m: dict) -> list[dict]:
    """The per-wave figures from the parsed measures."""
    vdd = float(bench["vdd"])
    rows = []
    for k, w in enumerate(bench["waves"]):
        crossed = [(m[f"w{k}.cross.{p}"], p) for p in outputs if m[f"w{k}.cross.{p}"] is not None]
        delay = max(crossed)[0] * 1e9 if crossed else None
        edge = None
        if crossed:
            last = max(crossed)[1]
            t10, t90 = m[f"w{k}.e10.{last}"], m[f"w{k}.e90.{last}"]
            edge = None if t10 is None or t90 is None else abs(t90 - t10) * 1e9
        wrong = []
        for p, want in expected_outputs(w, outputs).items():
            v = m[f"w{k}.end.{p}"]
            if (want and v < HIGH * vdd) or (not want and v > LOW * vdd):
                wrong.append(f"{p}={v:.3f} V")
        rows.append({"name": w["name"], "kind": w["kind"], "op": w["op"], "delay_ns": delay, "edge_ns": edge,
                     "energy_fj": -vdd * m[f"w{k}.qvdd"] * 1e15, "input_charge_fc": m[f"w{k}.qin"] * 1e15,
                     "outputs_ok": not wrong, "wrong": wrong})
    return rows


def op_job(bench: dict, k: int, folder: str) -> dict:
    """One standby state's operating point (a pool job)."""
    ports = _checked_ports(bench)
    _, outs = port_roles(ports)
    log = run_ngspice(op_deck(bench, ports, k), Path(folder), f"op_{k}")
    keys = ["done", "ivdd"] + [f"out.{p}" for p in outs]
    m = parse_measures(log, keys, where=f"{bench['id']} op of wave {k}")
    vdd = float(bench["vdd"])
    w = bench["waves"][k]
    wrong = [f"{p}={m[f'out.{p}']:.3f} V" for p, want in expected_outputs(w, outs).items()
             if (want and m[f"out.{p}"] < HIGH * vdd) or (not want and m[f"out.{p}"] > LOW * vdd)]
    return {"name": w["name"], "kind": w["kind"], "op": w["op"], "leak_nw": -vdd * m["ivdd"] * 1e9,
            "outputs_ok": not wrong, "wrong": wrong}


# ---- the aggregate figures --------------------------------------------------------------------------

def _mean(values: list[float], what: str) -> float:
    if not values:
        raise ReskewError(f"a mean over no values ({what})")
    return sum(values) / len(values)


def _per_op(rows: list[tuple[str, dict]], key: str) -> list[float]:
    """The sum of `key` over the waves of each operation (bench id, op), in first-seen order."""
    sums: dict[tuple[str, int], float] = {}
    for bid, r in rows:
        sums[(bid, r["op"])] = sums.get((bid, r["op"]), 0.0) + r[key]
    return list(sums.values())


def aggregate(benches: list[dict], per_wave: dict, leakage: dict) -> dict:
    """The aggregate figures from the per-wave figures and the standby states; a figure is given when
    the benches it needs are in `per_wave` / `leakage`."""
    by_id = {b["id"]: b for b in benches}

    def rows(pred) -> list[tuple[str, dict]]:
        return [(bid, r) for bid in per_wave if pred(by_id[bid]) for r in per_wave[bid]]

    f: dict = {}
    for tag, kind, wave_kind in (("ms.evaluate", "ms", "evaluate"), ("ms.reset", "ms", "reset"),
                                 ("kit.vector", "kit", "vector"), ("kit.return", "kit", "return")):
        sel = [r for _, r in rows(lambda b, kind=kind: b["kind"] == kind and b["purpose"] == "delay")
               if r["kind"] == wave_kind]
        if not sel:
            continue
        crossing = [r for r in sel if r["delay_ns"] is not None]
        if not crossing:
            raise ReskewError(f"no {wave_kind} wave of the {kind} delay benches has an output crossing")
        worst = max(crossing, key=lambda r: r["delay_ns"])
        f[f"{tag}.worst_ns"] = worst["delay_ns"]
        f[f"{tag}.worst_edge_ns"] = worst["edge_ns"]
    for kind in ("ms", "kit"):
        delay_rows = rows(lambda b, kind=kind: b["kind"] == kind and b["purpose"] == "delay")
        for name in dict.fromkeys(r["name"] for _, r in delay_rows if "(" in r["name"]):
            mine = [r for _, r in delay_rows if r["name"] == name]
            if kind == "ms":
                for wave_kind in ("evaluate", "reset"):
                    f[f"ms.vector[{name}].{wave_kind}_fj"] = sum(r["energy_fj"] for r in mine
                                                                 if r["kind"] == wave_kind)
            else:
                f[f"kit.vector[{name}].op_fj"] = sum(r["energy_fj"] for r in mine)
            f[f"{kind}.vector[{name}].input_fc"] = sum(r["input_charge_fc"] for r in mine)
    ms_e = rows(lambda b: b["kind"] == "ms" and b["purpose"] == "energy")
    if ms_e:
        for wave_kind in ("evaluate", "reset"):
            f[f"ms.random.{wave_kind}_fj"] = _mean(
                _per_op([(bid, r) for bid, r in ms_e if r["kind"] == wave_kind], "energy_fj"), wave_kind)
        f["ms.random.op_fj"] = _mean(_per_op(ms_e, "energy_fj"), "ms energy")
        f["ms.random.input_fc"] = _mean(_per_op(ms_e, "input_charge_fc"), "ms input charge")
    for mode in ("row", "return"):
        sel = rows(lambda b, mode=mode: b["kind"] == "kit" and b["purpose"] == f"energy{mode}")
        if sel:
            f[f"kit.{mode}.op_fj"] = _mean(_per_op(sel, "energy_fj"), f"kit {mode} energy")
            f[f"kit.{mode}.input_fc"] = _mean(_per_op(sel, "input_charge_fc"), f"kit {mode} input charge")
    for tag, prefix, held in (("ms", "ms-leakage-", "evaluate"), ("ms_logic_l", "mslogicl-leakage-", "evaluate"),
                              ("kit", "kit-leakage-", "row")):
        states = [r for bid in leakage if bid.startswith(prefix) for r in leakage[bid]]
        standby = [r["leak_nw"] for r in states if r["kind"] == held]
        if standby:
            f[f"{tag}.standby.mean_nw"] = _mean(standby, f"{tag} standby")
            f[f"{tag}.standby.max_nw"] = max(standby)
        resets = [r["leak_nw"] for r in states if r["kind"] == "reset"]
        if resets:
            f[f"{tag}.reset_state.mean_nw"] = _mean(resets, f"{tag} reset state")
    return f


def compare(main_figures: dict, check_figures: dict) -> list[str]:
    """Where the check's figures differ from the main run's: for every figure key (ending _ns, _fj,
    _fc or _nw; other keys are labels and counts) a relative difference over TOLERANCE of the main
    run's value, or a key only one side has.  Empty: they agree."""
    def tol(key: str) -> float | None:
        return next((t for suffix, t in TOLERANCE.items() if key.endswith(suffix)), None)

    problems = []
    for key in sorted(set(main_figures) | set(check_figures)):
        t = tol(key)
        if t is None:
            continue
        if key not in check_figures:
            problems.append(f"{key}: in the main run ({main_figures[key]}), not in the check")
            continue
        if key not in main_figures:
            problems.append(f"{key}: in the check ({check_figures[key]}), not in the main run")
            continue
        m, c = main_figures[key], check_figures[key]
        if m is None and c is None:         # neither found it (an edge that never reached 10 or 90 %)
            continue
        if not all(isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x) for x in (m, c)):
            problems.append(f"{key}: not two numbers (main {m!r}, check {c!r})")
            continue
        if m == 0:
            if c != 0:
                problems.append(f"{key}: main 0, check {c:.6g}")
            continue
        rel = abs(c - m) / abs(m)
        if rel > t:
            problems.append(f"{key}: main {m:.6g}, check {c:.6g} ({100 * rel:.2f} % apart, over {100 * t:g} %)")
    return problems


def compare_cases(main_cases: list[dict], check_cases: list[dict]) -> list[str]:
    """Each delay case's per-wave delay (TOLERANCE of _ns) and energy (of _fj), main against check; both
    lists of {"case", "<tag>.<kind>": {"delay_ns", "energy_fj"}}."""
    problems = []
    check = {c["case"]: c for c in check_cases}
    for row in main_cases:
        other = check.get(row["case"])
        if other is None:
            problems.append(f"case {row['case']}: not in the check")
            continue
        for wave, fig in row.items():
            if wave == "case":
                continue
            if wave not in other:
                problems.append(f"case {row['case']} {wave}: not in the check")
                continue
            figs = {f"{wave}.delay_ns": fig["delay_ns"], f"{wave}.energy_fj": fig["energy_fj"]}
            again = {f"{wave}.delay_ns": other[wave]["delay_ns"], f"{wave}.energy_fj": other[wave]["energy_fj"]}
            problems += [f"case {row['case']}: {p}" for p in compare(figs, again)]
    problems += [f"case {c}: in the check, not in the main run" for c in check
                 if c not in {r["case"] for r in main_cases}]
    return problems


def cases(plan: list[dict], per_wave: dict) -> list[dict]:
    """Per delay case (wave name), the delay and energy of each of its waves, as `compare_cases` takes them."""
    out: dict[str, dict] = {}
    for b in plan:
        if b["purpose"] != "delay" or b["id"] not in per_wave:
            continue
        for r in per_wave[b["id"]]:
            out.setdefault(r["name"], {"case": r["name"]})[f"{b['kind']}.{r['kind']}"] = \
                {"delay_ns": r["delay_ns"], "energy_fj": r["energy_fj"]}
    return list(out.values())


# ---- the whole check ---------------------------------------------------------------------------------

def recheck(plan: list[dict], out: Path, cores: int, only: set[str] | None = None) -> dict:
    """Run the benches of `plan` (those in `only` if given) on `cores` processes, each bench in its own
    folder under `out`; returns {"per_wave", "leakage", "figures", "notes"}."""
    from ..tools import process_pool

    ids = [b["id"] for b in plan]
    if len(set(ids)) != len(ids):
        raise ReskewError("the plan has a bench id twice")
    if only is not None:
        unknown = sorted(set(only) - set(ids))
        if unknown:
            raise ReskewError(f"no bench {unknown[0]} in the plan")
    benches = [b for b in plan if only is None or b["id"] in only]
    out = Path(out)
    jobs = []                    # (simulated length for ordering, bench id, k or None, fn, args)
    for b in benches:
        folder = str((out / b["id"]).resolve())
        if b["purpose"] == "leakage":
            held = held_waves(b)
            if not held:
                raise ReskewError(f"{b['id']}: a leakage bench without a held wave")
            jobs += [(0.0, b["id"], k, op_job, (b, k, folder)) for k in held]
        else:
            jobs.append((wave_starts(b)[1] * (1.3 if b["kind"] == "ms" else 1.0), b["id"], None, transient_job,
                         (b, folder)))
    jobs.sort(key=lambda j: -j[0])
    per_wave: dict = {}
    leakage: dict = {}
    with process_pool(max(1, cores)) as pool:
        futures = [(bid, k, pool.submit(fn, *args)) for _, bid, k, fn, args in jobs]
        for bid, k, fut in futures:
            if k is None:
                per_wave[bid] = fut.result()
            else:
                leakage.setdefault(bid, []).append(fut.result())
    per_wave = {b["id"]: per_wave[b["id"]] for b in benches if b["id"] in per_wave}
    leakage = {b["id"]: leakage[b["id"]] for b in benches if b["id"] in leakage}
    notes = [f"{bid}: wave {r['name']} ({r['kind']}) ends with {', '.join(r['wrong'][:3])}"
             for bid, rows in per_wave.items() for r in rows if not r["outputs_ok"]]
    notes += [f"{bid}: the operating point of {r['name']} ({r['kind']}) gives {', '.join(r['wrong'][:3])}"
              for bid, rows in leakage.items() for r in rows if not r["outputs_ok"]]
    return {"per_wave": per_wave, "leakage": leakage, "figures": aggregate(benches, per_wave, leakage),
            "cases": cases(benches, per_wave), "notes": notes}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m reskew.verification.adder_recheck",
                                 description=__doc__.split("\n")[0])
    ap.add_argument("--plan", type=Path, required=True)
    ap.add_argument("--out", type=Path, required=True)
    ap.add_argument("--cores", type=int, default=None)
    ap.add_argument("--only", default=None, help="bench ids, comma-separated")
    a = ap.parse_args(argv)
    from ..tools import usable_cpus

    try:
        plan = json.loads(a.plan.read_text())
        only = set(a.only.split(",")) if a.only else None
        res = recheck(plan, a.out, a.cores or len(usable_cpus()), only)
    except ReskewError as exc:
        print(f"adder-recheck: error: {exc}", file=sys.stderr)
        return 2
    a.out.mkdir(parents=True, exist_ok=True)
    (a.out / "recheck.json").write_text(json.dumps(res, indent=1))
    print(json.dumps(res["figures"], indent=1))
    for n in res["notes"]:
        print(f"adder-recheck: {n}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
