"""The 16-bit adders after extraction: delay, energy per window, standby leakage and noise.

    python -m reskew.flows.adders_pex [--adders build/adders] [--out build/adders_pex]   (`make adders-pex`)

Takes the two routed adders of `make adders` (build/adders/{ms,kit}: `6_final.gds` and the LVS CDL),
flattens each GDS with the cells' own labels removed (kpex keys a cell's inner nets by their local
names on a hierarchical GDS, see ../shared/KIT-NOTES.md), extracts both with kpex 2.5D
(capacitance only: no wire resistance), and runs the benches of reskew.flows.adder_spice on the flat
netlists, in parallel, one thread per ngspice; the noise k-sweep of reskew.flows.noise on the gates;
then the independent check of every figure (reskew.verification.adder_recheck and noise_recheck:
other decks, ngspice's own `.meas` and `.op`, no code shared with the benches).

Writes `<out>/pex.json` (every wave's figures, the aggregate figures, the check's figures) and, with
--report, the extraction part of reports/adders.md (from its heading AFTER_EXTRACTION to the end)
and reports/adders_pex.json (the same figures, without the per-wave lists), which the tests read.

Targets (rows of reports/unmet.md while missed; reported, not gated):
  evaluate delay of ours <= EVALUATE_RATIO_PEX x the kit adder's worst case;
  energy per operation of ours (evaluate + reset) <= ENERGY_RATIO x the kit adder's random-pair figure;
  evaluate-true standby leakage of ours <= LEAKAGE_RATIO x the kit adder's (logic only: no decap in
  either adder);
  the reset wave fits the precharge half-cycle of the stated clock (flows/adders/constraint.sdc's
  period, 50 % duty).
"""

from __future__ import annotations

import argparse
import hashlib
import json
import shutil
import sys
import time
from pathlib import Path

from .. import ReskewError
from . import adder_spice as S
from .adders import AFTER_EXTRACTION, write_report
from .adders import clock_period_ns
from .block import ROOT

EVALUATE_RATIO_PEX = 0.70
ENERGY_RATIO = 0.60
LEAKAGE_RATIO = 0.40
DESIGNS = {"ms": "adder16_ms", "kit": "adder16_kit"}
CHUNK = {"delay": 5, "energy": 10}       # operations per ngspice run
VDD = 1.2
REPORT_JSON = ROOT / "reports" / "adders_pex.json"


def output_load_ff() -> float:
    """The flow's `set_load` on every output (flows/adders/constraint.sdc), in fF."""
    import re

    from .adders import FLOW_DIR

    m = re.search(r"^set_load ([0-9.]+) \[all_outputs\]", (FLOW_DIR / "constraint.sdc").read_text(), re.M)
    if not m:
        raise ReskewError("flows/adders/constraint.sdc sets no load on the outputs")
    return float(m.group(1)) * 1000.0


# ---- flatten and extract --------------------------------------------------------------------------

def flat_gds(src: Path, dst: Path) -> int:
    """The routed GDS flattened into its top cell, every child cell's text labels removed first (the
    top's own pin labels kept).  Returns how many labels were removed."""
    import klayout.db as kdb

    if not src.is_file():
        raise ReskewError(f"{src}: no routed GDS (run `make adders` first)")
    layout = kdb.Layout()
    layout.read(str(src))
    top = layout.top_cell()
    removed = 0
    for cell in layout.each_cell():
        if cell.cell_index() == top.cell_index():
            continue
        for li in layout.layer_indexes():
            shapes = cell.shapes(li)
            texts = [s for s in shapes.each() if s.is_text()]
            removed += len(texts)
            for s in texts:
                shapes.erase(s)
    top.flatten(-1, True)
    dst.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(dst))
    return removed


def _digest(*paths: Path) -> str:
    h = hashlib.sha256()
    for p in paths:
        h.update(Path(p).read_bytes())
    return h.hexdigest()


def extract_adder(kind: str, adders: Path, out: Path) -> dict:
    """Flatten and extract one adder (cached on the routed GDS and CDL); returns where its flat
    netlist lies and what it holds."""
    from ..tools import run_tool
    from ..verification.extract import _kpex
    from ..verification.kit import kit_env

    design = DESIGNS[kind]
    routed = adders / kind / "orfs" / "results" / "ihp-sg13g2" / design / "base" / "6_final.gds"
    cdl = adders / kind / f"{design}_lvs.cdl"
    if not routed.is_file() or not cdl.is_file():
        raise ReskewError(f"{design}: no routed GDS or LVS CDL under {adders / kind} (run `make adders` first)")
    run = out / kind
    key = _digest(routed, cdl)
    stamp, final, info_file = run / "inputs.sha256", run / f"{design}.pex.sp", run / "netlist.json"
    if stamp.is_file() and stamp.read_text() == key and final.is_file() and info_file.is_file():
        return json.loads(info_file.read_text())
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    flat = run / f"{design}_flat.gds"
    labels = flat_gds(routed, flat)
    t0 = time.monotonic()
    cmd = [_kpex(), "extract", "--pdk", "ihp_sg13g2", "--gds", str(flat), "--schematic", str(cdl), "--2.5D",
           "--out-dir", str(run / "kpex"), "-o", str(run / f"{design}.spice")]
    p = run_tool(cmd, env=kit_env(), cwd=run)
    (run / "kpex.log").write_text(p.stdout + p.stderr)
    found = sorted((run / "kpex").glob(f"**/{design}_k25d_pex_netlist.spice"))
    if p.returncode != 0 or not found:
        raise ReskewError(f"{design}: kpex failed (exit {p.returncode}), see {run / 'kpex.log'}")
    text, ports = S.prepared_netlist(found[0].read_text(), design)
    final.write_text(text)
    lines = text.splitlines()
    info = {"design": design, "netlist": str(final.resolve()), "ports": ports,
            "transistors": sum(1 for l in lines if l[:1] == "X" and " sg13_lv_" in l),
            "capacitors": sum(1 for l in lines if l[:1] == "C"),
            "floating_nets_tied": sum(1 for l in lines if l.startswith("Rfloat_")),
            "labels_removed": labels, "kpex_s": round(time.monotonic() - t0, 1),
            "kpex_lvs": "match" if "Congratulations" in p.stdout + p.stderr else "no match reported"}
    info_file.write_text(json.dumps(info, indent=1))
    stamp.write_text(key)
    return info


# ---- the plan: every bench, its waves -------------------------------------------------------------

def _chunks(items: list, n: int) -> list[list]:
    return [items[i:i + n] for i in range(0, len(items), n)]


def plan(nets: dict) -> list[dict]:
    """Every bench of the run as plain data: id, purpose, design, netlist, ports, conditions, the state
    before its first wave, its waves."""
    period = clock_period_ns()
    half = period / 2
    load = output_load_ff()
    delay_cases = S.carry_cases() + S.worst_vectors()
    pairs = S.random_pairs()
    states = S.standby_states()
    benches: list[dict] = []

    def add(pid: str, kind: str, net: dict, waves: list[S.Wave], before: S.Wave | None = None):
        benches.append({"id": pid, "purpose": pid.split("-")[1], "design": net["design"], "netlist": net["netlist"],
                        "ports": net["ports"], "vdd": VDD, "model": "mos_tt", "temp": 25.0, "load_ff": load,
                        "edge_ns": S.EDGE_NS, "t_start_ns": S.T_START_NS,
                        "max_step_ns": S.MAX_STEP_NS,
                        "kind": kind, "before": None if before is None else vars(before),
                        "waves": [vars(w) for w in waves]})

    ms, kit = nets["ms"], nets["kit"]
    for i, part in enumerate(_chunks(delay_cases, CHUNK["delay"])):
        add(f"ms-delay-{i}", "ms", ms, S.ms_waves(part, S.DELAY_WINDOW_NS))
        add(f"kit-delay-{i}", "kit", kit, S.kit_waves(part, S.DELAY_WINDOW_NS, "return"))
    for i, part in enumerate(_chunks(pairs, CHUNK["energy"])):
        first = i * CHUNK["energy"]
        ms_w = S.ms_waves(part, half)
        row_w = S.kit_waves(part, period, "row")
        ret_w = S.kit_waves(part, period, "return")
        for w in [*ms_w, *row_w, *ret_w]:
            w.op += first
        before = None if i == 0 else S.kit_waves([pairs[first - 1]], period, "row")[0]
        add(f"ms-energy-{i}", "ms", ms, ms_w)
        add(f"kit-energyrow-{i}", "kit", kit, row_w, before)
        add(f"kit-energyreturn-{i}", "kit", kit, ret_w)
    standby = [S.Wave(n, "evaluate", a, b_, 1, 0.0, k) for k, (n, a, b_) in enumerate(states)]
    standby.append(S.Wave("reset", "reset", 0, 0, 0, 0.0, len(states)))
    add("ms-leakage-0", "ms", ms, standby)
    if "ms_logic_l" in nets:
        add("mslogicl-leakage-0", "ms", nets["ms_logic_l"], standby)
    add("kit-leakage-0", "kit", kit, [S.Wave(n, "row", a, b_, None, 0.0, k) for k, (n, a, b_) in enumerate(states)])
    return benches


def bench_of(b: dict) -> S.Bench:
    waves = [S.Wave(**w) for w in b["waves"]]
    before = S.Wave(**b["before"]) if b["before"] else None
    return S.Bench(b["design"], Path(b["netlist"]), b["ports"], waves, b["vdd"], b["model"], b["temp"],
                   b["load_ff"], before, b["max_step_ns"])


def run_one(b: dict, out: str) -> list[dict]:
    """One bench (a pool job): every wave's figures; for a standby bench, each state's `.op`."""
    bench = bench_of(b)
    if b["purpose"] == "leakage":
        return [{"name": w.name, "kind": w.kind, "op": w.op, "a": w.a, "b": w.b,
                 **S.run_op(bench, w, Path(out) / b["id"])} for w in bench.waves]
    data = S.run_bench(bench, Path(out) / b["id"])
    return [{"name": r.wave.name, "kind": r.wave.kind, "op": r.wave.op, "a": r.wave.a, "b": r.wave.b,
             "start_ns": round(r.start_ns, 4), "window_ns": r.wave.window_ns, "delay_ns": r.delay_ns,
             "output": r.last_output, "edge_ns": r.edge_ns, "energy_fj": r.energy_fj,
             "input_charge_fc": r.input_charge_fc, "wrong": r.wrong} for r in S.measure(bench, data)]


def run_plan(benches: list[dict], out: Path, cores: int, echo=print) -> dict:
    from ..tools import process_pool, timed, untimed

    results: dict = {}
    order = sorted(benches, key=lambda b: -sum(w["window_ns"] for w in b["waves"]) * (1.3 if b["kind"] == "ms" else 1))
    with process_pool(cores) as pool:
        futures = {b["id"]: pool.submit(timed, run_one, b, str(out / "runs")) for b in order}
        for k, (bid, f) in enumerate(futures.items(), 1):
            results[bid] = untimed(f.result())
            echo(f"adders-pex: bench {bid} done ({k}/{len(futures)})")
    return results


# ---- the figures ----------------------------------------------------------------------------------

def _rows(results: dict, prefix: str) -> list[dict]:
    return [r for bid in sorted(results, key=_bench_order) if bid.startswith(prefix) for r in results[bid]]


def _bench_order(bid: str):
    head, _, n = bid.rpartition("-")
    return (head, int(n))


def _worst(rows: list[dict], kind: str) -> dict:
    rows = [r for r in rows if r["kind"] == kind and r["delay_ns"] is not None]
    if not rows:
        raise ReskewError(f"no {kind} wave with a delay")
    return max(rows, key=lambda r: r["delay_ns"])


def _per_op(rows: list[dict], key: str) -> dict[int, float]:
    out: dict[int, float] = {}
    for r in rows:
        out[r["op"]] = out.get(r["op"], 0.0) + r[key]
    return out


def _mean(values) -> float:
    values = list(values)
    if not values:
        raise ReskewError("a mean over no values")
    return sum(values) / len(values)


def figures(results: dict) -> dict:
    """The aggregate figures of a run (plain data), from the per-wave rows."""
    wrong = [f"{bid}: {r['name']} {r['kind']}: {', '.join(r['wrong'][:3])}"
             for bid, rows in results.items() for r in rows if r["wrong"]]
    if wrong:
        raise ReskewError(f"{len(wrong)} wave(s) end with a wrong or unsettled output, first: {wrong[0]}")
    f: dict = {}
    ms_d, kit_d = _rows(results, "ms-delay-"), _rows(results, "kit-delay-")
    for name, rows, kind in (("ms.evaluate", ms_d, "evaluate"), ("ms.reset", ms_d, "reset"),
                             ("kit.vector", kit_d, "vector"), ("kit.return", kit_d, "return")):
        w = _worst(rows, kind)
        f[f"{name}.worst_ns"] = w["delay_ns"]
        f[f"{name}.worst_case"] = w["name"]
        f[f"{name}.worst_output"] = w["output"]
        f[f"{name}.worst_edge_ns"] = w["edge_ns"]
    ms_e = _rows(results, "ms-energy-")
    for kind in ("evaluate", "reset"):
        f[f"ms.random.{kind}_fj"] = _mean(_per_op([r for r in ms_e if r["kind"] == kind], "energy_fj").values())
    f["ms.random.op_fj"] = _mean(_per_op(ms_e, "energy_fj").values())
    f["ms.random.input_fc"] = _mean(_per_op(ms_e, "input_charge_fc").values())
    for mode in ("row", "return"):
        rows = _rows(results, f"kit-energy{mode}-")
        f[f"kit.{mode}.op_fj"] = _mean(_per_op(rows, "energy_fj").values())
        f[f"kit.{mode}.input_fc"] = _mean(_per_op(rows, "input_charge_fc").values())
    f["pairs"] = len(_per_op(ms_e, "energy_fj"))
    worst_names = [n for n, _, _ in S.worst_vectors()]
    for n in worst_names:
        ms_rows = [r for r in ms_d if r["name"] == n]
        kit_rows = [r for r in kit_d if r["name"] == n]
        f[f"ms.vector[{n}].evaluate_fj"] = sum(r["energy_fj"] for r in ms_rows if r["kind"] == "evaluate")
        f[f"ms.vector[{n}].reset_fj"] = sum(r["energy_fj"] for r in ms_rows if r["kind"] == "reset")
        f[f"ms.vector[{n}].input_fc"] = sum(r["input_charge_fc"] for r in ms_rows)
        f[f"kit.vector[{n}].op_fj"] = sum(r["energy_fj"] for r in kit_rows)
        f[f"kit.vector[{n}].input_fc"] = sum(r["input_charge_fc"] for r in kit_rows)
    for tag, prefix in (("ms", "ms-leakage-"), ("ms_logic_l", "mslogicl-leakage-"), ("kit", "kit-leakage-")):
        rows = [r for r in _rows(results, prefix) if "leak_nw" in r]
        if not rows:
            continue
        held = [r for r in rows if r["kind"] in ("evaluate", "row")]
        f[f"{tag}.standby.mean_nw"] = _mean(r["leak_nw"] for r in held)
        f[f"{tag}.standby.max_nw"] = max(r["leak_nw"] for r in held)
        f[f"{tag}.standby.states"] = len(held)
        resets = [r for r in rows if r["kind"] == "reset"]
        if resets:
            f[f"{tag}.reset_state.mean_nw"] = _mean(r["leak_nw"] for r in resets)
    return f


def ratios(f: dict, clock: float) -> dict:
    """The four targets' measured values (plain data)."""
    return {"evaluate": f["ms.evaluate.worst_ns"] / f["kit.vector.worst_ns"],
            "energy": f["ms.random.op_fj"] / f["kit.row.op_fj"],
            "leakage": f["ms.standby.mean_nw"] / f["kit.standby.mean_nw"],
            "reset_ns": f["ms.reset.worst_ns"], "precharge_ns": clock / 2}


# ---- the report -----------------------------------------------------------------------------------

def case_rows(results: dict) -> list[dict]:
    """Per delay case: ours (evaluate, reset) and the kit's (vector, return): delay, last output, energy."""
    ms_d, kit_d = _rows(results, "ms-delay-"), _rows(results, "kit-delay-")
    out = []
    for name, _a, _b in S.carry_cases() + S.worst_vectors():
        row = {"case": name}
        for tag, rows, kinds in (("ms", ms_d, ("evaluate", "reset")), ("kit", kit_d, ("vector", "return"))):
            for kind in kinds:
                r = next((r for r in rows if r["name"] == name and r["kind"] == kind), None)
                if r is None:
                    raise ReskewError(f"delay case {name}: no {tag} {kind} wave in the run")
                row[f"{tag}.{kind}"] = {"delay_ns": r["delay_ns"], "output": r["output"], "edge_ns": r["edge_ns"],
                                        "energy_fj": r["energy_fj"], "input_charge_fc": r["input_charge_fc"]}
        out.append(row)
    return out


def leakage_rows(results: dict) -> list[dict]:
    """Per standby state: ours held in evaluate (long-L and logic-L precharge) and the kit's."""
    out = []
    by = {tag: {r["name"]: r for r in _rows(results, prefix) if "leak_nw" in r and r["kind"] in ("evaluate", "row")}
          for tag, prefix in (("ms", "ms-leakage-"), ("ms_logic_l", "mslogicl-leakage-"), ("kit", "kit-leakage-"))}
    for name, _a, _b in S.standby_states():
        out.append({"state": name, **{tag: rows[name]["leak_nw"] for tag, rows in by.items() if name in rows}})
    return out


def summary(nets: dict, results: dict, fig: dict, check: dict | None, noise: dict | None,
            noise_check: dict | None, run_line: str) -> dict:
    """Everything the report shows, as plain data (reports/adders_pex.json)."""
    from ..verification.adder_recheck import compare, compare_cases

    clock = clock_period_ns()
    cases = case_rows(results)
    return {"run": run_line,
            "conditions": {"vdd": VDD, "model": "mos_tt", "temp_c": 25.0, "edge_ns": S.EDGE_NS,
                           "load_ff": output_load_ff(), "clock_ns": clock, "evaluate_ns": clock / 2,
                           "precharge_ns": clock / 2, "delay_window_ns": S.DELAY_WINDOW_NS,
                           "vector_seed": S.VECTOR_SEED, "random_pairs": S.RANDOM_PAIRS,
                           "max_step_ns": S.MAX_STEP_NS},
            "netlists": {k: {x: v for x, v in n.items() if x not in ("netlist", "ports")} for k, n in nets.items()},
            "figures": fig, "check": None if check is None else check["figures"],
            "check_cases": None if check is None else check["cases"],
            "check_problems": None if check is None else (compare(fig, check["figures"])
                                                          + compare_cases(cases, check["cases"])),
            "ratios": ratios(fig, clock), "cases": cases, "leakage": leakage_rows(results),
            "noise": noise, "noise_check": noise_check,
            "noise_problems": None if noise_check is None else _noise_problems(noise, noise_check)}


def _noise_problems(noise, noise_check):
    from ..verification.noise_recheck import compare_noise

    return compare_noise(noise, noise_check)


def _ns(x) -> str:
    return "—" if x is None else f"{x:.3f}"


def _checked(fig: dict, check: dict | None, key: str, fmt: str = "{:.3f}") -> str:
    mine = fmt.format(fig[key])
    if check is None or key not in check:
        return f"{mine} (unchecked)"
    return f"{mine} ({fmt.format(check[key])})"


def report_part(sm: dict) -> str:
    """The extraction part of reports/adders.md, from the summary alone."""
    from . import noise as N

    f, ck, c, r = sm["figures"], sm["check"], sm["conditions"], sm["ratios"]
    L = [AFTER_EXTRACTION, "",
         f"Written by `make adders-pex` (`python -m reskew.flows.adders_pex --report`); {sm['run']}. Every number "
         "in this part comes from that run; its figures are also in `reports/adders_pex.json`.", "",
         "### How", "",
         "- Both routed adders of the part above (`6_final.gds`) flattened with the cells' own labels removed, "
         "then extracted with kpex 2.5D (capacitance only, no wire resistance; the same command for both):",
         ]
    for k, n in sm["netlists"].items():
        if k == "ms_logic_l":
            continue
        L.append(f"  `{n['design']}`: {n['transistors']} transistors (a folded device's fingers apart), "
                 f"{n['capacitors']} capacitors, {n['floating_nets_tied']} nets that only capacitors touch "
                 f"(lone poly of fill cells) tied to VSS by {S.FLOATING_TIE_OHM:g} Ω; kpex's own LVS: {n['kpex_lvs']}.")
    L += [f"- ngspice 45, typ (`{c['model']}`, {c['temp_c']:g} °C, VDD {c['vdd']} V), one thread per run, time step "
          f"at most {c['max_step_ns'] * 1000:g} ps. The same drivers and loads for both adders: every input (a, b, "
          f"and clk of ours) an ideal voltage source with a linear {c['edge_ns'] * 1000:g} ps (0–100 %) edge; "
          f"{c['load_ff']:g} fF on every output (the flow's `set_load`).",
          f"- The clock stated for ours: the flow's period, {c['clock_ns']:g} ns, 50 % duty: evaluate half "
          f"{c['evaluate_ns']:g} ns (clk high, the operands rise with it), precharge half {c['precharge_ns']:g} ns "
          "(clk low, every operand back to 0). The kit's adder gets one operation per period.",
          "- Delay: from 50 % of the input edge to the last 50 % crossing of any output in the window "
          "(10–90 % time of that output's edge beside); each delay wave has a window of "
          f"{c['delay_window_ns']:g} ns so that every wave ends settled. Cases: a carry made at each bit and "
          "propagated to cout (FFFF + 1<<i, both operand orders) and the dissertation's worst-case vectors for "
          "the bit-level gates (Use of Monotonic Static Logic in Scaled, Leaky CMOS Technologies, section 5.3.2: "
          "11 for the NAND, 10 for the NOR, on every bit). Ours: the evaluate wave from the reset state and the "
          "reset wave after it; the kit's: from 0+0 to the vector, and back.",
          f"- Energy: VDD × the charge from the VDD source over each window; {c['random_pairs']} random operand "
          f"pairs (Python `random.Random({c['vector_seed']})`), ours one evaluate and one reset window per pair, "
          "the kit's adder the pairs in a row and each followed by a return to 0+0; beside it the charge the "
          "input sources deliver while driving up (what drivers on the same supply would draw).",
          "- Standby leakage: the DC operating point (`.op`) with every input held at the state's level, VDD × "
          "the VDD source's current, the outputs checked against the state's sum; logic only (neither adder has "
          "decap cells). Ours held in evaluate-true (clk high, the operands applied) and in reset (clk low, "
          "operands 0); the same operand pairs for the kit's adder. Not a transient window: after a wave the "
          "current through the stacks' inner nodes drifts for microseconds (see `reskew/flows/adder_spice.py`), "
          "so no window we simulate is the stable state; the operating point is.",
          "- Every figure in brackets is the independent check's: `reskew.verification.adder_recheck`, its own "
          "decks, ngspice's `.meas` for delay and energy and its own operating points for leakage, no code shared "
          "with the bench "
          "(`reskew.flows.adder_spice`); agreement required within 3 % (delay) and 5 % (energy, charge, "
          "leakage).", ""]
    if ck is None:
        L += ["**The independent check was not run** (`--no-check`): every figure below is unchecked.", ""]
    elif sm["check_problems"]:
        L += ["**The independent check disagrees**: " + "; ".join(sm["check_problems"]), ""]
    else:
        L += ["The independent check agrees with every figure within its tolerance.", ""]
    L += ["### Targets", "", "| target | measured | met |", "|---|---|---|",
          f"| evaluate delay of ours ≤ {EVALUATE_RATIO_PEX} × the kit adder's worst case | "
          f"{f['ms.evaluate.worst_ns']:.3f} / {f['kit.vector.worst_ns']:.3f} ns = {r['evaluate']:.3f} | "
          f"{'yes' if r['evaluate'] <= EVALUATE_RATIO_PEX else 'no'} |",
          f"| energy per operation of ours (evaluate + reset) ≤ {ENERGY_RATIO} × the kit adder's random-pair "
          f"figure | {f['ms.random.op_fj']:.1f} / {f['kit.row.op_fj']:.1f} fJ = {r['energy']:.3f} | "
          f"{'yes' if r['energy'] <= ENERGY_RATIO else 'no'} |",
          f"| evaluate-true standby leakage of ours ≤ {LEAKAGE_RATIO} × the kit adder's (logic only) | "
          f"{f['ms.standby.mean_nw']:.2f} / {f['kit.standby.mean_nw']:.2f} nW = {r['leakage']:.3f} | "
          f"{'yes' if r['leakage'] <= LEAKAGE_RATIO else 'no'} |",
          f"| the reset wave fits the precharge half-cycle ({r['precharge_ns']:g} ns) | "
          f"{r['reset_ns']:.3f} ns | {'yes' if r['reset_ns'] <= r['precharge_ns'] else 'no'} |", "",
          "### Delay (ns), worst over the cases", "",
          "| | worst (check) | case | last output | its 10–90 % edge |", "|---|---|---|---|---|"]
    for key, label in (("ms.evaluate", "ours, evaluate wave"), ("ms.reset", "ours, reset wave"),
                       ("kit.vector", "the kit's, 0+0 → vector"), ("kit.return", "the kit's, vector → 0+0")):
        L.append(f"| {label} | {_checked(f, ck, key + '.worst_ns')} | {f[key + '.worst_case']} | "
                 f"{f[key + '.worst_output']} | {_ns(f[key + '.worst_edge_ns'])} |")
    L += ["", "Every case (delay ns to the last output; energy fJ of the window):", "",
          "| case | ours evaluate | ours reset | ours E eval + reset | kit 0+0 → vector | kit vector → 0+0 | "
          "kit E both |", "|---|---|---|---|---|---|---|"]
    for row in sm["cases"]:
        me, mr, kv, kr = row["ms.evaluate"], row["ms.reset"], row["kit.vector"], row["kit.return"]
        L.append(f"| {row['case']} | {_ns(me['delay_ns'])} | {_ns(mr['delay_ns'])} | "
                 f"{me['energy_fj']:.0f} + {mr['energy_fj']:.0f} | {_ns(kv['delay_ns'])} | {_ns(kr['delay_ns'])} | "
                 f"{kv['energy_fj'] + kr['energy_fj']:.0f} |")
    if ck is not None:
        L += ["", "The check's own delay and energy of each wave of this table agree with these within 3 % and 5 % "
              "(`adder_recheck.compare_cases`; its values are in `reports/adders_pex.json`, `check_cases`)."
              if not sm["check_problems"] else "The check's own values of this table: see the disagreements above."]
    L += ["", f"### Energy per operation (fJ; {f['pairs']} random pairs, mean)", "",
          "| | from VDD (check) | input sources' charge, fC (check) |", "|---|---|---|",
          f"| ours, evaluate window | {_checked(f, ck, 'ms.random.evaluate_fj', '{:.1f}')} | |",
          f"| ours, reset window | {_checked(f, ck, 'ms.random.reset_fj', '{:.1f}')} | |",
          f"| ours, evaluate + reset | {_checked(f, ck, 'ms.random.op_fj', '{:.1f}')} | "
          f"{_checked(f, ck, 'ms.random.input_fc', '{:.1f}')} |",
          f"| the kit's, pairs in a row | {_checked(f, ck, 'kit.row.op_fj', '{:.1f}')} | "
          f"{_checked(f, ck, 'kit.row.input_fc', '{:.1f}')} |",
          f"| the kit's, each pair then 0+0 | {_checked(f, ck, 'kit.return.op_fj', '{:.1f}')} | "
          f"{_checked(f, ck, 'kit.return.input_fc', '{:.1f}')} |", "",
          "The worst-case vectors (one operation each, from the delay runs):", "",
          "| vector | ours evaluate + reset (fJ) | ours input charge (fC) | kit vector + return (fJ) | "
          "kit input charge (fC) |", "|---|---|---|---|---|"]
    for n, _a, _b in S.worst_vectors():
        L.append(f"| {n} | {f[f'ms.vector[{n}].evaluate_fj']:.0f} + {f[f'ms.vector[{n}].reset_fj']:.0f} | "
                 f"{f[f'ms.vector[{n}].input_fc']:.0f} | {f[f'kit.vector[{n}].op_fj']:.0f} | "
                 f"{f[f'kit.vector[{n}].input_fc']:.0f} |")
    L += ["", "### Standby leakage (nW)", "",
          "| | mean over the states (check) | greatest | in reset (check) |", "|---|---|---|---|"]
    for tag, label in (("ms", "ours, long-L stacked precharge (as drawn)"),
                       ("ms_logic_l", "ours, precharge devices at logic length"), ("kit", "the kit's adder")):
        reset = (_checked(f, ck, f"{tag}.reset_state.mean_nw", "{:.2f}") if f"{tag}.reset_state.mean_nw" in f
                 else "= 0+0 below")
        L.append(f"| {label} | {_checked(f, ck, f'{tag}.standby.mean_nw', '{:.2f}')} | "
                 f"{f[f'{tag}.standby.max_nw']:.2f} | {reset} |")
    changed = sm["netlists"].get("ms_logic_l", {}).get("precharge_devices_shortened")
    L += ["", f"The logic-length variant is the same extracted netlist with the {changed} long-L pmos (the stacked "
          f"precharge pairs of the clocked cells) at L = {float(S.LOGIC_L) * 1e6:g} µm.", "",
          "| state | ours (long L) | ours (logic L) | kit |", "|---|---|---|---|"]
    for row in sm["leakage"]:
        L.append(f"| {row['state']} | {row.get('ms', float('nan')):.2f} | {row.get('ms_logic_l', float('nan')):.2f} | "
                 f"{row.get('kit', float('nan')):.2f} |")
    L += ["", "### Noise: the k-sweep", ""]
    if sm["noise"] is None:
        L += ["**Not run.**", ""]
    else:
        L += [N.noise_table(sm["noise"]), ""]
        if sm["noise_check"] is None:
            L += ["The noise figures are unchecked (the independent check was not run).", ""]
        elif sm["noise_problems"]:
            L += ["**The noise check disagrees**: " + "; ".join(sm["noise_problems"]), ""]
        else:
            L += ["The independent noise check (`reskew.verification.noise_recheck`: bisection on k with ngspice's "
                  "`.meas`, leakage from a held transient) agrees with every k and leakage above.", ""]
    return "\n".join(L) + "\n"


# ---- command line ---------------------------------------------------------------------------------

def _cached(path: Path, key: str):
    """The JSON stored at `path` under `key` (a digest of what made it), or None."""
    if path.is_file():
        stored = json.loads(path.read_text())
        if stored.get("key") == key:
            return stored["value"]
    return None


def _store(path: Path, key: str, value) -> None:
    path.write_text(json.dumps({"key": key, "value": value}, indent=1))


def run(adders: Path, out: Path, cores: int, do_check: bool = True, echo=print) -> tuple[dict, dict]:
    """The whole run: extraction, benches, noise, the independent checks.  Returns (nets, summary
    without its run line).  Bench results are kept in `out` under a digest of the plan and the
    netlists, so a second run with nothing changed simulates nothing again."""
    from concurrent.futures import ThreadPoolExecutor

    from . import noise as N

    out.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(2) as pool:
        futs = {k: pool.submit(extract_adder, k, adders, out) for k in DESIGNS}
        nets = {k: f.result() for k, f in futs.items()}
    echo("adders-pex: extracted " + ", ".join(f"{n['design']} ({n['transistors']} transistors, "
                                             f"{n['capacitors']} capacitors)" for n in nets.values()))
    short, changed = S.logic_length_precharge(Path(nets["ms"]["netlist"]).read_text())
    if not changed:
        raise ReskewError("our adder's netlist has no long-L precharge device to shorten")
    p = out / "ms" / "adder16_ms_logic_l.pex.sp"
    p.write_text(short)
    nets["ms_logic_l"] = {**nets["ms"], "netlist": str(p.resolve()), "precharge_devices_shortened": changed}
    benches = plan(nets)
    plan_text = json.dumps(benches, indent=1)
    (out / "plan.json").write_text(plan_text)
    echo(f"adders-pex: {len(benches)} benches; {S.RANDOM_PAIRS} random pairs from Python random.Random({S.VECTOR_SEED})")
    key = hashlib.sha256((plan_text + "".join(Path(n["netlist"]).read_text() for n in nets.values())).encode()
                         ).hexdigest()
    results = _cached(out / "results.json", key)
    if results is None:
        results = run_plan(benches, out, cores, echo)
        _store(out / "results.json", key, results)
    fig = figures(results)
    cells = adders / "ms" / "cells"
    noise = N.noise_sweep(cells, out / "noise", cores)
    check = noise_check = None
    if do_check:
        from ..verification.adder_recheck import recheck
        from ..verification.noise_recheck import recheck_noise

        check = _cached(out / "check.json", key)
        if check is None:
            check = recheck(benches, out / "check", cores)
            _store(out / "check.json", key, check)
        noise_check = recheck_noise(noise, cells, out / "noise_check", cores)
    sm = summary(nets, results, fig, check, noise, noise_check, "")
    (out / "pex.json").write_text(json.dumps({"nets": nets, "results": results, "check": check,
                                              "summary": sm}, indent=1))
    return nets, sm


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m reskew.flows.adders_pex", description=__doc__.split("\n")[0])
    ap.add_argument("--adders", type=Path, default=ROOT / "build" / "adders")
    ap.add_argument("--out", type=Path, default=ROOT / "build" / "adders_pex")
    ap.add_argument("--cores", type=int, default=None)
    ap.add_argument("--report", action="store_true", help="write reports/adders.md's extraction part and "
                                                          "reports/adders_pex.json")
    ap.add_argument("--run-line", default=None, help="how the run is named in the report (command, commit)")
    ap.add_argument("--no-check", action="store_true", help="skip the independent checks (the report then "
                                                           "says so and every figure is unchecked)")
    a = ap.parse_args(argv)
    from ..tools import usable_cpus

    cores = a.cores or len(usable_cpus())
    t0 = time.monotonic()
    try:
        _nets, sm = run(a.adders, a.out, cores, not a.no_check)
    except ReskewError as exc:
        print(f"adders-pex: error: {exc}", file=sys.stderr)
        return 2
    sm["run"] = a.run_line or f"run folder {a.out}"
    sm["wall_s"] = round(time.monotonic() - t0)
    if a.report:
        REPORT_JSON.write_text(json.dumps(sm, indent=1) + "\n")
        write_report(ROOT / "reports" / "adders.md", extraction=report_part(sm))
        print(f"adders-pex: report reports/adders.md, figures {REPORT_JSON}")
    r = sm["ratios"]
    print(f"adders-pex: evaluate {r['evaluate']:.3f} (target <= {EVALUATE_RATIO_PEX}), energy {r['energy']:.3f} "
          f"(<= {ENERGY_RATIO}), leakage {r['leakage']:.3f} (<= {LEAKAGE_RATIO}), reset {r['reset_ns']:.3f} ns "
          f"(<= {r['precharge_ns']:g}); {sm['wall_s']} s")
    return 1 if sm["check_problems"] or sm["noise_problems"] else 0


if __name__ == "__main__":
    sys.exit(main())
