"""The kit's KLayout LVS (its deck sg13g2.lvs, deep mode) against our CDL, with the
cell's port order compared too.

KLayout matches the pins of the top circuit by name and those of a subcircuit by
what they connect to; a CDL whose `.SUBCKT` line lists two ports swapped (body
unchanged) therefore matches a layout as a top circuit, while every consumer that
connects the cell by position (a SPICE deck, a tool's netlist writer) connects the
wrong pins.  So each cell is compared inside a harness: a top cell `<cell>__ports`
holding one instance of the cell, with a top-level label on each port's own label,
against a schematic whose harness circuit instantiates the cell by position in the
declared port order (the Verilog module's).  The harness's pins are matched by name;
a port swapped in the `.SUBCKT` line lands on the other net and fails.

The deck runs in one KLayout process for many cells (deck_batch.rb) with the
switches the kit's run_lvs.py passes by default; run_lvs.py exits 0 even when the
netlists differ, and (measured here) its summary can say "Status PASS" then, so the
verdict is read from the deck's own comparison line in each cell's log: PASS only
with "Netlists match." and no "Netlists don't match".
"""

from __future__ import annotations

import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from .. import ReskewError
from ..drawing.layers import LAYERS
from ..tools import run_tool
from .arrays import copies_in_a_row
from .kit import kit_env, kit_python, tech

HARNESS_SUFFIX = "__ports"
# run_lvs.py's switches with its defaults (deep mode, strict top-level ports)
DECK_SWITCHES = {"run_mode": "deep", "no_net_names": "false", "spice_comments": "false", "net_only": "false",
                 "top_lvl_pins": "false", "no_simplify": "false", "no_series_res": "false",
                 "no_parallel_res": "false", "combine_devices": "false", "purge": "false", "purge_nets": "false",
                 "ignore_top_ports_mismatch": "false", "implicit_nets": ""}
LABEL_LAYERS = ("Metal1.text", "Metal1.pin")


@dataclass(frozen=True)
class LvsJob:
    cell: str
    gds: Path
    cdl: Path
    ports: tuple[str, ...]     # the declared port order (the Verilog module's)
    tag: str = ""              # names the job's folder when one cell is compared more than once
    layout_netlist: Path | None = None   # the layout's netlist extracted by an earlier job (its
                                         # result's `extracted`): the deck compares it, skipping extraction


@dataclass(frozen=True)
class LvsResult:
    cell: str
    passed: bool
    detail: str
    log: Path
    tag: str = ""
    extracted: Path | None = None   # the layout's netlist as the deck extracted it (harness top)


def deck() -> Path:
    return tech() / "klayout/tech/lvs/sg13g2.lvs"


def harness_gds(gds: Path, cell: str, ports, out: Path) -> Path:
    """The cell's layout under a top cell `<cell>__ports` with a label on each port."""
    layout = kdb.Layout()
    layout.read(str(gds))
    child = layout.cell(cell)
    if child is None:
        raise ReskewError(f"{gds}: no cell {cell}")
    top = layout.create_cell(cell + HARNESS_SUFFIX)
    top.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans()))
    placed = _label_ports(child, top, ports)
    missing = [p for p in ports if p not in placed]
    if missing:
        raise ReskewError(f"{cell}: no label for port(s) {', '.join(missing)} in {gds}")
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return out


def harness_cdl(cdl: Path, cell: str, ports, out: Path) -> Path:
    """The cell's CDL and a harness circuit instantiating it by position in `ports`."""
    text = Path(cdl).read_text()
    if not re.search(rf"(?im)^\.SUBCKT\s+{re.escape(cell)}\s", text):
        raise ReskewError(f"{cdl}: no .SUBCKT {cell}")
    pins = " ".join(ports)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text.rstrip() + f"\n\n.SUBCKT {cell}{HARNESS_SUFFIX} {pins}\nX0 {pins} {cell}\n.ENDS\n")
    return out


def deck_job(status: Path, **variables) -> str:
    """One line of deck_batch.rb's job file: the job's status file and its script variables."""
    return f"{status}|" + ";".join(f"{k}={'' if v is None else v}" for k, v in variables.items())


def _status(path: Path) -> str:
    return path.read_text().strip() if path.is_file() else "not run"


def _label_ports(child: kdb.Cell, top: kdb.Cell, ports, place: kdb.Trans = kdb.Trans(), rename=str) -> set:
    """Each of the child's port labels put on the top cell too (at `place`, named rename(port)):
    the top-level nets that make the child's ports pins.  Returns the ports labelled."""
    layout, placed = child.layout(), set()
    for name in LABEL_LAYERS:
        li = layout.find_layer(*LAYERS[name])
        if li is None:
            continue
        for shape in child.shapes(li).each():
            if shape.is_text() and shape.text_string in ports:
                label = shape.text.dup()
                label.string = rename(shape.text_string)
                top.shapes(li).insert(label.transformed(place))
                placed.add(shape.text_string)
    return placed


def verdict(log_text: str) -> tuple[bool, str]:
    matched = "Congratulations! Netlists match." in log_text
    mismatched = "Netlists don't match" in log_text
    if matched and not mismatched:
        return True, "netlists match"
    if mismatched:
        return False, "netlists do not match"
    return False, "LVS did not complete"


def _run_chunk(jobs_file: Path) -> str:
    params = ";".join(f"{k}={v}" for k, v in DECK_SWITCHES.items())
    cmd = ["klayout", "-b", "-r", str(Path(__file__).with_name("deck_batch.rb")), "-rd", f"deck={deck()}",
           "-rd", f"jobs={jobs_file}", "-rd", f"params={params}"]
    p = run_tool(cmd, env=kit_env(), cwd=jobs_file.parent)
    (jobs_file.with_suffix(".log")).write_text(p.stdout + p.stderr)
    return f"KLayout rc {p.returncode}"


def run_lvs_many(jobs: list[LvsJob], run_dir: Path, workers: int = 1) -> list[LvsResult]:
    """Every job's cell in its harness through the kit's deck; KLayout processes in parallel,
    each taking its share of the jobs.  One result per job, in order."""
    run_dir = Path(run_dir).resolve()
    if run_dir.exists():     # the deck's logs are read back: nothing old may be found there
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    lines, folders = [], []
    for j in jobs:
        folder = run_dir / (f"{j.cell}.{j.tag}" if j.tag else j.cell)
        if folder in folders:
            raise ReskewError(f"two LVS jobs for {folder.name}: give them tags")
        folder.mkdir()
        folders.append(folder)
        top = j.cell + HARNESS_SUFFIX
        gds = harness_gds(Path(j.gds), j.cell, j.ports, folder / f"{top}.gds")
        cdl = harness_cdl(Path(j.cdl), j.cell, j.ports, folder / f"{top}.cdl")
        lines.append(deck_job(folder / "status", input=gds, topcell=top, schematic=cdl,
                              report=folder / f"{top}.lvsdb", target_netlist=folder / f"{top}_extracted.cir",
                              log=folder / "lvs.log", layout_netlist=j.layout_netlist))
    n = max(1, min(workers, len(jobs)))
    chunks = [run_dir / f"jobs_{k}.txt" for k in range(n)]
    for k, f in enumerate(chunks):
        f.write_text("".join(line + "\n" for line in lines[k::n]))
    with ThreadPoolExecutor(n) as pool:
        list(pool.map(_run_chunk, chunks))
    results = []
    for j, folder in zip(jobs, folders):
        log = folder / "lvs.log"
        status = _status(folder / "status")
        passed, detail = verdict(log.read_text() if log.is_file() else "")
        if not status.startswith("ok"):
            passed, detail = False, f"LVS did not complete ({status}); see {folder}"
        elif detail == "LVS did not complete":
            detail += f"; see {log}"
        extracted = folder / f"{j.cell}{HARNESS_SUFFIX}_extracted.cir"
        results.append(LvsResult(j.cell, passed, detail, log, j.tag,
                                 extracted if extracted.is_file() and not j.layout_netlist else None))
    return results


@dataclass(frozen=True)
class TogetherJob:
    name: str      # the circuit's own name in the run (letters, digits, underscores)
    cell: str      # the cell the layout and the CDL hold
    gds: Path
    cdl: Path


def run_lvs_together(jobs: list[TogetherJob], run_dir: Path, spacing_nm: int = 5000) -> list[LvsResult]:
    """Many layouts against their CDL in ONE deck run: each layout under its own circuit name,
    placed apart under one top cell (a label per port, unique to the instance), each CDL's
    circuit renamed alike.  The verdict per circuit is read from the LVS database's cross-
    reference (Match, or not).  A circuit under the top is matched to its schematic by what
    its pins connect to, not by their names, so port order and swapped labels are not seen
    here: run_lvs_many compares those."""
    run_dir = Path(run_dir).resolve()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    names = [j.name for j in jobs]
    if len(set(n.upper() for n in names)) != len(names) or not all(re.fullmatch(r"\w+", n) for n in names):
        raise ReskewError("circuit names of run_lvs_together must be distinct words")
    chip = copies_in_a_row([(j.name, j.gds) for j in jobs], "RESKEW_LVS_TOGETHER", spacing_nm)
    cdl, instances, pins = [], [], []
    for k, (j, (_name, cell, place)) in enumerate(zip(jobs, chip.placements)):
        text = Path(j.cdl).read_text()
        m = re.search(rf"(?im)^\.SUBCKT\s+{re.escape(j.cell)}\s+(.*)$", text)
        if not m:
            raise ReskewError(f"{j.cdl}: no .SUBCKT {j.cell}")
        ports = m.group(1).split()
        labelled = _label_ports(cell, chip.top, ports, place, lambda p, k=k: f"c{k}_{p}")
        if labelled != set(ports):
            raise ReskewError(f"{j.name}: no label for port(s) {sorted(set(ports) - labelled)}")
        cdl.append(re.sub(rf"(?im)^(\.SUBCKT\s+){re.escape(j.cell)}\b", rf"\g<1>{j.name}", text).rstrip())
        instances.append(f"X{k} " + " ".join(f"c{k}_{p}" for p in ports) + f" {j.name}")
        pins += [f"c{k}_{p}" for p in ports]
    top = chip.top
    chip.layout.write(str(run_dir / "together.gds"))
    (run_dir / "together.cdl").write_text("\n".join(cdl) + f"\n\n.SUBCKT {top.name} {' '.join(pins)}\n"
                                          + "\n".join(instances) + "\n.ENDS\n")
    jobs_file = run_dir / "jobs.txt"
    jobs_file.write_text(deck_job(run_dir / "status", input=run_dir / "together.gds", topcell=top.name,
                                  schematic=run_dir / "together.cdl", report=run_dir / "together.lvsdb",
                                  target_netlist=run_dir / "together_extracted.cir", log=run_dir / "lvs.log") + "\n")
    _run_chunk(jobs_file)
    status = _status(run_dir / "status")
    if not status.startswith("ok") or not (run_dir / "together.lvsdb").is_file():
        return [LvsResult(j.cell, False, f"LVS did not complete ({status}); see {run_dir}", run_dir / "lvs.log",
                          j.name) for j in jobs]
    lvsdb = kdb.LayoutVsSchematic()
    lvsdb.read(str(run_dir / "together.lvsdb"))
    found = {}
    for pair in lvsdb.xref().each_circuit_pair():
        for c in (pair.first(), pair.second()):
            if c is not None:
                found.setdefault(c.name.upper(), set()).add(str(pair.status()).split(".")[-1])
    results = []
    for j in jobs:
        said = found.get(j.name.upper(), {"not compared"})
        passed = said == {"Match"}
        results.append(LvsResult(j.cell, passed, "netlists match" if passed else
                                 f"netlists do not match ({', '.join(sorted(said))})", run_dir / "lvs.log", j.name))
    return results


def run_cell_lvs(gds: Path, cdl: Path, run_dir: Path, ports, cell: str | None = None) -> LvsResult:
    """One cell in its harness: its layout against its CDL, in the declared port order `ports`."""
    cell = cell or Path(gds).stem
    return run_lvs_many([LvsJob(cell, Path(gds), Path(cdl), tuple(ports))], run_dir)[0]


def run_lvs(gds: Path, cdl: Path, run_dir: Path) -> LvsResult:
    """A whole layout (a routed block) through the kit's run_lvs.py, its top circuit's pins
    matched by name."""
    run_dir = Path(run_dir).resolve()
    # A fresh folder each time: the runner also reports errors from older logs it finds there.
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    cmd = [kit_python(), str(tech() / "klayout/tech/lvs/run_lvs.py"), f"--layout={Path(gds).resolve()}",
           f"--netlist={Path(cdl).resolve()}", f"--run_dir={run_dir}", "--run_mode=deep"]
    proc = run_tool(cmd, env=kit_env(), cwd=run_dir)
    log = run_dir / "lvs.log"
    text = proc.stdout + proc.stderr
    log.write_text(text)
    passed, detail = verdict(text)
    if detail == "LVS did not complete":
        detail = f"LVS did not complete (exit {proc.returncode}); see {log}"
    return LvsResult(Path(gds).stem, passed, detail, log)


def verilog_ports(text: str) -> dict[str, tuple[str, ...]]:
    """cell -> its port order, from the module headers of a Verilog model file."""
    return {m.group(1): tuple(p.strip() for p in m.group(2).split(","))
            for m in re.finditer(r"(?m)^module\s+(\w+)\s*\(([^)]*)\)\s*;", text)}
