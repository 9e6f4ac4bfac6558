"""Verify a whole cell set and write reports/cells.md.

Builds every cell (timing each), checks them with the kit's DRC alone and
in the abutment arrays (one KLayout run for all), and with the kit's LVS
deck, each cell in its port-order harness (verification.lvs: KLayout processes
in parallel, each running the deck for its share of the cells).
"""

from __future__ import annotations

import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from ..library import load_set
from ..netlist.topology import CLOCK_PINS
from ..rules import load_rules
from .arrays import build_chip, write_chip
from .drc import attribute, run_drc
from .kit import pdk_root
from .lvs import LvsJob, run_lvs_many
from .devices import column_bound_um
from .simulate import cpu_count


@dataclass
class CellRow:
    name: str
    function: str
    drive: int
    width_nm: int
    height_nm: int
    devices: list
    notes: tuple
    seconds: float
    drc: dict = field(default_factory=dict)
    lvs: str = "not run"
    lvs_ok: bool = False
    variant: str = ""            # s1, ls2, hs3c, ...
    planned: dict = field(default_factory=dict)    # sized device -> planned width µm
    column_bound_nm: int = 0     # the column width bound (verification.devices.column_bound_um)


@dataclass
class LibraryResult:
    rows: list
    arrays: dict
    seconds_total: float

    @property
    def clean(self) -> bool:
        return all(not r.drc and r.lvs_ok for r in self.rows) and not any(self.arrays.values())


def kit_cell_sizes() -> dict[str, tuple[float, float]]:
    lef = (pdk_root() / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef").read_text()
    return {m.group(1): (float(m.group(2)), float(m.group(3)))
            for m in re.finditer(r"MACRO (\S+).*?SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", lef, re.S)}


# The nearest sg13g2_stdcell cell per function (None: the kit has none).
KIT_EQUIVALENT = {
    "inv": "inv", "nand2": "nand2", "nor2": "nor2", "nand3": "nand3", "nand4": "nand4", "nor3": "nor3",
    "aoi21": "a21oi", "oai21": "o21ai", "aoi22": "a22oi", "oai22": None, "pg2": None,
}


# Functions the kit has no one cell for: the kit cells that build the same
# function (NOR6 = !(A+B+C) AND !(D+E+F): two nor3_1 and an and2_1; the
# issue's nor3_1 x2 + nand2_1 gives the complement, OR6, at the same count).
KIT_COMPOSITE = {
    "nor6": ("sg13g2_nor3_1", "sg13g2_nor3_1", "sg13g2_and2_1"),
    # pg4: what Yosys maps the logic to (`synth; abc -liberty` on the kit's typ Liberty,
    # charreport.mapped_kit_timing; keyed by function and skew: LS and HS differ)
    "pg4_ls": ("sg13g2_a21o_1", "sg13g2_a221oi_1", "sg13g2_and3_1", "sg13g2_nand2_1"),
    "pg4_hs": ("sg13g2_nand2b_1", "sg13g2_nand3_1", "sg13g2_nor4_1", "sg13g2_o21ai_1", "sg13g2_or4_1"),
}


def composite_key(function: str, cell: str) -> str:
    """KIT_COMPOSITE's key of a cell: function_skew where the skews map differently."""
    skew = "hs" if "_hs" in cell else "ls"
    return f"{function}_{skew}" if f"{function}_{skew}" in KIT_COMPOSITE else function


def kit_alternative(function: str, drive: int, sizes: dict) -> tuple[str, float] | None:
    """(label, area µm²) of the nearest kit cell, or of the kit cells that build the function."""
    if function in KIT_COMPOSITE:
        parts = KIT_COMPOSITE[function]
        if all(p in sizes for p in parts):
            counts = {p: parts.count(p) for p in dict.fromkeys(parts)}
            label = " + ".join(f"{p}" + (f" x{n}" if n > 1 else "") for p, n in counts.items())
            return label, sum(sizes[p][0] * sizes[p][1] for p in parts)
        return None
    name = nearest_kit_cell(function, drive, sizes)
    return (name, sizes[name][0] * sizes[name][1]) if name else None


def nearest_kit_cell(function: str, drive: int, sizes: dict) -> str | None:
    base = KIT_EQUIVALENT.get(function)
    if base is None:
        return None
    for d in (drive, 1):
        if f"sg13g2_{base}_{d}" in sizes:
            return f"sg13g2_{base}_{d}"
    return None


def width_reason(row) -> str:
    """What sets the cell's width, from its placement notes."""
    reasons = [n for n in row.notes if n.startswith(("folded", "no common Euler"))]
    if any(role == "precharge" for *_, role in row.devices):
        reasons.append("two precharge gates (stack of two, longer L) beside the logic gates")
    feet = sum(1 for *_, role in row.devices if role == "foot")
    if feet:
        reasons.append(f"the clocked foot's {feet} finger(s) in their own gate columns")
    return "; ".join(reasons) if reasons else "contacted gate pitch (Gat_a1 + 2 Cnt_f + Cnt_a) per gate plus the output bar"


def variant_of(cell: str) -> str:
    """'ls3' of rsm_nand2_ls3_x1, 's1' of rsm_nand2_s1_x1, 'hs2c' of rsm_nor2_hs2c_x2."""
    return cell.split("_")[-2]


def build_all(set_path, rules_path, out: Path):
    """Build every cell of the set (a cell built before comes from synth's cache) and
    write its GDS and CDL; files: (cell, GDS, CDL, declared port order)."""
    from ..synth import build_request, write

    table = load_rules(rules_path)
    rows, files = [], []
    for req in load_set(set_path):
        t0 = time.perf_counter()
        b = build_request(req, table)
        roles = {d.name: d.role for d in b.spec.devices}
        gds, cdl = write(b, out)
        seconds = time.perf_counter() - t0
        rows.append(CellRow(b.name, req.function, req.drive, b.geometry.width, b.geometry.height,
                            [(c[0], c[1], c[2], c[5], c[6], roles.get(c[0].split("_")[0], ""))
                             for c in b.placement.drawn],
                            b.placement.notes + b.spec.notes, seconds,
                            variant=variant_of(b.name), planned={d.name: d.width for d in b.spec.devices},
                            column_bound_nm=round(column_bound_um(b.spec, b.placement, table) * 1000)))
        files.append((b.name, gds, cdl, b.spec.ports))
    return rows, files


# Our single-height cells put beside the double-height ones when the set has none of its own.
NEIGHBOUR_REQUESTS = (("nand2", "ls", 1, 1), ("nor2", "ls", 2, 1))


def _single_neighbours(rows, rules_path, out: Path) -> list[Path]:
    if not any(r.height_nm > 3780 for r in rows) or any(r.height_nm <= 3780 for r in rows):
        return []
    from ..synth import build, write

    table = load_rules(rules_path)
    return [write(build(*req, rules=table), out)[0] for req in NEIGHBOUR_REQUESTS]


def verify_library(set_path=None, rules_path=None, out: Path = Path("build"), report: Path | None = None,
                   echo=print, liberty: Path | None = None) -> LibraryResult:
    """liberty: the typ Liberty the report's Cin column reads (default: the library's, lib/)."""
    t_start = time.perf_counter()
    rows, files = build_all(set_path, rules_path, out)
    echo(f"built {len(rows)} cells in {sum(r.seconds for r in rows):.2f} s")
    chip = build_chip([f[1] for f in files], arrays=True,
                      single_neighbours=_single_neighbours(rows, rules_path, out))
    chip_gds = write_chip(chip, out / "verify" / "drc" / "chip.gds")
    echo("kit DRC on every cell alone and in the abutment arrays ...")
    markers = run_drc(chip_gds, chip_gds.parent, chip.top.name)
    per_region = attribute(markers, chip.regions)
    by_name = {r.name: r for r in rows}
    arrays = {}
    for label, counts in per_region.items():
        if label in by_name:
            by_name[label].drc = dict(counts)
        else:
            arrays[label] = dict(counts)
    echo(f"kit LVS on {len(files)} cells, each in its port-order harness ...")
    results = run_lvs_many([LvsJob(name, gds, cdl, ports) for name, gds, cdl, ports in files],
                           out / "verify" / "lvs", workers=cpu_count())
    for res in results:
        by_name[res.cell].lvs = res.detail
        by_name[res.cell].lvs_ok = res.passed
    result = LibraryResult(rows, arrays, time.perf_counter() - t_start)
    for r in rows:
        echo(f"  {r.name:22} DRC {'clean' if not r.drc else r.drc}  LVS {r.lvs}")
    for label, counts in arrays.items():
        echo(f"  {label:40} DRC {'clean' if not counts else counts}")
    if report:
        from ..char import LIB_DIR, library_name
        from .simulate import corner

        write_report(result, report, liberty or LIB_DIR / f"{library_name(corner('typ'))}.lib")
        echo(f"report written to {report}")
    return result


@dataclass(frozen=True)
class WidthMiss:
    cell: str
    sites: int
    kit_cell: str
    kit_sites: int
    allowed: int
    reason: str


def width_misses(rows, kit=None) -> list[WidthMiss]:
    """x1 cells wider than the width target: S = 1 no wider than the nearest kit x1 cell, S = 2/3 at
    most one site wider (reports/cells.md lists them; reports/unmet.md carries each as a row)."""
    kit = kit if kit is not None else kit_cell_sizes()
    site_um = load_rules().site_width
    out = []
    for r in rows:
        kname = nearest_kit_cell(r.function, r.drive, kit)
        if not kname or r.drive != 1 or not kname.endswith("_1"):
            continue
        kit_sites = round(kit[kname][0] / site_um)
        allowed = kit_sites + (0 if "_s1_" in r.name else 1)
        sites = round(r.width_nm / 1000 / site_um)
        if sites > allowed:
            out.append(WidthMiss(r.name, sites, kname, kit_sites, allowed, width_reason(r)))
    return out


def sibling_width_misses(rows) -> list[tuple[str, int, int]]:
    """Issue 14: every S = 2/3 x1 cell no wider than its S = 1 sibling: (cell, sites, sibling's sites)."""
    by_name = {r.name: r for r in rows}
    site = round(load_rules().site_width * 1000)
    out = []
    for r in rows:
        if r.drive != 1 or r.variant in ("s1",) or r.variant.endswith("c"):
            continue
        sibling = by_name.get(r.name.replace(f"_{r.variant}_", "_s1_"))
        if sibling and r.width_nm > sibling.width_nm:
            out.append((r.name, r.width_nm // site, sibling.width_nm // site))
    return out


def column_bound_misses(rows) -> list[tuple[str, int, int]]:
    """Issue 14: no cell wider than its column bound: (cell, width nm, bound nm)."""
    return [(r.name, r.width_nm, r.column_bound_nm) for r in rows if r.width_nm > r.column_bound_nm]


def cin_ratios(caps: dict, names) -> dict[str, float]:
    """cell -> its mean data-input capacitance over its S = 1 sibling's (committed typ Liberty);
    cells without a sibling or a Liberty entry are left out."""
    def mean(cell):
        v = [c for p, c in caps[cell].items() if p not in CLOCK_PINS]
        return sum(v) / len(v)

    out = {}
    for n in names:
        sibling = n.replace(f"_{variant_of(n)}_", "_s1_")
        if n in caps and sibling in caps and mean(sibling) > 0:
            out[n] = mean(n) / mean(sibling)
    return out


def reset_widths(row) -> str:
    """'planned/drawn' of the cell's reset devices (µm, drawn summed over fingers and rows)."""
    drawn: dict[str, float] = {}
    for name, _, _, w, _, role in row.devices:
        if role == "reset":
            base = name.split("_")[0]
            drawn[base] = drawn.get(base, 0.0) + w
    pairs = dict.fromkeys(f"{row.planned[d]:.3f}/{w:.3f}" for d, w in drawn.items())
    return ", ".join(pairs) or "–"


def write_report(result: LibraryResult, path: Path, liberty: Path | None = None) -> None:
    """liberty: the typ Liberty whose input capacitances give the Cin column (None: the column says so)."""
    from .resim import input_capacitances

    caps = input_capacitances(liberty.read_text()) if liberty and liberty.is_file() else {}
    ratios = cin_ratios(caps, [r.name for r in result.rows])
    kit = kit_cell_sizes()
    lines = ["# Cells", "",
             (f"Generated by `reskew verify --report {path}` (run by `make lib`). Widths in 0.48 µm sites;"
              if Path(path).name == "cells.md" else
              f"Generated by `reskew verify --set <set> --report {path}`. Widths in 0.48 µm sites;"),
             "area against the nearest kit cell (`sg13g2_<function>_<drive>`). DRC: the kit's `run_drc.py --no_density`",
             "on the cell alone; LVS: the kit's deck (deep mode) against our CDL, the cell in its port-order harness.",
             "Reset W: the reset",
             "devices' planned/drawn total width (µm; drawn summed over fingers and rows). Cin/S=1: mean data-input",
             "capacitance over the S = 1 sibling's, from " + (f"`{liberty.name}`" if caps else "no Liberty (not characterised)")
             + ".", "",
             "| cell | sites | µm² | nearest kit cell | kit µm² | ratio | reset W planned/drawn | Cin/S=1 | "
             "transistors (W µm per finger) | DRC | LVS | gen s |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    misses = [f"| {m.cell} | {m.sites} | {m.kit_cell} {m.kit_sites} | +{m.sites - m.allowed} | {m.reason} |"
              for m in width_misses(result.rows, kit)]
    for r in result.rows:
        area = r.width_nm * r.height_nm / 1e6
        kname = nearest_kit_cell(r.function, r.drive, kit)
        alternative = kit_alternative(composite_key(r.function, r.name), r.drive, kit)
        if kname:
            kw, kh = kit[kname]
            kit_cols = f"{kname} | {kw * kh:.3f} | {area / (kw * kh):.2f}"
        elif alternative:
            kw = None
            kit_cols = f"{alternative[0]} | {alternative[1]:.3f} | {area / alternative[1]:.2f}"
        else:
            kw = None
            kit_cols = "none in the kit | – | –"
        devs = ", ".join(f"{k}:{g}={w:.3f}" + (f"/L{ln:.2f}" if role == "precharge" else "")
                         for _, k, g, w, ln, role in r.devices)
        drc = "0 errors" if not r.drc else " ".join(f"{k}:{v}" for k, v in r.drc.items())
        cin = f"{ratios[r.name]:.3f}" if r.name in ratios else "–"
        lines.append(f"| {r.name} | {r.width_nm // 480} | {area:.3f} | {kit_cols} | {reset_widths(r)} | {cin} | "
                     f"{devs} | {drc} | "
                     f"{'PASS' if r.lvs_ok else 'FAIL: ' + r.lvs} | {r.seconds:.3f} |")
    lines += ["", "## Width targets missed", "",
              "Target: S = 1 x1 cells no wider than the nearest kit x1 cell, S = 2/3 x1 at most one site wider.",
              "Our x1 devices follow the equivalent-inverter method (unit nmos 0.40 µm, pmos x ratio; a stack of k",
              "devices is k units wide); the kit's x1 cells use 0.74/1.12 µm whatever the stack, so deep stacks",
              "exceed our row's diffusion budget (n 0.96 µm, p 1.225 µm, set by the fixed NWell edge) and fold.", "",
              "| cell | sites | kit x1 sites | over target | what sets the width |", "|---|---|---|---|---|"]
    lines += misses or ["| (none) | | | | |"]
    lines += ["", "## Abutment arrays (kit DRC)", "", "| array | result |", "|---|---|"]
    for label, counts in result.arrays.items():
        lines.append(f"| {label} | {'0 errors' if not counts else counts} |")
    notes = [(r.name, n) for r in result.rows for n in r.notes]
    if notes:
        lines += ["", "## Notes from sizing and placement", ""]
        lines += [f"- {name}: {n}" for name, n in notes]
    total_gen = sum(r.seconds for r in result.rows)
    lines += ["", "## Times", "",
              f"- generating all {len(result.rows)} cells (GDS + CDL): {total_gen:.2f} s; slowest cell "
              f"{max(r.seconds for r in result.rows):.3f} s",
              f"- whole verification (build, one DRC run, LVS on {cpu_count()} cores): {result.seconds_total:.1f} s"]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
