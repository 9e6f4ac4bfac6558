"""The 16-bit adder's clocked bench in Icarus (tests/adder16_tb.v), on a netlist file.

`bench(netlist, out)` judges an MS-CMOS adder netlist the way every copy of it is judged, the
generated one and the damaged ones of tests/cases/adder_faults/: the structural MS rules
(reskew.flows.adder_netlist.alternation_problems), then Icarus with our Verilog models (lib/rsm.v)
and the kit's (libs.ref sg13g2_stdcell.v), specify delays on: every MS node at its reset value at
the end of each precharge, the sum at the end of each evaluate half, at most one change of each MS
node while evaluating.  Anything that keeps the bench from finishing every vector is a problem too.
"""

from __future__ import annotations

import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from reskew.flows import adder_netlist as AN

ROOT = Path(__file__).resolve().parents[1]
TB = Path(__file__).resolve().parent / "adder16_tb.v"
VECTORS = Path(__file__).resolve().parent / "cases" / "adder16_vectors.txt"
FAULTS = Path(__file__).resolve().parent / "cases" / "adder_faults"
OUR_MODELS = ROOT / "lib" / "rsm.v"
HALF_NS = 5.0          # half clock period: the slowest reset in the models' specify delays is well inside it
HANG_S = 600           # a guard against a hang only


def kit_verilog() -> Path:
    return (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
            / "sg13g2_stdcell.v")


def kit_models(cells: set[str], out: Path) -> Path:
    """The kit's models of the cells a netlist uses, read from the kit's Verilog at run time into one
    file in the run folder: Icarus refuses the file whole ("ifnone with an edge-sensitive path" in its
    flip-flops), and the adders use none of those."""
    text = kit_verilog().read_text()
    blocks = {m.group(1): m.group(0) for m in re.finditer(r"^module (\w+)\b.*?^endmodule", text, re.M | re.S)}
    missing = sorted(cells - set(blocks))
    if missing:
        raise ValueError(f"no model of {', '.join(missing)} in {kit_verilog()}")
    path = out / "kit_cells.v"
    path.write_text("`timescale 1ns/1ps\n" + "\n\n".join(blocks[c] for c in sorted(cells)) + "\n")
    return path


def vector_count(path: Path = VECTORS) -> int:
    return sum(1 for l in path.read_text().splitlines() if l.strip() and not l.lstrip().startswith("#"))


def ms_nodes_include(text: str) -> str:
    """The bench's include file: every MS node of the netlist as ms[k], its reset value, its name."""
    nodes = sorted(AN.ms_nodes(text).items())
    if not nodes:
        raise ValueError("the netlist has no MS node")
    n = len(nodes)
    L = [f"localparam N_MS = {n};", "wire [N_MS-1:0] ms;"]
    L += [f"assign ms[{k}] = dut.{_ref(net)};" for k, (net, _) in enumerate(nodes)]
    L.append(f"localparam [N_MS-1:0] MS_RESET = {n}'b" + "".join(str(v) for _, v in reversed(nodes)) + ";")
    L.append("function [8*32-1:0] ms_name(input integer k);\n  case (k)")
    L += [f'    {k}: ms_name = "{net}";' for k, (net, _) in enumerate(nodes)]
    L.append('    default: ms_name = "?";\n  endcase\nendfunction')
    return "\n".join(L) + "\n"


def _ref(net: str) -> str:
    return net if re.fullmatch(r"\w+(\[\d+\])?", net) else f"\\{net} "


@dataclass
class BenchResult:
    problems: list = field(default_factory=list)   # structural breaks and every FAIL line of the bench
    cycles: int | None = None
    log: Path | None = None

    @property
    def passed(self) -> bool:
        return not self.problems


def bench(netlist: Path, out: Path, ms: bool = True, design: str = AN.DESIGN, vectors: Path = VECTORS,
          half_ns: float = HALF_NS, models: Path = OUR_MODELS) -> BenchResult:
    out.mkdir(parents=True, exist_ok=True)
    res = BenchResult()
    text = netlist.read_text()
    defines = [f"-DDUT={design}", f'-DVECTORS="{vectors}"', f"-DHALF={half_ns}"]
    if ms:
        res.problems += [f"structure: {p}" for p in AN.alternation_problems(text)]
        (out / "ms_nodes.vh").write_text(ms_nodes_include(text))
        defines.append("-DMS")
    missing = [str(p) for p in [TB, vectors, models, kit_verilog()] if not p.is_file()]
    if missing:
        res.problems.append(f"the bench cannot run: missing {', '.join(missing)}")
        return res
    bad = [f"vector line {k}: '{l.strip()}' is not two 16-bit hex numbers" for k, l in
           enumerate(vectors.read_text().splitlines(), 1)
           if l.strip() and not l.lstrip().startswith("#") and not re.fullmatch(r"[0-9a-fA-F]{1,4} [0-9a-fA-F]{1,4}", l.strip())]
    res.problems += bad
    try:
        kit = kit_models(set(re.findall(r"^\s*(sg13g2_\w+)\s+\S+\s*\(", text, re.M)), out)
    except ValueError as exc:
        res.problems.append(f"the bench cannot run: {exc}")
        return res
    sim = out / "adder16_tb.vvp"
    comp = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(sim), "-I", str(out), *defines,
                           str(TB), str(models), str(kit), str(netlist)],
                          capture_output=True, text=True, timeout=HANG_S)
    (out / "iverilog.log").write_text(comp.stdout + comp.stderr)
    if comp.returncode != 0:
        first = (comp.stderr or comp.stdout).strip().splitlines()
        res.problems.append(f"iverilog failed: {first[0] if first else comp.returncode}")
        return res
    run = subprocess.run(["vvp", "-n", str(sim)], capture_output=True, text=True, timeout=HANG_S, cwd=out)
    res.log = out / "vvp.log"
    res.log.write_text(run.stdout + run.stderr)
    res.problems += [l.strip() for l in run.stdout.splitlines() if l.startswith("FAIL")]
    m = re.search(r"^adder16_tb: (\d+) cycles, (\d+) errors, (\d+) unparsed lines$", run.stdout, re.M)
    if run.returncode != 0 or not m:
        res.problems.append(f"the bench did not finish (vvp exit {run.returncode}; no closing line)")
        return res
    res.cycles = int(m.group(1))
    want = vector_count(vectors)
    if res.cycles != want:
        res.problems.append(f"the bench ran {res.cycles} cycles, the vector file holds {want} pairs")
    if int(m.group(2)) != sum(1 for p in res.problems if p.startswith("FAIL") and "unparsed" not in p):
        res.problems.append(f"the bench counted {m.group(2)} errors, its FAIL lines say otherwise")
    return res


def apply_fault(netlist: Path, patch: Path, out: Path) -> Path:
    """A copy of the netlist with the planted fault (a patch file) applied: git apply, in out/."""
    out.mkdir(parents=True, exist_ok=True)
    copy = out / netlist.name
    copy.write_text(netlist.read_text())
    r = subprocess.run(["git", "apply", "--unsafe-paths", f"--directory={out.relative_to(out.anchor)}",
                        "-p1", str(patch)], capture_output=True, text=True, cwd=out.anchor)
    if r.returncode != 0:
        raise RuntimeError(f"{patch.name} does not apply to {netlist.name}: {r.stderr.strip()}")
    if copy.read_text() == netlist.read_text():
        raise RuntimeError(f"{patch.name} changed nothing")
    return copy
