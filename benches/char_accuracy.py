#!/usr/bin/env python3
"""Accuracy of the characterisation benches' step control against a reference.

For a few cells (x1 and x2, the slow reset edges of LS3/HS3, a clocked cell,
both corners) one arc is simulated at all 49 (slew, load) points twice with
`reskew.verification.simulate.simulate_arc`: as the library is characterised
(ngspice's own step control, STEP_OPTIONS, the common point with STRICT_OPTIONS; IDLE_STEPS) and as the
reference (a 0.49 ps step ceiling over the whole window, the same windows:
this measures the step control; the windows' own effect is in
simulate.settle_window's docstring).  Writes benches/char_accuracy.result.md with the worst differences:
delay and transition relative to the reference value; energy relative to
the energy one output cycle draws from VDD (rise + fall internal energy +
C_load * VDD^2: an edge's internal energy alone is a small difference of
large numbers at heavy loads), and in fJ; input charge relative.

    .venv/bin/python benches/char_accuracy.py [--jobs N]
(the reference runs take most of the time; they are cached under build/char_accuracy/
by netlist, step and the bench's source (simulate.py), so a change of the bench re-runs both sides)
"""
import argparse
import hashlib
import json
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPO = HERE.parent
OUT = REPO / "build"
RESULT = HERE / "char_accuracy.result.md"
CASES = [("rsm_nand2_ls2_x1", "typ"), ("rsm_nand2_ls2_x1", "slow"), ("rsm_nor2_hs3_x2", "typ"),
         ("rsm_nor2_hs3_x2", "slow"), ("rsm_aoi21_ls3_x1", "slow"), ("rsm_nand2_ls2c_x1", "typ")]
# ns: 0.49 ps, not 0.5: with a 0.5 ps ceiling ngspice 45 stops with "Timestep too small" on the ramp
# corner at 1.67875 ns of rsm_nand2_ls2_x1 (typ, slew 1.263 ns), 0.25 ps past a multiple of the ceiling;
# 0.4 and 0.49 ps run through (measured on that transient alone)
REFERENCE_STEP = 0.00049
COMMON = (0.0966, 0.0234)   # char.COMMON: the point pin capacitances come from


def _cells(names):
    from reskew import char as ch
    from reskew import synth
    from reskew.library import load_set
    from reskew.rules import load_rules

    rules, found = load_rules(None), {}
    for req in load_set(None):
        b = synth.build_request(req, rules)
        if b.name in names:
            gds, cdl = synth.write(b, OUT)
            found[b.name] = {"name": b.name, "gds": gds, "cdl": cdl, "info": ch.cell_info(b)}
    return found


def _case(cell, corner_name, mode):
    from reskew import char as ch
    from reskew.verification import simulate as sim

    c = sim.corner(corner_name)
    info = cell["info"]
    net = Path(ch._job_extract(cell["name"], str(cell["gds"]), str(cell["cdl"]), str(OUT)))
    static = sim.simulate_static(cell["name"], net, c, info["inputs"], info["outputs"], OUT / "sim")
    arc = ch.find_arcs(info, ch.truth_tables(info, static, c.vdd), static)[0]
    points = [(s, l) for s in ch.INDEX_SLEW for l in ch.INDEX_LOAD]
    cache = OUT / "char_accuracy" / f"{cell['name']}_{c.tag}_{arc.related}{arc.output}_ref.json"
    key = hashlib.sha256((net.read_text() + json.dumps(REFERENCE_STEP)).encode()
                         + Path(sim.__file__).read_bytes()).hexdigest()
    if mode == "ref" and cache.is_file() and json.loads(cache.read_text())["key"] == key:
        return json.loads(cache.read_text())["result"]     # the reference depends on the netlist and the bench
    t = time.perf_counter()
    if mode == "fast":
        res = sim.simulate_arc(cell["name"], net, c, arc, points, info["outputs"], OUT / "sim",
                               strict_points=[COMMON])     # as char._job_arcs
    else:
        res = sim.simulate_arc(cell["name"], net, c, arc, points, info["outputs"], OUT / "sim",
                               settle=None, reference_step=REFERENCE_STEP)
    result = {"arc": f"{arc.related}->{arc.output}", "seconds": time.perf_counter() - t, "points": res,
              "vdd": c.vdd}
    if mode == "ref":
        cache.parent.mkdir(parents=True, exist_ok=True)
        cache.write_text(json.dumps({"key": key, "result": result}))
    return result


def compare(fast, ref, vdd):
    worst = {}
    for f, r in zip(fast, ref):
        cycle = abs(r["rise"]["energy"]) + abs(r["fall"]["energy"]) + r["load"] * vdd ** 2
        for e in ("rise", "fall"):
            for q in ("delay", "transition", "energy", "input_charge"):
                if q == "input_charge" and (r["slew"], r["load"]) != COMMON:
                    continue        # pin capacitances are taken at the common point only (char.pin_caps)
                x, y = f[e][q], r[e][q]
                err = abs(x - y) / (cycle if q == "energy" else abs(y))
                if err > worst.get(q, (-1,))[0]:
                    worst[q] = (err, (r["slew"], r["load"]), e, x, y)
    return worst


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--jobs", type=int, default=3)
    args = ap.parse_args()
    cells = _cells({n for n, _ in CASES})
    from reskew import char as ch
    for cell in cells.values():      # once, here: two jobs of one cell would extract it side by side
        ch._job_extract(cell["name"], str(cell["gds"]), str(cell["cdl"]), str(OUT))
    jobs = [(cells[n], c, m) for n, c in CASES for m in ("ref", "fast")]   # the long ones first
    with ProcessPoolExecutor(args.jobs) as pool:
        res = list(pool.map(_case, *zip(*jobs)))
    lines = ["# Characterisation step control against a 0.49 ps reference", "",
             "Generated by `benches/char_accuracy.py` (see its docstring): one arc, all 49 points, both output edges.",
             "Worst difference over the 98 edges: delay and transition relative to the reference; input charge relative, at the common point (0.0966 ns, 0.0234 pF) only, where pin capacitances are taken; "
             "energy relative to one output cycle's energy from VDD (and in fJ). Seconds: one process.", "",
             "| cell | corner | arc | delay | transition | energy (fJ) | input charge | s fast | s ref |",
             "|---|---|---|---|---|---|---|---|---|"]
    overall = {}
    for i, (n, c) in enumerate(CASES):
        ref, fast = res[2 * i], res[2 * i + 1]
        w = compare(fast["points"], ref["points"], fast["vdd"])
        for q, v in w.items():
            overall[q] = max(overall.get(q, 0), v[0])
        cell = [f"{w[q][0] * 100:.2f} % at {w[q][1]} {w[q][2]}" for q in ("delay", "transition")]
        e = w["energy"]
        cell.append(f"{e[0] * 100:.2f} % ({abs(e[3] - e[4]) * 1e3:.2f}) at {e[1]} {e[2]}")
        cell.append(f"{w['input_charge'][0] * 100:.2f} % at {w['input_charge'][1]}")
        lines.append(f"| {n} | {c} | {fast['arc']} | " + " | ".join(cell) +
                     f" | {fast['seconds']:.1f} | {ref['seconds']:.1f} |")
    lines += ["", "Worst over all cases: " + ", ".join(f"{q} {v * 100:.2f} %" for q, v in overall.items()), ""]
    RESULT.write_text("\n".join(lines))
    print("\n".join(lines))


if __name__ == "__main__":
    main()
