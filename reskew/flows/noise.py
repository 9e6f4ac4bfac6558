"""Noise margin of the two-input gates against a coupled aggressor: the k-sweep.

The test follows the dissertation (Use of Monotonic Static Logic in Scaled, Leaky CMOS Technologies),
section 5.3.2 (its equation 5.3 and figure 5.7): a full-swing aggressor couples through a wire
capacitance Cwire onto one input of the gate, and the coupling is normalised as
k = Cwire / (Cwire + Cpara), Cpara the input's own capacitance; gates are compared at roughly equal
leakage power.

Gates: NAND2 and NOR2, ours (LS `ls2`, HS `hs2`, static `s1`; drives x1 and x2) and the kit's
(`sg13g2_<f>_1`, `_2`), each on its kpex --2.5D netlist (reskew.verification.extract).

- Leakage: the mean VDD power over the four input vectors, from one `.op` of the static bench
  (reskew.verification.simulate.simulate_static: one copy per vector, each on its own VDD source);
  the DC output levels of that bench are checked against the function.  For each function and each
  of LS, HS, S=1 the drive whose mean leakage is nearest (absolute difference) the kit's `_1` gate's
  is chosen; the kit's `_1` gate is the reference.
- Noise: the victim input A is held at its quiet level by the kit's sg13g2_inv_1 (its schematic
  netlist, libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice, input from a DC source); the other
  input B sits at the level that lets A decide the output (NAND2: 1, NOR2: 0); an aggressor node,
  driven by an ideal PWL source (full swing, AGGRESSOR_EDGE_NS 0-100 %), couples to A through
  Cwire = k Cpara / (1 - k); the output carries LOAD_FF.  Cpara is pin A's capacitance in the typ
  Liberty (ours: lib/rsm_typ_1p20V_25C.lib; the kit's: its libs.ref typ Liberty).  `rise`: A quiet
  low, the output high, the aggressor rises 0 -> VDD and pulls the output down; `fall`: A quiet
  high, the output low, the aggressor falls VDD -> 0 and pushes the output up.  One deck per gate
  and sense holds one copy of the circuit per k of K_GRID; the waveforms come back in ngspice's
  binary raw file and the output's extreme value per copy is taken from them here.
- The crossing: the first grid k whose output extreme reaches the noise limit VDD/2, interpolated
  linearly in k between it and the grid point before it (`crossing_k`); None when no k up to the
  grid's last crosses.

Every copy is checked: its output before the aggressor edge must sit at its quiet rail, and at the
end of the window it must be back within SETTLE_FRACTION x VDD of that level (else the window is
doubled, at most MAX_WINDOW_TRIES times).  A missing netlist, a failed run or a missing value
raises ReskewError.
"""

from __future__ import annotations

import re
from pathlib import Path

from .. import ReskewError
from ..tools import process_pool, timed, untimed
from ..verification import simulate as sim
from ..verification.extract import extract_many, kit_cell, subckt_ports
from ..verification.kit import pdk_root
from ..verification.resim import input_capacitances
from .block import LIB_DIR, TYP_LIB

VDD = 1.2
MODEL = "mos_tt"
TEMP_C = 25.0
AGGRESSOR_EDGE_NS = 0.05          # the aggressor's edge, 0-100 %
AGGRESSOR_START_NS = 0.2          # the aggressor's edge starts here (the circuit sits quiet before)
LOAD_FF = 5.0                     # on the gate's output
K_GRID = tuple(round(0.02 * i, 2) for i in range(1, 50))     # 0.02 .. 0.98
NOISE_LIMIT_V = VDD / 2
REPORT_K = (0.2, 0.4, 0.6, 0.8)   # the output's extreme value is reported at these k
WINDOW_NS = 3.0                   # first transient length; doubled while an output has not settled
MAX_WINDOW_TRIES = 3
MAX_STEP_NS = 0.002               # ngspice's largest time step
TRAN_OPTIONS = "reltol=1e-4 chgtol=1e-16"
SETTLE_FRACTION = 0.05            # of VDD: how near its quiet level an output must be at the end
QUIET_FRACTION = 0.1              # of VDD: how near its rail an output must sit before the edge

FUNCTIONS = ("nand2", "nor2")
ROLES = ("ls", "hs", "s1")
ROLE_TAG = {"ls": "ls2", "hs": "hs2", "s1": "s1"}
ROLE_NAME = {"ls": "LS", "hs": "HS", "s1": "S=1", "kit": "kit"}
VICTIM = "A"
SIDE_PIN = "B"
SIDE_LEVEL = {"nand2": 1, "nor2": 0}       # B at this level lets A decide the output
SENSES = ("rise", "fall")
VICTIM_QUIET = {"rise": 0, "fall": 1}      # A's quiet level per sense
HOLDER = "sg13g2_inv_1"
HOLDER_NAME = "noise_holder_inv"           # its name in the deck (kept apart from any cell's)


def logic(function: str, a: int, b: int) -> int:
    if function == "nand2":
        return 1 - (a & b)
    if function == "nor2":
        return 1 - (a | b)
    raise ReskewError(f"noise: unknown function '{function}' (nand2 or nor2)")


def quiet_output(function: str, sense: str) -> int:
    """The gate's output level before the aggressor edge."""
    return logic(function, VICTIM_QUIET[sense], SIDE_LEVEL[function])


def our_cells(function: str) -> dict[str, list[str]]:
    return {role: [f"rsm_{function}_{ROLE_TAG[role]}_x{d}" for d in (1, 2)] for role in ROLES}


def kit_cells(function: str) -> list[str]:
    return [f"sg13g2_{function}_{d}" for d in (1, 2)]


def all_cells() -> dict[str, str]:
    """cell -> its function, ours then the kit's."""
    out = {}
    for f in FUNCTIONS:
        for cells in our_cells(f).values():
            out.update({c: f for c in cells})
        out.update({c: f for c in kit_cells(f)})
    return out


def is_kit(cell: str) -> bool:
    return cell.startswith("sg13g2_")


# ---- pure steps (unit-tested) ---------------------------------------------------------------------

def nearest_leakage(leakage: dict[str, float], candidates: list[str], reference: float) -> str:
    """The candidate whose leakage is nearest `reference` (absolute difference)."""
    missing = [c for c in candidates if c not in leakage]
    if missing:
        raise ReskewError(f"noise: no leakage for {missing}")
    return min(candidates, key=lambda c: (abs(leakage[c] - reference), c))


def choose(leakage: dict[str, float]) -> dict[str, dict[str, str]]:
    """Per function: for LS, HS and S=1 the drive nearest the kit's `_1` gate in leakage; the kit's `_1`."""
    out = {}
    for f in FUNCTIONS:
        ref_cell = kit_cells(f)[0]
        if ref_cell not in leakage:
            raise ReskewError(f"noise: no leakage for the reference {ref_cell}")
        out[f] = {role: nearest_leakage(leakage, cells, leakage[ref_cell]) for role, cells in our_cells(f).items()}
        out[f]["kit"] = ref_cell
    return out


def cpara_ff(caps: dict[str, dict[str, float]], cell: str, pin: str = VICTIM) -> float:
    """Pin `pin`'s capacitance of `cell` (fF) from `input_capacitances` of a Liberty (pF)."""
    if cell not in caps:
        raise ReskewError(f"noise: {cell} not in the Liberty")
    if pin not in caps[cell]:
        raise ReskewError(f"noise: {cell} has no input pin {pin} in the Liberty")
    c = caps[cell][pin] * 1e3
    if not c > 0:
        raise ReskewError(f"noise: {cell} pin {pin} has no capacitance in the Liberty ({c} fF)")
    return c


def cwire_ff(k: float, cpara: float) -> float:
    """Cwire for a coupling k = Cwire / (Cwire + Cpara)."""
    if not 0 < k < 1:
        raise ReskewError(f"noise: k = {k} is outside (0, 1)")
    return k * cpara / (1 - k)


def crossing_k(k_grid, extremes, quiet_high: bool, limit: float = NOISE_LIMIT_V) -> float | None:
    """The k at which the output's extreme first reaches `limit`.  A quiet-high output (`rise`) is
    pulled down: it has crossed where its minimum is <= limit; a quiet-low one (`fall`) where its
    maximum is >= limit.  Between the last grid point still on its side and the first crossed one,
    k is interpolated linearly on the extremes; a crossing already at the first grid point is
    reported as that point; None when no grid point crosses."""
    k_grid, extremes = list(k_grid), list(extremes)
    if len(k_grid) != len(extremes) or not k_grid:
        raise ReskewError(f"noise: {len(k_grid)} grid points but {len(extremes)} extremes")
    if any(b <= a for a, b in zip(k_grid, k_grid[1:])):
        raise ReskewError("noise: the k grid is not increasing")
    margin = [(v - limit) if quiet_high else (limit - v) for v in extremes]   # > 0: on its side
    for i, m in enumerate(margin):
        if m > 0:
            continue
        if i == 0:
            return float(k_grid[0])
        m0 = margin[i - 1]
        return float(k_grid[i - 1] + (k_grid[i] - k_grid[i - 1]) * m0 / (m0 - m))
    return None


# ---- the benches ----------------------------------------------------------------------------------

def _corner() -> sim.Corner:
    return sim.Corner("typ", MODEL, VDD, TEMP_C)


def holder_subckt() -> str:
    """The kit's sg13g2_inv_1 from its schematic netlist, renamed HOLDER_NAME."""
    path = pdk_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    m = re.search(rf"(?ims)^\.subckt {HOLDER}\s.*?^\.ends\b", path.read_text())
    if not m:
        raise ReskewError(f"noise: no .subckt {HOLDER} in {path}")
    text = m.group(0)
    if not re.search(r"(?m)^X\S*\s.*sg13_lv_nmos", text) or not re.search(r"(?m)^X\S*\s.*sg13_lv_pmos", text):
        raise ReskewError(f"noise: {HOLDER} in {path} is not made of sg13_lv_nmos/pmos X calls")
    return re.sub(rf"(?i)^\.subckt {HOLDER}\b", f".subckt {HOLDER_NAME}", text)


def noise_deck(cell: str, netlist: Path, function: str, sense: str, cpara: float, window_ns: float,
               raw: Path, holder: str) -> str:
    """One deck: a copy of the circuit per k of K_GRID, all on one aggressor source."""
    ports = subckt_ports(Path(netlist).read_text(), cell)
    need = {VICTIM, SIDE_PIN, "Y", "VDD", "VSS"}
    if set(ports) != need:
        raise ReskewError(f"noise: {cell} has ports {ports}, the bench needs {sorted(need)}")
    a_low = VICTIM_QUIET[sense] == 0
    v0, v1 = (0.0, VDD) if a_low else (VDD, 0.0)
    t0, t1 = AGGRESSOR_START_NS, AGGRESSOR_START_NS + AGGRESSOR_EDGE_NS
    lines = [f"* noise k-sweep: {cell}, {sense}, {MODEL} {TEMP_C:g} C, VDD {VDD}",
             f".include {Path(netlist).resolve()}", f".lib cornerMOSlv.lib {MODEL}", f".temp {TEMP_C:g}",
             holder.strip(),
             f"Vdd vdd 0 {VDD}",
             f"Vhold_in hin 0 {VDD if a_low else 0.0}",          # the holder inverts: A sits at the other level
             f"Vside side 0 {VDD if SIDE_LEVEL[function] else 0.0}",
             f"Vagg agg 0 PWL(0 {v0} {t0:g}n {v0} {t1:g}n {v1})"]
    for i, k in enumerate(K_GRID):
        conn = {VICTIM: f"a{i}", SIDE_PIN: "side", "Y": f"y{i}", "VDD": "vdd", "VSS": "0"}
        lines += [f"* k = {k}",
                  f"Xhold{i} a{i} hin vdd 0 {HOLDER_NAME}",
                  f"Cw{i} agg a{i} {cwire_ff(k, cpara):.6g}f",
                  f"Xdut{i} " + " ".join(conn[p] for p in ports) + f" {cell}",
                  f"Cl{i} y{i} 0 {LOAD_FF:g}f"]
    saved = " ".join(f"v(y{i})" for i in range(len(K_GRID)))
    lines += [".control", "set filetype=binary", f"option {TRAN_OPTIONS}",
              f"tran {MAX_STEP_NS / 10:g}n {window_ns:g}n 0 {MAX_STEP_NS:g}n",
              f"write {Path(raw).resolve()} {saved}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _noise_job(cell: str, netlist: str, function: str, sense: str, cpara: float, out: str) -> list[float]:
    """Run one deck (window doubled while an output has not settled); the output extreme per grid k."""
    import numpy as np

    holder = holder_subckt()
    quiet = quiet_output(function, sense)
    rail = VDD if quiet else 0.0
    window = WINDOW_NS
    run = Path(out) / "sweep"
    run.mkdir(parents=True, exist_ok=True)
    for _ in range(MAX_WINDOW_TRIES):
        raw = run / f"{cell}_{sense}.raw"
        raw.unlink(missing_ok=True)
        sim.run_ngspice(noise_deck(cell, Path(netlist), function, sense, cpara, window, raw, holder), run)
        if not raw.is_file():
            raise ReskewError(f"noise: {cell} {sense}: ngspice wrote no raw file ({raw})")
        data = sim.read_raw(raw)
        t = data.get("time")
        if t is None or len(t) < 10 or t[-1] < 0.99 * window * 1e-9:
            raise ReskewError(f"noise: {cell} {sense}: the transient did not reach {window:g} ns")
        before = t < AGGRESSOR_START_NS * 1e-9
        extremes, unsettled = [], []
        for i, k in enumerate(K_GRID):
            v = data.get(f"v(y{i})")
            if v is None:
                raise ReskewError(f"noise: {cell} {sense}: no output waveform for k = {k} in {raw}")
            if abs(v[before][-1] - rail) > QUIET_FRACTION * VDD:
                raise ReskewError(f"noise: {cell} {sense}, k = {k}: the output sits at {v[before][-1]:.3f} V before "
                                  f"the aggressor, its quiet level is {rail:g} V")
            if abs(v[-1] - rail) > SETTLE_FRACTION * VDD:
                unsettled.append(k)
            extremes.append(float(np.min(v) if quiet else np.max(v)))
        if not unsettled:
            return extremes
        window *= 2
    raise ReskewError(f"noise: {cell} {sense}: the output has not returned to its quiet level after "
                      f"{window / 2:g} ns at k = {unsettled[:3]}")


def _leakage_job(cell: str, netlist: str, function: str, out: str) -> float:
    """Mean VDD power over the four input vectors (nW), from one `.op`; the DC outputs checked."""
    ports = subckt_ports(Path(netlist).read_text(), cell)
    if VICTIM not in ports or SIDE_PIN not in ports:
        raise ReskewError(f"noise: {cell} has ports {ports}, no {VICTIM}/{SIDE_PIN}")
    rows = sim.simulate_static(cell, Path(netlist), _corner(), [VICTIM, SIDE_PIN], ["Y"], Path(out) / "leakage")
    if len(rows) != 4:
        raise ReskewError(f"noise: {cell}: {len(rows)} input vectors, 4 expected")
    for r in rows:
        want = VDD * logic(function, r["vector"][VICTIM], r["vector"][SIDE_PIN])
        if abs(r["levels"]["Y"] - want) > QUIET_FRACTION * VDD:
            raise ReskewError(f"noise: {cell}: output {r['levels']['Y']:.3f} V for {r['vector']}, {function} gives "
                              f"{want:g} V")
    return sum(r["leakage"] for r in rows) / len(rows) / 1e3


def _run_jobs(cores: int, jobs: dict) -> dict:
    """key -> (fn, args) run over `cores` processes; every failure reported in one line."""
    errors, results = [], {}
    with process_pool(max(1, cores)) as pool:
        futs = {key: pool.submit(timed, fn, *args) for key, (fn, args) in jobs.items()}
        for key, f in futs.items():
            try:
                results[key] = untimed(f.result())
            except ReskewError as exc:
                errors.append(str(exc))
    if errors:
        raise ReskewError("; ".join(errors))
    return results


def netlists(cells: list[str], cells_dir: Path, build: Path, cores: int) -> dict[str, Path]:
    """cell -> its extracted netlist (kpex, cached under build/pex/)."""
    items = []
    for c in cells:
        if is_kit(c):
            gds, cdl = kit_cell(c, build)
        else:
            gds, cdl = Path(cells_dir) / "gds" / f"{c}.gds", Path(cells_dir) / "cdl" / f"{c}.cdl"
            if not gds.is_file() or not cdl.is_file():
                raise ReskewError(f"noise: {c}: no GDS/CDL in {cells_dir} (make adders builds them)")
        items.append((c, gds, cdl, build))
    paths = extract_many(items, cores)
    for c, p in zip(cells, paths):
        if not Path(p).is_file():
            raise ReskewError(f"noise: {c}: no extracted netlist at {p}")
    return dict(zip(cells, map(Path, paths)))


def liberty_caps() -> tuple[dict, dict, Path, Path]:
    ours = LIB_DIR / TYP_LIB
    kit = pdk_root() / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    for p in (ours, kit):
        if not p.is_file():
            raise ReskewError(f"noise: Liberty {p} missing")
    return input_capacitances(ours.read_text()), input_capacitances(kit.read_text()), ours, kit


def conditions(ours_lib: Path, kit_lib: Path) -> dict:
    return {"vdd": VDD, "model": MODEL, "temp": TEMP_C, "aggressor_edge_ns": AGGRESSOR_EDGE_NS,
            "aggressor_start_ns": AGGRESSOR_START_NS, "load_ff": LOAD_FF, "k_grid": list(K_GRID),
            "noise_limit_v": NOISE_LIMIT_V, "victim_pin": VICTIM, "holder": f"{HOLDER} (the kit's schematic netlist)",
            "max_step_ns": MAX_STEP_NS, "tran_options": TRAN_OPTIONS, "cpara_liberty": {"ours": str(ours_lib),
                                                                                         "kit": str(kit_lib)},
            "leakage": "mean VDD power over the 4 input vectors, one .op",
            "choice": "nearest the kit _1 gate's leakage"}


def noise_sweep(cells_dir: Path, out: Path, cores: int, build: Path = Path("build")) -> dict:
    """Leakage of every gate, the choice at roughly equal leakage and the k-sweep of the chosen gates
    (module docstring).  Plain data, JSON-serialisable."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    cells = all_cells()
    ours_caps, kit_caps, ours_lib, kit_lib = liberty_caps()
    cpara = {c: round(cpara_ff(kit_caps if is_kit(c) else ours_caps, c), 5) for c in cells}
    nets = netlists(list(cells), Path(cells_dir), Path(build), cores)
    leak = _run_jobs(cores, {c: (_leakage_job, (c, str(nets[c]), f, str(out))) for c, f in cells.items()})
    leakage = {c: round(leak[c], 5) for c in cells}
    chosen = choose(leakage)
    jobs = {}
    for f, roles in chosen.items():
        for c in roles.values():
            for s in SENSES:
                jobs[(c, s)] = (_noise_job, (c, str(nets[c]), f, s, cpara[c], str(out)))
    ext = _run_jobs(cores, jobs)
    k_cross, extreme_v = {}, {}
    for (c, s), values in ext.items():
        k = crossing_k(K_GRID, values, quiet_high=bool(quiet_output(cells[c], s)))
        k_cross.setdefault(c, {})[s] = None if k is None else round(k, 4)
        extreme_v.setdefault(c, {})[s] = {f"{rk:.1f}": round(values[K_GRID.index(rk)], 4) for rk in REPORT_K}
    return {"conditions": conditions(ours_lib, kit_lib), "leakage": leakage, "chosen": chosen, "cpara_ff": cpara,
            "k_cross": k_cross, "extreme_v": extreme_v}


def _need(result: dict, *keys) -> dict:
    missing = [k for k in keys if k not in result]
    if missing:
        raise ReskewError(f"noise result: no {missing}")
    return result


def noise_table(result: dict) -> str:
    """Markdown: per function every gate with its leakage (nW, and / the kit's _1), Cpara (fF) and,
    for the chosen ones, the k at which the output crosses VDD/2, rise and fall."""
    _need(result, "leakage", "chosen", "cpara_ff", "k_cross")
    leak, chosen, cpara, kx = result["leakage"], result["chosen"], result["cpara_ff"], result["k_cross"]

    def k_text(c, s):
        if c not in kx or s not in kx[c]:
            raise ReskewError(f"noise result: no k crossing for {c} {s}")
        return "none up to 0.98" if kx[c][s] is None else f"{kx[c][s]:.3f}"

    rows = ["| function | role | cell | chosen | leakage nW | / kit _1 | Cpara fF | k rise | k fall |",
            "|---|---|---|---|---:|---:|---:|---:|---:|"]
    for f in FUNCTIONS:
        if f not in chosen:
            raise ReskewError(f"noise result: no choice for {f}")
        ref = kit_cells(f)[0]
        groups = [(r, cells) for r, cells in our_cells(f).items()] + [("kit", kit_cells(f))]
        for role, cells in groups:
            for c in cells:
                if c not in leak or c not in cpara or ref not in leak:
                    raise ReskewError(f"noise result: {c} (or {ref}) missing from leakage/cpara_ff")
                picked = chosen[f].get(role) == c
                ks = [k_text(c, s) for s in SENSES] if picked else ["", ""]
                rows.append(f"| {f.upper()} | {ROLE_NAME[role]} | `{c}` | {'yes' if picked else ''} | "
                            f"{leak[c]:.4g} | {leak[c] / leak[ref]:.2f} | {cpara[c]:.3f} | {ks[0]} | {ks[1]} |")
    ext = result.get("extreme_v")
    if ext:
        rows += ["", "Output extreme (V) at k, rise (quiet high, pulled down) / fall (quiet low, pushed up):", "",
                 "| cell | " + " | ".join(f"k = {k:.1f}" for k in REPORT_K) + " |",
                 "|---|" + "---:|" * len(REPORT_K)]
        for f in FUNCTIONS:
            for c in chosen[f].values():
                try:
                    vals = [f"{ext[c]['rise'][f'{k:.1f}']:.3f} / {ext[c]['fall'][f'{k:.1f}']:.3f}" for k in REPORT_K]
                except (KeyError, TypeError):
                    raise ReskewError(f"noise result: extreme values of {c} missing") from None
                rows.append(f"| `{c}` | " + " | ".join(vals) + " |")
    return "\n".join(rows) + "\n"
