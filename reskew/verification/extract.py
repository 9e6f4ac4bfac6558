"""Parasitic extraction with klayout-pex (kpex --2.5D) of one cell's GDS.

`extract(cell, gds, cdl, out)` runs kpex in build/pex/<cell>/ and returns the
path of a netlist ngspice reads as is: kpex names internal nets `\\$6` and
devices `X$1`; both are renamed (`$` starts an inline comment in ngspice).
The result is cached: kpex is skipped when the GDS and CDL are unchanged.

The fingers of one folded transistor come out of kpex as separate devices on
the same nets; `merge_fingers` turns each such group into one instance with
m = n (same per-finger W and L, each net's junction area and perimeter kept).
That is the same circuit for the PSP model, which multiplies a device's
currents, charges and junctions by m, and ngspice spends about 70 % of a
bench in the model's evaluation (measured with perf), so the benches run on
the merged netlist: 1220 devices become 736 over the library.

`kit_cell(name, out)` copies one cell of the kit's sg13g2_stdcell (GDS cell
and CDL subcircuit) under build/kit/ so that it is extracted and simulated
with exactly the same benches as ours.
"""

from __future__ import annotations

import contextlib
import hashlib
import re
import shutil
from pathlib import Path

from .. import ReskewError
from ..tools import process_pool, run_tool, timed, untimed
from .kit import kit_env, pdk_root, stdcell_gds
from .lvs import deck_job

KPEX_ARGS = ["--pdk", "ihp_sg13g2", "--2.5D"]
NETLIST_FORM = "fingers merged, ports in schematic order, canonical order v3"   # part of the cache key: a change here redoes the netlist


def _kpex() -> str:
    import sys

    cand = Path(sys.executable).parent / "kpex"
    if cand.is_file():
        return str(cand)
    exe = shutil.which("kpex")
    if not exe:
        raise ReskewError("kpex (klayout-pex) not found next to the Python or on PATH")
    return exe


def sanitize(text: str) -> str:
    """kpex netlist -> ngspice-safe text (no `$`, no backslashes)."""
    text = text.replace("\\$", "n_")
    text = re.sub(r"(?m)^X\$", "X_", text)
    return text.replace("$", "_")


_MOS_PARAMS = {"w", "l", "as", "ad", "ps", "pd"}


def _joined_lines(text: str) -> list[str]:
    out: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def merge_fingers(text: str) -> str:
    """Parallel fingers (same gate, bulk, model, W, L and the same two nets) -> one
    instance with m = n.  Each net keeps its total junction area and perimeter: a
    finger's source and drain may face either way, so areas are summed per net and
    divided by n.  A device with other parameters or with source = drain is kept as is."""
    groups: dict[tuple, list] = {}
    body: list = []
    for line in _joined_lines(text):
        parts = line.split()
        params = dict(p.split("=", 1) for p in parts[6:] if "=" in p) if len(parts) > 6 else {}
        is_mos = (len(parts) > 6 and parts[0][:1].upper() == "X" and parts[5].startswith("sg13_")
                  and set(params) == _MOS_PARAMS and len(params) == len(parts) - 6 and parts[1] != parts[3])
        if not is_mos:
            body.append(line)
            continue
        d, g, s_, b, model = parts[1:6]
        key = (g, b, model, frozenset((d, s_)), params["w"], params["l"])
        if key not in groups:
            groups[key] = []
            body.append(key)
        groups[key].append((parts[0], d, s_, params))
    out = []
    for item in body:
        if isinstance(item, str):
            out.append(item)
            continue
        fingers = groups[item]
        name, d0, s0, p0 = fingers[0]
        if len(fingers) == 1:
            out.append(f"{name} {d0} {item[0]} {s0} {item[1]} {item[2]} "
                       + " ".join(f"{k}={v}" for k, v in p0.items()))
            continue
        area = {d0: 0.0, s0: 0.0}
        perim = {d0: 0.0, s0: 0.0}
        for _, d, s_, p in fingers:
            area[d] += float(p["ad"])
            perim[d] += float(p["pd"])
            area[s_] += float(p["as"])
            perim[s_] += float(p["ps"])
        n = len(fingers)
        out.append(f"{name} {d0} {item[0]} {s0} {item[1]} {item[2]} w={p0['w']} l={p0['l']} m={n} "
                   f"as={area[s0] / n:.6g} ad={area[d0] / n:.6g} ps={perim[s0] / n:.6g} pd={perim[d0] / n:.6g}")
    return "\n".join(out) + "\n"


_SD_PARAMS = {"ad": "as", "pd": "ps"}      # a MOS's drain-side parameters and their source-side twins


def _refined(label: dict, inner: list, mos: list, caps: list) -> dict:
    """Colour refinement: each internal net's label becomes a digest of its label and of what touches
    it (device model, size, terminal, junction area of its side, the labels of the other terminals;
    capacitor values and the labels at their other end), until no class splits any more."""
    def size(d):
        return tuple((k, v) for k, v in sorted(d["kv"].items()) if k not in ("as", "ad", "ps", "pd"))

    while True:
        new = {}
        for n in inner:
            items = []
            for d in mos:
                dr, g, sr, b = d["t"]
                for role, t in (("drain", dr), ("source", sr), ("g", g), ("b", b)):
                    if t != n:
                        continue
                    own = ((d["kv"].get("ad"), d["kv"].get("pd")) if role == "drain" else
                           (d["kv"].get("as"), d["kv"].get("ps")) if role == "source" else ())
                    items.append(repr((d["model"], size(d), "sd" if role in ("drain", "source") else role, own,
                                       label[g], sorted([label[dr], label[sr]]), label[b])))
            for a, b, v in caps:
                if n in (a, b):
                    items.append(repr(("C", v, label[b if a == n else a])))
            new[n] = hashlib.sha256((label[n] + "\n" + "\n".join(sorted(items))).encode()).hexdigest()
        done = len(set(new.values())) == len({label[n] for n in inner})
        label = {**label, **new}
        if done:
            return label


def _canonical_labels(inner: list, fixed: set, mos: list, caps: list, budget: list | None = None) -> dict:
    """Labels of the internal nets that do not depend on their names: refinement, then, while two nets
    are still alike (a symmetry, e.g. the two rows of a two-row cell), each of the first alike nets in
    turn is singled out and refined on, and the branch whose circuit text is smallest is kept."""
    budget = budget if budget is not None else [4096]
    label = _refined({n: ("port " + n if n in fixed else "inner") for n in [*inner, *fixed]}, inner, mos, caps)
    return _split_ties(label, inner, mos, caps, budget)


def _split_ties(label, inner, mos, caps, budget):
    classes: dict = {}
    for n in inner:
        classes.setdefault(label[n], []).append(n)
    tied = sorted((k for k, v in classes.items() if len(v) > 1))
    if not tied:
        return label
    best, best_text = None, None
    for n in classes[tied[0]]:
        budget[0] -= 1
        if budget[0] < 0:
            raise ReskewError("extracted netlist: too many symmetric nets to put in a canonical order")
        branch = _split_ties(_refined({**label, n: "singled " + label[n]}, inner, mos, caps), inner, mos, caps,
                             budget)
        text = _circuit_text(branch, inner, mos, caps)
        if best_text is None or text < best_text:
            best, best_text = branch, text
    return best


def _device_row(d: dict, name) -> str:
    """One MOS line without its instance name, nets renamed by `name`, oriented with the lower-named of
    source and drain as drain (its junction area and perimeter go with it)."""
    dr, g, sr, b = (name(t) for t in d["t"])
    kv = dict(d["kv"])
    if sr < dr:
        dr, sr = sr, dr
        for a, b_ in _SD_PARAMS.items():
            if a in kv or b_ in kv:
                kv[a], kv[b_] = kv.get(b_), kv.get(a)
    return f"{dr} {g} {sr} {b} {d['model']} " + " ".join(f"{k}={v}" for k, v in kv.items() if v is not None)


def _rows(label, inner, mos, caps) -> tuple[list[str], list[str]]:
    """Sorted device and capacitor lines with the internal nets named n_1.. in `label` order."""
    rename = {n: f"n_{k + 1}" for k, n in enumerate(sorted(inner, key=label.get))}
    name = lambda t: rename.get(t, t)
    return (sorted(_device_row(d, name) for d in mos),
            sorted(" ".join([*sorted([name(a), name(b)]), v]) for a, b, v in caps))


def _circuit_text(label, inner, mos, caps) -> str:
    devices, capacitors = _rows(label, inner, mos, caps)
    return "\n".join(devices + capacitors)


def canonical_netlist(text: str, name: str) -> str:
    """The extracted `.SUBCKT name` in a form that does not depend on the order KLayout happened to
    produce: KLayout's extraction numbers devices, orients source/drain and numbers unnamed nets in an
    order that is not stable (measured: with 8 cores visible instead of 2, rsm_oai22_hs2_x2 came out
    with three pmos in another order; the port order varied the same way), and that order numbers
    the simulator's unknowns, so the last digits of a simulation, and now and then a printed Liberty
    value, followed it.  Here every internal net is named by its place in the circuit (its devices,
    their sizes and terminals, its capacitances, refined over the neighbouring nets), each MOS is
    oriented with the lower-named of its source/drain as drain, and devices and capacitors are sorted
    and numbered.  The circuit is the same (PSP is symmetric in source and drain; the junction
    areas and perimeters move with their terminal).  Where the circuit has a symmetry (nets nothing
    tells apart), the naming that gives the smallest text is taken, so the form is canonical there too."""
    lines = _joined_lines(text)
    start, end, ports, params = _subckt_header(lines, name)
    stop = next((k for k in range(end, len(lines)) if lines[k].split()[:1] and lines[k].split()[0].upper() == ".ENDS"),
                None)
    if stop is None:
        raise ReskewError(f"{name}: no .ENDS after .SUBCKT in the extracted netlist")
    mos, caps = [], []
    for line in lines[end:stop]:
        parts = line.split()
        if not parts or line.startswith("*"):
            continue
        if parts[0][:1].upper() == "X" and len(parts) >= 6 and parts[5].startswith("sg13_"):
            kv = dict(p.split("=", 1) for p in parts[6:])
            mos.append({"t": parts[1:5], "model": parts[5], "kv": kv})
        elif parts[0][:1].upper() == "C" and len(parts) == 4:
            caps.append((parts[1], parts[2], parts[3]))
        else:
            raise ReskewError(f"{name}: extracted netlist line not understood: {line}")
    fixed = set(ports) | {"0"}
    nets = {n for d in mos for n in d["t"]} | {n for a, b, _v in caps for n in (a, b)}
    inner = sorted(nets - fixed)
    devices, capacitors = _rows(_canonical_labels(inner, fixed, mos, caps), inner, mos, caps)
    out = lines[:start] + [" ".join([lines[start].split()[0], name, *ports, *params])]
    out += [f"X_{k + 1} {r}" for k, r in enumerate(devices)] + [f"Cext_{k + 1} {r}" for k, r in enumerate(capacitors)]
    out += lines[stop:]
    return "\n".join(out) + "\n"


def simulation_netlist(kpex_text: str, cell: str, port_order: list[str]) -> str:
    """kpex's netlist of `cell` as the benches read it: ngspice-safe names, the schematic's port
    order, the fingers of a folded device merged, the canonical order."""
    return canonical_netlist(merge_fingers(ports_in_order(sanitize(kpex_text), cell, port_order)), cell)


def _subckt_header(lines: list[str], name: str) -> tuple[int, int, list[str], list[str]]:
    """Where `.SUBCKT name ...` stands in `lines` (first line, one past its last continuation
    line) with its ports and its parameters (`k=v`)."""
    for i, line in enumerate(lines):
        parts = line.split()
        if len(parts) >= 2 and parts[0].upper() == ".SUBCKT" and parts[1] == name:
            words, end = parts[2:], i + 1
            while end < len(lines) and lines[end].startswith("+"):
                words += lines[end][1:].split()
                end += 1
            return i, end, [w for w in words if "=" not in w], [w for w in words if "=" in w]
    raise ReskewError(f"no .SUBCKT {name} in the extracted netlist")


def ports_in_order(text: str, name: str, order: list[str]) -> str:
    """The `.SUBCKT name` line with its ports in `order` (the schematic's).  kpex takes the
    port order of KLayout's extracted circuit, which is not stable: one cell came out as
    `A B Y VDD VSS` in one run and `Y A B VDD VSS` in another (the same layout, CI on 2 cores).
    Benches connect ports by name, but the netlist is a cache key and the order of first
    appearance numbers the simulator's nodes, so it is fixed here."""
    lines = text.splitlines()
    start, end, ports, params = _subckt_header(lines, name)
    if sorted(ports) != sorted(order):
        raise ReskewError(f"{name}: extracted ports {ports} are not the schematic's {order}")
    head = " ".join([lines[start].split()[0], name, *order, *params])
    return "\n".join(lines[:start] + [head] + lines[end:]) + ("\n" if text.endswith("\n") else "")


def subckt_ports(text: str, name: str) -> list[str]:
    """Port names of `.SUBCKT name ...` (continuation lines followed)."""
    return _subckt_header(text.splitlines(), name)[2]


def _gds_content(data: bytes) -> bytes:
    """GDS bytes without the dates of BGNLIB/BGNSTR (a rewrite of the same layout
    must not look like a new layout)."""
    out, i = bytearray(), 0
    while i + 4 <= len(data):
        n = int.from_bytes(data[i:i + 2], "big")
        if n < 4:
            break
        rec = data[i + 2]
        out += data[i:i + 4] if rec in (0x01, 0x05) else data[i:i + n]
        i += n
    return bytes(out)


def _digest(*paths: Path) -> str:
    h = hashlib.sha256()
    for p in paths:
        b = p.read_bytes()
        h.update(_gds_content(b) if p.suffix == ".gds" else b)
    h.update(" ".join(KPEX_ARGS).encode())
    h.update(NETLIST_FORM.encode())
    return h.hexdigest()


def _lvs_params() -> str:
    """The script parameters kpex passes to its PEX-LVS deck (thr 1: one core per job)."""
    with _logging_kept():
        from klayout_pex.klayout.lvs_runner import LVSRunner

    return ";".join(f"{k}={'1' if k == 'thr' else v}" for k, v in LVSRunner.SCRIPT_PARAMETERS.items())


def _lvs_deck() -> Path:
    with _logging_kept():
        from klayout_pex.pdk_config import PDK

    return Path(PDK.IHP_SG13G2.config.pex_lvs_script_path)


def _kpex_in_process(argv: list[str], log: Path) -> int:
    """kpex's own command line, run in this process (its imports and KLayout's start-up
    paid once per batch); its console output goes to `log`."""
    import contextlib
    import io

    with _logging_kept():
        from klayout_pex.kpex_cli import KpexCLI

    buf = io.StringIO()
    code = 0
    with contextlib.redirect_stdout(buf), contextlib.redirect_stderr(buf), _logging_kept():
        _kpex_level_names()     # kpex's own names while it runs (its log filters go by them)
        try:
            KpexCLI().main(["kpex", *argv])
        except SystemExit as exc:
            code = exc.code if isinstance(exc.code, int) else 1
        except Exception as exc:   # noqa: BLE001 - reported as this cell's failure
            buf.write(f"\n{type(exc).__name__}: {exc}\n")
            code = 1
    log.write_text(buf.getvalue())
    return code


def _kpex_level_names() -> None:
    import logging

    from klayout_pex.log.logger import LogLevel

    for level in LogLevel:
        logging.addLevelName(level.value, level.name)


@contextlib.contextmanager
def _logging_kept():
    """Give the process's logging back as kpex found it.  kpex renames the standard levels
    (logging.addLevelName: level 0 becomes "ALL") and sets up the root logger; in the same
    process jax (imported later by ihp-gdsfactory) then takes "ALL" as its default level
    and refuses to import (measured: synth.cell failed after an in-process extraction)."""
    import logging

    names = (dict(logging._levelToName), dict(logging._nameToLevel))   # noqa: SLF001 - no public API
    root = logging.getLogger()
    level, handlers = root.level, list(root.handlers)
    try:
        yield
    finally:
        with logging._lock:                                              # noqa: SLF001
            logging._levelToName.clear()
            logging._levelToName.update(names[0])
            logging._nameToLevel.clear()
            logging._nameToLevel.update(names[1])
        root.setLevel(level)
        root.handlers[:] = handlers


def extract_batch(items: list) -> list[str]:
    """kpex --2.5D on several cells: items are (cell, gds, cdl, out).  Cached cells are
    returned as they are; the others get kpex's PEX-LVS deck in ONE KLayout process
    (deck_batch.rb, the parameters kpex itself passes) and then kpex on each database
    (--lvsdb), in this process.  Same netlists as one kpex run per cell, in about half the
    time.  Returns the netlist paths (build/pex/<cell>/<cell>.pex.spice) in order;
    raises on the first cell that failed, after the others are done."""
    results, todo = [None] * len(items), []
    for i, (cell, gds, cdl, out) in enumerate(items):
        gds, cdl = Path(gds).resolve(), Path(cdl).resolve()
        if not gds.is_file() or not cdl.is_file():
            raise ReskewError(f"{cell}: GDS or CDL missing ({gds}, {cdl}): build the cell first")
        run = (Path(out) / "pex" / cell).resolve()
        final, stamp, key = run / f"{cell}.pex.spice", run / "inputs.sha256", _digest(gds, cdl)
        if final.is_file() and stamp.is_file() and stamp.read_text() == key:
            results[i] = str(final)
            continue
        if run.exists():
            shutil.rmtree(run)
        run.mkdir(parents=True)
        # kpex reads its own copies: build/gds may be rewritten by another run meanwhile
        shutil.copy(gds, run / "input.gds")
        shutil.copy(cdl, run / "input.cdl")
        if _digest(run / "input.gds", run / "input.cdl") != key:
            raise ReskewError(f"{cell}: GDS/CDL changed while being copied; run again")
        todo.append((i, cell, run, key))
    if not todo:
        return results
    jobs = todo[0][2] / "lvs_batch.txt"
    jobs.write_text("".join(deck_job(r / "lvs.status", input=r / "input.gds", report=r / f"{c}.lvsdb.gz",
                                     target_netlist=r / f"{c}_extracted.cir", schematic=r / "input.cdl") + "\n"
                            for _i, c, r, _k in todo))
    cmd = ["klayout", "-b", "-r", str(Path(__file__).with_name("deck_batch.rb")), "-rd", f"deck={_lvs_deck()}",
           "-rd", f"jobs={jobs}", "-rd", f"params={_lvs_params()}"]
    p = run_tool(cmd, env=kit_env())
    errors = []
    for i, cell, run, key in todo:
        (run / "lvs.log").write_text(p.stdout + p.stderr if len(todo) == 1 else f"(batch log in {jobs.parent})")
        status = (run / "lvs.status").read_text().strip() if (run / "lvs.status").is_file() else "not run"
        if not status.startswith("ok") or not (run / f"{cell}.lvsdb.gz").is_file():
            errors.append(f"{cell}: kpex's PEX-LVS deck failed ({status}; KLayout rc {p.returncode})")
            continue
        code = _kpex_in_process(["extract", *KPEX_ARGS, "--lvsdb", str(run / f"{cell}.lvsdb.gz"), "--cell", cell,
                                 "--out-dir", str(run), "-o", str(run / f"{cell}.spice")], run / "kpex.stdout")
        found = sorted(run.glob(f"**/{cell}_k25d_pex_netlist.spice"))
        if code != 0 or not found:
            errors.append(f"{cell}: kpex failed (exit {code}), see {run / 'kpex.stdout'}")
            continue
        text = simulation_netlist(found[0].read_text(), cell, subckt_ports((run / "input.cdl").read_text(), cell))
        if not re.search(r"(?m)^X\S*\s.*sg13_lv_[np]mos", text):
            errors.append(f"{cell}: the extracted netlist has no transistors ({found[0]})")
            continue
        final = run / f"{cell}.pex.spice"
        final.write_text(text)
        (run / "inputs.sha256").write_text(key)
        results[i] = str(final)
    if p.returncode != 0 and len(errors) == len(todo):
        errors.append(f"KLayout: {(p.stderr or p.stdout).strip().splitlines()[-1:]}")
    if errors:
        raise ReskewError("; ".join(errors))
    return results


def extract_many(items: list, workers: int = 1, progress=None) -> list[Path]:
    """extract_batch over `workers` processes, in batches of at most BATCH cells (a
    batch pays one KLayout start-up and one kpex import).  `progress(n)` is called
    with the number of cells of each batch as it ends."""
    from concurrent.futures import as_completed

    items = [tuple(map(str, it)) for it in items]
    n = max(1, min(len(items), max(workers, -(-len(items) // BATCH))))
    chunks = [list(range(k, len(items), n)) for k in range(n)]
    out: list = [None] * len(items)
    if n == 1 or workers == 1:
        for ch in chunks:
            for i, path in zip(ch, extract_batch([items[i] for i in ch])):
                out[i] = Path(path)
            if progress:
                progress(len(ch))
        return out
    errors = []
    with process_pool(workers) as pool:
        futs = {pool.submit(timed, extract_batch, [items[i] for i in ch]): ch for ch in chunks}
        for f in as_completed(futs):
            ch = futs[f]
            try:
                for i, path in zip(ch, untimed(f.result())):
                    out[i] = Path(path)
            except ReskewError as exc:
                errors.append(str(exc))
            if progress:
                progress(len(ch))
    if errors:
        raise ReskewError("; ".join(errors))
    return out


BATCH = 8     # cells per KLayout / kpex process


def extract(cell: str, gds: Path, cdl: Path, out: Path = Path("build")) -> Path:
    """kpex --2.5D on one cell; returns build/pex/<cell>/<cell>.pex.spice."""
    return Path(extract_batch([(cell, gds, cdl, out)])[0])


def kit_cell(name: str, out: Path = Path("build")) -> tuple[Path, Path]:
    """The kit's cell `name` as its own GDS and CDL under build/kit/."""
    import klayout.db as kdb

    d = (Path(out) / "kit").resolve()
    d.mkdir(parents=True, exist_ok=True)
    gds, cdl = d / f"{name}.gds", d / f"{name}.cdl"
    if not gds.is_file():
        layout = kdb.Layout()
        layout.read(str(stdcell_gds()))
        src = layout.cell(name)
        if src is None:
            raise ReskewError(f"kit cell {name} not in {stdcell_gds()}")
        keep = kdb.Layout()
        keep.dbu = layout.dbu
        tgt = keep.create_cell(name)
        tgt.copy_tree(src)
        keep.write(str(gds))
    if not cdl.is_file():
        src = pdk_root() / "libs.ref" / "sg13g2_stdcell" / "cdl" / "sg13g2_stdcell.cdl"
        m = re.search(rf"(?ms)^\.SUBCKT {re.escape(name)} .*?^\.ENDS", src.read_text())
        if not m:
            raise ReskewError(f"kit cell {name} not in {src}")
        cdl.write_text(m.group(0) + "\n")
    return gds, cdl
