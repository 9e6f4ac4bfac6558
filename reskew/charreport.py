"""reports/characterisation.md: our cells against their nearest kit cells, logical
effort of the S = 1 NAND2/NOR2, and the time the library takes.  Every number
comes from the runs made here (our benches on kpex netlists) or, marked so,
from the kit's own Liberty.
"""

from __future__ import annotations

import os
import platform
import re
import time
from dataclasses import asdict
from pathlib import Path

from . import char as ch
from .tools import run_tool
from .verification import simulate as sim

LE_FANOUTS = (1, 2, 3, 4, 5, 6)


def _cpu_text(record: dict) -> str:
    """A timing record's CPU seconds, or a dash where the run did not count them."""
    return f"{record['cpu_seconds']:.0f}" if "cpu_seconds" in record else "–"


def _summary(r: dict) -> dict:
    """Worst (largest) over the arcs at the common point; eval/reset by the cell's skew."""
    info = r["info"]
    ev, rs = ch.eval_edge(info)
    pts = [ch.point(e, *ch.COMMON) for e in r["arcs"]]
    caps = ch.pin_caps(r)
    v = r["corner"]["vdd"]
    load = ch.COMMON[1]
    return {"eval": ev, "d_eval": max(p[ev]["delay"] for p in pts), "t_eval": max(p[ev]["transition"] for p in pts),
            "d_reset": max(p[rs]["delay"] for p in pts), "t_reset": max(p[rs]["transition"] for p in pts),
            "cin": max(max(c) for c in caps.values()),
            "leak": sum(s["leakage"] for s in r["static"]) / len(r["static"]),
            # energy drawn from VDD per output cycle (rise + fall), load included
            "energy": max(p["rise"]["energy"] + p["fall"]["energy"] + load * v * v for p in pts)}


def _kit_lib_summary(name: str, ev: str) -> dict:
    k = ch.kit_liberty_cell(name)
    rs = "rise" if ev == "fall" else "fall"
    tabs = list(k["timing"].values())
    return {"d_eval": max(t[f"cell_{ev}"][1][1] for t in tabs), "t_eval": max(t[f"{ev}_transition"][1][1] for t in tabs),
            "d_reset": max(t[f"cell_{rs}"][1][1] for t in tabs), "t_reset": max(t[f"{rs}_transition"][1][1] for t in tabs),
            "cin": max(k["caps"].values()), "leak": k["leakage"], "area": k["area"]}


def _interp(table, slew: float, load: float) -> float:
    """Bilinear in a kit 7 x 7 table (index: ch.INDEX_SLEW x ch.INDEX_LOAD, the kit's
    TIMING_DELAY_7x7ds1 template); clamped to the last interval at the ends."""
    def where(axis, v):
        k = max(0, min(len(axis) - 2, next((i for i in range(len(axis) - 1) if v <= axis[i + 1]), len(axis) - 2)))
        return k, (v - axis[k]) / (axis[k + 1] - axis[k])
    i, u = where(ch.INDEX_SLEW, slew)
    j, w = where(ch.INDEX_LOAD, load)
    return ((1 - u) * (1 - w) * table[i][j] + u * (1 - w) * table[i + 1][j]
            + (1 - u) * w * table[i][j + 1] + u * w * table[i + 1][j + 1])


# The kit cells that build a function of ours the kit has no one cell for:
# (first stage, second stage, how many first stages, the second stage's inverting edge).
KIT_CHAINS = {
    "nor6": [("sg13g2_nor3_1", "sg13g2_and2_1", 2, "the same function (NOR6)"),
             ("sg13g2_nor3_1", "sg13g2_nand2_1", 2, "the issue's alternative; it computes OR6, the complement")],
}


def chain_eval_delay(first: str, second: str, slew: float, load: float) -> dict:
    """Evaluate-edge (output fall of the LS NOR) delay of first -> second from the
    kit's typ Liberty: the first stage's worst input falls its output into the
    second stage's input capacitance; that edge (its transition) drives the
    second stage into `load`.  Delays add; 50 % thresholds as the kit's."""
    a, b = ch.kit_liberty_cell(first), ch.kit_liberty_cell(second)
    cin_b = max(b["caps"].values())
    d1 = max(_interp(t["cell_fall"], slew, cin_b) for t in a["timing"].values())
    t1 = max(_interp(t["fall_transition"], slew, cin_b) for t in a["timing"].values())
    second_edge = "fall" if second.startswith("sg13g2_and") else "rise"   # and2 keeps the edge, nand2 inverts it
    d2 = max(_interp(t[f"cell_{second_edge}"], t1, load) for t in b["timing"].values())
    return {"d1": d1, "t1": t1, "d2": d2, "delay": d1 + d2, "edge": second_edge,
            "area": a["area"], "area2": b["area"]}


def composite_section(ours: dict) -> list[str]:
    rows = [(n, r) for n, r in sorted(ours.items()) if r["info"]["function"] in KIT_CHAINS]
    if not rows:
        return []
    slew, load = ch.COMMON
    L = ["", "## Against the kit cells that build the same function (typ, slew 0.0966 ns, load 0.0234 pF)", "",
         "The kit has no one cell of these functions. Ours: worst arc from our benches on the kpex netlist.",
         "Kit chain: from the kit's own typ Liberty (not simulated here): the first stage's worst arc into the",
         "second stage's largest input capacitance, its output transition into the second stage, into the",
         "common load; delays added. Evaluate edge: the LS NOR's output fall (one input rising).", "",
         "| cell | area um2 | eval delay ps | kit chain | chain area um2 | chain eval delay ps (stage 1 + stage 2) | area ratio | delay ratio |",
         "|---|---|---|---|---|---|---|---|"]
    for name, r in rows:
        s = _summary(r)
        for first, second, count, what in KIT_CHAINS[r["info"]["function"]]:
            c = chain_eval_delay(first, second, slew, load)
            area = count * c["area"] + c["area2"]
            L.append(f"| {name} | {r['info']['area']:.3f} | {s['d_eval'] * 1e3:.1f} | {first} x{count} + {second} "
                     f"({what}; output {c['edge']}s) | {area:.3f} | {c['delay'] * 1e3:.1f} ({c['d1'] * 1e3:.1f} + "
                     f"{c['d2'] * 1e3:.1f}) | {r['info']['area'] / area:.2f} | {s['d_eval'] / c['delay']:.2f} |")
    return L


# Functions compared with the kit cells Yosys maps them to (`synth; abc -liberty`
# with the kit's typ Liberty), timed by OpenSTA on the kit's own Liberty.
KIT_MAPPED = {"pg4"}


def mapped_kit_timing(info: dict, slew: float, load: float, work: Path) -> dict:
    """Yosys-map the cell's logic onto the kit's typ Liberty; OpenSTA gives the
    worst arrival of the evaluate edge (LS: an output falling, HS: rising) at any
    output, inputs ramped with `slew`, every output loaded with `load` (pF)."""
    from .verification.kit import pdk_root

    lib = pdk_root() / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    work.mkdir(parents=True, exist_ok=True)
    name = f"{info['function']}_{info['skew']}"
    ins, outs = info["inputs"], info["outputs"]
    (work / f"{name}.v").write_text(
        f"module {name}({', '.join(f'input {p}' for p in ins)}, {', '.join(f'output {p}' for p in outs)});\n"
        + "".join(f"assign {o} = {info['logic'][o]};\n" for o in outs) + "endmodule\n")
    ys = run_tool(["yosys", "-q", "-p", f"read_verilog {work / name}.v; synth -top {name}; "
                   f"abc -liberty {lib}; opt_clean; write_verilog -noattr {work / name}_mapped.v; "
                   f"tee -o {work / name}_stat.txt stat -liberty {lib}"])
    if ys.returncode:
        raise RuntimeError(f"yosys failed on {name}: {ys.stderr[-400:]}")
    cells = re.findall(r"(?m)^\s+(\d+)\s+[0-9.]+\s+(sg13g2_\w+)", (work / f"{name}_stat.txt").read_text())
    ev = ch.eval_edge(info)[0]
    tcl = work / f"{name}.tcl"
    tcl.write_text(f"read_liberty {lib}\nread_verilog {work / name}_mapped.v\nlink_design {name}\n"
                   f"create_clock -name v -period 100\nset_input_delay 0 -clock v [all_inputs]\n"
                   f"set_output_delay 0 -clock v [all_outputs]\nset_input_transition {slew} [all_inputs]\n"
                   f"set_load {load} [all_outputs]\n"
                   + "".join(f"puts \"ARRIVAL {o} [get_property [lindex [find_timing_paths -path_delay max "
                             f"-{ev}_to [get_ports {o}]] 0] slack]\"\n" for o in outs) + "exit\n")
    sta = run_tool(["sta", "-no_splash", "-exit", str(tcl)])
    # slack = period - arrival (output delay 0, inputs at 0)
    arrivals = {o: 100 - float(v) for o, v in re.findall(r"ARRIVAL (\w+) ([0-9.eE+-]+)", sta.stdout)}
    if set(arrivals) != set(outs):
        raise RuntimeError(f"OpenSTA gave no arrival for {name}: {sta.stdout[-400:]} {sta.stderr[-400:]}")
    area = sum(int(n) * ch.kit_liberty_cell(c)["area"] for n, c in cells)
    return {"cells": [(c, int(n)) for n, c in cells], "area": area, "arrivals": arrivals, "edge": ev}


def mapped_section(ours: dict, work: Path) -> list[str]:
    rows = [(n, r) for n, r in sorted(ours.items()) if r["info"]["function"] in KIT_MAPPED]
    if not rows:
        return []
    slew, load = ch.COMMON
    L = ["", "## Against the kit cells Yosys maps the same function to (typ, slew 0.0966 ns, load 0.0234 pF)", "",
         "The kit has no one cell of these functions. Kit: the cell's logic (`function` of our Liberty) mapped by",
         "Yosys (`synth; abc -liberty` with the kit's `sg13g2_stdcell_typ_1p20V_25C.lib`), timed by OpenSTA on the",
         "same Liberty (inputs ramped with the common slew, each output loaded with the common load): the worst",
         "arrival of the evaluate edge at any output. Ours: worst arc from our benches on the kpex netlist.", "",
         "| cell | area um2 | eval | eval delay ps | kit cells (Yosys/abc) | kit area um2 | kit eval delay ps | area ratio | delay ratio |",
         "|---|---|---|---|---|---|---|---|---|"]
    for name, r in rows:
        s = _summary(r)
        k = mapped_kit_timing(r["info"], slew, load, work / "kit_mapped")
        kit_cells = " + ".join(c + (f" x{n}" if n > 1 else "") for c, n in k["cells"])
        d_kit = max(k["arrivals"].values())      # ns, as the kit's Liberty
        L.append(f"| {name} | {r['info']['area']:.3f} | {s['eval']} | {s['d_eval'] * 1e3:.1f} | {kit_cells} | "
                 f"{k['area']:.3f} | {d_kit * 1e3:.1f} | {r['info']['area'] / k['area']:.2f} | "
                 f"{s['d_eval'] / d_kit:.2f} |")
    return L


def _fit_slope(xs, ys) -> tuple[float, float]:
    n = len(xs)
    mx, my = sum(xs) / n, sum(ys) / n
    sxx = sum((x - mx) ** 2 for x in xs)
    slope = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sxx
    return slope, my - slope * mx


def logical_effort(entries: dict, common: dict, out: Path) -> dict:
    """entries: name -> characterise() entry; common: name -> result at COMMON.
    Delay (mean of rise and fall, 50 %) against electrical fanout h = C_load / C_in
    at input slew 0.0966 ns; g = slope / slope of the inverter."""
    jobs, owners = [], []
    c = sim.corner("typ")
    for name, r in common.items():
        caps = ch.pin_caps(r)
        net = Path(out) / "pex" / name / f"{name}.pex.spice"
        for e in r["arcs"]:
            cin = sum(caps[e["related"]]) / 2
            pts = [(ch.COMMON[0], round(h * cin, 6)) for h in LE_FANOUTS]
            jobs.append((ch._job_arc, (name, str(net), asdict(c),
                                       (e["related"], e["output"], tuple(e["side"].items()),
                                        e["out_at_low"], e["out_at_high"]),
                                       pts, r["info"]["outputs"], str(out / "sim"))))
            owners.append((name, e["related"], cin))
    res = ch._run(jobs, sim.cpu_count(), "logical effort", None)
    fits = {}
    for (name, pin, cin), pts in zip(owners, res):
        ys = [(p["rise"]["delay"] + p["fall"]["delay"]) / 2 for p in pts]
        slope, icpt = _fit_slope(list(LE_FANOUTS), ys)
        fits[(name, pin)] = {"slope": slope, "intercept": icpt, "cin": cin}
    return fits


def write_report(path: Path, ours: dict, kit_common: dict, fits: dict, timing: dict, inv: str) -> None:
    L = ["# Characterisation", "",
         "Written by `reskew char --report` from the runs made by this code; re-run it to regenerate.", "",
         "Method: each cell's GDS is extracted with klayout-pex (`kpex --2.5D`, transistors and parasitic",
         "capacitances), and ngspice runs the benches of `reskew/verification/simulate.py` on that netlist,",
         "ports connected by name: linear input ramps whose 20-80 % time is the table's slew, delay 50-50 %,",
         "transition 20-80 % (the kit's Liberty conventions), both output edges of every arc in one run,",
         "energy from each copy's own VDD source, input capacitance from the charge the input edge draws.",
         "Side inputs: every state of the output's other inputs that makes it sensitive to the switching input;",
         "per cell the worst over those states is reported.",
         "", "## Against the nearest kit cell (typ: mos_tt, 1.20 V, 25 C; slew 0.0966 ns, load 0.0234 pF)", "",
         "Per cell the worst (largest) value over its arcs. Evaluation edge: fall for LS and S = 1, rise for HS;",
         "the reset edge is the other one. *kit (ours)* is the kit cell extracted and simulated with exactly the",
         "same benches; *kit (lib)* is the value in the kit's own `sg13g2_stdcell_typ_1p20V_25C.lib` (its leakage",
         "is `cell_leakage_power`, ours the mean over the input states). Energy: drawn from VDD over one rise",
         "plus one fall of the output, load included.", "",
         "| cell | source | area um2 | eval | d_eval ps | t_eval ps | d_reset ps | t_reset ps | Cin fF | leak pW | energy fJ |",
         "|---|---|---|---|---|---|---|---|---|---|---|"]
    for name in sorted(ours):
        r = ours[name]
        s = _summary(r)
        L.append(f"| {name} | ours | {r['info']['area']:.3f} | {s['eval']} | {s['d_eval'] * 1e3:.1f} | "
                 f"{s['t_eval'] * 1e3:.1f} | {s['d_reset'] * 1e3:.1f} | {s['t_reset'] * 1e3:.1f} | "
                 f"{s['cin'] * 1e3:.3f} | {s['leak']:.1f} | {s['energy'] * 1e3:.2f} |")
        kit = ch.nearest_kit_cell(r["info"])
        if kit and kit in kit_common:
            kr = kit_common[kit]
            ks = _summary({**kr, "info": {**kr["info"], "skew": r["info"]["skew"], "s": r["info"]["s"]}})
            L.append(f"| ↳ {kit} | kit (ours) | {kr['info']['area']:.3f} | {ks['eval']} | {ks['d_eval'] * 1e3:.1f} | "
                     f"{ks['t_eval'] * 1e3:.1f} | {ks['d_reset'] * 1e3:.1f} | {ks['t_reset'] * 1e3:.1f} | "
                     f"{ks['cin'] * 1e3:.3f} | {ks['leak']:.1f} | {ks['energy'] * 1e3:.2f} |")
            kl = _kit_lib_summary(kit, s["eval"])
            L.append(f"| ↳ {kit} | kit (lib) | {kl['area']:.3f} | {s['eval']} | {kl['d_eval'] * 1e3:.1f} | "
                     f"{kl['t_eval'] * 1e3:.1f} | {kl['d_reset'] * 1e3:.1f} | {kl['t_reset'] * 1e3:.1f} | "
                     f"{kl['cin'] * 1e3:.3f} | {kl['leak']:.1f} | — |")
        else:
            L.append("| ↳ (no kit cell of this function) | | | | | | | | | | |")
    L += composite_section(ours)
    L += mapped_section(ours, Path("build") / "char")
    noclk = [n for n, r in sorted(ours.items()) if ch.clock_pins(r["info"])
             and not any(e["related"] in ch.clock_pins(r["info"]) for e in r["arcs"])]
    if noclk:
        L += ["", f"**Clocked cells without a clock arc ({len(noclk)}):** {', '.join(noclk)}."]
    L += ["", "## Logical effort of the S = 1 inverter, NAND2 and NOR2", "",
          f"Delay (mean of the rise and fall 50 % delays, input slew 0.0966 ns, typ) against electrical fanout",
          f"h = C_load / C_in for h = {', '.join(map(str, LE_FANOUTS))}, least-squares line per input; g = slope / slope",
          f"of the reference inverter, the kit's `{inv}` (Wp/Wn = 1.12/0.74 = 1.51, our sizing ratio is 1.505),",
          f"extracted and simulated the same way; our own S = 1 inverter is measured against it like the gates.",
          "", "| cell | input | C_in fF | slope ps/h | parasitic ps | g measured | g textbook |", "|---|---|---|---|---|---|---|"]
    inv_fit = [f for (n, _p), f in fits.items() if n == inv]
    inv_slope = inv_fit[0]["slope"] if inv_fit else float("nan")
    for (n, p), f in sorted(fits.items()):
        book = "1" if n == inv or "_inv_" in n else "4/3" if "nand2" in n else "5/3" if "nor2" in n else ""
        L.append(f"| {n} | {p} | {f['cin'] * 1e3:.3f} | {f['slope'] * 1e3:.2f} | {f['intercept'] * 1e3:.1f} | "
                 f"{f['slope'] / inv_slope:.3f} | {book} |")
    L += ["", "## Time", "",
          f"Whole library ({timing['cells']} cells) at {timing['corners']}, no cached results: extraction (unless the",
          f"note says it was cached) + operating points + transient benches, **{timing['seconds']:.0f} s on "
          f"{timing['workers']} processes** ({timing['cpus']} cores, {platform.processor() or platform.machine()}; "
          f"{timing.get('note', '')}).", ""]
    for line in timing.get("extra", []):
        L.append(line)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(L) + "\n")


def _timings(out: Path) -> dict:
    import json

    recs = [json.loads(p.read_text()) for p in sorted((Path(out) / "char").glob("timing_*.json"))]
    two = [r for r in recs if "," in r["corners"] or "slow" in r["corners"] and "typ" in r["corners"]]
    if not two:
        return {"cells": 0, "corners": "typ,slow", "seconds": float("nan"), "workers": 0, "cpus": 0,
                "extra": ["No fresh whole-library run at both corners is recorded under build/char."]}
    now = [r for r in two if not r.get("before")] or two     # "before": a run of an earlier version, listed only
    # the headline: a run that paid for its extractions (the whole cost), then the most cells, the newest
    best = max(now, key=lambda r: ("extraction included" in r.get("note", ""), r["cells"], r["date"]))
    extra = ["All fresh runs recorded (build/char/timing_*.json; CPU = user + system of the whole command, "
             "where measured with /usr/bin/time):", "",
             "| cells | corners | processes | cores visible | wall s | CPU s | date | note |",
             "|---|---|---|---|---|---|---|---|"]
    extra += [f"| {r['cells']} | {r['corners']} | {r['workers']} | {r['cpus']} | {r['seconds']:.0f} | "
              f"{_cpu_text(r)} | {r['date']} | {r.get('note', '')} |" for r in recs]
    extra += ["", _target_line()]
    return {**best, "extra": extra}


def _target_line() -> str:
    """Issue 4's target, as benches/char_time.py measured it (a time is a bench's figure, never a
    test's; a miss is a row of reports/unmet.md)."""
    import yaml

    f = Path(__file__).resolve().parents[1] / "benches" / "char_time.result.yaml"
    if not f.is_file():
        return "Target (the whole library at both corners in under 20 minutes on 2 cores): not measured yet (benches/char_time.py)."
    r = yaml.safe_load(f.read_text())
    verdict = "met" if r["measured_s"] < r["target_s"] else "NOT met (a row of reports/unmet.md)"
    return (f"Target: the whole library at both corners in under {r['target_s'] / 60:g} minutes on 2 cores: **{verdict}**: "
            f"{r['measured_s']:.0f} s on {r['cores']} cores, {r.get('cpu_seconds', float('nan')):.0f} CPU-s, "
            f"{r['date']} (`benches/char_time.py`, `benches/char_time.result.yaml`).")


def run_report(set_path, rules_path, out: Path, report: Path, echo=print) -> Path:
    timing = _timings(out)
    cells = ch.built_cells(set_path, rules_path, out)
    c = sim.corner("typ")
    ours = ch.characterise(cells, [c], out, echo=echo)[c.tag]
    kit_names = sorted({k for k in (ch.nearest_kit_cell(x["info"]) for x in cells) if k})
    inv = "sg13g2_inv_1"
    # the reference inverter once, also when it is some cell's nearest kit cell (a cell twice in one
    # extraction would be two batches writing the same run folder)
    kit_entries = [ch.kit_cell_entry(n, out) for n in sorted(set(kit_names) | {inv})]
    kit_common = ch.characterise(kit_entries, [c], out, points=[ch.COMMON], echo=echo)[c.tag]
    le_common = {n: ours[n] for n in ("rsm_inv_s1_x1", "rsm_nand2_s1_x1", "rsm_nor2_s1_x1") if n in ours}
    le_common.update({n: kit_common[n] for n in ("sg13g2_nand2_1", "sg13g2_nor2_1", inv) if n in kit_common})
    fits = logical_effort({}, le_common, out)
    write_report(report, ours, kit_common, fits, timing, inv)
    return report
