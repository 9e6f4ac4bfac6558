#!/usr/bin/env python3
"""Size of the clocked foot (LS) and head (HS) of the clocked cells, measured after extraction.

    taskset -c 2-7 .venv/bin/python benches/foot.py [--units 2,3,4,5,6] [--jobs N] [--no-write]

A clocked cell has a clocked device in series with its evaluation network (LS: an nmos foot
on CLK; HS: a pmos head on CLKN).  The requirement (issue "Clocked cells that are right in
every state"): the evaluate-edge delay at the common point (input slew 0.0966 ns, load
0.0234 pF, typ) grows by no more than 15 % (sizing.FOOT_DELAY_LIMIT) over the unclocked
cell of the same function, S and drive.

For each clocked cell of cells.toml and each candidate size (in unit devices of the foot's
kind, times the drive) the cell is sized with that foot (sizing.size_cell(..., foot=...)),
drawn (synth.build_spec), extracted with kpex 2.5D and its data arcs simulated at the
common point with the clock held at its evaluate level (the characteriser's benches,
reskew.verification.simulate).  The unclocked sibling is drawn from the library as is.
The evaluate edge is the output's fall for LS and its rise for HS; a cell's figure is the
worst over its data inputs.  The result per kind is the least candidate at which every
cell of that kind meets the limit or, where no candidate brings every x2 cell within
it, the least at which every x1 cell does (the x2 cells that miss are rows of
reports/unmet.md); it is written to benches/foot.result.yaml, which
reskew.netlist.sizing reads.  Each candidate has its own run folder under a temporary
folder (removed at the end), ngspice runs with one thread each.
"""
from __future__ import annotations

import argparse
import datetime
import shutil
import sys
import tempfile
import time
from dataclasses import asdict
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPO = HERE.parent
sys.path.insert(0, str(REPO))

from reskew import char as ch  # noqa: E402
from reskew.library import load_set  # noqa: E402
from reskew.netlist.sizing import FOOT_DELAY_LIMIT, size_cell  # noqa: E402
from reskew.rules import load_rules  # noqa: E402
from reskew.synth import build, build_spec, write  # noqa: E402
from reskew.tools import process_pool, usable_cpus  # noqa: E402
from reskew.verification import simulate as sim  # noqa: E402
from reskew.verification.extract import extract_many  # noqa: E402

OUT = HERE / "foot.result.yaml"
UNITS = (2.0, 3.0, 4.0, 5.0, 6.0)


def foot_kind(skew: str) -> str:
    return "n" if skew == "ls" else "p"


def data_arcs(info: dict) -> list[sim.Arc]:
    """The data inputs' arcs in every sensitising side state (the clock at its evaluate level).  The
    committed result (foot.result.yaml) was measured when only the first state was characterised;
    for the NAND2/NOR2 data inputs it judges there is one state each, so the worst delay is the same."""
    truth = {o: [(v, ch.evaluate(e, v)) for v in ch.vectors(info["inputs"])] for o, e in info["logic"].items()}
    clock = (info.get("clock") or {}).get("pin")
    return [a for a in ch.find_arcs(info, truth) if a.related != clock]


def eval_delay(job) -> tuple[float, str]:
    """Worst evaluate-edge delay (ns) of one extracted cell at the common point, and its arc."""
    name, netlist, info, skew, work = job
    corner = sim.corner("typ")
    arcs = data_arcs(info)
    res = sim.simulate_arcs(name, Path(netlist), corner, arcs, [ch.COMMON], info["outputs"], Path(work),
                            strict_points=[ch.COMMON])
    edge = "fall" if skew == "ls" else "rise"
    return max(((r[0][edge]["delay"], a.related) for a, r in zip(arcs, res)), key=lambda t: t[0])


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--units", default=",".join(f"{u:g}" for u in UNITS))
    ap.add_argument("--jobs", type=int, default=len(usable_cpus()))
    ap.add_argument("--no-write", action="store_true")
    args = ap.parse_args()
    units = [float(u) for u in args.units.split(",")]
    rules = load_rules()
    clocked = [r for r in load_set() if r.clocked]
    t0 = time.perf_counter()
    tmp = Path(tempfile.mkdtemp(prefix="foot."))
    print(f"foot: {len(clocked)} clocked cells x {len(units)} sizes, {args.jobs} workers, run folder {tmp}",
          flush=True)
    cells = []     # (key, built, skew, folder)
    for r in clocked:
        plain = build(r.function, r.skew, r.s, r.drive, rules=rules)
        cells.append(((r, None), plain, r.skew, tmp / "plain"))
        for u in units:
            spec = size_cell(r.function, r.skew, r.s, r.drive, rules, clocked=True, foot={"n": u, "p": u})
            cells.append(((r, u), build_spec(spec, rules), r.skew, tmp / f"u{u:g}"))
        print(f"  drawn {plain.name} and its {len(units)} clocked copies", flush=True)
    items = []
    for _key, b, _skew, folder in cells:
        gds, cdl = write(b, folder)
        items.append((b.name, gds, cdl, folder))
    nets = extract_many(items, args.jobs)
    print(f"foot: {len(nets)} cells extracted", flush=True)
    jobs = [(b.name, str(n), ch.cell_info(b), skew, str(folder / "sim")) for (_k, b, skew, folder), n in zip(cells, nets)]
    with process_pool(args.jobs) as pool:
        delays = list(pool.map(eval_delay, jobs))
    plain = {k[0]: d for (k, *_), d in zip(cells, delays) if k[1] is None}
    table = {}   # cell -> {units: (ratio, delay, arc)}
    request_of = {}
    site_nm = round(rules.site_width * 1000)
    for ((r, u), b, skew, _f), (d, arc) in zip(cells, delays):
        if u is None:
            continue
        foot = next(x for x in b.spec.devices if x.role == "foot")
        table.setdefault(b.name, {})[u] = (d / plain[r][0], d, arc, foot.width, b.geometry.width / site_nm)
        request_of[b.name] = (r, plain[r])
    chosen, rule = {}, {}
    for kind in ("n", "p"):
        names = [n for n, (r, _p) in request_of.items() if foot_kind(r.skew) == kind]
        x1 = [n for n in names if request_of[n][0].drive == 1]
        ok = [u for u in units if all(table[n][u][0] <= FOOT_DELAY_LIMIT for n in names)]
        ok_x1 = [u for u in units if all(table[n][u][0] <= FOOT_DELAY_LIMIT for n in x1)]
        if ok:
            chosen[kind], rule[kind] = min(ok), "every cell of its kind meets the limit"
        elif ok_x1:
            chosen[kind], rule[kind] = min(ok_x1), ("every x1 cell of its kind meets the limit; no candidate "
                                                    "brings every x2 cell within it (those are rows of reports/unmet.md)")
        else:
            chosen[kind] = None
    print(f"\n{'cell':22} {'unclocked ps':>12} " + " ".join(f"{'u=' + format(u, 'g'):>14}" for u in units))
    for n in sorted(table):
        r, (pd, parc) = request_of[n]
        row = " ".join(f"{table[n][u][0]:6.3f} ({table[n][u][4]:3.0f}s)" for u in units)
        print(f"{n:22} {pd * 1000:12.1f} {row}")
    print(f"\nunits (limit {FOOT_DELAY_LIMIT}): n foot (LS) {chosen['n']} ({rule.get('n')}), "
          f"p head (HS) {chosen['p']} ({rule.get('p')}); {time.perf_counter() - t0:.0f} s")
    if any(v is None for v in chosen.values()):
        print("foot: no candidate meets the limit for every cell; result not written", file=sys.stderr)
        return 1
    if not args.no_write:
        lines = ["# Generated by benches/foot.py -- do not edit by hand.",
                 "# Units of the clocked foot (n, LS) and head (p, HS): width = units x unit device x drive.",
                 "# Per kind, the least candidate at which each clocked cell's evaluate-edge delay at the common",
                 f"# point (slew {ch.COMMON[0]} ns, load {ch.COMMON[1]} pF, typ, after kpex 2.5D extraction) is within",
                 f"# {FOOT_DELAY_LIMIT} x the unclocked cell of the same function, S and drive: for every cell of",
                 "# the kind, or, where no candidate does that, for every x1 cell (`rule`).",
                 "units:", f"  n: {chosen['n']}", f"  p: {chosen['p']}",
                 "rule:", f"  n: {rule['n']}", f"  p: {rule['p']}",
                 f"limit: {FOOT_DELAY_LIMIT}", f"candidates: [{', '.join(f'{u:g}' for u in units)}]",
                 f'date: "{datetime.date.today().isoformat()}"', "cells:"]
        for n in sorted(table):
            r, (pd, parc) = request_of[n]
            lines.append(f"  {n}:")
            lines.append(f"    unclocked_ps: {pd * 1000:.1f}   # worst arc {parc}")
            for u in units:
                ratio, d, arc, fw, sites = table[n][u]
                lines.append(f"    u{u:g}: {{ratio: {ratio:.3f}, delay_ps: {d * 1000:.1f}, arc: {arc}, "
                             f"foot_um: {fw:.3f}, sites: {sites:.0f}}}")
        OUT.write_text("\n".join(lines) + "\n")
        print(f"wrote {OUT}")
    shutil.rmtree(tmp, ignore_errors=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
