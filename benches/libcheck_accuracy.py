#!/usr/bin/env python3
"""Accuracy of the independent Liberty check's bench (reskew.verification.libcheck) against the same
bench run as a reference: a step ceiling of REFERENCE_STEP_NS over every transient and tighter error
control (REFERENCE_OPTIONS).

Cases: every timing group of a few cell-corners of the committed files (an LS3 NOR3, an AOI21 with three
side states of B1, a two-row NOR6 LS2, a clocked HS NAND2 and a pg4 LS2), each group at its check point and
the pin's first group also at the common point, as the check runs them.  For each delay, transition,
internal energy and input charge: the largest difference between the check's bench and the reference
(delays and transitions relative to the reference, energies in fJ, charges relative).  Writes
benches/libcheck_accuracy.result.md (and prints it).  The netlists are PEX/<cell>/<cell>.pex.spice of an
extraction of the same layouts (`reskew lib --views pex`, then --pex build/pex).

    taskset -c 0-3 .venv/bin/python benches/libcheck_accuracy.py --pex build/pex [--pex-pg4 DIR] [--jobs N]
"""
import argparse
import datetime
import os
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT))
RESULT = HERE / "libcheck_accuracy.result.md"
CASES = [("lib/rsm_typ_1p20V_25C.lib", "rsm_nor3_ls3_x1"), ("lib/rsm_slow_1p08V_125C.lib", "rsm_nor3_ls3_x1"),
         ("lib/rsm_slow_1p08V_125C.lib", "rsm_aoi21_ls3_x2"), ("lib/rsm_slow_1p08V_125C.lib", "rsm_nor6_ls2_x1"),
         ("lib/rsm_slow_1p08V_125C.lib", "rsm_nand2_hs3c_x1"), ("lib/pg4/rsm_typ_1p20V_25C.lib", "rsm_pg4_ls2_x1")]
REFERENCE_STEP_NS = 0.0019
REFERENCE_OPTIONS = "reltol=1e-5 abstol=1e-14 vntol=1e-7 chgtol=1e-18 trtol=1"
GROUPS_PER_CASE = 12          # the first groups of a cell in the file's order (a pg4 has 87-89)


def _measure(args):
    """One case in one mode: libcheck.measure_cell on the cell's job, its groups cut to GROUPS_PER_CASE."""
    lib_path, cell, pex, mode, out = args
    from reskew.verification import libcheck as lc

    if mode == "reference":
        lc.STEP_OPTIONS = REFERENCE_OPTIONS
        orig_deck = lc._deck

        def deck(job, runs, vectors):
            """The check's deck with every transient's step ceiling REFERENCE_STEP_NS (same stop time)."""
            lines = []
            for line in orig_deck(job, runs, vectors).splitlines():
                if line.startswith("tran "):
                    line = f"tran {REFERENCE_STEP_NS / 10:g}n {line.split()[2]} 0 {REFERENCE_STEP_NS:g}n"
                lines.append(line)
            return "\n".join(lines) + "\n"

        lc._deck = deck
    text = (ROOT / lib_path).read_text()
    lib = lc.read_library(text)
    job = next(j for j in lc.plan(lib, {cell: Path(pex) / cell / f"{cell}.pex.spice"}, Path(out)) if j["cell"] == cell)
    job["groups"] = job["groups"][:GROUPS_PER_CASE]
    t0 = lc._cpu_now()
    res = lc.measure_cell(job)
    return {"job": job, "res": res, "cpu_s": lc._cpu_now() - t0}


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--pex", type=Path, required=True, help="PEX/<cell>/<cell>.pex.spice of cells.toml's cells")
    ap.add_argument("--pex-pg4", type=Path, default=None, help="the same for cells_pg4.toml (default: --pex)")
    ap.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    ap.add_argument("--out", type=Path, default=ROOT / "build" / "libcheck_accuracy")
    ap.add_argument("--no-write", action="store_true")
    args = ap.parse_args()
    os.environ["PDK"] = "ihp-sg13g2"
    work = []
    for lib_path, cell in CASES:
        pex = (args.pex_pg4 or args.pex) if "/pg4/" in lib_path else args.pex
        for mode in ("check", "reference"):
            work.append((lib_path, cell, str(pex.resolve()), mode, str(args.out / mode)))
    # one process a job: the reference mode changes the module's settings in the process it runs in
    with ProcessPoolExecutor(args.jobs, max_tasks_per_child=1) as pool:
        got = list(pool.map(_measure, work))
    rows, worst = [], {}
    for n in range(0, len(got), 2):
        fast, ref = got[n], got[n + 1]
        lib_path, cell = work[n][0], work[n][1]
        if fast["res"]["error"] or ref["res"]["error"]:
            print(f"{cell}: bench error {fast['res']['error'] or ref['res']['error']}")
            return 1
        w = {}
        points = 0
        for g, fg, rg in zip(fast["job"]["groups"], fast["res"]["groups"], ref["res"]["groups"]):
            if fg["error"] or rg["error"]:
                print(f"{cell} {g['related']}->{g['output']}: {fg['error'] or rg['error']}")
                return 1
            for key, fp in fg["points"].items():
                rp = rg["points"][key]
                points += 1
                for e in ("rise", "fall"):
                    for q in ("delay", "transition"):
                        d = abs(fp[e][q] - rp[e][q]) / rp[e][q]
                        if d >= w.get(q, (-1,))[0]:
                            w[q] = (d, f"{100 * d:.2f} % ({g['related']} {e}, {fp['slew']} ns / {fp['load']} pF)")
                    d = abs(fp[e]["energy"] - rp[e]["energy"]) * 1000
                    if d >= w.get("energy", (-1,))[0]:
                        w["energy"] = (d, f"{d:.4f} fJ ({g['related']} {e}, {fp['slew']} ns / {fp['load']} pF)")
                    d = abs(fp["charge"][e] - rp["charge"][e]) / rp["charge"][e]
                    if d >= w.get("charge", (-1,))[0]:
                        w["charge"] = (d, f"{100 * d:.3f} % ({g['related']} {e})")
        for q, v in w.items():
            worst[q] = max(worst.get(q, (0, "")), v)
        corner = "typ" if "typ" in lib_path else "slow"
        rows.append(f"| {cell} | {corner} | {len(fast['job']['groups'])} / {points} | "
                    + " | ".join(w.get(q, (0, "-"))[1] for q in ("delay", "transition", "energy", "charge"))
                    + f" | {fast['cpu_s']:.1f} | {ref['cpu_s']:.1f} |")
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    text = "\n".join([
        "# The independent Liberty check's bench against a reference",
        "",
        f"Generated by `benches/libcheck_accuracy.py` (see its docstring) at {commit}, "
        f"{datetime.date.today().isoformat()}: the check's bench (libcheck.STEP_OPTIONS, the window / "
        f"WINDOW_STEPS ceiling) against the same bench with a {REFERENCE_STEP_NS * 1000:g} ps ceiling and "
        f"`{REFERENCE_OPTIONS}`; each case's first {GROUPS_PER_CASE} timing groups at their check points (and "
        "each pin's first group at the common point). Largest difference: delay and transition relative to the "
        "reference, internal energy in fJ, input charge relative. CPU seconds: one process.",
        "",
        "| cell | corner | groups / points | delay | transition | energy | input charge | CPU-s check | CPU-s reference |",
        "|---|---|---|---|---|---|---|---|---|", *rows, "",
        "Worst over all cases: " + ", ".join(f"{q} {worst[q][1]}" for q in ("delay", "transition", "energy", "charge")
                                             if q in worst), ""])
    print(text)
    if not args.no_write:
        RESULT.write_text(text)
        print(f"written {RESULT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
