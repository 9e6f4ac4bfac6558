"""Characterisation of the library: extraction -> ngspice -> plain results.

Stage split: `verification.extract` and `verification.simulate` run the tools;
this module decides what to run (arcs, vectors, index points), runs it in
parallel (one process per core this process may use, rich progress bar) and returns one plain
dict per cell and corner, cached as JSON under build/char/<library>/.  The
views (Liberty, Verilog, datasheet) are written from those dicts only.

Arcs: every input pin to every output it can change, in EVERY side state that
makes the output sensitive to the pin: a side state changes which devices of the
output's networks conduct and which inner nodes hang on the output, so one arc's
delay differs from state to state (up to 43 % measured on aoi21), and an
unconditioned table of one state is not an upper bound for STA.  The states run
over the inputs of the output's own function (its networks: own_inputs); an input
that gates none of its devices is held at 0 (ideal sources: its value cannot move
the arc).  The states are in binary order, the first one first (the state the
library named before).  The output function comes from CellSpec.logic, which for a
clocked cell includes its clock (LS: Y = !CLK | f, HS: Y = !CLKN & f), so clocked
cells get CLK/CLKN -> Y arcs with the data inputs at their evaluate values, and
their data arcs have the clock at its evaluate level (written as the arc's `when`,
with the state where an arc has several: arc_when).  Every truth table is
also checked against the operating points of the extracted netlist: a cell whose
extracted layout computes another function, or gives an intermediate level in any
input state, fails.
"""

from __future__ import annotations

import hashlib
import json
import re
import time
from dataclasses import asdict
from pathlib import Path

from . import ReskewError
from .tools import cpu_seconds, process_pool, timed, untimed
from .verification import simulate as sim

# The kit's NLDM index values (TIMING_DELAY_7x7ds1 / POWER_7x7ds1).
INDEX_SLEW = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)   # ns, 20-80 %
INDEX_LOAD = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)         # pF
COMMON = (0.0966, 0.0234)   # the comparison point of the report
LIB_PREFIX = "rsm"


def library_name(corner: sim.Corner) -> str:
    return f"{LIB_PREFIX}_{corner.tag}"


# ---- boolean functions -----------------------------------------------------

def _py_expr(expr: str) -> str:
    e = expr.replace("!", " not ").replace("&", " and ").replace("*", " and ")
    return e.replace("|", " or ").replace("+", " or ")


def variables(expr: str) -> list[str]:
    return sorted(set(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", expr)))


def evaluate(expr: str, vec: dict) -> int:
    return int(bool(eval(_py_expr(expr), {"__builtins__": {}}, {k: bool(v) for k, v in vec.items()})))


def vectors(pins) -> list[dict]:
    n = len(pins)
    return [{p: (k >> (n - 1 - i)) & 1 for i, p in enumerate(pins)} for k in range(2 ** n)]


def when_text(vec: dict, order=None) -> str:
    """`A&!B` in the pin order given (a JSON round trip sorts dict keys)."""
    keys = [p for p in (order or []) if p in vec] + [p for p in vec if p not in (order or [])]
    return "&".join(p if vec[p] else f"!{p}" for p in keys)


# ---- what a cell is, as plain data ----------------------------------------

def cell_info(built) -> dict:
    """The plain data the benches and views need from a BuiltCell."""
    g, spec = built.geometry, built.spec
    inputs = [p for p, u in g.pin_use.items() if u == "input"]
    order = list(spec.inputs) + [p for p in inputs if p not in spec.inputs]
    inputs = [p for p in order if p in inputs]
    outputs = [p for p in spec.outputs if g.pin_use.get(p) == "output"] or \
        [p for p, u in g.pin_use.items() if u == "output"]
    return {"name": spec.name, "function": spec.function, "skew": spec.skew, "s": spec.s,
            "drive": spec.drive, "inputs": inputs, "outputs": outputs, "logic": dict(spec.logic),
            **({"clock": {"pin": spec.clock.pin, "evaluate": spec.clock.evaluate,
                          "reset_level": spec.clock.reset_level},
                "data_logic": dict(spec.data_logic)} if spec.clock else {}),
            "area": g.width * g.height / 1e6, "width": g.width / 1000, "height": g.height / 1000,
            "devices": [{"name": d.name, "kind": d.kind, "gate": d.gate, "source": d.source,
                         "drain": d.drain, "w": d.width, "l": d.length, "role": d.role}
                        for d in spec.devices]}


def clock_pins(info: dict) -> list[str]:
    """The clock pin of a clocked cell (CLK/CLKN, named in its info), else none."""
    clock = info.get("clock")
    return [clock["pin"]] if clock else []


def evaluate_when(info: dict, arc_related: str) -> str | None:
    """The `when` of a clocked cell's data arc: its clock at the evaluate level."""
    clock = info.get("clock")
    if not clock or arc_related == clock["pin"]:
        return None
    return clock["pin"] if clock["evaluate"] else f"!{clock['pin']}"


def truth_tables(info: dict, static: list[dict], vdd: float) -> dict:
    """output -> list of (vector, value): the logic (a clocked cell's includes its clock),
    checked against the DC levels of the extracted netlist in every input state: each must be
    a full-swing level (below 10 % or above 90 % of VDD) equal to the logic."""
    out = {}
    for o in info["outputs"]:
        expr = info["logic"][o]
        rows = []
        for st in static:
            vec = st["vector"]
            lvl = st["levels"][o]
            dc = 1 if lvl > 0.9 * vdd else 0 if lvl < 0.1 * vdd else None
            val = evaluate(expr, vec)
            if dc is None:
                raise ReskewError(f"{info['name']}: extracted netlist gives {o} = {lvl:.3f} V at "
                                  f"{when_text(vec, info['inputs'])}, not a full-swing level")
            if dc != val:
                raise ReskewError(f"{info['name']}: extracted netlist gives {o}={dc} at "
                                  f"{when_text(vec, info['inputs'])}, the function {expr} gives {val}")
            rows.append((vec, val))
        out[o] = rows
    return out


def own_inputs(info: dict, output: str) -> list[str]:
    """The inputs of an output's own function (its logic's variables, the clock's included), in
    the cell's pin order: the inputs that gate its networks.  Another output's inputs gate only
    that output's devices (tests/test_side_states.py ties this to every cell's transistors)."""
    names = set(variables(info["logic"][output]))
    return [p for p in info["inputs"] if p in names]


def find_arcs(info: dict, truth: dict, static: list[dict] | None = None) -> list[sim.Arc]:
    """Every sensitising side state per input and output: the states of the output's other own
    inputs in binary order (the inputs outside its function held at 0), skipping states in which
    either input value draws a contention current (more than 1000 x the median leakage: a clocked
    cell's precharge fighting its evaluation network)."""
    fight = set()
    if static:
        leaks = sorted(st["leakage"] for st in static)
        median = leaks[len(leaks) // 2]
        fight = {tuple(sorted(st["vector"].items())) for st in static
                 if st["leakage"] > 1000 * max(median, 1.0)}
    arcs = []
    for o in info["outputs"]:
        table = {tuple(sorted(v.items())): val for v, val in truth[o]}
        own = own_inputs(info, o)
        for p in info["inputs"]:
            if p not in own:
                continue
            others = [q for q in info["inputs"] if q != p]
            for state in vectors([q for q in own if q != p]):
                side = {q: state.get(q, 0) for q in others}
                k0, k1 = tuple(sorted({**side, p: 0}.items())), tuple(sorted({**side, p: 1}.items()))
                lo, hi = table[k0], table[k1]
                if lo is not None and hi is not None and lo != hi and k0 not in fight and k1 not in fight:
                    arcs.append(sim.Arc(p, o, tuple(side.items()), lo, hi))
    return arcs


def arc_when(info: dict, entry: dict, arcs: list[dict]) -> str | None:
    """The `when` of one arc entry among a cell's `arcs`: a clocked cell's data arc carries its
    clock's evaluate level; an arc characterised in more than one side state carries its state
    (the output's own inputs but the related one, in pin order).  A single-state arc of an
    unclocked cell has none."""
    clock = evaluate_when(info, entry["related"])
    states = sum(1 for e in arcs if e["related"] == entry["related"] and e["output"] == entry["output"])
    terms = [clock] if clock else []
    if states > 1:
        clock_pin = (info.get("clock") or {}).get("pin")
        own = [p for p in own_inputs(info, entry["output"]) if p != entry["related"] and p != clock_pin]
        terms += [p if entry["side"][p] else f"!{p}" for p in own]
    return "&".join(terms) or None


def sense(info: dict, truth: dict, pin: str, out: str) -> str:
    table = {tuple(sorted(v.items())): val for v, val in truth[out]}
    pos = neg = False
    for side in vectors([q for q in info["inputs"] if q != pin]):
        lo = table[tuple(sorted({**side, pin: 0}.items()))]
        hi = table[tuple(sorted({**side, pin: 1}.items()))]
        if lo is None or hi is None:
            continue
        pos |= hi > lo
        neg |= hi < lo
    return "non_unate" if pos and neg else "negative_unate" if neg else "positive_unate"


# ---- jobs (module-level so that worker processes can run them) -------------

def _job_extract(name, gds, cdl, out):
    from .verification.extract import extract
    return str(extract(name, Path(gds), Path(cdl), Path(out)))


def extract_cells(cells: list[dict], out: Path, workers: int, progress=None) -> list[str]:
    """kpex netlists of `cells` (batched: see verification.extract.extract_many)."""
    from .verification.extract import extract_many

    task = progress.add_task("extracting (kpex 2.5D)", total=len(cells)) if progress else None
    nets = extract_many([(c["name"], c["gds"], c["cdl"], out) for c in cells], workers,
                        (lambda n: progress.advance(task, n)) if progress else None)
    return [str(n) for n in nets]


def _job_static(name, netlist, corner, inputs, outputs, out):
    return sim.simulate_static(name, Path(netlist), sim.Corner(**corner), inputs, outputs, Path(out))


def _job_arc(name, netlist, corner, arc, points, outputs, out):
    a = sim.Arc(arc[0], arc[1], tuple(tuple(x) for x in arc[2]), arc[3], arc[4])
    return sim.simulate_arc(name, Path(netlist), sim.Corner(**corner), a, points, outputs, Path(out),
                            strict_points=[COMMON])     # as _job_arcs


def _job_arcs(name, netlist, corner, arcs, points, outputs, out):
    """Every arc of one cell at one corner, in one ngspice session.  The common point runs
    with the strict step options (pin capacitances, Verilog delays and the report come
    from it); the other table points with the library's (simulate.STEP_OPTIONS)."""
    a = [sim.Arc(x[0], x[1], tuple(tuple(y) for y in x[2]), x[3], x[4]) for x in arcs]
    return sim.simulate_arcs(name, Path(netlist), sim.Corner(**corner), a, points, outputs, Path(out),
                             strict_points=[COMMON])


def _netlist_content(net) -> str:
    """The extracted netlist without its comment lines (kpex writes the date there)."""
    return "\n".join(l for l in Path(net).read_text().splitlines() if not l.startswith("*"))


# Arcs (each in one side state) of one cell and corner that one ngspice session runs: a two-row pg4
# block has 87-89, which in one session took over half an hour a corner on one core; split, they
# run on every core.  Each transient starts from its own operating point with its own sources,
# load and step options, so a value does not depend on the session it ran in
# (tests/test_views_char.py: a cell split finer prints the same).  A single-row cell (at most 12)
# stays in one session.
ARCS_PER_SESSION = 12

# Bump when the choice of arcs, vectors or points changes (the bench code itself,
# simulate.py, is hashed whole).
CHAR_VERSION = "5"


def _source_digest() -> str:
    h = hashlib.sha256(CHAR_VERSION.encode())
    h.update(Path(sim.__file__).read_bytes())
    return h.hexdigest()[:16]


def _run(jobs, workers, label, progress, on_done=None, errors=None):
    """jobs: list of (fn, args); returns results in order, with a progress bar.

    `on_done(i, result)` is called as each job ends.  With an `errors` list, a
    failing job is recorded there (index, message) and the others go on;
    without, the first failure is raised."""
    results = [None] * len(jobs)
    if not jobs:
        return results
    task = progress.add_task(label, total=len(jobs)) if progress else None
    with process_pool(workers) as pool:
        futs = {pool.submit(timed, fn, *args): i for i, (fn, args) in enumerate(jobs)}
        from concurrent.futures import as_completed
        for f in as_completed(futs):
            i = futs[f]
            try:
                results[i] = untimed(f.result())
            except Exception as exc:   # noqa: BLE001 - reported per job
                if errors is None:
                    raise
                errors.append((i, str(exc)))
            else:
                if on_done:
                    on_done(i, results[i])
            if progress:
                progress.advance(task)
    return results


def characterise(cells: list[dict], corners: list[sim.Corner], out: Path = Path("build"),
                 points=None, workers: int | None = None, fresh: bool = False, echo=print,
                 cache: bool = True) -> dict:
    """cells: dicts with name, gds, cdl and info (cell_info or a kit cell's).

    Returns {corner tag: {cell name: result dict}}.  `points` defaults to the
    full 7 x 7 grid; results for other points are never cached.
    """
    from rich.progress import BarColumn, Progress, TextColumn, TimeElapsedColumn

    workers = workers or sim.cpu_count()
    cpu0 = cpu_seconds()
    grid = points is None
    points = [(s, l) for s in INDEX_SLEW for l in INDEX_LOAD] if grid else list(points)
    out = Path(out)
    t0 = time.perf_counter()
    results: dict = {c.tag: {} for c in corners}
    with Progress(TextColumn("{task.description:<28}"), BarColumn(), TextColumn("{task.completed}/{task.total}"),
                  TimeElapsedColumn(), transient=False) as progress:
        from .verification.extract import _digest

        stamps = [out / "pex" / c["name"] / "inputs.sha256" for c in cells]
        extracted = sum(1 for c, st in zip(cells, stamps) if not st.is_file()
                                    or st.read_text() != _digest(Path(c["gds"]), Path(c["cdl"])))
        nets = extract_cells(cells, out, workers, progress)
        todo = []
        for cell, net in zip(cells, nets):
            for c in corners:
                key = hashlib.sha256((_netlist_content(net) + json.dumps(asdict(c)) + _source_digest()
                                      + json.dumps([points, cell["info"]], sort_keys=True)).encode()).hexdigest()
                path = out / "char" / library_name(c) / f"{cell['name']}.json"
                if cache and grid and not fresh and path.is_file():
                    old = json.loads(path.read_text())
                    if old.get("key") == key:
                        results[c.tag][cell["name"]] = old
                        continue
                todo.append((cell, net, c, key, path))
        statics = _run([(_job_static, (cell["name"], net, asdict(c), cell["info"]["inputs"],
                                       cell["info"]["outputs"], str(out / "sim")))
                        for cell, net, c, _k, _p in todo], workers, "operating points", progress)
        jobs, owners, pending = [], [], {}
        for (cell, net, c, key, path), static in zip(todo, statics):
            info = cell["info"]
            truth = truth_tables(info, static, c.vdd)
            arcs = find_arcs(info, truth, static)
            for start in range(0, len(arcs), ARCS_PER_SESSION):
                chunk = arcs[start:start + ARCS_PER_SESSION]
                jobs.append((_job_arcs, (cell["name"], net, asdict(c),
                                         [(a.related, a.output, a.side, a.out_at_low, a.out_at_high) for a in chunk],
                                         points, info["outputs"], str(out / "sim"))))
                owners.append((cell["name"], c.tag, start, chunk))
                pending[(c.tag, cell["name"])] = pending.get((c.tag, cell["name"]), 0) + 1
            results[c.tag][cell["name"]] = {
                "key": key, "cell": cell["name"], "corner": asdict(c), "info": info, "static": static,
                "truth": {o: [[v, val] for v, val in rows] for o, rows in truth.items()},
                "arcs": [{"related": a.related, "output": a.output, "side": dict(a.side),
                          "out_at_low": a.out_at_low, "out_at_high": a.out_at_high,
                          "sense": sense(info, truth, a.related, a.output), "points": []} for a in arcs],
                "_path": str(path)}

        def save(tag, name):
            r = results[tag][name]
            path = r.pop("_path", None)
            for entry in r["arcs"]:
                entry["points"].sort(key=lambda p: (p["slew"], p["load"]))
            if path and grid and cache:
                Path(path).parent.mkdir(parents=True, exist_ok=True)
                Path(path).write_text(json.dumps(r, indent=1, sort_keys=True))

        def done(i, res):
            name, tag, start, arcs = owners[i]
            # one entry per arc and side state, in the arcs' order; this ngspice run held arcs[start:]
            entries = results[tag][name]["arcs"][start:start + len(arcs)]
            if len(entries) != len(arcs) or len(res) != len(arcs):
                raise ReskewError(f"{name} at {tag}: {len(res)} results for {len(arcs)} arcs")
            for a, entry, pts in zip(arcs, entries, res):
                if (entry["related"], entry["output"], tuple(entry["side"].items())) != (a.related, a.output, a.side):
                    raise ReskewError(f"{name} at {tag}: result of {a.related}->{a.output} {a.side} out of order")
                entry["points"] += pts
            pending[(tag, name)] -= 1
            if not pending[(tag, name)]:      # cached only whole: every session of the cell and corner
                save(tag, name)

        # The longest sessions first, so that no core is left with one long cell at the end
        # (cost ~ arcs x devices; the netlist's size stands for its devices).
        order = sorted(range(len(jobs)), key=lambda i: -len(owners[i][3]) * Path(jobs[i][1][1]).stat().st_size)
        jobs, owners = [jobs[i] for i in order], [owners[i] for i in order]
        errors, failed = [], set()

        def on_done(i, res):
            done(i, res)

        _run(jobs, workers, "transient benches", progress, on_done, errors)
        for i, msg in errors:
            failed.add(owners[i][:2])
        for tag in results:
            for name, r in list(results[tag].items()):
                if (name, tag) in failed:
                    del results[tag][name]
                elif "_path" in r:
                    save(tag, name)
        if errors:
            msgs = sorted({msg for _i, msg in errors})
            raise ReskewError(f"characterisation failed for {len(failed)} cell-corner(s) (the others are "
                              f"cached under {out / 'char'}): " + " | ".join(msgs[:3]))
    results["_seconds"] = time.perf_counter() - t0
    results["_cpu_seconds"] = cpu_seconds() - cpu0   # the pools' workers included (tools.timed)
    results["_fresh"] = len(todo)
    results["_workers"] = workers
    results["_extracted"] = extracted
    return results


# ---- derived numbers ---------------------------------------------------------

def point(entry: dict, slew: float, load: float) -> dict:
    for p in entry["points"]:
        if abs(p["slew"] - slew) < 1e-9 and abs(p["load"] - load) < 1e-9:
            return p
    raise KeyError((slew, load))


def _arc_caps(entry: dict, vdd: float) -> tuple[float, float]:
    """(rise, fall) input capacitance of one arc entry, pF: the charge each input edge draws at
    the common point (slew 0.0966 ns, load 0.0234 pF), over VDD."""
    try:
        p = point(entry, *COMMON)
    except KeyError:
        p = entry["points"][0]
    by_in = {p[e]["input_edge"]: p[e]["input_charge"] for e in ("rise", "fall")}
    return by_in["rise"] / vdd * 1e12, by_in["fall"] / vdd * 1e12


def pin_caps(result: dict) -> dict:
    """pin -> (rise, fall) input capacitance, pF, in the pin's first arc (its first output, first
    side state): the value the Liberty's `capacitance` has always named."""
    vdd = result["corner"]["vdd"]
    caps = {}
    for entry in result["arcs"]:
        if entry["related"] not in caps:
            caps[entry["related"]] = _arc_caps(entry, vdd)
    return caps


def pin_cap_ranges(result: dict) -> dict:
    """pin -> ((least rise, greatest rise), (least fall, greatest fall)) input capacitance, pF,
    over every arc of the pin (every output and side state: the Miller charge differs with the
    state)."""
    vdd = result["corner"]["vdd"]
    seen: dict = {}
    for entry in result["arcs"]:
        seen.setdefault(entry["related"], []).append(_arc_caps(entry, vdd))
    return {pin: ((min(r for r, _ in cs), max(r for r, _ in cs)), (min(f for _, f in cs), max(f for _, f in cs)))
            for pin, cs in seen.items()}


def table(entry: dict, edge: str, quantity: str) -> list[list[float]]:
    return [[point(entry, s, l)[edge][quantity] for l in INDEX_LOAD] for s in INDEX_SLEW]


def eval_edge(info: dict) -> tuple[str, str]:
    """(evaluation edge, reset edge) of the output: LS evaluates falling, HS rising.
    At S = 1 the cell is balanced: fall is called 'evaluation' as for LS."""
    if info.get("skew") == "hs" and info.get("s", 1) > 1:
        return "rise", "fall"
    return "fall", "rise"


def built_cells(set_path=None, rules_path=None, out: Path = Path("build")) -> list[dict]:
    """Build and write every cell of the set; the cells list for characterise()."""
    from .library import load_set
    from .rules import load_rules
    from .synth import build, write

    from . import synth

    table_ = load_rules(rules_path)
    cells = []
    for req in load_set(set_path):
        if hasattr(synth, "build_request"):
            b = synth.build_request(req, table_)
        else:
            b = build(req.function, req.skew, req.s, req.drive, rules=table_)
        gds, cdl = write(b, out)
        cells.append({"name": b.name, "gds": gds, "cdl": cdl, "info": cell_info(b), "built": b})
    return cells


def kit_cell_entry(name: str, out: Path = Path("build")) -> dict:
    """A kit cell as a characterise() entry (pins and function from the kit's Liberty)."""
    from .verification.extract import kit_cell

    gds, cdl = kit_cell(name, out)
    lib = kit_liberty_cell(name)
    return {"name": name, "gds": gds, "cdl": cdl,
            "info": {"name": name, "function": name, "skew": None, "s": 1, "drive": 1,
                     "inputs": lib["inputs"], "outputs": list(lib["functions"]),
                     "logic": lib["functions"], "area": lib["area"], "devices": []}}


def kit_liberty_text(tag: str = "typ_1p20V_25C") -> str:
    from .verification.kit import pdk_root
    return (pdk_root() / "libs.ref" / "sg13g2_stdcell" / "lib" / f"sg13g2_stdcell_{tag}.lib").read_text()


def kit_liberty_cell(name: str, tag: str = "typ_1p20V_25C") -> dict:
    """Pins, functions, area, caps, leakage and the tables of one kit cell (typ by default)."""
    text = kit_liberty_text(tag)
    m = re.search(rf"(?m)^  cell \({re.escape(name)}\) \{{", text)
    if not m:
        raise ReskewError(f"kit cell {name} not in the kit's Liberty")
    end = text.find("\n  cell (", m.end())
    body = text[m.end(): end if end > 0 else len(text)]
    area = float(re.search(r"area : ([0-9.]+)", body).group(1))
    leak = float(re.search(r"cell_leakage_power : ([0-9.eE+-]+)", body).group(1))
    pins, functions, caps, timing = [], {}, {}, {}
    for pm in re.finditer(r"(?m)^    pin \((\w+)\) \{", body):
        pin = pm.group(1)
        nxt = re.search(r"(?m)^    pin \(", body[pm.end():])
        pb = body[pm.end(): pm.end() + nxt.start() if nxt else len(body)]
        if '"input"' in pb:
            pins.append(pin)
            caps[pin] = float(re.search(r"\bcapacitance : ([0-9.eE+-]+)", pb).group(1))
        else:
            f = re.search(r'function : "([^"]+)"', pb)
            if f:
                functions[pin] = f.group(1)
            for tm in re.finditer(r'(?s)timing \(\) \{\s*related_pin : "(\w+)";(.*?)\n      \}', pb):
                rel = tm.group(1)
                tabs = {}
                for q in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    qm = re.search(rf"(?s){q} \(\w+\) \{{.*?values \((.*?)\);", tm.group(2))
                    if qm:
                        rows = re.findall(r'"([^"]+)"', qm.group(1))
                        tabs[q] = [[float(x) for x in r.split(",")] for r in rows]
                timing[(rel, pin)] = tabs
    return {"inputs": pins, "functions": functions, "area": area, "leakage": leak, "caps": caps,
            "timing": timing}


# ---- the views of a library --------------------------------------------------

VIEWS = ("gds", "cdl", "lef", "pex", "lib", "v", "datasheet")
KIT_FUNCTION = {"inv": "inv", "nand2": "nand2", "nor2": "nor2", "nand3": "nand3", "nand4": "nand4", "nor3": "nor3",
                "aoi21": "a21oi", "oai21": "o21ai", "aoi22": "a22oi"}
LIB_DIR = Path(__file__).resolve().parents[1] / "lib"


def parse_views(text: str) -> list[str]:
    if text.strip() == "all":
        return list(VIEWS)
    views = [v.strip().lower() for v in text.split(",") if v.strip()]
    bad = [v for v in views if v not in VIEWS]
    if bad or not views:
        raise ReskewError(f"unknown view(s) {', '.join(bad) or '(none)'}: choose from {', '.join(VIEWS)} or all")
    return views


def parse_corners(text: str, vdd: float) -> list[sim.Corner]:
    names = [c.strip().lower() for c in text.split(",") if c.strip()]
    if not names:
        raise ReskewError("no corner named (typ, slow)")
    if not 0.5 <= vdd <= 2.0:
        raise ReskewError(f"--vdd {vdd}: outside 0.5..2.0 V")
    return [sim.corner(n, vdd) for n in names]


def nearest_kit_cell(info: dict) -> str | None:
    fn = KIT_FUNCTION.get(info["function"])
    if not fn:
        return None
    cells = set(re.findall(r"(?m)^  cell \((\w+)\)", kit_liberty_text()))
    for d in (info.get("drive", 1), 1):
        if f"sg13g2_{fn}_{d}" in cells:
            return f"sg13g2_{fn}_{d}"
    return None


def write_lef(cells: list[dict], lib_dir: Path = LIB_DIR) -> Path:
    from .views.lef import lef_text

    lib_dir.mkdir(parents=True, exist_ok=True)
    path = lib_dir / f"{LIB_PREFIX}.lef"
    path.write_text(lef_text([c["built"].geometry for c in cells]))
    return path


def write_liberty(results: dict, corner: sim.Corner, lib_dir: Path = LIB_DIR) -> Path:
    from .views.liberty import liberty_text

    lib_dir.mkdir(parents=True, exist_ok=True)
    path = lib_dir / f"{library_name(corner)}.lib"
    path.write_text(liberty_text(results, corner))
    return path


def write_verilog(results_typ: dict, lib_dir: Path = LIB_DIR) -> Path:
    from .views.verilog import verilog_text

    lib_dir.mkdir(parents=True, exist_ok=True)
    path = lib_dir / f"{LIB_PREFIX}.v"
    path.write_text(verilog_text(results_typ))
    return path


def write_datasheets(cells: list[dict], results_typ: dict, out: Path, echo=print) -> list[Path]:
    from .views.datasheet import datasheet
    from .views.plot import plot_gds

    paths = []
    for c in cells:
        r = results_typ[c["name"]]
        png = plot_gds(Path(c["gds"]), out / "png" / f"{c['name']}.png", 500, 500)
        kit = nearest_kit_cell(r["info"])
        paths.append(datasheet(r, png, out / "datasheets" / f"{c['name']}.png",
                               kit_liberty_cell(kit) if kit else None, kit))
    return paths


def make_views(cells: list[dict], views: list[str], out: Path, corners: list[sim.Corner],
               lib_dir: Path = LIB_DIR, fresh: bool = False, echo=print, workers: int | None = None) -> dict:
    """Write the chosen views of `cells` (GDS/CDL are written by built_cells)."""
    written = {}
    if "lef" in views:
        written["lef"] = [write_lef(cells, lib_dir)]
    if "pex" in views and not ({"lib", "v", "datasheet"} & set(views)):
        written["pex"] = characterise_extract_only(cells, out)
    need = {"lib", "v", "datasheet"} & set(views)
    if need:
        cs = list(corners) if "lib" in views else [sim.corner("typ")]
        if ("v" in views or "datasheet" in views) and "typ" not in [c.name for c in cs]:
            cs.append(sim.corner("typ"))
        import os

        load0 = os.getloadavg()[0]
        res = characterise(cells, cs, out, fresh=fresh, echo=echo, workers=workers)
        written["seconds"] = res["_seconds"]
        written["workers"] = res["_workers"]
        written["fresh"] = res["_fresh"]
        if res["_fresh"] == len(cells) * len(cs):
            record = {"cells": len(cells), "corners": ",".join(c.tag for c in cs), "seconds": res["_seconds"],
                      "workers": res["_workers"], "cpus": sim.cpu_count(), "cpu_seconds": res["_cpu_seconds"],
                      "date": time.strftime("%Y-%m-%d %H:%M"),
                      "note": f"load average {load0:.1f} at the start, {os.getloadavg()[0]:.1f} at the end "
                              f"(8-core machine shared with other sessions); extraction "
                              + ("included" if res.get("_extracted") == len(cells) else
                                 "cached, not included" if not res.get("_extracted") else
                                 f"of {res.get('_extracted')} cells included")}
            rec = out / "char" / f"timing_{len(cs)}corners_{res['_workers']}proc_{time.strftime('%Y%m%d-%H%M')}.json"
            rec.parent.mkdir(parents=True, exist_ok=True)
            rec.write_text(json.dumps(record, indent=1))
        typ = next((c for c in cs if c.name == "typ"), None)
        if "lib" in views:
            written["lib"] = [write_liberty(res[c.tag], c, lib_dir) for c in corners]
        if "v" in views and typ:
            written["v"] = [write_verilog(res[typ.tag], lib_dir)]
        if "datasheet" in views and typ:
            written["datasheet"] = write_datasheets(cells, res[typ.tag], out, echo)
    return written


def characterise_extract_only(cells: list[dict], out: Path) -> list[Path]:
    from rich.progress import Progress

    with Progress() as progress:
        nets = extract_cells(cells, out, sim.cpu_count(), progress)
    return [Path(n) for n in nets]
