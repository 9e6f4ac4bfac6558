"""Verify a whole cell set and write reports/cells.md.

Builds every cell (timing each), checks them with the kit's DRC alone and
in the abutment arrays (one KLayout run for all), and with the kit's LVS
(one process per cell, as many at once as the machine has cores).
"""

from __future__ import annotations

import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ..library import load_set
from ..rules import load_rules
from .arrays import build_chip, write_chip
from .drc import attribute, run_drc
from .kit import pdk_root
from .lvs import run_lvs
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
    "nand2": "nand2", "nor2": "nor2", "nand3": "nand3", "nand4": "nand4", "nor3": "nor3",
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
        reasons.append("two precharge gates (stack of two, 2x length) beside the logic gates")
    return "; ".join(reasons) if reasons else "contacted gate pitch (Gat_a1 + 2 Cnt_f + Cnt_a) per gate plus the output bar"


def build_all(set_path, rules_path, out: Path):
    """Build every cell of the set (a cell built before comes from synth's cache) and
    write its GDS and CDL."""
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
                            b.placement.notes + b.spec.notes, seconds))
        files.append((b.name, gds, cdl))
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
                   echo=print) -> LibraryResult:
    t_start = time.perf_counter()
    rows, files = build_all(set_path, rules_path, out)
    echo(f"built {len(rows)} cells in {sum(r.seconds for r in rows):.2f} s")
    chip = build_chip([g for _, g, _ in files], arrays=True,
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
    echo(f"kit LVS on {len(files)} cells ...")
    with ThreadPoolExecutor(max_workers=cpu_count()) as pool:
        results = list(pool.map(lambda f: run_lvs(f[1], f[2], out / "verify" / "lvs" / f[0]), files))
    for res in results:
        by_name[res.cell].lvs = res.detail
        by_name[res.cell].lvs_ok = res.passed
    result = LibraryResult(rows, arrays, time.perf_counter() - t_start)
    for r in rows:
        echo(f"  {r.name:22} DRC {'clean' if not r.drc else r.drc}  LVS {r.lvs}")
    for label, counts in arrays.items():
        echo(f"  {label:40} DRC {'clean' if not counts else counts}")
    if report:
        write_report(result, report)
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
    """x1 cells wider than issue 3's target: S = 1 no wider than the nearest kit x1 cell, S = 2/3 at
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


def write_report(result: LibraryResult, path: Path) -> None:
    kit = kit_cell_sizes()
    lines = ["# Cells", "",
             (f"Generated by `reskew verify --report {path}` (run by `make lib`). Widths in 0.48 µm sites;"
              if Path(path).name == "cells.md" else
              f"Generated by `reskew verify --set <set> --report {path}`. Widths in 0.48 µm sites;"),
             "area against the nearest kit cell (`sg13g2_<function>_<drive>`). DRC: the kit's `run_drc.py --no_density`",
             "on the cell alone; LVS: the kit's `run_lvs.py --run_mode=deep` against our CDL.", "",
             "| cell | sites | µm² | nearest kit cell | kit µm² | ratio | transistors (W µm per finger) | DRC | LVS | gen s |",
             "|---|---|---|---|---|---|---|---|---|---|"]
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
        lines.append(f"| {r.name} | {r.width_nm // 480} | {area:.3f} | {kit_cols} | {devs} | {drc} | "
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
