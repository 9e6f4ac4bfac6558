"""Post-extraction function: ngspice on the klayout-pex netlist against Icarus
on the Verilog model, with the same vectors, at typ and slow.

The vectors (tests/cases/vectors/<function>_<ls|hs>.txt) walk every input
vector as an evaluation phase that starts from the inputs' reset values (and,
for a clocked cell, from the clock's precharge phase, the data inputs settling
first while the clock still resets: every input state, clock included), as the
cells are used in monotonic logic.  At the end of every phase each output is sampled: the
analog value must be a full-swing logic level (below 10 % or above 90 % of
VDD) and equal to what the Verilog model gives for the same inputs.
"""

from __future__ import annotations

import re
import shutil
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from .. import ReskewError
from ..tools import process_pool, run_tool
from . import simulate as sim
from .extract import subckt_ports

VECTORS = Path(__file__).resolve().parents[2] / "tests" / "cases" / "vectors"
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


@dataclass(frozen=True)
class Sequence:
    pins: tuple[str, ...]
    phases: tuple[tuple[str, tuple[int, ...]], ...]   # (reset|eval, values)


@dataclass
class FunctionResult:
    cell: str
    corner: str
    polarity: str
    samples: int = 0
    failures: list = field(default_factory=list)    # (phase index, output, volts, expected)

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
        phases.append((parts[0], tuple(int(v) for v in parts[1:])))
        if len(phases[-1][1]) != len(pins):
            raise ReskewError(f"{path}: '{line}' does not give one value per pin")
    return Sequence(pins, tuple(phases))


def polarities(built) -> list[str]:
    """LS cells are used with rising inputs, HS with falling; a balanced cell both ways."""
    if built.spec.skew is None:
        return ["ls", "hs"]
    return [built.spec.skew]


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

def spice_samples(cell: str, netlist: Path, corner: sim.Corner, ins: list[str], outs: list[str],
                  seq: Sequence, work: Path) -> list[list[float]]:
    ports = subckt_ports(netlist.read_text(), cell)
    conn = {"VDD": "vdd", "VSS": "0"}
    lines = sim._header(netlist, corner, f"function of {cell}") + ["Vdd vdd 0 {vdd}"]
    values = {p: [] for p in seq.pins}
    for i, (_, vals) in enumerate(seq.phases):
        for p, v in zip(seq.pins, vals):
            values[p].append(v)
    for p in ins:
        conn[p] = f"in_{p}"
        pts = []
        for i, v in enumerate(values[p]):
            t0 = i * PHASE_NS
            pts.append(f"{t0 + (EDGE_NS if i else 0):.3f}n {{{v}*vdd}}")
            pts.append(f"{t0 + PHASE_NS:.3f}n {{{v}*vdd}}")
        lines.append(f"V{p} in_{p} 0 PWL(" + " ".join(pts) + ")")
    for o in outs:
        conn[o] = f"out_{o}"
        lines.append(f"C{o} out_{o} 0 {LOAD_FF}f")
    lines.append(sim._instance("dut", cell, ports, conn))
    stop = len(seq.phases) * PHASE_NS
    lines += [f".tran 10p {stop:.3f}n 0 {STEP_CEILING_NS}n", ".control", "run"]
    for i in range(len(seq.phases)):
        t = (i + 1) * PHASE_NS - SAMPLE_NS
        for k, o in enumerate(outs):
            lines.append(f"meas tran s_{i}_{k} find v(out_{o}) at={t:.3f}n")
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
    return samples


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
    cell, netlist, corner_name, ins, outs, seq, work = args
    corner = sim.corner(corner_name)
    try:
        return spice_samples(cell, Path(netlist), corner, ins, outs, seq, Path(work)), ""
    except ReskewError as exc:
        return None, str(exc)


def check_function(built_cells: list, models: Path, corners=("typ", "slow"), out: Path = Path("build"),
                   workers: int | None = None, progress=None, layouts: dict | None = None) -> list[FunctionResult]:
    """Every cell x polarity x corner: extracted netlist in ngspice against the model in Icarus.

    `layouts` maps a cell name to another GDS to extract (a damaged copy)."""
    from ..synth import write

    work = Path(out) / "function"
    cases, nets, to_extract = [], {}, []
    for b in built_cells:
        gds, cdl = write(b, Path(out))
        gds = Path((layouts or {}).get(b.name, gds))
        to_extract.append((b.name, str(gds), str(cdl),
                           str(Path(out) / ("damaged" if layouts and b.name in layouts else ""))))
    from .extract import extract_many

    for (name, *_), path in zip(to_extract, extract_many(to_extract, workers or sim.cpu_count())):
        nets[name] = Path(path)
    for b in built_cells:
        clocked = b.spec.clock is not None
        for pol in polarities(b):
            seq = read_sequence(vector_file(b.spec.function, pol, clocked))
            if set(seq.pins) != set(b.spec.inputs):
                raise ReskewError(f"{b.name}: vectors name {seq.pins}, the cell has {b.spec.inputs}")
            cases.append((b.name, list(b.spec.inputs), list(b.spec.outputs), seq, pol))
    expected = icarus_outputs(models, [c[:4] for c in cases], work / "icarus")
    jobs = [(k, corner) for k in range(len(cases)) for corner in corners]
    args = [(cases[k][0], str(nets[cases[k][0]]), corner, cases[k][1], cases[k][2], cases[k][3], str(work / "spice"))
            for k, corner in jobs]
    results = []
    with process_pool(workers or sim.cpu_count()) as pool:
        for (k, corner), (samples, err) in zip(jobs, pool.map(_job, args)):
            cell, ins, outs, seq, pol = cases[k]
            if samples is None:
                r = FunctionResult(cell, corner, pol)
                r.failures.append((None, "*", None, err))
            else:
                r = compare(cell, sim.corner(corner), pol, outs, samples, expected[k])
            results.append(r)
            if progress:
                progress(r)
    return results
