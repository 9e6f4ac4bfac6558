"""An independent check of the noise k-sweep (reskew.flows.noise) on the gates it chose.

The same test (the dissertation (Use of Monotonic Static Logic in Scaled, Leaky CMOS Technologies),
section 5.3.2, equation 5.3 and figure 5.7), under the conditions the sweep's result states, computed
by a bench of its own that shares no code with reskew.flows.noise, reskew.verification.simulate or
reskew.flows.adder_spice: its own deck writer, ngspice runner and readings, and other methods.

- Leakage: one transient per gate, one copy per input vector on its own VDD source, held
  HOLD_NS; the mean VDD current over [AVG_FROM_NS, HOLD_NS] from ngspice's `.meas tran ... AVG`,
  times VDD, averaged over the four vectors (the sweep takes one `.op`).
- The crossing k: bisection on k with one copy of the circuit per transient and ngspice's own
  `.meas tran ... MIN/MAX v(out)` (the sweep runs a fixed grid in one deck, reads the waveforms and
  interpolates); the bracket starts at [0, k_max] (k = 0: no coupling, the output undisturbed) and
  is halved until it is at most K_RESOLUTION wide; the answer is its middle.  No crossing at the
  grid's largest k: None.

It reads the same inputs as the sweep: the extracted cell netlists (kpex, build/pex/), the pin
capacitances of the typ Liberty files, and the kit's schematic netlist of sg13g2_inv_1 (the holder).
`compare_noise` lists where the two disagree by more than LEAKAGE_TOL (relative) or K_TOL (absolute),
or where one finds a crossing and the other none.
"""

from __future__ import annotations

import os
import re
import shutil
import tempfile
from pathlib import Path

from .. import ReskewError
from ..tools import process_pool, run_tool, timed, untimed

HOLD_NS = 5.0           # the leakage transient's length
AVG_FROM_NS = 1.0       # the current is averaged from here to HOLD_NS
LEAK_STEP_NS = 0.05
K_RESOLUTION = 0.005    # the bisection stops when the bracket is this narrow
TRAN_STEP_NS = 0.001    # largest time step of each noise transient
TRAN_WINDOW_NS = 3.0    # first window; doubled while the output has not come back
WINDOW_TRIES = 3
BACK_FRACTION = 0.05    # of VDD: the output at the window's end must be this near its quiet rail
LEAKAGE_TOL = 0.05      # compare_noise: relative
K_TOL = 0.02            # compare_noise: absolute
HOLD_CELL = "sg13g2_inv_1"
HOLD_RENAMED = "recheck_hold_inv"

_PORT_TO_INPUTS = ("A", "B")


# ---- inputs -----------------------------------------------------------------------------------------

def _kit_dir() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / "ihp-sg13g2").is_dir():
        raise ReskewError(f"noise recheck: no ihp-sg13g2 kit under PDK_ROOT={root}")
    return Path(root) / "ihp-sg13g2"


def _hold_cell_text() -> str:
    """The holder's .subckt block from the kit's schematic netlist (line by line), renamed."""
    path = _kit_dir() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    block, inside = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if not inside and len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == HOLD_CELL:
            inside = True
            block.append(" ".join([words[0], HOLD_RENAMED, *words[2:]]))
            continue
        if inside:
            block.append(line)
            if words and words[0].lower() == ".ends":
                break
    if not block or block[-1].split()[0].lower() != ".ends":
        raise ReskewError(f"noise recheck: no complete .subckt {HOLD_CELL} in {path}")
    if block[0].split()[2:] != ["Y", "A", "VDD", "VSS"]:
        raise ReskewError(f"noise recheck: {HOLD_CELL} ports are {block[0].split()[2:]}, Y A VDD VSS expected")
    return "\n".join(block)


def _ports(netlist: Path, cell: str) -> list[str]:
    """The ports of `.SUBCKT cell` in an extracted netlist (continuation lines followed)."""
    lines = Path(netlist).read_text().splitlines()
    for i, line in enumerate(lines):
        w = line.split()
        if len(w) >= 2 and w[0].upper() == ".SUBCKT" and w[1] == cell:
            words = w[2:]
            for nxt in lines[i + 1:]:
                if not nxt.startswith("+"):
                    break
                words += nxt[1:].split()
            ports = [p for p in words if "=" not in p]
            if sorted(ports) != sorted(["Y", *_PORT_TO_INPUTS, "VDD", "VSS"]):
                raise ReskewError(f"noise recheck: {cell} ports {ports}, expected Y A B VDD VSS")
            return ports
    raise ReskewError(f"noise recheck: no .SUBCKT {cell} in {netlist}")


def _pin_a_ff(caps: dict, cell: str) -> float:
    try:
        c = float(caps[cell]["A"]) * 1000.0
    except KeyError:
        raise ReskewError(f"noise recheck: no pin A capacitance of {cell} in its Liberty") from None
    if c <= 0:
        raise ReskewError(f"noise recheck: pin A of {cell} has capacitance {c} fF in its Liberty")
    return c


def _capacitances(cells: list[str]) -> dict[str, float]:
    from .resim import input_capacitances      # a Liberty reader (the input), not a bench

    ours = Path(__file__).resolve().parents[2] / "lib" / "rsm_typ_1p20V_25C.lib"
    kit = _kit_dir() / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    tables = {}
    for name, path in (("ours", ours), ("kit", kit)):
        if not path.is_file():
            raise ReskewError(f"noise recheck: Liberty {path} missing")
        tables[name] = input_capacitances(path.read_text())
    return {c: _pin_a_ff(tables["kit" if c.startswith("sg13g2_") else "ours"], c) for c in cells}


def _netlists(cells: list[str], cells_dir: Path, cores: int) -> dict[str, Path]:
    from .extract import extract_many, kit_cell     # the extractor (cached), not a bench

    build = Path("build")
    items = []
    for c in cells:
        if c.startswith("sg13g2_"):
            gds, cdl = kit_cell(c, build)
        else:
            gds, cdl = Path(cells_dir) / "gds" / f"{c}.gds", Path(cells_dir) / "cdl" / f"{c}.cdl"
        items.append((c, gds, cdl, build))
    return {c: Path(p) for c, p in zip(cells, extract_many(items, cores))}


# ---- running ngspice ---------------------------------------------------------------------------------

_BAD = re.compile(r"^\s*(error|fatal)|singular matrix|timestep too small|simulation interrupted|no such vector",
                  re.I | re.M)


def _ngspice(deck: str, out: Path, tag: str) -> dict[str, float]:
    """Run `deck` in its own folder under `out` (the kit's .spiceinit, one thread); return its
    `.meas` results {name: value}.  A non-zero exit, an error line or a failed measure raises."""
    out.mkdir(parents=True, exist_ok=True)
    run = Path(tempfile.mkdtemp(prefix=f"{tag}.", dir=out))
    spiceinit = (_kit_dir() / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (run / ".spiceinit").write_text("set num_threads=1\n" + spiceinit)
    (run / "deck.sp").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(_kit_dir().parent), OMP_NUM_THREADS="1")
    p = run_tool(["ngspice", "-b", "deck.sp"], cwd=run, env=env)
    log = p.stdout + "\n" + p.stderr
    (run / "deck.log").write_text(log)
    bad = [m.group(0) for m in _BAD.finditer(log)]
    if p.returncode != 0 or bad:
        raise ReskewError(f"noise recheck: ngspice failed in {run} (exit {p.returncode}): {'; '.join(bad[:3])}")
    found = {m.group(1).lower(): float(m.group(2))
             for m in re.finditer(r"(?m)^\s*([a-z]\w*)\s*=\s*([-+]?[0-9.]+(?:e[-+]?\d+)?)", log, re.I)}
    wanted = [w.split()[2].lower() for w in deck.splitlines() if w.lower().startswith(".meas")]
    missing = [w for w in wanted if w not in found]
    if missing:
        raise ReskewError(f"noise recheck: measure(s) {missing} failed in {run}")
    shutil.rmtree(run)
    return found


def _head(title: str, netlist: Path, cond: dict) -> list[str]:
    return [f"* {title}", f".lib cornerMOSlv.lib {cond['model']}", f".include {Path(netlist).resolve()}",
            f".temp {cond['temp']:g}"]


# ---- leakage ------------------------------------------------------------------------------------------

def _leakage(cell: str, netlist: str, cond: dict, out: str) -> float:
    """nW: the mean over the four vectors of VDD x the average VDD current of a held transient."""
    ports = _ports(Path(netlist), cell)
    vdd = cond["vdd"]
    lines = _head(f"recheck leakage {cell}", Path(netlist), cond)
    lines += [f"Vone one 0 {vdd}", "Vzero zero 0 0"]
    for v in range(4):
        net = {"A": "one" if v & 2 else "zero", "B": "one" if v & 1 else "zero", "Y": f"y_{v}",
               "VDD": f"supply_{v}", "VSS": "0"}
        lines += [f"Vsup{v} supply_{v} 0 {vdd}", f"Xg{v} {' '.join(net[p] for p in ports)} {cell}"]
    lines.append(f".tran {LEAK_STEP_NS}n {HOLD_NS}n")
    lines += [f".meas tran iavg{v} AVG i(Vsup{v}) FROM={AVG_FROM_NS}n TO={HOLD_NS}n" for v in range(4)]
    lines.append(".end")
    m = _ngspice("\n".join(lines) + "\n", Path(out) / "recheck_leak", cell)
    return sum(-m[f"iavg{v}"] * vdd for v in range(4)) / 4 * 1e9


# ---- the crossing k by bisection -----------------------------------------------------------------------

def _one_k(cell: str, netlist: str, function: str, sense: str, k: float, cpara: float, cond: dict,
           out: str) -> float:
    """The output's extreme (V) for one k: one transient, `.meas` MIN (quiet high) or MAX (quiet low)."""
    ports = _ports(Path(netlist), cell)
    vdd = cond["vdd"]
    a_quiet = 0 if sense == "rise" else 1
    b_level = 1 if function == "nand2" else 0
    out_high = (1 - (a_quiet & b_level)) if function == "nand2" else (1 - (a_quiet | b_level))
    start, edge = cond["aggressor_start_ns"], cond["aggressor_edge_ns"]
    lo_v, hi_v = (0.0, vdd) if sense == "rise" else (vdd, 0.0)
    cw = k * cpara / (1.0 - k)
    window = TRAN_WINDOW_NS
    for _ in range(WINDOW_TRIES):
        net = {"A": "victim", "B": "sidein", "Y": "out", "VDD": "supply", "VSS": "0"}
        lines = _head(f"recheck noise {cell} {sense} k={k:.5f}", Path(netlist), cond)
        lines += [_hold_cell_text(),
                  f"Vsup supply 0 {vdd}",
                  f"Vholdin holdin 0 {vdd * (1 - a_quiet)}",
                  f"Vside sidein 0 {vdd * b_level}",
                  f"Vaggr aggr 0 PWL(0 {lo_v} {start:g}n {lo_v} {start + edge:g}n {hi_v})",
                  f"Xhold victim holdin supply 0 {HOLD_RENAMED}",
                  f"Cwire aggr victim {cw * 1e-15:.6e}",
                  f"Xgate {' '.join(net[p] for p in ports)} {cell}",
                  f"Cload out 0 {cond['load_ff'] * 1e-15:.6e}",
                  f".tran {TRAN_STEP_NS / 4:g}n {window:g}n 0 {TRAN_STEP_NS:g}n",
                  f".meas tran vpeak {'MIN' if out_high else 'MAX'} v(out) FROM=0 TO={window:g}n",
                  f".meas tran vquiet FIND v(out) AT={start * 0.9:.6g}n",
                  f".meas tran vlast FIND v(out) AT={window * 0.999:.6g}n",   # just inside the window
                  ".end"]
        m = _ngspice("\n".join(lines) + "\n", Path(out) / "recheck_noise", f"{cell}_{sense}")
        rail = vdd if out_high else 0.0
        if abs(m["vquiet"] - rail) > 0.1 * vdd:
            raise ReskewError(f"noise recheck: {cell} {sense}: the output sits at {m['vquiet']:.3f} V before the "
                              f"aggressor, {rail} V expected")
        if abs(m["vlast"] - rail) <= BACK_FRACTION * vdd:
            return m["vpeak"]
        window *= 2
    raise ReskewError(f"noise recheck: {cell} {sense} k={k:.4f}: the output is not back at its rail after "
                      f"{window / 2:g} ns")


def _bisect(cell: str, netlist: str, function: str, sense: str, cpara: float, cond: dict, out: str) -> float | None:
    limit = cond["noise_limit_v"]
    out_high = sense == "rise"      # NAND2 and NOR2 alike: A low -> high, A high -> low (B at its enabling level)

    def crossed(k):
        v = _one_k(cell, netlist, function, sense, k, cpara, cond, out)
        return v <= limit if out_high else v >= limit

    k_max = float(max(cond["k_grid"]))
    if not crossed(k_max):
        return None
    lo, hi = 0.0, k_max
    while hi - lo > K_RESOLUTION:
        mid = (lo + hi) / 2
        if crossed(mid):
            hi = mid
        else:
            lo = mid
    return (lo + hi) / 2


# ---- the check ---------------------------------------------------------------------------------------

def _conditions(result: dict) -> dict:
    cond = result.get("conditions")
    keys = ("vdd", "model", "temp", "aggressor_edge_ns", "aggressor_start_ns", "load_ff", "k_grid", "noise_limit_v")
    if not isinstance(cond, dict) or any(k not in cond for k in keys):
        raise ReskewError(f"noise recheck: the result's conditions lack some of {list(keys)}")
    return cond


def _chosen(result: dict) -> dict[str, str]:
    """chosen cell -> its function."""
    chosen = result.get("chosen")
    if not isinstance(chosen, dict) or set(chosen) != {"nand2", "nor2"}:
        raise ReskewError("noise recheck: the result names no chosen gates for nand2 and nor2")
    out = {}
    for f, roles in chosen.items():
        if set(roles) != {"ls", "hs", "s1", "kit"}:
            raise ReskewError(f"noise recheck: the chosen {f} gates are {sorted(roles)}, ls hs s1 kit expected")
        out.update({c: f for c in roles.values()})
    return out


def recheck_noise(result: dict, cells_dir: Path, out: Path, cores: int) -> dict:
    """Leakage (nW) and the crossing k per sense of the gates `result` chose, by this module's bench."""
    cond = _conditions(result)
    cells = _chosen(result)
    out = Path(out)
    nets = _netlists(list(cells), Path(cells_dir), cores)
    cpara = _capacitances(list(cells))
    errors, leak, kx = [], {}, {}
    with process_pool(max(1, cores)) as pool:
        lf = {c: pool.submit(timed, _leakage, c, str(nets[c]), cond, str(out)) for c in cells}
        kf = {(c, s): pool.submit(timed, _bisect, c, str(nets[c]), f, s, cpara[c], cond, str(out))
              for c, f in cells.items() for s in ("rise", "fall")}
        for c, fut in lf.items():
            try:
                leak[c] = round(untimed(fut.result()), 5)
            except ReskewError as exc:
                errors.append(str(exc))
        for (c, s), fut in kf.items():
            try:
                k = untimed(fut.result())
                kx.setdefault(c, {})[s] = None if k is None else round(k, 4)
            except ReskewError as exc:
                errors.append(str(exc))
    if errors:
        raise ReskewError("; ".join(errors))
    return {"leakage": leak, "k_cross": kx}


def compare_noise(result: dict, check: dict) -> list[str]:
    """Where the sweep and the recheck disagree on a chosen gate: leakage by more than LEAKAGE_TOL of
    the sweep's, k by more than K_TOL, or a crossing in one and none in the other.  [] = agree."""
    cells = _chosen(result)
    problems = []
    for c in cells:
        try:
            a, b = result["leakage"][c], check["leakage"][c]
            ka, kb = result["k_cross"][c], check["k_cross"][c]
        except (KeyError, TypeError):
            raise ReskewError(f"noise recheck: {c} missing from the sweep's or the recheck's leakage/k_cross") from None
        if abs(b - a) > LEAKAGE_TOL * abs(a):
            problems.append(f"{c}: leakage {a:.4g} nW (sweep) vs {b:.4g} nW (recheck), more than "
                            f"{LEAKAGE_TOL:.0%} apart")
        for s in ("rise", "fall"):
            if s not in ka or s not in kb:
                raise ReskewError(f"noise recheck: {c} has no {s} k in the sweep or the recheck")
            x, y = ka[s], kb[s]
            if (x is None) != (y is None):
                problems.append(f"{c} {s}: the sweep finds {'no crossing' if x is None else f'k = {x:.3f}'}, "
                                f"the recheck {'no crossing' if y is None else f'k = {y:.3f}'}")
            elif x is not None and abs(x - y) > K_TOL:
                problems.append(f"{c} {s}: k = {x:.3f} (sweep) vs {y:.3f} (recheck), more than {K_TOL} apart")
    return problems
