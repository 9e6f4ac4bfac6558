"""The 16-bit adders, ours and the kit's, placed and routed side by side.

    python -m reskew.flows.adders [--report reports/adders.md]       (`make adders`)

Two runs of the block flow (reskew.flows.block.Block: OpenROAD-flow-scripts, the kit's DRC
`--no_density` and LVS on the merged GDS, OpenSTA at typ and slow with the flow's SPEF), each in
its own folder, with the same SDC, die, core, density and seed (flows/adders/common.mk):

  adder16_ms   our radix-2 MS-CMOS lookahead adder, the netlist written by
               reskew.flows.adder_netlist (our cells, the kit's XOR2/XNOR2 for the sum), checked
               for strict LS/HS alternation before the flow takes it
  adder16_kit  `assign {cout, s} = a + b;` (flows/adders/adder16_kit.v) mapped by Yosys onto the
               kit's sg13g2_stdcell with the kit's libs.ref typ Liberty (flows/adders/kit_synth.tcl)

ORFS takes both netlists as they are (SYNTH_NETLIST_FILES).  STA reads the kit's libs.ref Liberty
(rev 0.1.4; the platform's copy is 0.1.3) for every kit cell of both adders, and lib/ for ours.
For ours it reports the evaluate path (every input rising: a, b and clk, through the tree to s or
cout) and the reset path (every input falling) apart; for the kit's adder its worst path.

Targets (each a row of reports/unmet.md while missed, measured by tests/unmet.py from a run):
our evaluate path <= EVALUATE_RATIO x the kit adder's worst path at typ; our cell area <=
AREA_RATIO x the kit adder's (cells without fill and decap).
"""

from __future__ import annotations

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import ReskewError
from . import adder_netlist as AN
from .block import (LIB_DIR, ROOT, SLOW_LIB, TYP_LIB, Block, Result, StepError, missing_for_block,
                    parse_sta, platform_dir, run_step)

FLOW_DIR = ROOT / "flows" / "adders"
DESIGNS = {"ms": AN.DESIGN, "kit": "adder16_kit"}
RTL = FLOW_DIR / "adder16_kit.v"
EVALUATE_RATIO = 0.75          # our evaluate path / the kit adder's worst path, typ: at most
AREA_RATIO = 1.5               # our cell area / the kit adder's: at most
CORNERS = {"typ": ("sg13g2_stdcell_typ_1p20V_25C.lib", TYP_LIB),
           "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", SLOW_LIB)}
FILL = re.compile(r"sg13g2_(fill|decap)")
INPUTS = "{a[*] b[*] clk}"
AFTER_EXTRACTION = "## After extraction"    # the heading of `make adders-pex`'s part of the report


def kit_liberty(corner: str) -> Path:
    from ..verification.kit import pdk_root

    return pdk_root() / "libs.ref" / "sg13g2_stdcell" / "lib" / CORNERS[corner][0]


def kit_dont_use() -> list[str]:
    """The platform's DONT_USE_CELLS (config.mk), so that Yosys picks none of the cells the flow refuses."""
    text = (platform_dir() / "config.mk").read_text()
    m = re.search(r"^export DONT_USE_CELLS \+?= \\\n((?:.*\\\n)*.*)$", text, re.M)
    if not m:
        raise StepError("verilog", f"no DONT_USE_CELLS list in {platform_dir() / 'config.mk'}")
    return [w for w in m.group(1).replace("\\", " ").split() if w]


class AdderRun(Block):
    """One adder through the block flow: `kind` 'ms' (ours) or 'kit' (the reference)."""

    def __init__(self, out: Path, kind: str, lib_dir: Path = LIB_DIR, cores: int | None = None, echo=print):
        if kind not in DESIGNS:
            raise ReskewError(f"adder kind '{kind}': one of {', '.join(DESIGNS)}")
        super().__init__(out, lib_dir, None, cores, echo, config=FLOW_DIR / f"{kind}.mk", extra_sets=(),
                         design=DESIGNS[kind])
        self.kind = kind
        self.adder: AN.Adder | None = None
        self.yosys_stat: str | None = None

    def step_cells(self):
        if self.kind == "ms":
            return super().step_cells()
        self.out.mkdir(parents=True, exist_ok=True)
        (self.out / "rsm_cells.cdl").write_text("* the kit's adder holds none of our cells\n")

    def step_check(self):
        if self.kind == "ms":
            super().step_check()

    def step_verilog(self):
        net = self.out / f"{self.design}.v"
        if self.kind == "ms":
            self.adder = AN.ms_adder()
            text = AN.verilog(self.adder)
            problems = AN.alternation_problems(text)
            if problems:
                raise StepError("verilog", f"{len(problems)} break(s) of the MS rules: {problems[0]}")
            net.write_text(text)
            return
        env = dict(os.environ, RSM_RTL=str(RTL), RSM_TOP=self.design, RSM_KIT_LIB=str(kit_liberty("typ")),
                   RSM_DELAY_PS=str(round(clock_period_ns() * 1000)), RSM_DONT_USE=" ".join(kit_dont_use()),
                   RSM_NETLIST=str(net))
        run_step("verilog", ["yosys", "-q", "-c", str(FLOW_DIR / "kit_synth.tcl")], self.logs / "yosys.log",
                 env=env, cwd=self.out)
        self.yosys_stat = Path(f"{net}.stat").read_text()

    def step_sta(self):
        for corner, (kit_lib, our_lib) in CORNERS.items():
            ours = f"read_liberty {self.lib_dir / our_lib}\n" if self.kind == "ms" else ""
            sections = {"worst": "-path_delay max -group_path_count 1"}
            if self.kind == "ms":
                sections["evaluate"] = f"-path_delay max -rise_from [get_ports {INPUTS}]"
                sections["reset"] = f"-path_delay max -fall_from [get_ports {INPUTS}]"
            tcl = (f"read_liberty {kit_liberty(corner)}\n{ours}"
                   f"read_verilog {self.results / '6_final.v'}\nlink_design {self.design}\n"
                   f"read_sdc {self.results / '6_final.sdc'}\nread_spef {self.results / '6_final.spef'}\n"
                   + "".join(f'puts "reskew: section {name}"\n'
                             f"report_checks {args} -fields {{slew cap input_pins}} -digits 3\n"
                             for name, args in sections.items()))
            script = self.out / f"sta_{corner}.tcl"
            script.write_text(tcl)
            text = run_step("sta", ["sta", "-no_init", "-no_splash", "-exit", str(script)],
                            self.logs / f"sta_{corner}.log", cwd=self.out)
            self.r.sta[corner] = sta_sections(text, list(sections), f"{corner}; see {self.logs / f'sta_{corner}.log'}")


def sta_sections(text: str, names: list[str], where: str) -> dict:
    """Each named section of an OpenSTA log (after its 'reskew: section NAME' line) read by parse_sta;
    a section missing, or one without an arrival, stops the step."""
    parts = dict(p.split("\n", 1) for p in re.split(r"(?m)^reskew: section ", text)[1:] if "\n" in p)
    out = {}
    for name in names:
        out[name] = parse_sta(parts.get(name, ""))
        if out[name]["arrival"] is None:
            raise StepError("sta", f"no {name} path reported at {where}")
    return out


def clock_period_ns() -> float:
    m = re.search(r"^set clk_period ([0-9.]+)", (FLOW_DIR / "constraint.sdc").read_text(), re.M)
    if not m:
        raise StepError("verilog", "flows/adders/constraint.sdc sets no clk_period")
    return float(m.group(1))


# ---- what the runs give --------------------------------------------------------------------------

def cdl_devices(text: str) -> dict[str, int]:
    """Subcircuit -> its transistors: M cards times m; the fingers of one of our devices (MN0_1,
    MN0_2, ...: one planned device drawn folded) count once."""
    out: dict[str, int] = {}
    cur = None
    names: set[str] = set()
    for line in text.splitlines():
        w = line.split()
        if not w:
            continue
        if w[0].upper() == ".SUBCKT":
            cur, names = w[1], set()
            out[cur] = 0
        elif w[0].upper() == ".ENDS":
            cur = None
        elif cur and w[0][0] in "Mm":
            base = re.sub(r"_\d+$", "", w[0]) if cur.startswith("rsm_") else w[0]
            m = next((int(x[2:]) for x in w if x.lower().startswith("m=")), 1)
            if base not in names:
                names.add(base)
                out[cur] += m
    return out


@dataclass
class AdderFigures:
    """One adder's row of the report (plain data)."""
    design: str
    ours: dict                     # our cells after routing: name -> count
    kit: dict                      # kit cells (fill and decap apart)
    fill: dict
    area_um2: float                # cells without fill and decap
    transistors: int
    levels: str
    router: int | None
    drc: dict | None
    lvs: str | None
    sta: dict                      # corner -> section -> parse_sta dict


def figures(run: AdderRun, r: Result) -> AdderFigures:
    from ..verification.kit import pdk_root

    d = r.design
    if not d:
        raise StepError("report", f"{run.design}: no cell list (the flow stopped before its LVS netlist)")
    cdl = (pdk_root() / "libs.ref" / "sg13g2_stdcell" / "cdl" / "sg13g2_stdcell.cdl").read_text()
    cdl += "\n" + (run.out / "rsm_cells.cdl").read_text()
    devices = cdl_devices(cdl)
    logic = {**d["ours"], **d["kit"]}
    missing = sorted(c for c in logic if c not in devices)
    if missing:
        raise StepError("report", f"{run.design}: no CDL for {', '.join(missing)}")
    if run.adder is not None:
        s = AN.summary(run.adder)
        levels = (f"{s['levels']} lookahead levels after the bit level ({s['ms_levels']} MS levels with "
                  f"the restoring inverter of cout)")
    else:
        levels = "none (Yosys/ABC logic)"
    return AdderFigures(run.design, d["ours"], d["kit"], d["fill"],
                        round(sum(n * d["area_of"][c] for c, n in logic.items()), 2),
                        sum(n * devices[c] for c, n in logic.items()), levels, r.router_drc, r.drc, r.lvs,
                        r.sta)


@dataclass
class Comparison:
    ms: AdderFigures | None = None
    kit: AdderFigures | None = None
    results: dict = field(default_factory=dict)        # kind -> Result
    adder: AN.Adder | None = None
    errors: list = field(default_factory=list)

    def evaluate_ratio(self, corner: str = "typ") -> float:
        return self.ms.sta[corner]["evaluate"]["arrival"] / self.kit.sta[corner]["worst"]["arrival"]

    def area_ratio(self) -> float:
        return self.ms.area_um2 / self.kit.area_um2


def run_both(out: Path, lib_dir: Path = LIB_DIR, cores: int | None = None, echo=print) -> Comparison:
    """Both adders, side by side (half the cores each); every figure from this run."""
    from ..tools import usable_cpus

    cores = cores or len(usable_cpus())
    each = max(1, cores // 2)
    runs = {k: AdderRun(Path(out) / k, k, lib_dir, each, echo) for k in DESIGNS}
    with ThreadPoolExecutor(len(runs)) as pool:
        futures = {k: pool.submit(run.run) for k, run in runs.items()}
        results = {k: f.result() for k, f in futures.items()}
    c = Comparison(results=results, adder=runs["ms"].adder)
    for k, r in results.items():
        if r.error:
            c.errors.append(f"{DESIGNS[k]}: {r.error}")
            continue
        setattr(c, k, figures(runs[k], r))
        picture(runs[k])
    return c


def picture(run: AdderRun) -> Path:
    """A PNG of the routed adder beside its run folder (out/<design>.png), in the kit's layer colours."""
    from ..views.plot import plot_gds

    return plot_gds(run.results / "6_final.gds", run.out / f"{run.design}.png", 900, 900)


# ---- report --------------------------------------------------------------------------------------

def _cells(f: AdderFigures) -> str:
    ours = ", ".join(f"{k} × {v}" for k, v in sorted(f.ours.items())) or "none"
    kit = ", ".join(f"{k} × {v}" for k, v in sorted(f.kit.items())) or "none"
    return f"ours ({sum(f.ours.values())}): {ours}<br>kit ({sum(f.kit.values())}): {kit}"


def _path(p: dict) -> str:
    return f"{p['arrival']:.3f} ns ({p['start']} → {p['end']}, {len(p['path'])} pins)"


def report_text(c: Comparison, run_line: str) -> str:
    L = ["# The 16-bit adders: ours (radix-2 MS-CMOS) and Yosys onto the kit", "",
         f"Written by `make adders` (`python -m reskew.flows.adders --report reports/adders.md`); {run_line}. "
         "Every number below comes from that run.", ""]
    if c.errors:
        L += ["**FAILED**: " + "; ".join(c.errors), ""]
    if not (c.ms and c.kit):
        return "\n".join(L)
    a = c.adder
    s = AN.summary(a)
    roles = s["roles"]
    L += ["## The designs", "",
          f"- `{AN.DESIGN}`: written by `reskew.flows.adder_netlist` ({AN.TREE} radix-2 prefix tree; why, in "
          "that module's docstring and the README). Bit level: generate `GN = NAND2(a, b)` and propagate "
          f"`PN = NOR2(a, b)` (P as OR), LS; {s['levels']} lookahead levels, HS and LS alternating: "
          f"{roles.get('black', 0)} black blocks (pg2) and {roles.get('grey', 0)} grey (AOI21 at LS levels, "
          f"OAI21 at HS levels), {roles.get('restore', 0)} skewed inverters restoring polarity where a signal "
          "skips a level (one of them drives cout); every gate at S = 2, x2 where it drives "
          f"{AN.X2_FROM_LOADS} or more inputs; a net over {AN.MAX_FANOUT} loads gets a second copy of its gate. "
          f"Sum: the kit's `sg13g2_xor2_1` (a ^ b, and the sum where the carry is true) and `sg13g2_xnor2_1` "
          "(where the carry comes active-low from an LS level): the only kit cells, not monotonic, after the tree.",
          f"- Clocked-precharge cells (LS, CLK on the port `clk`): {', '.join(a.clocked)}: the bit-level cells "
          "that start the longest reset chains (most MS gates to an output, then most loads along the chain: "
          "the low bits, whose G runs through G[7:0] into the upper byte); as many as `clk` drives without a "
          f"buffer ({AN.MAX_FANOUT}).",
          "- `adder16_kit`: `assign {cout, s} = a + b;` (`flows/adders/adder16_kit.v`), Yosys `synth -flatten` "
          "and `abc -D` (the SDC's period) onto the kit's `libs.ref` typ Liberty (`flows/adders/kit_synth.tcl`); no clock.",
          "- Both: OpenROAD-flow-scripts, the same SDC (`flows/adders/constraint.sdc`: 4 ns virtual clock, "
          "inputs driven by `sg13g2_buf_1`, 5 fF on each output), die, core, density and OR_SEED "
          "(`flows/adders/common.mk`); the netlist taken as it is (`SYNTH_NETLIST_FILES`). STA: OpenSTA with "
          "the flow's SPEF, the kit's `libs.ref` Liberty for every kit cell and `lib/` for ours.", ""]
    L += ["## Side by side", "", f"| | {AN.DESIGN} (ours) | adder16_kit (Yosys → kit) |", "|---|---|---|"]
    rows = [("cells by type", _cells(c.ms), _cells(c.kit)),
            ("transistors (CDL devices × m; a folded device's fingers once)", c.ms.transistors, c.kit.transistors),
            ("cell area, fill and decap apart (µm²)", f"{c.ms.area_um2:.2f}", f"{c.kit.area_um2:.2f}"),
            ("tree levels", c.ms.levels, c.kit.levels),
            ("detailed-router violations", c.ms.router, c.kit.router),
            ("kit DRC (`run_drc.py --no_density` on `6_final.gds`)", _drc(c.ms.drc), _drc(c.kit.drc)),
            ("kit LVS (`run_lvs.py` on `6_final.gds`)", c.ms.lvs, c.kit.lvs)]
    for corner in CORNERS:
        rows += [(f"STA {corner}: worst path", _path(c.ms.sta[corner]["worst"]), _path(c.kit.sta[corner]["worst"])),
                 (f"STA {corner}: evaluate path (inputs rising)", _path(c.ms.sta[corner]["evaluate"]), "—"),
                 (f"STA {corner}: reset path (inputs falling)", _path(c.ms.sta[corner]["reset"]), "—")]
    L += [f"| {a_} | {b} | {c_} |" for a_, b, c_ in rows]
    L += ["", "## Targets", "", "| target | measured | met |", "|---|---|---|",
          f"| our evaluate path ≤ {EVALUATE_RATIO} × the kit adder's worst path, typ | "
          f"{c.ms.sta['typ']['evaluate']['arrival']:.3f} / {c.kit.sta['typ']['worst']['arrival']:.3f} ns = "
          f"{c.evaluate_ratio():.3f} | {'yes' if c.evaluate_ratio() <= EVALUATE_RATIO else 'no'} |",
          f"| our cell area ≤ {AREA_RATIO} × the kit adder's | {c.ms.area_um2:.2f} / {c.kit.area_um2:.2f} µm² = "
          f"{c.area_ratio():.3f} | {'yes' if c.area_ratio() <= AREA_RATIO else 'no'} |", ""]
    for corner in CORNERS:
        for name, fig in (("evaluate", c.ms), ("reset", c.ms), ("worst", c.kit)):
            p = fig.sta[corner][name]
            L += [f"### {fig.design}, {name} path, {corner}", "", "| pin | cell | arrival (ns) |", "|---|---|---|"]
            L += [f"| {q['inst']}/{q['pin']} | {q['cell']} | {q['time']} |" for q in p["path"]]
            L.append("")
    L += ["## Pictures", "",
          "Each run draws its routed adder as a PNG in its run folder (`build/adders/ms/adder16_ms.png`, "
          "`build/adders/kit/adder16_kit.png` for `make adders`; never committed).", "",
          "## Wall time per step", ""]
    for k, r in c.results.items():
        L.append(f"- {DESIGNS[k]} on {r.cores} cores: " + ", ".join(f"{s} {t:.0f} s" for s, t in r.times.items()))
    L.append("")
    return "\n".join(L)


def _drc(d: dict | None) -> str:
    if d is None:
        return "not run"
    return f"{sum(d.values())} errors" + (f" ({', '.join(f'{k}: {v}' for k, v in sorted(d.items()))})" if d else "")


def write_report(report: Path, head: str | None = None, extraction: str | None = None) -> None:
    """reports/adders.md holds two parts from two runs: `make adders`'s (`head`) and, from its heading
    AFTER_EXTRACTION on, `make adders-pex`'s (`extraction`).  Writes the part given; the other is kept
    as it stands."""
    old = report.read_text() if report.is_file() else ""
    old_head, found, old_tail = old.partition(AFTER_EXTRACTION)
    head = (old_head if head is None else head).rstrip("\n")
    tail = (AFTER_EXTRACTION + old_tail if found else "") if extraction is None else extraction
    report.write_text(head + "\n\n" + tail if head and tail else (head + "\n" if head else tail))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m reskew.flows.adders", description=__doc__.split("\n")[0])
    ap.add_argument("--out", type=Path, default=ROOT / "build" / "adders")
    ap.add_argument("--lib-dir", type=Path, default=LIB_DIR)
    ap.add_argument("--cores", type=int, default=None)
    ap.add_argument("--report", type=Path, default=None)
    ap.add_argument("--run-line", default=None, help="how the run is named in the report (command, commit)")
    a = ap.parse_args(argv)
    missing = missing_for_block(a.lib_dir, ())
    if missing:
        print("adders: error: missing for the adder runs: " + "; ".join(missing), file=sys.stderr)
        return 2
    try:
        c = run_both(a.out, a.lib_dir, a.cores)
    except ReskewError as exc:
        print(f"adders: error: {exc}", file=sys.stderr)
        return 2
    if a.report:
        a.report.parent.mkdir(parents=True, exist_ok=True)
        write_report(a.report, head=report_text(c, a.run_line or f"run folder {a.out}"))
        print(f"adders: report {a.report}")
    if c.errors:
        print("adders: " + "; ".join(c.errors), file=sys.stderr)
        return 1
    print(f"adders: evaluate/kit worst typ {c.evaluate_ratio():.3f} (target ≤ {EVALUATE_RATIO}), "
          f"area ratio {c.area_ratio():.3f} (target ≤ {AREA_RATIO})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
