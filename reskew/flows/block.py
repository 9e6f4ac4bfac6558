"""The all-cells block: every cell of cells.toml (one row or two), and of the extra sets
(EXTRA_SETS: cells_pg4.toml), in one design,
placed and routed by OpenROAD-flow-scripts, signed off with the kit's DRC and
LVS and timed with OpenSTA.

    python -m reskew.flows.block [--report reports/block.md]      (`make block`)

Steps (each timed; the first one that fails stops the run with its name and
its first error line, and everything written before it stays in place):

  cells     builds every cell, merges the GDS into one file, concatenates the CDL; a cell whose
            height is not one the flow has rows for (SITES) stops the run
  check     every cell has a MACRO in the LEF (with the cell's pins) that is the one the views code
            writes from the layout just drawn, and a cell in the typ and slow Liberty
  verilog   the gate-level netlist (see `netlist`)
  synth .. finish   ORFS stages, platform ihp-sg13g2, config flows/allcells/config.mk
  rows      every multi-row instance of the routed design starts on an R0 CoreSite row (VSS
            below, so its VSS/VDD/VSS rails meet the rows'); check_placement would not see swapped rails
  drc       kit run_drc.py --no_density --topcell on 6_final.gds
  lvs       kit run_lvs.py on 6_final.gds against write_cdl -include_fillers + our CDL + the kit's CDL
  sta       OpenSTA, typ and slow, with the flow's SPEF

Nothing is hand-placed: the netlist only says which cells connect to which.

Everything a run writes lands in its own folder (`out`): ORFS runs with its working folder and
WORK_HOME in out/orfs (nothing under $FLOW_HOME), the kit DRC in out/drc, the kit LVS in out/lvs.
The flow config sets OR_SEED (ORFS's only seed, the detailed router's), and a run stops at the
first ORFS step if it is not set.  Every tool has a generous timeout that only guards against a
hang (a step that does not exit in time fails as "hung"); how long a run takes is measured by
benches/block_time.py, never judged here.
"""

from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import ReskewError
from ..netlist.topology import CLOCK_PINS
from ..tools import process_pool, usable_cpus
from ..views import lef as lef_views

ROOT = Path(__file__).resolve().parents[2]
FLOW_DIR = ROOT / "flows" / "allcells"
LIB_DIR = ROOT / "lib"
DESIGN = "allcells"
PLATFORM = "ihp-sg13g2"
ROW_HEIGHT_NM = 3780
# The LEF site of each cell height the flow makes rows of (config.mk: ADDITIONAL_SITES names the others).
SITES = {ROW_HEIGHT_NM: lef_views.SITE, 2 * ROW_HEIGHT_NM: lef_views.DOUBLE_SITE}
TYP_LIB = "rsm_typ_1p20V_25C.lib"
SLOW_LIB = "rsm_slow_1p08V_125C.lib"
LEF = "rsm.lef"
CLOCK_INVERTER = ("sg13g2_inv_1", "A", "Y")     # the kit's, makes clkn for the HS clocked cells
CLOCK_BUFFER = ("sg13g2_buf_2", "A", "X")       # the kit's, splits a clock net with too many loads
# The kit's Liberty sets default_max_fanout : 8, and the resizer cannot buffer a net whose loads are all
# dont_touch (RSZ-3006, measured): the generator itself keeps every net at or below this fanout.
MAX_FANOUT = 8
ORFS_STEPS = ("synth", "floorplan", "place", "cts", "route", "finish")
# Hang guards, not gates: a step that has not exited after this long is killed and fails as "hung".
FLOW_HANG_S = 3600                              # one ORFS make target
TOOL_HANG_S = 1800                              # one openroad / sta script
STAGE_WIDTH = 10                                # cells per logic stage
N_INPUTS = 16


class StepError(ReskewError):
    def __init__(self, step: str, line: str, log: Path | None = None):
        self.step, self.line, self.log = step, line, log
        where = f" (log: {log})" if log else ""
        super().__init__(f"step '{step}' failed: {line}{where}")


# ---- the cells -----------------------------------------------------------------------------------

@dataclass(frozen=True)
class Cell:
    name: str
    function: str
    skew: str            # "ls", "hs" or "bal" (S = 1)
    clocked: bool
    inputs: tuple        # data inputs, in the spec's order
    clocks: tuple        # CLK / CLKN (a clocked cell's clock pin, CellSpec.clock)
    outputs: tuple
    width_um: float
    height_um: float


def cell_of(built) -> Cell:
    return _cell(built.spec, built.geometry.width / 1000, built.geometry.height / 1000)


def spec_cells(set_path=None) -> list[Cell]:
    """The cells of the set from their sizing alone (names and pins; no drawing, fast)."""
    from ..library import load_set
    from ..netlist.sizing import size_cell
    from ..rules import load_rules

    rules = load_rules()
    return [_cell(size_cell(r.function, r.skew, r.s, r.drive, rules, r.clocked), 0.0, 0.0)
            for r in load_set(set_path)]


def _cell(spec, width_um: float, height_um: float) -> Cell:
    clocks = (spec.clock.pin,) if spec.clock else ()
    inputs = tuple(p for p in spec.inputs if p not in clocks)
    skew = "bal" if spec.s == 1 else spec.skew
    return Cell(spec.name, spec.function, skew, bool(clocks), inputs, clocks, tuple(spec.outputs),
                width_um, height_um)


def _build_one(args):
    req, out = args
    from ..synth import build_request, write
    from ..views.lef import macro_text

    built = build_request(req)
    if out is not None:
        write(built, out)
    return cell_of(built), built.geometry.height, macro_text(built.geometry)


def build_cells(set_path=None, out: Path | None = None, workers: int = 1,
                exclude=()) -> tuple[list[Cell], dict[str, str]]:
    """Every cell of the set (GDS and CDL written under out/gds, out/cdl if out), and each one's
    LEF MACRO as the views code writes it from the layout just drawn.  A cell of a height the
    flow has no rows for (not in SITES) stops the run instead of being left out."""
    from ..library import load_set
    from ..synth import cell_name_for

    jobs = [(r, out) for r in load_set(set_path) if cell_name_for(r) not in exclude]
    if workers > 1:
        with process_pool(workers) as pool:
            res = list(pool.map(_build_one, jobs))
    else:
        res = [_build_one(j) for j in jobs]
    check_heights({c.name: h for c, h, _ in res})
    return [c for c, _, _ in res], {c.name: m for c, _, m in res}


def check_heights(heights: dict[str, int]) -> None:
    """Stops the run at a cell (name -> height nm) of a height the flow has no rows for."""
    odd = [f"{name} ({h} nm)" for name, h in heights.items() if h not in SITES]
    if odd:
        raise StepError("cells", f"no rows of the height of {', '.join(odd)}: the flow has rows of "
                        f"{', '.join(f'{h} nm ({s})' for h, s in SITES.items())}")


# ---- the netlist ---------------------------------------------------------------------------------

@dataclass
class Netlist:
    text: str
    stages: list = field(default_factory=list)     # [(kind, [instance names])]
    instances: dict = field(default_factory=dict)  # instance -> (cell, {pin: net})
    inputs: int = 0
    outputs: int = 0
    kit: dict = field(default_factory=dict)        # kit instance -> (kit cell name, {pin: net})


def _chunks(items: list, n: int) -> list[list]:
    """items split into n nearly equal consecutive chunks (n >= 1)."""
    q, r = divmod(len(items), n)
    out, i = [], 0
    for k in range(n):
        size = q + (1 if k < r else 0)
        out.append(items[i:i + size])
        i += size
    return [c for c in out if c]


def stage_plan(cells: list[Cell], width: int = STAGE_WIDTH) -> list[tuple[str, list[Cell]]]:
    """Balanced cells first (fed by the inputs), then LS and HS stages alternating,
    so every skewed cell's data inputs come from the other skew's stage."""
    bal = [c for c in cells if c.skew == "bal"]
    ls = [c for c in cells if c.skew == "ls"]
    hs = [c for c in cells if c.skew == "hs"]
    plan = [("bal", ch) for ch in _chunks(bal, max(1, -(-len(bal) // width)))]
    n = max(-(-len(ls) // width), -(-len(hs) // width), 1)
    ls_ch, hs_ch = _chunks(ls, n), _chunks(hs, n)
    for k in range(n):
        if k < len(ls_ch):
            plan.append(("ls", ls_ch[k]))
        if k < len(hs_ch):
            plan.append(("hs", hs_ch[k]))
    return plan


def netlist(cells: list[Cell], width: int = STAGE_WIDTH, n_inputs: int = N_INPUTS,
            design: str = DESIGN) -> Netlist:
    """Gate-level Verilog: stage k's data inputs are stage k-1's outputs (each used at least
    once where the stage has as many inputs as the previous one has outputs), stage 0 reads
    din; an output nothing reads becomes a bit of dout.  Clocked LS cells read the port clk,
    clocked HS cells clkn, made from clk by the kit's inverter."""
    plan = stage_plan(cells, width)
    sources = [f"din[{i}]" for i in range(n_inputs)]
    readers: dict[str, int] = {s: 0 for s in sources}
    instances: dict[str, tuple[Cell, dict]] = {}
    stages = []
    all_outputs: list[str] = []
    for k, (kind, group) in enumerate(plan):
        names = []
        new_sources = []
        for j, c in enumerate(group):
            inst = f"s{k}_{kind}_{j}"
            conn: dict[str, str] = {}
            for p in c.inputs:
                taken = set(conn.values())
                free = [s for s in sources if s not in taken] or sources
                pick = min(free, key=lambda s: (readers[s], sources.index(s)))
                readers[pick] += 1
                conn[p] = pick
            for p in c.clocks:
                conn[p] = "clkn" if p.upper() == "CLKN" else "clk"
            for o in c.outputs:
                net = f"n_{inst}_{o}"
                conn[o] = net
                new_sources.append(net)
                readers[net] = 0
            instances[inst] = (c, conn)
            names.append(inst)
        stages.append((kind, names))
        all_outputs += new_sources
        sources = new_sources
    unread = [n for n in all_outputs if readers[n] == 0]
    rename = {n: f"dout[{i}]" for i, n in enumerate(unread)}
    kit: dict[str, tuple[str, dict]] = {}
    clk_loads = [(i, p) for i, (c, conn) in instances.items() for p in c.clocks if conn[p] == "clk"]
    clkn_loads = [(i, p) for i, (c, conn) in instances.items() for p in c.clocks if conn[p] == "clkn"]
    if clkn_loads:
        clk_loads.append(("u_clkinv", CLOCK_INVERTER[1]))
    clk_nets = _fanout_tree("clk", clk_loads, kit)
    clkn_nets = _fanout_tree("clkn", clkn_loads, kit)
    for (inst, pin), net in list(zip(clk_loads, clk_nets)) + list(zip(clkn_loads, clkn_nets)):
        if inst == "u_clkinv":
            cell, a, y = CLOCK_INVERTER
            kit[inst] = (cell, {a: net, y: "clkn"})
        else:
            instances[inst][1][pin] = net
    L = [f"// {design}: every reskew cell, generated by reskew.flows.block from cells.toml.",
         "// Do not edit: regenerate.", f"module {design} (clk, din, dout);", "  input clk;",
         f"  input [{n_inputs - 1}:0] din;", f"  output [{len(unread) - 1}:0] dout;"]
    kit_nets = sorted({n for _, conn in kit.values() for n in conn.values()} - {"clk"})
    L += [f"  wire {n};" for n in kit_nets]
    L += [f"  wire {n};" for n in all_outputs if n not in rename]
    for inst, (cell, conn) in kit.items():
        L.append(f"  {cell} {inst} ({', '.join(f'.{p}({n})' for p, n in conn.items())});")
    for inst, (c, conn) in instances.items():
        conn = {p: rename.get(n, n) for p, n in conn.items()}
        instances[inst] = (c, conn)
        pins = ", ".join(f".{p}({n})" for p, n in conn.items())
        L.append(f"  {c.name} {inst} ({pins});")
    L.append("endmodule")
    return Netlist("\n".join(L) + "\n", stages, instances, n_inputs, len(unread), kit)


def _fanout_tree(root: str, loads: list, kit: dict, limit: int = MAX_FANOUT) -> list[str]:
    """The net each load reads so that no net has more than `limit` loads: above that, the loads
    are split over the kit's clock buffers, themselves fed the same way from `root`."""
    if len(loads) <= limit:
        return [root] * len(loads)
    groups = _chunks(list(range(len(loads))), -(-len(loads) // limit))
    first = sum(1 for k in kit if k.startswith(f"u_{root}_buf"))
    bufs = [(f"u_{root}_buf{first + g}", f"{root}_b{first + g}") for g in range(len(groups))]
    kit.update({inst: None for inst, _ in bufs})       # reserve the names before the level above
    feeds = _fanout_tree(root, bufs, kit, limit)
    cell, a, y = CLOCK_BUFFER
    nets = [None] * len(loads)
    for (inst, out), src, group in zip(bufs, feeds, groups):
        kit[inst] = (cell, {a: src, y: out})
        for k in group:
            nets[k] = out
    return nets


# ---- views: are they there? ---------------------------------------------------------------------

def lef_macro_blocks(text: str) -> dict[str, str]:
    """MACRO name -> its text, MACRO line to END line inclusive."""
    return {m.group(1): m.group(0) + "\n" for m in
            re.finditer(r"^MACRO (\S+)\n.*?^END \1$", text, re.M | re.S)}


def check_lef_current(macros: dict[str, str], lef: Path) -> None:
    """The LEF must describe the layouts drawn now (the GDS the flow streams in)."""
    have = lef_macro_blocks(lef.read_text())
    stale = sorted(n for n, t in macros.items() if have.get(n) != t)
    if stale:
        raise StepError("check", f"{lef} is out of date with the layouts of {len(stale)} cell(s) "
                        f"({', '.join(stale[:4])}{' ...' if len(stale) > 4 else ''}): "
                        "rerun `reskew lib --views lef`")


def lef_macros(path: Path) -> dict[str, set[str]]:
    macros: dict[str, set[str]] = {}
    cur = None
    for line in path.read_text().splitlines():
        w = line.split()
        if len(w) >= 2 and w[0] == "MACRO":
            cur = w[1]
            macros[cur] = set()
        elif len(w) >= 2 and w[0] == "PIN" and cur:
            macros[cur].add(w[1])
        elif len(w) >= 2 and w[0] == "END" and w[1] == cur:
            cur = None
    return macros


def liberty_areas(path: Path) -> dict[str, float]:
    """cell -> its Liberty area (µm²)."""
    return {m.group(1): float(m.group(2)) for m in re.finditer(
        r"^\s*cell\s*\(\s*\"?([A-Za-z0-9_]+)\"?\s*\)\s*\{\s*\n\s*area\s*:\s*([0-9.]+)", path.read_text(), re.M)}


def stale_liberty(cells: list[Cell], lib: Path) -> list[tuple[str, float, float]]:
    """Cells whose Liberty area is not the area of the layout drawn now: (cell, Liberty, layout).
    Their timing in that Liberty was characterised on an older drawing."""
    areas = liberty_areas(lib)
    return [(c.name, areas[c.name], round(c.width_um * c.height_um, 4)) for c in cells
            if c.name in areas and abs(areas[c.name] - c.width_um * c.height_um) > 1e-3]


def liberty_cells(path: Path) -> set[str]:
    return set(re.findall(r"^\s*cell\s*\(\s*\"?([A-Za-z0-9_]+)\"?\s*\)", path.read_text(), re.M))


def check_views(cells: list[Cell], lib_dir: Path) -> None:
    lef = lib_dir / LEF
    if not lef.is_file():
        raise StepError("check", f"no LEF: {lef} is missing")
    macros = lef_macros(lef)
    for c in cells:
        if c.name not in macros:
            raise StepError("check", f"{c.name} has no MACRO in {lef}")
        missing = set(c.inputs + c.clocks + c.outputs) - macros[c.name]
        if missing:
            raise StepError("check", f"{c.name}: LEF macro lacks pin(s) {' '.join(sorted(missing))}")
    for lib in (TYP_LIB, SLOW_LIB):
        p = lib_dir / lib
        if not p.is_file():
            raise StepError("check", f"no Liberty: {p} is missing")
        have = liberty_cells(p)
        for c in cells:
            if c.name not in have:
                raise StepError("check", f"{c.name} has no cell in {p}")


# ---- running things ------------------------------------------------------------------------------

_ERR = re.compile(r"(\[ERROR [A-Z]+-\d+\].*|^\s*Error[: ].*|^\s*ERROR[: ].*|.*\berror: .*|"
                  r"^Traceback.*|.*[Ee]xception.*)")


def first_error(text: str) -> str:
    for line in text.splitlines():
        if _ERR.search(line) and not re.search(r"\b0 errors?\b", line):
            return line.strip()
    tail = [l for l in text.splitlines() if l.strip()]
    return tail[-1].strip() if tail else "(no output)"


def run_step(step: str, cmd: list[str], log: Path, env=None, cwd=None, hang_s: float = TOOL_HANG_S) -> str:
    """Run one tool to its log; a non-zero exit fails the step with the log's first error line.
    hang_s only guards against a hang: the tool (its whole process group: make's children too)
    is killed after that long and the step fails as "hung"."""
    import signal

    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as fh:
        proc = subprocess.Popen(cmd, stdout=fh, stderr=subprocess.STDOUT, text=True, env=env, cwd=cwd,
                                start_new_session=True)
        try:
            proc.wait(timeout=hang_s)
        except subprocess.TimeoutExpired:
            os.killpg(proc.pid, signal.SIGKILL)
            proc.wait()
            raise StepError(step, f"{Path(cmd[0]).name} hung (no exit after {hang_s:.0f} s): "
                            f"{' '.join(cmd[-1:])}", log) from None
    text = log.read_text()
    if proc.returncode != 0:
        raise StepError(step, first_error(text), log)
    return text


def merge_gds(gds_files: list[Path], out: Path) -> None:
    import klayout.db as db

    lay = db.Layout()
    for f in gds_files:
        lay.read(str(f))
    names = {c.name for c in lay.each_cell()}
    want = {f.stem for f in gds_files}
    if names != want:
        raise StepError("cells", f"merged GDS holds cells {sorted(names ^ want)} unexpectedly")
    lay.write(str(out))


@dataclass
class Result:
    times: dict = field(default_factory=dict)
    cells: list = field(default_factory=list)
    netlist: Netlist | None = None
    design: dict = field(default_factory=dict)
    drc: dict | None = None
    lvs: str | None = None
    sta: dict = field(default_factory=dict)
    router_drc: int | None = None
    grid_stacks_removed: list | None = None         # flows/allcells/pdn_clear.tcl: one line per stack
    rows: dict | None = None                        # multi-row instances: {"tall": n, "misaligned": [...]}
    cores: int = 1
    load: tuple = ()                                # 1-min load average at start and end (shared machine)
    sets: list = field(default_factory=list)        # the set files the cells came from
    stale_lib: list = field(default_factory=list)
    config: dict = field(default_factory=dict)
    seed: str | None = None                         # OR_SEED of the flow config (ORFS's only seed)
    out: Path | None = None                         # the run folder (everything the run wrote is under it)
    error: StepError | None = None


# Cell sets with views of their own that the block places beside the library (set file, views folder):
# the radix-4 P/G blocks (README, "Double-height cells").  Their LEF macros and Liberty cells join the
# library's in one LEF and one Liberty per corner under the block's folder (step "check").
EXTRA_SETS = ((ROOT / "cells_pg4.toml", LIB_DIR / "pg4"),)


def missing_for_block(lib_dir: Path = LIB_DIR, extra_sets=EXTRA_SETS) -> list[str]:
    """What the whole block run needs and does not find, one item each (empty: all there):
    OpenROAD-flow-scripts (FLOW_HOME and its Makefile), the tools on PATH, the kit and the Python for
    its DRC/LVS runners, and the views (LEF, typ and slow Liberty) of the library and of every extra set."""
    missing = []
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        missing.append("FLOW_HOME is not set (OpenROAD-flow-scripts' flow folder)")
    elif not (Path(flow) / "Makefile").is_file() or not (Path(flow) / "platforms" / PLATFORM).is_dir():
        missing.append(f"FLOW_HOME={flow} has no Makefile or no platforms/{PLATFORM}")
    for tool in ("make", "yosys", "openroad", "sta"):
        if not shutil.which(tool):
            missing.append(f"`{tool}` is not on PATH")
    exe = os.environ.get("PYTHON_EXE")
    if not exe or not Path(exe).exists():
        missing.append("PYTHON_EXE (the Python with klayout for the kit's run_drc.py/run_lvs.py) is not set or missing")
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / PLATFORM).is_dir():
        missing.append(f"the {PLATFORM} kit under PDK_ROOT={root}")
    for d in [Path(lib_dir)] + [Path(v) for _s, v in extra_sets]:
        missing += [f"view {d / f} (rerun `reskew lib --views all`)" for f in (LEF, TYP_LIB, SLOW_LIB)
                    if not (d / f).is_file()]
    return missing


def combined_lef(main: str, extras: list[str]) -> str:
    """The library's LEF with the MACROs of the others added before END LIBRARY (their SITEs are the
    library's own, declared once)."""
    macros = "".join(m + "\n" for t in extras for m in lef_macro_blocks(t).values())
    head, tail = main.rstrip().rsplit("END LIBRARY", 1)
    return head + macros + "END LIBRARY" + tail + "\n"


def combined_liberty(main: str, extras: list[str]) -> str:
    """The library's Liberty with the cell groups of the others added (same writer, same templates)."""
    from ..verification.resim import cell_blocks

    blocks = "".join(b + "\n" for t in extras for b in cell_blocks(t).values())
    body = main.rstrip()
    return body[:-1] + blocks + "}\n"


class Block:
    def __init__(self, out: Path, lib_dir: Path = LIB_DIR, set_path=None, cores: int | None = None,
                 echo=print, config: Path = FLOW_DIR / "config.mk", make_vars: dict | None = None,
                 exclude=(), extra_sets=EXTRA_SETS, design: str = DESIGN):
        self.exclude = set(exclude)
        self.design = design
        self.out = Path(out).resolve()
        # (set file, its views folder) for the library and every extra set; with extra sets the flow
        # reads combined views (written by step "check")
        self.sets = [(set_path, Path(lib_dir).resolve())] + [(Path(a), Path(b).resolve()) for a, b in extra_sets]
        self.lib_dir = self.out / "views" if len(self.sets) > 1 else self.sets[0][1]
        self.cores = cores or len(usable_cpus())
        self.echo = echo
        self.config = Path(config).resolve()
        self.make_vars = make_vars or {}
        self.r = Result(cores=self.cores, config=config_values(self.config, self.make_vars),
                        sets=[Path(p).name if p else "cells.toml" for p, _d in self.sets])
        self.r.seed = self.r.config.get("OR_SEED") or None
        self.r.out = self.out
        self.work = self.out / "orfs"
        self.results = self.work / "results" / PLATFORM / design / "base"
        self.logs = self.out / "logs"

    # -- steps --
    def _timed(self, name, fn):
        t0 = time.perf_counter()
        try:
            return fn()
        finally:
            self.r.times[name] = time.perf_counter() - t0
            self._say(f"block: {name:9s} {self.r.times[name]:7.1f} s")

    def _say(self, line: str):
        """A line to the caller's echo and to the run's own log (out/logs/block.log)."""
        self.echo(line)
        self.logs.mkdir(parents=True, exist_ok=True)
        with open(self.logs / "block.log", "a") as fh:
            fh.write(line + "\n")

    def step_check(self):
        for (_set, lib_dir), (cells, macros) in zip(self.sets, self.per_set):
            check_views(cells, lib_dir)
            check_lef_current(macros, lib_dir / LEF)
        if len(self.sets) > 1:
            self.lib_dir.mkdir(parents=True, exist_ok=True)
            main, extra = self.sets[0][1], [d for _s, d in self.sets[1:]]
            (self.lib_dir / LEF).write_text(combined_lef((main / LEF).read_text(),
                                                         [(d / LEF).read_text() for d in extra]))
            for lib in (TYP_LIB, SLOW_LIB):
                (self.lib_dir / lib).write_text(combined_liberty((main / lib).read_text(),
                                                                 [(d / lib).read_text() for d in extra]))

    def _build_sets(self, out):
        self.per_set = [build_cells(set_path, out, self.cores, self.exclude) for set_path, _d in self.sets]
        cells = [c for cs, _m in self.per_set for c in cs]
        macros = {n: m for _cs, ms in self.per_set for n, m in ms.items()}
        return cells, macros

    def step_cells(self):
        cells_dir = self.out / "cells"
        if cells_dir.exists():
            shutil.rmtree(cells_dir)
        self.r.cells, self.macros = self._build_sets(cells_dir)
        gds = [cells_dir / "gds" / f"{c.name}.gds" for c in self.r.cells]
        merge_gds(gds, self.out / "rsm_cells.gds")
        (self.out / "rsm_cells.cdl").write_text(
            "".join((cells_dir / "cdl" / f"{c.name}.cdl").read_text() + "\n" for c in self.r.cells))

    def step_verilog(self):
        self.r.netlist = netlist(self.r.cells)
        (self.out / f"{self.design}.v").write_text(self.r.netlist.text)

    def _make(self, target: str):
        """One ORFS stage: `make -f $FLOW_HOME/Makefile` run from the run's own folder (out/orfs, also
        WORK_HOME), so that its logs, objects, results and reports land there and nothing under $FLOW_HOME."""
        flow = os.environ.get("FLOW_HOME")
        if not flow:
            raise StepError(target, "FLOW_HOME is not set (OpenROAD-flow-scripts)")
        if not self.r.seed:
            raise StepError(target, f"OR_SEED is not set in {self.config} (ORFS's seed: a run must be repeatable)")
        flow = Path(flow).resolve()
        env = dict(os.environ, TMPDIR="/tmp", FLOW_HOME=str(flow))
        vars_ = {"DESIGN_CONFIG": str(self.config), "FLOW_HOME": str(flow),
                 "WORK_HOME": str(self.work), "NUM_CORES": str(self.cores),
                 "RSM_BUILD": str(self.out), "RSM_LIB_DIR": str(self.lib_dir), "RSM_FLOW_DIR": str(self.config.parent)}
        vars_.update(self.make_vars)
        cmd = ["make", "-f", str(flow / "Makefile"),
               *(f"{k}={v}" for k, v in vars_.items()), target]
        self.work.mkdir(parents=True, exist_ok=True)
        run_step(target, cmd, self.logs / f"{target}.log", env=env, cwd=self.work, hang_s=FLOW_HANG_S)

    def step_rows(self):
        """Every instance taller than a row must start on an R0 CoreSite row (VSS below)."""
        text = self._openroad("rows", f"read_db {self.results / '6_final.odb'}\n{ROW_PLACEMENT_TCL}")
        tall, bad = misaligned_instances(text)
        self.r.rows = {"tall": len(tall), "misaligned": bad}
        if bad:
            raise StepError("rows", f"{len(bad)} of {len(tall)} multi-row instance(s) not on a VSS-below "
                            f"(R0 CoreSite) row: " + ", ".join(f"{n} at y={y} {o}" for n, y, o in bad[:4]))

    def step_drc(self):
        from ..verification.drc import run_drc

        gds = self.results / "6_final.gds"
        markers = run_drc(gds, self.out / "drc", topcell=self.design)
        counts: dict[str, int] = {}
        for rule, _, _ in markers:
            counts[rule] = counts.get(rule, 0) + 1
        self.r.drc = counts

    def _openroad(self, step: str, tcl: str) -> str:
        script = self.out / f"{step}.tcl"
        script.write_text(tcl)
        return run_step(step, ["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                        self.logs / f"{step}.log", env=dict(os.environ, TMPDIR="/tmp"), cwd=self.out)

    def step_lvs(self):
        from ..verification.lvs import run_lvs

        kit_cdl = kit_stdcell_cdl()
        ours = self.out / "rsm_cells.cdl"
        flow_cdl = self.out / f"{self.design}_flow.cdl"
        text = self._openroad("lvs_netlist", f"""
read_db {self.results / '6_final.odb'}
write_cdl -include_fillers -masters {{{kit_cdl} {ours}}} {flow_cdl}
report_design_area
puts "DBU [[ord::get_db_block] getDbUnitsPerMicron]"
foreach inst [[ord::get_db_block] getInsts] {{
  set m [$inst getMaster]
  puts "INST [$m getName] [$m getWidth] [$m getHeight]"
}}
""")
        self._design_stats(text)
        full = self.out / f"{self.design}_lvs.cdl"
        full.write_text(flow_cdl.read_text() + "\n" + ours.read_text() + "\n" + kit_cdl.read_text())
        res = run_lvs(self.results / "6_final.gds", full, self.out / "lvs")
        self.r.lvs = "PASS" if res.passed else f"FAIL ({res.detail})"
        if not res.passed:
            raise StepError("lvs", f"{res.detail}; see {res.log}")

    def _design_stats(self, text: str):
        m = re.search(r"Design area ([0-9.]+) um\^2 ([0-9.]+)% utilization", text)
        masters: dict[str, int] = {}
        area_of = {}                               # master -> its area (µm², from the database)
        dbu = re.search(r"^DBU (\d+)", text, re.M)
        if not dbu:
            raise StepError("lvs", "the database's units per micron were not printed")
        for line in text.splitlines():
            if line.startswith("INST "):
                _, name, w, h = line.split()
                masters[name] = masters.get(name, 0) + 1
                area_of[name] = int(w) * int(h) / int(dbu.group(1)) ** 2
        ours = {k: v for k, v in masters.items() if k.startswith("rsm_")}
        fill = {k: v for k, v in masters.items() if re.match(r"sg13g2_(fill|decap)", k)}
        kit = {k: v for k, v in masters.items() if k not in ours and k not in fill}
        self.r.design.update(area=float(m.group(1)) if m else None, util=float(m.group(2)) if m else None,
                             ours=ours, kit=kit, fill=fill, area_of=area_of,
                             our_area=sum(c.width_um * c.height_um for c in self.r.cells))

    def step_sta(self):
        plat = platform_dir()
        for corner, kit_lib, our_lib in (("typ", "sg13g2_stdcell_typ_1p20V_25C.lib", TYP_LIB),
                                         ("slow", "sg13g2_stdcell_slow_1p08V_125C.lib", SLOW_LIB)):
            tcl = f"""
read_liberty {plat / 'lib' / kit_lib}
read_liberty {self.lib_dir / our_lib}
read_verilog {self.results / '6_final.v'}
link_design {self.design}
read_sdc {self.results / '6_final.sdc'}
read_spef {self.results / '6_final.spef'}
report_checks -path_delay max -group_path_count 1 -fields {{slew cap input_pins}} -digits 3
report_worst_slack -max -digits 3
report_check_types -max_slew -max_capacitance -violators
""" + "".join(f"""puts "reskew: through {pin}"
report_checks -path_delay max -through [get_pins */{pin}] -fields {{slew cap input_pins}} -digits 3
""" for pin in CLOCK_PINS)
            script = self.out / f"sta_{corner}.tcl"
            script.write_text(tcl)
            text = run_step("sta", ["sta", "-no_init", "-no_splash", "-exit", str(script)],
                            self.logs / f"sta_{corner}.log", cwd=self.out)
            main, *through = re.split(r"(?m)^reskew: through ", text)
            self.r.sta[corner] = parse_sta(main)
            # the worst path through the clocked cells' clock pins (their CLK/CLKN -> Y arcs)
            self.r.sta[corner]["through"] = {part.split(None, 1)[0]: parse_sta(part) for part in through}
            if self.r.sta[corner]["arrival"] is None or self.r.sta[corner]["slack"] is None:
                raise StepError("sta", f"no path reported at {corner}; see {self.logs / f'sta_{corner}.log'}")

    def router_violations(self) -> int | None:
        rpt = self.work / "reports" / PLATFORM / self.design / "base" / "5_route_drc.rpt"
        if not rpt.exists():
            return None
        return sum(1 for l in rpt.read_text().splitlines() if l.startswith("violation type"))

    def grid_stacks_removed(self) -> list | None:
        """The power-grid via stacks that flows/allcells/pdn_clear.tcl took out because they met a
        cell's Metal2 or Metal3 (pdngen does not look at standard cells)."""
        log = self.work / "logs" / PLATFORM / self.design / "base" / "5_2_route.log"
        if not log.exists():
            return None
        return [l.split("reskew: removed the ", 1)[1] for l in log.read_text().splitlines()
                if l.startswith("reskew: removed the ")]

    # -- the whole thing --
    def run(self, signoff_only: bool = False) -> Result:
        """The whole flow; signoff_only reruns DRC, LVS and STA on the results already in place."""
        self.out.mkdir(parents=True, exist_ok=True)
        if self.work.exists() and not signoff_only:
            shutil.rmtree(self.work)     # a fresh flow run each time (ORFS is timestamp-driven)
        for d in ("drc", "lvs"):
            if (self.out / d).exists():
                shutil.rmtree(self.out / d)
        (self.logs / "block.log").unlink(missing_ok=True)
        t0 = time.perf_counter()
        load0 = os.getloadavg()[0]
        self._say(f"block: run folder {self.out}; ORFS OR_SEED = {self.r.seed}; {self.cores} cores")
        try:
            if signoff_only:
                self.r.cells, self.macros = self._build_sets(None)
                self.r.netlist = netlist(self.r.cells)
            else:
                self._timed("cells", self.step_cells)
                self._timed("check", self.step_check)
                self._timed("verilog", self.step_verilog)
                for s in ORFS_STEPS:
                    self._timed(s, lambda s=s: self._make(s))
            self.r.router_drc = self.router_violations()
            self.r.grid_stacks_removed = self.grid_stacks_removed()
            if self.r.router_drc and not signoff_only:
                raise StepError("route", f"{self.r.router_drc} violation(s) left by the detailed router "
                                f"(first: {self.first_router_violation()})")
            self._timed("rows", self.step_rows)
            self.signoff()
        except StepError as exc:
            self.r.error = exc
        self.r.times["total"] = time.perf_counter() - t0
        self.r.load = (load0, os.getloadavg()[0])
        if self.r.cells and (self.lib_dir / TYP_LIB).is_file():
            self.r.stale_lib = stale_liberty(self.r.cells, self.lib_dir / TYP_LIB)
        return self.r

    def signoff(self):
        """Kit DRC, kit LVS and OpenSTA read only the finished results: they run side by side
        (each is one process), and the first failure in that order is the one reported."""
        from concurrent.futures import ThreadPoolExecutor

        def drc():
            self.step_drc()
            if self.r.drc:
                first = ", ".join(f"{k}: {v}" for k, v in sorted(self.r.drc.items()))
                raise StepError("drc", f"kit DRC: {sum(self.r.drc.values())} error(s) ({first})")

        steps = (("drc", drc), ("lvs", self.step_lvs), ("sta", self.step_sta))
        with ThreadPoolExecutor(len(steps)) as pool:
            futures = [(name, pool.submit(self._timed, name, fn)) for name, fn in steps]
            errors = [f.exception() for _, f in futures]
        for exc in errors:
            if exc is not None:
                raise exc

    def first_router_violation(self) -> str:
        rpt = self.work / "reports" / PLATFORM / self.design / "base" / "5_route_drc.rpt"
        lines = rpt.read_text().splitlines()
        return " ".join(l.strip() for l in lines[:3])


# OpenROAD Tcl (after read_db): every instance taller than a row and every row, one line each.
ROW_PLACEMENT_TCL = f"""set block [ord::get_db_block]
foreach inst [$block getInsts] {{
  if {{[[$inst getMaster] getHeight] > {ROW_HEIGHT_NM}}} {{
    puts "TALL [$inst getName] [lindex [$inst getLocation] 1] [$inst getOrient]"
  }}
}}
foreach row [$block getRows] {{ puts "ROW [[$row getSite] getName] [lindex [$row getOrigin] 1] [$row getOrient]" }}
"""


def misaligned_instances(text: str) -> tuple[list, list]:
    """From ROW_PLACEMENT_TCL's output: (every multi-row instance, those whose bottom is not the
    origin of an R0 CoreSite row), each as (name, y in DBU, orientation)."""
    vss_below = set()
    tall = []
    for line in text.splitlines():
        w = line.split()
        if len(w) == 4 and w[0] == "ROW" and w[1] == SITES[ROW_HEIGHT_NM] and w[3] == "R0":
            vss_below.add(int(w[2]))
        elif len(w) == 4 and w[0] == "TALL":
            tall.append((w[1], int(w[2]), w[3]))
    return tall, [t for t in tall if t[1] not in vss_below]


def kit_stdcell_cdl() -> Path:
    """The kit's own CDL (libs.ref); the platform streams the same sg13g2_stdcell.gds (md5-identical here)."""
    from ..verification.kit import pdk_root

    return pdk_root() / "libs.ref" / "sg13g2_stdcell" / "cdl" / "sg13g2_stdcell.cdl"


def platform_dir() -> Path:
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        raise StepError("setup", "FLOW_HOME is not set (OpenROAD-flow-scripts)")
    return Path(flow) / "platforms" / PLATFORM


# ---- STA report ----------------------------------------------------------------------------------

_PATH_LINE = re.compile(r"^\s*(-?[0-9.]+)\s+(?:-?[0-9.]+\s+)*?(-?[0-9.]+)\s+([\^v])\s+(\S+)\s+\((\S+)\)")


def parse_sta(text: str) -> dict:
    """Start, end, arrival, required, slack (ns, of the worst path: report_checks) and the cells on the
    worst path (pins in order); worst_slack is report_worst_slack's figure (the same, read twice)."""
    out = {"start": None, "end": None, "arrival": None, "required": None, "slack": None, "worst_slack": None,
           "path": []}
    m = re.search(r"Startpoint: (\S+)", text)
    out["start"] = m.group(1) if m else None
    m = re.search(r"Endpoint: (\S+)", text)
    out["end"] = m.group(1) if m else None
    m = re.search(r"^\s*(-?[0-9.]+)\s+data arrival time", text, re.M)
    out["arrival"] = float(m.group(1)) if m else None
    m = re.search(r"^\s*(-?[0-9.]+)\s+data required time", text, re.M)
    out["required"] = float(m.group(1)) if m else None
    m = re.search(r"^\s*(-?[0-9.]+)\s+slack", text, re.M)
    out["slack"] = float(m.group(1)) if m else None
    # report_worst_slack -max: "worst slack max -0.799" (this OpenSTA), "worst slack -0.799" (older ones)
    m = re.search(r"^worst slack(?: max)? (-?[0-9.]+)", text, re.M)
    out["worst_slack"] = float(m.group(1)) if m else None
    body = text.split("data arrival time")[0]
    seen = []
    for line in body.splitlines():
        m = re.search(r"\s([^\s()]+)/([A-Za-z0-9_]+) \(([A-Za-z0-9_]+)\)\s*$", line)
        if m:
            inst, pin, cell = m.groups()
            t = re.findall(r"-?[0-9]+\.[0-9]+", line)
            seen.append({"inst": inst, "pin": pin, "cell": cell, "time": float(t[-1]) if t else None})
    out["path"] = seen
    return out


# ---- report --------------------------------------------------------------------------------------

def config_values(config: Path, overrides: dict) -> dict:
    """The `export NAME = value` settings of the flow config, with the make-line overrides."""
    text = config.read_text()
    # a file the config includes from its own folder ($(RSM_FLOW_DIR)/...) counts as written in it
    for m in re.finditer(r"^include\s+\$\(RSM_FLOW_DIR\)/(\S+)\s*$", text, re.M):
        text = (config.parent / m.group(1)).read_text() + "\n" + text
    vals = {m.group(1): m.group(2).strip() for m in
            re.finditer(r"^export\s+(\w+)\s*[:?+]?=\s*(.*)$", text, re.M)}
    vals.update(overrides)
    return vals


def _config_summary(r: Result) -> str:
    v = r.config
    def box(key):
        x0, y0, x1, y1 = (float(t) for t in v[key].split())
        return f"{x1 - x0:.2f} × {y1 - y0:.2f} µm"
    keys = [k for k in ("DIE_AREA", "CORE_AREA", "PLACE_DENSITY", "MIN_ROUTING_LAYER") if k in v]
    return ", ".join(f"{k.lower().replace('_', ' ')} {box(k) if k.endswith('AREA') else v[k]}" for k in keys)


def report_text(r: Result, out: Path) -> str:
    d = r.design
    L = ["# The all-cells block", "",
         "Written by `make block` (`python -m reskew.flows.block --report reports/block.md`) from its own run; "
         "every number below comes from that run.", ""]
    if r.error:
        L += [f"**FAILED** at step `{r.error.step}`: {r.error.line}", ""]
    n = r.netlist
    L += ["## Design", "",
          f"- Netlist: `{DESIGN}` generated from `{'` + `'.join(r.sets or ['cells.toml'])}` by `reskew.flows.block.netlist`: "
          f"{len(r.cells)} cells ({sum(1 for c in r.cells if c.height_um * 1000 > ROW_HEIGHT_NM + 1)} of them "
          f"two rows high, site `{SITES[2 * ROW_HEIGHT_NM]}`), each instantiated once, in {len(n.stages) if n else '?'} stages "
          f"({' → '.join(k for k, _ in n.stages) if n else ''}); {n.inputs if n else '?'} data inputs, "
          f"{n.outputs if n else '?'} outputs, clock port `clk` (clocked LS cells' CLK; the HS cells' CLKN "
          f"through the kit's `sg13g2_inv_1`).",
          "- Flow: OpenROAD-flow-scripts, platform ihp-sg13g2, `flows/allcells/config.mk` "
          f"({_config_summary(r)}), our LEF, merged GDS, typ and slow Liberty; kit fill/decap; "
          f"NUM_CORES = {r.cores}, OR_SEED = {r.seed}.",
          ""]
    if d:
        L += [f"- Instances of our cells after routing: {sum(d['ours'].values())} "
              f"({len(d['ours'])} distinct of {len(r.cells)} in the set)",
              f"- Kit cells (besides fill/decap): "
              f"{', '.join(f'{k} × {v}' for k, v in sorted(d['kit'].items())) or 'none'}",
              f"- Fill/decap (kit): {', '.join(f'{k} × {v}' for k, v in sorted(d['fill'].items())) or 'none'}",
              f"- Area of our cells: {d['our_area']:.1f} µm²; design area (OpenROAD `report_design_area`, "
              f"without fill): {d['area']} µm², utilisation {d['util']} % of the core", ""]
    L += ["## Sign-off", "",
          f"- Detailed router: {r.router_drc if r.router_drc is not None else '?'} violations "
          "(`5_route_drc.rpt`)",
          "- Power-grid via stacks taken out before detailed routing because they met a cell's Metal2 or "
          "Metal3 (`flows/allcells/pdn_clear.tcl`; pdngen does not look at standard cells, a two-row cell's "
          "output crosses its middle VDD rail on Metal2, and a pg4 x2 links inputs on Metal3): "
          + ("not run" if r.grid_stacks_removed is None else
             f"{len(r.grid_stacks_removed)}" + (f" ({'; '.join(r.grid_stacks_removed)})" if r.grid_stacks_removed else "")),
          "- Two-row instances on a VSS-below row (bottom on an R0 `CoreSite` row, read from `6_final.odb`): "
          + ("not checked" if r.rows is None else
             f"{r.rows['tall'] - len(r.rows['misaligned'])} of {r.rows['tall']}"
             + (f" (misaligned: {', '.join(n for n, _, _ in r.rows['misaligned'])})" if r.rows['misaligned'] else "")),
          f"- Kit DRC (`run_drc.py --no_density --topcell={DESIGN}` on `6_final.gds`): "
          + ("not run" if r.drc is None else f"{sum(r.drc.values())} errors"
             + (f" ({', '.join(f'{k}: {v}' for k, v in sorted(r.drc.items()))})" if r.drc else "")),
          f"- Kit LVS (`run_lvs.py --run_mode=deep` against `write_cdl -include_fillers` + our CDL + "
          f"the kit's `libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl`): {r.lvs or 'not run'}", ""]
    for corner, lib in (("typ", TYP_LIB), ("slow", SLOW_LIB)):
        s = r.sta.get(corner)
        if not s:
            continue
        L += [f"## Worst path, {corner} (`lib/{lib}` + the kit's {corner} Liberty, the flow's SPEF)", "",
              f"From `{s['start']}` to `{s['end']}`: arrival {s['arrival']} ns, required {s['required']} ns, "
              f"slack {s['slack']} ns.", "", "| pin | cell | arrival (ns) |", "|---|---|---|"]
        for p in s["path"]:
            L.append(f"| {p['inst']}/{p['pin']} | {p['cell']} | {p['time']} |")
        L.append("")
        for pin, t in s.get("through", {}).items():
            via = next((p for p in t["path"] if p["pin"] == pin), None)
            L.append(f"Worst path through a clock pin {pin} (`report_checks -through [get_pins */{pin}]`): "
                     + (f"from `{t['start']}` through `{via['inst']}/{pin}` ({via['cell']}) to `{t['end']}`, "
                        f"arrival {t['arrival']} ns, slack {t['slack']} ns." if via else "none reported."))
        L.append("")
    if r.stale_lib:
        L += ["## Stale Liberty", "",
              f"{len(r.stale_lib)} cell(s) have a Liberty area that is not their layout's: their timing above "
              "comes from a characterisation of an older drawing (rerun `reskew lib --views lib`):", "",
              "| cell | Liberty area (µm²) | layout area (µm²) |", "|---|---|---|"]
        L += [f"| {n} | {a} | {b} |" for n, a, b in r.stale_lib]
        L.append("")
    L += ["## Wall time per step", "",
          f"On {r.cores} cores (CPU affinity of the run); the machine was shared: 1-minute load average "
          + (f"{r.load[0]:.1f} at the start, {r.load[1]:.1f} at the end." if r.load else "not recorded."), "",
          "| step | s |", "|---|---|"]
    L += [f"| {k} | {v:.1f} |" for k, v in r.times.items()]
    L.append("")
    return "\n".join(L)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m reskew.flows.block", description=__doc__.split("\n")[0])
    ap.add_argument("--out", type=Path, default=ROOT / "build" / "block")
    ap.add_argument("--lib-dir", type=Path, default=LIB_DIR)
    ap.add_argument("--set", dest="set_path", default=None)
    ap.add_argument("--cores", type=int, default=None)
    ap.add_argument("--report", type=Path, default=None)
    ap.add_argument("--signoff-only", action="store_true",
                    help="rerun kit DRC, LVS and STA on the flow results already under --out")
    ap.add_argument("--no-extra-sets", action="store_true",
                    help="only the library's set, without " + ", ".join(str(a.name) for a, _ in EXTRA_SETS))
    ap.add_argument("--exclude", action="append", default=[], metavar="CELLS",
                    help="leave these cells out (comma separated; diagnosis only: the block is every cell)")
    ap.add_argument("--make", action="append", default=[], metavar="VAR=VALUE",
                    help="extra variable for the ORFS make command line (repeatable)")
    a = ap.parse_args(argv)
    extra = dict(v.split("=", 1) for v in a.make)
    missing = missing_for_block(a.lib_dir, () if a.no_extra_sets else EXTRA_SETS)
    if missing:
        print("block: error: missing for the block run: " + "; ".join(missing), file=sys.stderr)
        return 2
    exclude = [n for x in a.exclude for n in re.split(r"[,\s]+", x) if n]
    try:
        r = Block(a.out, a.lib_dir, a.set_path, a.cores, make_vars=extra, exclude=exclude,
                  extra_sets=() if a.no_extra_sets else EXTRA_SETS).run(a.signoff_only)
    except ReskewError as exc:
        print(f"block: error: {exc}", file=sys.stderr)
        return 2
    if a.report:
        a.report.parent.mkdir(parents=True, exist_ok=True)
        a.report.write_text(report_text(r, a.out))
        print(f"block: report {a.report}")
    if r.error:
        print(f"block: {r.error}", file=sys.stderr)
        return 1
    print(f"block: done in {r.times['total']:.1f} s: kit DRC 0 errors, LVS {r.lvs}, worst slack typ "
          f"{r.sta['typ']['slack']} ns, slow {r.sta['slow']['slack']} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
