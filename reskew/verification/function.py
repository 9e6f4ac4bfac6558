"""Post-extraction function: ngspice on the klayout-pex netlist against Icarus
on the Verilog model, with the same vectors, at typ and slow.

The vectors (tests/cases/vectors/<function>[c]_<ls|hs>.txt, make_vectors.py) walk
every input vector as an evaluation phase twice: from the inputs' reset values
(and, for a clocked cell, from the clock's precharge phase, the data inputs
settling first while the clock still resets), and from the all-evaluated state
(every input at its evaluate value, the clock in evaluate), so that each device
of the reset network as well as of the evaluation network is, for some vector,
the only path that moves the output.  At the end of every phase each output is
sampled: the analog value must be a full-swing logic level (below 10 % or above
90 % of VDD) and equal to what the Verilog model gives for the same inputs.

Edge times (a dead finger of a folded device, or a dead copy in one row of a
two-row cell, leaves its twin to do the work: the levels are right, only slower).
After the walk, the same ngspice run plays every timing arc of the cell's
committed Liberty (lib/**/rsm_<corner>.lib, characterised on the healthy
layout, not on the unit under test) as it was characterised: the arc's side
inputs held, its input settled low, toggled high and back, at the table point
ARC_SLEW_NS / ARC_LOAD_PF, each phase long enough for the slowest edge of the
cell to settle.  Both output edges of each arc are sampled like any phase, and
each one's 50 % delay must be within TIME_FACTOR times the Liberty's delay at
that point; an edge that never comes, or an arc missing from the run, fails.
The arcs run once per cell (with its first polarity's walk).
"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from .. import ReskewError
from ..tools import process_pool, run_tool
from . import simulate as sim
from .extract import subckt_ports

VECTORS = Path(__file__).resolve().parents[2] / "tests" / "cases" / "vectors"
LIB_DIR = Path(__file__).resolve().parents[2] / "lib"
PHASE_NS = 2.0      # length of each reset/evaluate phase
EDGE_NS = 0.05      # input edges
SAMPLE_NS = 0.1     # sample this long before a phase ends
LOAD_FF = 5.0       # a small load (about one input of a neighbour)
# Step ceiling of the transient.  ngspice's default (the 10 ps print step) spent most
# of a run on settled phases; every PWL corner is a breakpoint, so the edges are still
# resolved.  Measured on rsm_pg4_ls2_x1 at typ (512 phases): 60.0 s -> 17.6 s, and no
# sampled level moved by more than 0.19 mV (a 200 ps ceiling: 10.5 s, 4.9 mV) against
# the 120 mV between a full-swing level and its 10 % / 90 % threshold.
STEP_CEILING_NS = 0.05
# The arcs: one point of the Liberty's tables (both are index values, so the reference is a
# table entry, not an interpolation): the library's common slew and a load heavy enough that
# the output's own drive sets the delay.  Measured over the 132 cells (cells.toml and
# cells_pg4.toml; 892 arc edges a corner; 50 % delay / Liberty delay): healthy 0.974-1.009 at
# typ, 0.978-1.010 at slow.  With one nmos gate cut (tests/faults/gds_gate_cut.py: pad 0 of
# every cell, every pad of eight) that the sampled levels do not see, i.e. a finger of a folded
# device or a device in one row of a two-row cell: two fingers or two rows 1.22 or more at typ
# (1.23 at slow), three fingers (nand3 x2) 1.13 (1.14), four (nand4 x2) 1.06 (1.07), which no
# bound tells from a healthy cell.  At the walk's own point (30 ps, 5 fF, interpolated) the
# healthy cells spread over 0.87-1.05 and the damaged ones began at 1.02.
ARC_SLEW_NS = 0.0966
ARC_LOAD_PF = 0.108
ARC_SETTLE = 3.0    # an arc phase lasts the cell's slowest Liberty delay + ARC_SETTLE x its transition
TIME_FACTOR = 1.10  # an arc edge's 50 % delay may be at most this times the Liberty's (9 % over the
                    # healthy worst at both corners, 3 % under the three-finger case)


@dataclass(frozen=True)
class Sequence:
    pins: tuple[str, ...]
    phases: tuple[tuple[str, tuple[int, ...]], ...]   # (reset|hold|eval|all|arc, values)


@dataclass
class FunctionResult:
    cell: str
    corner: str
    polarity: str
    samples: int = 0
    failures: list = field(default_factory=list)    # (phase index, output, volts, expected)
    # every Liberty arc edge of the run: (phase, output, related input, rise|fall, 50 % delay in ns after
    # the input's 50 % point or None if the output never crossed, Liberty delay in ns)
    edges: list = field(default_factory=list)

    @property
    def passed(self) -> bool:
        return self.samples > 0 and not self.failures


def vector_file(function: str, polarity: str, clocked: bool) -> Path:
    name = f"{function}{'c' if clocked else ''}_{polarity}.txt"
    path = VECTORS / name
    if not path.is_file():
        raise ReskewError(f"no function vectors {path} (run tests/cases/vectors/make_vectors.py)")
    return path


def read_sequence(path: Path) -> Sequence:
    lines = path.read_text().splitlines()
    header = lines[0]
    m = re.search(r"values of:\s*(.*)$", header)
    if not m:
        raise ReskewError(f"{path}: first line must name the pins")
    pins = tuple(m.group(1).split())
    phases = []
    for line in lines[1:]:
        parts = line.split()
        if not parts or parts[0].startswith("#"):
            continue
        if parts[0] == "arc":
            raise ReskewError(f"{path}: phase name 'arc' is the check's own (the Liberty arcs)")
        phases.append((parts[0], tuple(int(v) for v in parts[1:])))
        if len(phases[-1][1]) != len(pins):
            raise ReskewError(f"{path}: '{line}' does not give one value per pin")
    return Sequence(pins, tuple(phases))


def polarities(built) -> list[str]:
    """LS cells are used with rising inputs, HS with falling; a balanced cell both ways."""
    if built.spec.skew is None:
        return ["ls", "hs"]
    return [built.spec.skew]


# ---- the committed Liberty: the arcs and their delays ----------------------

@lru_cache(maxsize=None)
def _liberty_cells(path: str) -> dict:
    """{cell: its block} of one Liberty file (resim.cell_blocks, read once a run)."""
    from .resim import cell_blocks

    return cell_blocks(Path(path).read_text())


def _point(index: tuple, x: float, where: str) -> int:
    """The position of x among a table index: the reference must be a table entry, not an
    interpolation, which would carry the tables' own error (measured: healthy cells spread
    twice as wide)."""
    for n, v in enumerate(index):
        if abs(v - x) < 1e-9:
            return n
    raise ReskewError(f"{where}: {x} is not a point of the tables ({index})")


@dataclass(frozen=True)
class LibertyArc:
    """One timing arc of the committed Liberty: its input toggled with the other inputs
    held at `side`; `times` {rise|fall: (delay, transition)} of the output, ns, at one
    slew and load."""
    related: str
    output: str
    side: tuple[tuple[str, int], ...]
    times: dict


def liberty_arcs(cell: str, corner: sim.Corner, slew_ns: float = ARC_SLEW_NS, load_pf: float = ARC_LOAD_PF,
                 lib_dir: Path | None = None) -> list[LibertyArc]:
    """Every timing arc of `cell` in the committed Liberty of `corner` (lib/**/rsm_<corner tag>.lib), in
    its first side state (the arc's first timing group), its delays and transitions at a point of the
    tables (read with resim's Liberty readers).  The other states' groups are judged by the independent
    Liberty check (libcheck): replaying all 87-89 of a pg4 made its run 2,048 ns long, and from the
    first replayed phase on no sampled level followed the inputs (measured at typ and slow)."""
    from .. import char as ch
    from .resim import _values, timing_groups

    lib_dir = Path(lib_dir or LIB_DIR)
    files = sorted(lib_dir.glob(f"**/rsm_{corner.tag}.lib"))
    for f in files:
        blocks = _liberty_cells(str(f))
        if cell not in blocks:
            continue
        i, j = _point(ch.INDEX_SLEW, slew_ns, f"{f}: {cell}"), _point(ch.INDEX_LOAD, load_pf, f"{f}: {cell}")
        arcs, seen = [], set()
        for g in timing_groups(blocks[cell]):
            if (g["related"], g["output"]) in seen:
                continue
            seen.add((g["related"], g["output"]))
            try:
                times = {edge: (_values(g["text"], f"cell_{edge}", i, j), _values(g["text"], f"{edge}_transition", i, j))
                         for edge in ("rise", "fall")}
            except (AttributeError, IndexError, ValueError):
                raise ReskewError(f"{f}: {cell} {g['related']} -> {g['output']}: a delay or transition table "
                                  "is missing or malformed") from None
            arcs.append(LibertyArc(g["related"], g["output"], g["side"], times))
        if not arcs:
            raise ReskewError(f"{f}: {cell} has no timing arc")
        return arcs
    raise ReskewError(f"{cell}: not in any committed Liberty for {corner.tag} "
                      f"({', '.join(str(f) for f in files) or f'no rsm_{corner.tag}.lib under {lib_dir}'})")


def with_arc_phases(seq: Sequence, arcs: list[LibertyArc]) -> tuple[Sequence, list]:
    """The walk, then each arc of the Liberty as it was characterised: its side values with
    the input at 0 (settled), the input toggled to 1 and back ("arc" phases, at the end).
    Returns the longer sequence and [(phase, related, side)] of every toggle."""
    phases, toggles, seen = list(seq.phases), [], set()
    for a in arcs:
        key = (a.related, a.side)
        if key in seen:
            continue
        seen.add(key)
        vals = dict(a.side)
        if set(vals) | {a.related} != set(seq.pins) or a.related in vals:
            raise ReskewError(f"Liberty arc {a.related} -> {a.output} (side {a.side}) does not name the pins "
                              f"{seq.pins}")
        for v in (0, 1, 0):
            vals[a.related] = v
            phases.append(("arc", tuple(vals[p] for p in seq.pins)))
        n = len(phases)
        toggles += [(n - 2, a.related, a.side), (n - 1, a.related, a.side)]
    return Sequence(seq.pins, tuple(phases)), toggles


def arc_phase_ns(arcs: list[LibertyArc]) -> float:
    """How long each arc phase lasts: the slowest edge of the cell settles (at least PHASE_NS)."""
    need = max(d + ARC_SETTLE * t for a in arcs for d, t in a.times.values())
    return max(PHASE_NS, math.ceil(need / 0.5) * 0.5)


# ---- Icarus on the Verilog models -----------------------------------------

def icarus_outputs(models: Path, cases: list[tuple[str, list[str], list[str], Sequence]],
                   work: Path) -> dict:
    """{(cell, polarity): [[output bits per phase]]} from one Icarus run for all cells."""
    tb = ["`timescale 1ns/1ps"]
    tops = []
    for k, (cell, ins, outs, seq) in enumerate(cases):
        top = f"tb_{k}"
        tops.append(top)
        tb.append(f"module {top};")
        tb += [f"  reg {p};" for p in ins] + [f"  wire {o};" for o in outs] + ["  wire VDD = 1'b1, VSS = 1'b0;"]
        conn = ", ".join(f".{p}({p})" for p in list(outs) + list(ins) + ["VDD", "VSS"])
        tb.append(f"  {cell} dut ({conn});")
        tb.append("  initial begin")
        for i, (_, vals) in enumerate(seq.phases):
            values = dict(zip(seq.pins, vals))
            tb.append("    " + " ".join(f"{p} = 1'b{values[p]};" for p in ins))
            tb.append(f"    #{PHASE_NS - SAMPLE_NS};")
            tb.append(f'    $display("{k} {i} ' + " ".join("%b" for _ in outs) + '", ' + ", ".join(outs) + ");")
            tb.append(f"    #{SAMPLE_NS};")
        tb.append("  end")
        tb.append("endmodule")
    work.mkdir(parents=True, exist_ok=True)
    (work / "tb.v").write_text("\n".join(tb) + "\n")
    cmd = ["iverilog", "-g2012", "-o", str(work / "tb.vvp")] + sum((["-s", t] for t in tops), []) + \
        [str(models), str(work / "tb.v")]
    p = run_tool(cmd)
    if p.returncode != 0:
        raise ReskewError(f"iverilog failed: {(p.stderr or p.stdout).strip().splitlines()[:3]}")
    p = run_tool(["vvp", "-n", str(work / "tb.vvp")])
    if p.returncode != 0:
        raise ReskewError(f"vvp failed: {p.stderr.strip()[:300]}")
    out: dict = {}
    for line in p.stdout.splitlines():
        parts = line.split()
        if len(parts) < 3 or not parts[0].isdigit():
            continue
        k, i = int(parts[0]), int(parts[1])
        out.setdefault(k, {})[i] = [v for v in parts[2:]]
    result = {}
    for k, (cell, ins, outs, seq) in enumerate(cases):
        rows = out.get(k, {})
        result[k] = [rows.get(i) for i in range(len(seq.phases))]
    return result


# ---- ngspice on the extracted netlist -------------------------------------

def _pwl(values: list[int], vdd: float, phase: float, edge: float, param: bool) -> str:
    pts = []
    for i, v in enumerate(values):
        level = f"{{{v}*vdd}}" if param else f"{v * vdd:g}"
        pts.append(f"{i * phase + (edge if i else 0):.4f}n {level}")
        pts.append(f"{(i + 1) * phase:.4f}n {level}")
    return " ".join(pts)


def spice_samples(cell: str, netlist: Path, corner: sim.Corner, ins: list[str], outs: list[str],
                  seq: Sequence, work: Path, arc_phase: float | None = None, edges: list | None = None):
    """The sampled output levels of every phase.  The "arc" phases at the end of `seq` run as a
    second transient in the same ngspice process, each `arc_phase` ns long, with ARC_SLEW_NS input
    edges and ARC_LOAD_PF loads; with `edges` [(phase, output index, rise|fall)] also returns each
    edge's 50 % delay (ns after the input edge's 50 % point, None if the output never crossed):
    (samples, delays)."""
    ports = subckt_ports(netlist.read_text(), cell)
    conn = {"VDD": "vdd", "VSS": "0"}
    lines = sim._header(netlist, corner, f"function of {cell}") + ["Vdd vdd 0 {vdd}"]
    walk = [ph for ph in seq.phases if ph[0] != "arc"]
    arcs = seq.phases[len(walk):]
    if any(ph[0] != "arc" for ph in arcs):
        raise ReskewError(f"{cell}: the arc phases must close the sequence")
    if arcs and not arc_phase or edges and not arcs:
        raise ReskewError(f"{cell}: arc phases need their length and the timed edges arc phases")
    arc_edge = ARC_SLEW_NS / (sim.SLEW_HI - sim.SLEW_LO)    # 0-100 % of the linear ramp
    values = {p: [vals[j] for _, vals in walk] for j, p in enumerate(seq.pins)}
    arc_values = {p: [vals[j] for _, vals in arcs] for j, p in enumerate(seq.pins)}
    for p in ins:
        conn[p] = f"in_{p}"
        lines.append(f"V{p} in_{p} 0 PWL(" + _pwl(values[p], corner.vdd, PHASE_NS, EDGE_NS, True) + ")")
    for o in outs:
        conn[o] = f"out_{o}"
        lines.append(f"C{o} out_{o} 0 {LOAD_FF}f")
    lines.append(sim._instance("dut", cell, ports, conn))
    stop = len(walk) * PHASE_NS
    lines += [f".tran 10p {stop:.3f}n 0 {STEP_CEILING_NS}n", ".control", "run"]
    for i in range(len(walk)):
        t = (i + 1) * PHASE_NS - SAMPLE_NS
        for k, o in enumerate(outs):
            lines.append(f"meas tran s_{i}_{k} find v(out_{o}) at={t:.3f}n")
    if arcs:
        for p in ins:
            lines.append(f"alter @v{p.lower()}[pwl] = [ "
                         + _pwl(arc_values[p], corner.vdd, arc_phase, arc_edge, False) + " ]")
        for o in outs:
            lines.append(f"alter c{o.lower()} = {ARC_LOAD_PF}p")
        lines.append(f"tran 10p {len(arcs) * arc_phase:.3f}n 0 {STEP_CEILING_NS}n")
        for j in range(len(arcs)):
            t = (j + 1) * arc_phase - SAMPLE_NS
            for k, o in enumerate(outs):
                lines.append(f"meas tran s_{len(walk) + j}_{k} find v(out_{o}) at={t:.3f}n")
        for i, k, edge in edges or []:
            j = i - len(walk)
            if j < 1:
                raise ReskewError(f"{cell}: edge {i} is not an arc toggle")
            lines.append(f"meas tran h_{i}_{k} when v(out_{outs[k]})={0.5 * corner.vdd:.4f} {edge}=1 "
                         f"td={j * arc_phase:.3f}n")
    lines += [".endc", ".end"]
    log = sim.run_ngspice("\n".join(lines) + "\n", work)
    meas = sim._measures(log)
    samples = []
    for i in range(len(seq.phases)):
        row = []
        for k in range(len(outs)):
            key = f"s_{i}_{k}"
            if key not in meas:
                raise ReskewError(f"{cell} ({corner.name}): ngspice gave no sample {key}")
            row.append(meas[key])
        samples.append(row)
    if edges is None:
        return samples
    delays = []
    for i, k, _edge in edges:
        t = meas.get(f"h_{i}_{k}")
        j = i - len(walk)
        delays.append(None if t is None else round(t * 1e9 - j * arc_phase - arc_edge / 2, 5))
    return samples, delays


def compare(cell: str, corner: sim.Corner, polarity: str, outs: list[str], samples, expected) -> FunctionResult:
    res = FunctionResult(cell, corner.name, polarity)
    for i, (row, exp) in enumerate(zip(samples, expected)):
        if exp is None:
            res.failures.append((i, "*", None, "no Verilog sample"))
            continue
        for o, v, e in zip(outs, row, exp):
            res.samples += 1
            if e not in ("0", "1"):
                res.failures.append((i, o, v, f"Verilog gives {e}"))
            elif e == "1" and v < 0.9 * corner.vdd or e == "0" and v > 0.1 * corner.vdd:
                res.failures.append((i, o, round(v, 3), e))
    return res


def _job(args):
    cell, netlist, corner_name, ins, outs, seq, work, arc_phase, edges = args
    corner = sim.corner(corner_name)
    try:
        return spice_samples(cell, Path(netlist), corner, ins, outs, seq, Path(work), arc_phase, edges), ""
    except ReskewError as exc:
        return None, str(exc)


@dataclass(frozen=True)
class FunctionCell:
    """One cell as the function check reads it: its layout and netlist files, its pins,
    and the folder its extraction goes to (pex/<cell> under it)."""
    name: str
    gds: Path
    cdl: Path
    function: str
    polarities: tuple[str, ...]
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    clocked: bool
    out: Path


def function_cells(built_cells: list, out: Path) -> list[FunctionCell]:
    """Write each built cell's GDS and CDL under `out` and describe it for check_function."""
    from ..synth import write

    cells = []
    for b in built_cells:
        gds, cdl = write(b, Path(out))
        cells.append(FunctionCell(b.name, Path(gds), Path(cdl), b.spec.function, tuple(polarities(b)),
                                  tuple(b.spec.inputs), tuple(b.spec.outputs), b.spec.clock is not None, Path(out)))
    return cells


def check_function(cells: list[FunctionCell], models: Path, corners=("typ", "slow"), out: Path = Path("build"),
                   workers: int | None = None, progress=None, liberty_dir: Path = LIB_DIR) -> list[FunctionResult]:
    """Every cell x polarity x corner: extracted netlist in ngspice against the model in Icarus,
    and the cell's Liberty arcs timed against the Liberty files under `liberty_dir` (the committed
    ones by default), with its first polarity.  `out` holds the benches; each cell's extraction
    goes under its own `out` folder."""
    from .extract import extract_many

    work = Path(out) / "function"
    cases = []      # (cell, inputs, outputs, sequence, polarity, netlist, {corner: arcs | why none}, toggles)
    to_extract = [(c.name, str(c.gds), str(c.cdl), str(c.out)) for c in cells]
    nets = [Path(p) for p in extract_many(to_extract, workers or sim.cpu_count())]
    for c, net in zip(cells, nets):
        for n, pol in enumerate(c.polarities):
            seq = read_sequence(vector_file(c.function, pol, c.clocked))
            if set(seq.pins) != set(c.inputs):
                raise ReskewError(f"{c.name}: vectors name {seq.pins}, the cell has {c.inputs}")
            found, toggles = {}, []
            if n == 0:
                for corner in corners:
                    try:
                        found[corner] = liberty_arcs(c.name, sim.corner(corner), lib_dir=liberty_dir)
                    except ReskewError as exc:
                        found[corner] = str(exc)
                arcs = [a for corner in corners if not isinstance(found[corner], str) for a in found[corner]]
                try:
                    seq, toggles = with_arc_phases(seq, arcs)
                except ReskewError as exc:
                    found = {corner: f"{c.name}: {exc}" for corner in corners}
            cases.append((c.name, list(c.inputs), list(c.outputs), seq, pol, net, found, toggles))
    expected = icarus_outputs(models, [c[:4] for c in cases], work / "icarus")
    timed = []      # per case: [(phase, output index, rise|fall, related, side)] of the arc toggles
    for k, case in enumerate(cases):
        outs, exp = case[2], expected[k]
        timed.append([(i, o, "rise" if exp[i][o] == "1" else "fall", rel, side)
                      for i, rel, side in case[7] for o in range(len(outs))
                      if exp[i - 1] is not None and exp[i] is not None and {exp[i - 1][o], exp[i][o]} == {"0", "1"}])
    jobs = [(k, corner) for k in range(len(cases)) for corner in corners]
    args = []
    for k, corner in jobs:
        cell, ins, outs, seq, _pol, net, found, toggles = cases[k]
        arcs = found.get(corner)
        if toggles and isinstance(arcs, str):     # no arcs at this corner: its run goes without them
            seq = Sequence(seq.pins, tuple(ph for ph in seq.phases if ph[0] != "arc"))
        have = toggles and not isinstance(arcs, str)
        args.append((cell, str(net), corner, ins, outs, seq, str(work / "spice"),
                     arc_phase_ns(arcs) if have else None, [e[:3] for e in timed[k]] if have else None))
    results = []
    with process_pool(workers or sim.cpu_count()) as pool:
        for (k, corner), a, (got, err) in zip(jobs, args, pool.map(_job, args)):
            cell, ins, outs, seq, pol, _net, found, _toggles = cases[k]
            if got is None:
                r = FunctionResult(cell, corner, pol)
                r.failures.append((None, "*", None, err))
            else:
                samples, delays = got if a[8] is not None else (got, [])
                r = compare(cell, sim.corner(corner), pol, outs, samples, expected[k][:len(samples)])
                if corner in found:
                    edge_times(r, found[corner], timed[k], delays, outs)
            results.append(r)
            if progress:
                progress(r)
    return results


def edge_times(r: FunctionResult, arcs, timed: list, delays: list, outs: list[str]) -> None:
    """Each arc of the Liberty against its toggle in the run: both output edges must be there,
    each within TIME_FACTOR x the Liberty's delay; the delays go to r.edges."""
    if isinstance(arcs, str):                 # no Liberty for this cell and corner: the check cannot run
        r.failures.append((None, "*", None, arcs))
        return
    measured = {(rel, side, outs[o], edge): (i, t) for (i, o, edge, rel, side), t in zip(timed, delays)}
    for a in arcs:
        for edge in ("rise", "fall"):
            hit = measured.get((a.related, a.side, a.output, edge))
            if hit is None:
                r.failures.append((None, a.output, None, f"no {edge} of {a.output} in the run for the Liberty "
                                   f"arc from {a.related} (side {a.side})"))
                continue
            i, t = hit
            d = a.times[edge][0]
            r.edges.append((i, a.output, a.related, edge, t, round(d, 5)))
            if t is None or t > TIME_FACTOR * d:
                got = "never" if t is None else f"{t:.4f} ns"
                r.failures.append((i, a.output, None, f"{edge} from {a.related}: 50 % at {got}, over "
                                   f"{TIME_FACTOR} x the Liberty's {d:.4f} ns"))
