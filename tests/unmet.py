"""reports/unmet.md, the one list of figures not met today: read it, and measure each figure.

Each row names a figure, its target, the measured value, where it is measured and the issue it belongs
to.  `missed_*` functions return, for one family of figures, {figure: measured text} of the figures
that miss their target now; tests/test_unmet.py compares them with the list (conftest prints it)."""

from __future__ import annotations

import re
from pathlib import Path

from reskew.netlist.topology import CLOCK_PINS

ROOT = Path(__file__).resolve().parents[1]
UNMET = ROOT / "reports" / "unmet.md"
COLUMNS = ("figure", "target", "measured", "where measured", "issue")


def read_rows(text: str) -> dict[str, dict]:
    """figure -> its row (a dict over COLUMNS), from the first Markdown table of `text`."""
    lines = [l.strip() for l in text.splitlines() if l.strip().startswith("|")]
    if len(lines) < 2:
        raise ValueError("no table")
    head = [c.strip() for c in lines[0].strip("|").split("|")]
    if tuple(head) != COLUMNS:
        raise ValueError(f"columns {head}, expected {list(COLUMNS)}")
    rows = {}
    for line in lines[2:]:
        cells = [c.strip() for c in line.strip("|").split("|")]
        if len(cells) != len(COLUMNS) or not all(cells):
            raise ValueError(f"row with an empty or missing column: {line}")
        row = dict(zip(COLUMNS, cells))
        if row["figure"] in rows:
            raise ValueError(f"figure listed twice: {row['figure']}")
        rows[row["figure"]] = row
    return rows


def unmet_rows() -> dict[str, dict]:
    return read_rows(UNMET.read_text())


def compare(listed: dict[str, dict], missed: dict[str, str], family: str, same=None) -> list[str]:
    """Problems of one family of figures (names starting with `family`): a missed figure not listed, a
    listed one that is met, a listed value other than the measured one (`same(listed, measured)`,
    default: equal text)."""
    same = same or (lambda a, b: a == b)
    mine = {f: r for f, r in listed.items() if f.startswith(family)}
    problems = [f"missed but not listed: {f} (measured {v})" for f, v in missed.items() if f not in mine]
    problems += [f"listed but met: {f} (listed {r['measured']})" for f, r in mine.items() if f not in missed]
    problems += [f"{f}: listed {mine[f]['measured']}, measured {v}" for f, v in missed.items()
                 if f in mine and not same(mine[f]["measured"], v)]
    return problems


# ---- the families ------------------------------------------------------------------------------------

WIDTH = "width "


def missed_widths(rows) -> dict[str, str]:
    """Issue 3's width targets over the sign-off's rows (verification.signoff.width_misses)."""
    from reskew.verification.signoff import width_misses

    return {f"{WIDTH}{m.cell}": f"{m.sites} sites" for m in width_misses(rows)}


BLOCK_SLACK = "all-cells block worst slack"


def missed_block_slack(run) -> dict[str, str]:
    """The all-cells block's worst slack at each corner against its clock (target: not negative)."""
    out = {}
    for corner in ("typ", "slow"):
        slack = run.sta[corner]["slack"]
        if slack < 0:
            out[f"{BLOCK_SLACK}, {corner}"] = f"{slack:.3f} ns"
    return out


def same_slack(listed: str, measured: str, tolerance_ns: float = 0.05) -> bool:
    """A listed slack agrees with the run's within `tolerance_ns` (both written as '<x> ns')."""
    def value(text):
        m = re.fullmatch(r"(-?[0-9.]+) ns", text.strip())
        return float(m.group(1)) if m else None

    a, b = value(listed), value(measured)
    return a is not None and b is not None and abs(round((a - b) * 1000)) <= round(tolerance_ns * 1000)  # in ps


# Figures measured by a bench (speed is never asserted in a test): name -> (result file, cores the
# target is stated for, or None for any).  Each result file holds target_s, measured_s and cores.
BENCHES = {
    "time: all-cells block flow": ("benches/block_time.result.yaml", 2),
    "time: whole-library characterisation": ("benches/char_time.result.yaml", 2),
    "time: reskew synth of one cell": ("benches/synth_time.result.yaml", None),
    "time: generating the 20 NAND2/NOR2 cells": ("benches/generation_time.result.yaml", None),
}
BENCH = "time: "


def bench_result(path: str) -> dict:
    import yaml

    f = ROOT / path
    if not f.is_file():
        raise FileNotFoundError(f"{path} missing: run its bench (benches/{Path(path).name.split('.')[0]}.py)")
    return yaml.safe_load(f.read_text())


def missed_benches(results: dict[str, dict] | None = None) -> dict[str, str]:
    """Figures of the bench results whose measured time is not under the target.  A result measured
    on other cores than its target names is refused (it says nothing about the target)."""
    out = {}
    for figure, (path, cores) in BENCHES.items():
        r = (results or {}).get(figure) or bench_result(path)
        if cores is not None and r["cores"] != cores:
            raise ValueError(f"{path}: measured on {r['cores']} cores, the target is for {cores}: "
                             f"run the bench under taskset with {cores} cores")
        if not r["measured_s"] < r["target_s"]:
            out[figure] = f"{r['measured_s']:g} s"
    return out


PG4_X2 = "pg4 x2 cells in cells_pg4.toml"


def missed_pg4_x2() -> dict[str, str]:
    """Issue 7 asks for the radix-4 P/G blocks at x1 and x2 (LS and HS, S = 2 and 3: four x2 cells)."""
    from reskew.library import load_set

    x2 = [r for r in load_set(ROOT / "cells_pg4.toml") if r.function == "pg4" and r.drive == 2]
    return {} if len(x2) >= 4 else {PG4_X2: f"{len(x2)} of 4"}


CLOCK_ARCS = "clocked cells with a clock arc in the typ Liberty"


def missed_clock_arcs() -> dict[str, str]:
    """Issue 15: every clocked cell has a CLK -> Y (LS) or CLKN -> Y (HS) timing arc."""
    from reskew.char import library_name
    from reskew.library import load_set
    from reskew.synth import cell_name_for
    from reskew.verification.resim import cell_blocks
    from reskew.verification.simulate import corner

    clocked = [cell_name_for(r) for r in load_set() if r.clocked]
    blocks = cell_blocks((ROOT / "lib" / f"{library_name(corner('typ'))}.lib").read_text())
    with_arc = [n for n in clocked if re.search(r'related_pin : "CLKN?"', blocks[n])]
    return {} if len(with_arc) == len(clocked) else {CLOCK_ARCS: f"{len(with_arc)} of {len(clocked)}"}


# ---- skew reached, input capacitance in order, widths against the S = 1 sibling and the bound ----

SKEW = "skew not reached: "


def missed_skews(built) -> dict[str, str]:
    """Cells whose drawing does not reach their S (a reset device drawn wider than its
    equivalent-inverter width beyond the grid, e.g. held at the kit's minimum width)."""
    from reskew.verification.devices import skew_reached

    out = {}
    for b in built:
        reached = skew_reached(b.spec, b.placement.drawn, GRID_UM)
        if reached is not None and reached < b.spec.s:
            out[f"{SKEW}{b.name}"] = f"S = {reached:.2f}"
    return out


GRID_UM = 0.005
SIBLING = "wider than its S = 1 sibling: "


def missed_sibling_widths(rows) -> dict[str, str]:
    from reskew.verification.signoff import sibling_width_misses

    return {f"{SIBLING}{c}": f"{sites} sites (S = 1: {sib} sites)" for c, sites, sib in sibling_width_misses(rows)}


BOUND = "wider than its column bound: "


def missed_column_bounds(rows) -> dict[str, str]:
    from reskew.verification.signoff import column_bound_misses

    return {f"{BOUND}{c}": f"{w / 1000:.2f} um (bound {b / 1000:.2f} um)" for c, w, b in column_bound_misses(rows)}


CIN = "input capacitance not ordered: "


def pin_capacitances(lib_text: str) -> dict[str, dict[str, float]]:
    """cell -> {input pin: capacitance pF}, from a Liberty text (a pin without one: 0)."""
    from reskew.verification.resim import input_capacitances

    return input_capacitances(lib_text)


def chains(names) -> list[tuple[str, list[str]]]:
    """The cells that must be ordered by input capacitance: per function, drive and skew,
    s1 > <skew>2 > <skew>3 (and <skew>2c > <skew>3c), each name present in `names`."""
    out = []
    by = {}
    for n in names:
        _, fn, variant, drive = n.split("_")
        by.setdefault((fn, drive), set()).add(variant)
    for (fn, drive), variants in sorted(by.items()):
        for skew in ("ls", "hs"):
            for clk in ("", "c"):
                order = ([] if clk else ["s1"]) + [f"{skew}2{clk}", f"{skew}3{clk}"]
                present = [v for v in order if v in variants]
                if len(present) > 1:
                    out.append((f"{fn} {drive} {skew}{'c' if clk else ''}",
                                [f"rsm_{fn}_{v}_{drive}" for v in present]))
    return out


def missed_cin_order(caps: dict, built: dict) -> dict[str, str]:
    """Chains (chains()) in which some data input's capacitance does not fall strictly from S = 1
    to S = 2 to S = 3, from the committed typ Liberty; with each cell's reset widths planned/drawn.
    (A clock pin's precharge devices are the same at every S: it is not a skewed input.)"""
    from reskew.placement.euler import drawn_widths

    out = {}
    for label, cells in chains([c for c in caps if c in built]):
        pins = [p for p in caps[cells[0]] if p not in CLOCK_PINS]
        bad = [p for p in pins if not all(caps[a][p] > caps[b][p] for a, b in zip(cells, cells[1:]))]
        if not bad:
            continue
        text = "; ".join(f"{p}: " + " > ".join(f"{c.split('_')[2]} {caps[c][p] * 1000:.3f}" for c in cells) + " fF"
                         for p in bad)
        widths = []
        for c in cells:
            drawn = drawn_widths(built[c].placement.drawn)
            reset = [d for d in built[c].spec.devices if d.role == "reset"]
            if reset:
                widths.append(f"{c.split('_')[2]} " + ", ".join(
                    f"{d.name} {d.width:.3f}/{drawn[d.name][0]:.3f}" for d in reset[:2]))
        out[f"{CIN}{label}"] = text + (f" (reset W planned/drawn um: {'; '.join(widths)})" if widths else "")
    return out


# ---- the clocked foot's cost ----------------------------------------------------------------

FOOT = "clocked evaluate delay over the unclocked cell: "


def evaluate_delays(lib_text: str) -> dict[str, dict[str, float]]:
    """cell -> {data input: its evaluate-edge delay (ns) at the common point}, for every skewed cell
    of a Liberty text (LS: cell_fall, HS: cell_rise; index [1][1] is slew 0.0966 ns, load 0.0234 pF):
    the greatest over the input's timing groups (its side states, as STA takes them); a clocked
    cell's clock arc is left out."""
    from reskew.verification.resim import _values, cell_blocks, timing_groups

    out = {}
    for cell, block in cell_blocks(lib_text).items():
        variant = cell.split("_")[2]
        if variant[:2] not in ("ls", "hs"):
            continue
        kind = "cell_fall" if variant.startswith("ls") else "cell_rise"
        delays: dict[str, float] = {}
        for g in timing_groups(block):
            if g["related"] not in CLOCK_PINS:
                v = _values(g["text"], kind, 1, 1)
                delays[g["related"]] = max(delays.get(g["related"], v), v)
        out[cell] = delays
    return out


def foot_delay_misses(clocked: dict, plain: dict) -> dict[str, str]:
    """Clocked cells whose worst evaluate-edge delay exceeds FOOT_DELAY_LIMIT x that of the
    unclocked cell of the same function, S and drive (rsm_nand2_ls2c_x1 -> rsm_nand2_ls2_x1)."""
    from reskew.netlist.sizing import FOOT_DELAY_LIMIT

    out = {}
    for cell, delays in sorted(clocked.items()):
        sibling = re.sub(r"c_x(\d)$", r"_x\1", cell)
        ours, theirs = max(delays.values()), max(plain[sibling].values())
        if ours > FOOT_DELAY_LIMIT * theirs:
            out[f"{FOOT}{cell}"] = f"{ours / theirs:.3f} ({ours * 1000:.1f} / {theirs * 1000:.1f} ps)"
    return out


def missed_foot_delays() -> dict[str, str]:
    """From the committed typ Liberty: every clocked cell of cells.toml against its sibling."""
    from reskew.char import library_name
    from reskew.library import load_set
    from reskew.synth import cell_name_for
    from reskew.verification.simulate import corner

    delays = evaluate_delays((ROOT / "lib" / f"{library_name(corner('typ'))}.lib").read_text())
    clocked = {cell_name_for(r): delays[cell_name_for(r)] for r in load_set() if r.clocked}
    return foot_delay_misses(clocked, delays)


def same_ratio(listed: str, measured: str) -> bool:
    """A listed ratio agrees with the measured one to its last printed digit."""
    return listed.split()[0] == measured.split()[0]


FAMILIES = (WIDTH, BLOCK_SLACK, BENCH, PG4_X2, CLOCK_ARCS, SKEW, SIBLING, BOUND, CIN, FOOT)


# ---- the 16-bit adders ------------------------------------------------------------------------------

ADDERS = "adder16 radix-2 MS-CMOS: "


def missed_adders(evaluate_ns: float, kit_worst_ns: float, area_um2: float, kit_area_um2: float) -> dict[str, str]:
    """Our adder against the kit's, from one run of both (reskew.flows.adders): the evaluate path at typ
    at most EVALUATE_RATIO x the kit adder's worst path, the cell area at most AREA_RATIO x its area."""
    from reskew.flows.adders import AREA_RATIO, EVALUATE_RATIO

    out = {}
    if not kit_worst_ns > 0 or not kit_area_um2 > 0:
        raise ValueError(f"the kit adder's figures are no measurement: {kit_worst_ns} ns, {kit_area_um2} µm²")
    delay = evaluate_ns / kit_worst_ns
    if delay > EVALUATE_RATIO:
        out[f"{ADDERS}evaluate path over the kit adder's worst path, typ"] = \
            f"{delay:.3f} ({evaluate_ns:.3f} / {kit_worst_ns:.3f} ns)"
    area = area_um2 / kit_area_um2
    if area > AREA_RATIO:
        out[f"{ADDERS}cell area over the kit adder's"] = f"{area:.3f} ({area_um2:.1f} / {kit_area_um2:.1f} µm²)"
    return out


def same_ratio_within(listed: str, measured: str, tolerance: float = 0.02) -> bool:
    """Two ratios written first in their text agree within `tolerance` (a routed block moves with the
    router's thread count)."""
    try:
        return round(abs(float(listed.split()[0]) - float(measured.split()[0])) * 1000) <= round(tolerance * 1000)
    except ValueError:
        return False


FAMILIES = FAMILIES + (ADDERS,)


# ---- the 16-bit adders after extraction ------------------------------------------------------------

ADDERS_PEX = "adder16 radix-2 MS-CMOS after extraction: "
PEX_REPORT = ROOT / "reports" / "adders_pex.json"


def missed_adders_pex(summary: dict) -> dict[str, str]:
    """The four targets of the extracted adders (reskew.flows.adders_pex), from one run's summary
    (reports/adders_pex.json): each ratio recomputed from the figures, not read from the summary."""
    import math

    from reskew.flows.adders_pex import ENERGY_RATIO, EVALUATE_RATIO_PEX, LEAKAGE_RATIO

    f = summary["figures"]
    pairs = {"evaluate": ("ms.evaluate.worst_ns", "kit.vector.worst_ns"),
             "energy": ("ms.random.op_fj", "kit.row.op_fj"),
             "leakage": ("ms.standby.mean_nw", "kit.standby.mean_nw")}
    values = {k: (f[a], f[b]) for k, (a, b) in pairs.items()}
    precharge = summary["conditions"]["precharge_ns"]
    numbers = [x for ab in values.values() for x in ab] + [f["ms.reset.worst_ns"], precharge]
    if not all(isinstance(x, (int, float)) and math.isfinite(x) and x > 0 for x in numbers):
        raise ValueError(f"the extracted adders' figures are no measurement: {numbers}")
    out = {}
    targets = {"evaluate": (EVALUATE_RATIO_PEX, "evaluate delay over the kit adder's worst case", "ns", "{:.3f}"),
               "energy": (ENERGY_RATIO, "energy per operation over the kit adder's random-pair figure", "fJ",
                          "{:.1f}"),
               "leakage": (LEAKAGE_RATIO, "evaluate-true standby leakage over the kit adder's", "nW", "{:.2f}")}
    for k, (limit, name, unit, fmt) in targets.items():
        ours, kit = values[k]
        if ours / kit > limit:
            out[f"{ADDERS_PEX}{name}"] = (f"{ours / kit:.3f} ({fmt.format(ours)} / {fmt.format(kit)} {unit})")
    if f["ms.reset.worst_ns"] > precharge:
        out[f"{ADDERS_PEX}reset wave over the precharge half-cycle"] = \
            f"{f['ms.reset.worst_ns']:.3f} ns (half-cycle {precharge:g} ns)"
    return out


FAMILIES = FAMILIES + (ADDERS_PEX,)


# ---- the fixed list of faults -------------------------------------------------------------------------

FAULTS = "fault escapes its check: "


def fault_family(fault: str) -> str:
    """The figures of one fault of tests/faults/faults.toml."""
    return f"{FAULTS}{fault} on "


def fault_figure(fault: str, cell: str, check: str) -> str:
    """One (fault, cell, check) that did not catch it (tests/test_faults.py measures them)."""
    return f"{fault_family(fault)}{cell} ({check})"


FAMILIES = FAMILIES + (FAULTS,)


# ---- deliverables of the specification that are not built ----------------------------------------

NOT_BUILT = "not built: "
# The proof: 16-bit lookahead adders of both radices from the cells, placed and routed, each compared
# after extraction with the same function mapped by Yosys onto sg13g2_stdcell.
PROOF_ADDER_RADICES = (2, 4)


def missed_adders_built(built_radices=None) -> dict[str, str]:
    """The proof's adders that no flow builds: each radix against the one the adder netlist
    writes (reskew.flows.adder_netlist.RADIX, the only MS-CMOS adder `make adders` and
    `make adders-pex` run)."""
    from reskew.flows import adder_netlist as AN

    built = {AN.RADIX} if built_radices is None else set(built_radices)
    have = ", ".join(f"radix-{r}" for r in sorted(built)) or "none"
    return {f"{NOT_BUILT}16-bit radix-{r} MS-CMOS lookahead adder": f"not built (the adder flows build {have} only)"
            for r in PROOF_ADDER_RADICES if r not in built}


FAMILIES = FAMILIES + (NOT_BUILT,)
