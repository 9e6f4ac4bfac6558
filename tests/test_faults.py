"""Gate: the one fixed list of faults (tests/faults/faults.toml).

Each fault is a patch (tests/faults/*.py) planted on a copy of every cell of both
sets (cells.toml, cells_pg4.toml) it applies to, at a fixed place: the same faults
on the same cells on every run.  Each check runs once over all the damaged copies
and its verdict is read per cell: one kit DRC run over one layout holding every
damaged copy and every undamaged one; the kit's LVS deck once over every damaged
and undamaged layout (each under its own name), and through each cell's port-order
harness for what only names show (reskew.verification.lvs); one extraction batch for
the function check of the damaged layouts, one function run of the undamaged cells
against the damaged Liberty; the LEF check over one damaged LEF; each view check (the
Liberty's functions, Verilog paths, limits from both sides, sdf_cond, area against the LEF)
over one damaged copy of the typ Liberty or the Verilog.  The undamaged
copies go through the same runs and must pass.

A fault a check does not catch on a cell is a row of reports/unmet.md (family
unmet.FAULTS); the three faults that LVS alone must see may not escape at all.
The fault table (fault x cell -> the checks that caught it) is printed at the end
of the run and written into the sign-off report."""

from __future__ import annotations

from collections import defaultdict
from dataclasses import dataclass, field, replace
from pathlib import Path

import klayout.db as kdb
import pytest

import unmet
from conftest import ROOT
from faults import plant as P

SETS = ((ROOT / "cells.toml", ROOT / "lib"), (ROOT / "cells_pg4.toml", ROOT / "lib" / "pg4"))
SPECIFIED = ("metal1-spacing-cut", "gate-contact-removed", "inputs-swapped", "gate-cut", "lef-pin-moved",
             "liberty-delay-halved", "cdl-width-step", "cdl-length-step", "subckt-ports-swapped",
             "liberty-transitions-scaled", "liberty-function-swapped", "verilog-delays-scaled",
             "liberty-maxcap-lowered", "liberty-area-halved")
TEXT_VIEWS = {"lef": "rsm.lef", "verilog": "rsm.v"}      # else the typ Liberty
LVS_ALONE = ("cdl-width-step", "cdl-length-step", "subckt-ports-swapped")
NAME_MATCHED = ("inputs-swapped", "subckt-ports-swapped")   # only the port-order harness sees them
P_LIB = ROOT / "lib"


@dataclass
class FaultRun:
    targets: dict = field(default_factory=dict)      # cell -> P.Target
    planted: dict = field(default_factory=dict)      # (fault, cell) -> what the patch did
    errors: list = field(default_factory=list)       # (fault, cell, why the patch could not be planted)
    caught: dict = field(default_factory=dict)       # (fault, cell, check) -> bool
    notes: dict = field(default_factory=dict)        # (fault, cell, check) -> what the check said
    control: dict = field(default_factory=dict)      # (check, cell) -> (passed, what it said)

    def escapes(self) -> dict[str, str]:
        """unmet.FAULTS figures: every (fault, cell, check) not caught."""
        return {unmet.fault_figure(f, c, chk): self.notes[(f, c, chk)]
                for (f, c, chk), ok in sorted(self.caught.items()) if not ok}


def _targets(library_built, pg4_built, out: Path) -> dict:
    from reskew.synth import write
    from reskew.verification.lvs import verilog_ports

    targets = {}
    for (_set, lib), built in zip(SETS, (library_built, pg4_built)):
        ports = verilog_ports((lib / "rsm.v").read_text())
        for name, b in built.items():
            gds, cdl = write(b, out)
            targets[name] = P.Target(name, b.spec.function, b.spec.skew or "ls", b.spec.clock is not None,
                                     Path(gds), Path(cdl), ports.get(name, ()))
    return targets


def _judge(run: FaultRun, fault: str, cell: str, check: str, caught: bool, note: str):
    run.caught[(fault, cell, check)] = caught
    run.notes[(fault, cell, check)] = note


@pytest.fixture(scope="module")
def fault_run(tmp_path_factory, library_built, pg4_built, kit_rules, work_dir, liberty_measured):
    import signoff as registry
    from reskew import char as ch
    from reskew.verification import simulate as sim
    from reskew.verification.arrays import copies_in_a_row, write_chip
    from reskew.verification.drc import attribute, run_drc
    from reskew.verification.function import TIME_FACTOR, check_function, function_cells
    from reskew.verification.lefcheck import check_lef
    from reskew.verification.lvs import LvsJob, TogetherJob, run_lvs_many, run_lvs_together

    out = tmp_path_factory.mktemp("faults")
    run = FaultRun()
    faults = {f.id: f for f in P.load_faults()}
    built = {**library_built, **pg4_built}
    run.targets = targets = _targets(library_built, pg4_built, out / "cells")
    workers = sim.cpu_count()

    def applies(f):
        return [t for t in targets.values() if P.applies(f, t)]

    # ---- plant -------------------------------------------------------------------------------------
    damaged_gds: dict = {}
    damaged_cdl: dict = {}
    damaged_text: dict = {}     # (fault, set's lib folder) -> the damaged view text
    with registry.stage("faults: plant every fault on every cell"):
        for f in faults.values():
            if f.view == "gds":
                params = ({"rule_nm": round(kit_rules.M1_b * 1000), "grid_nm": round(kit_rules.grid * 1000)}
                          if f.id == "metal1-spacing-cut" else {})
                for t in applies(f):
                    try:
                        damaged_gds[(f.id, t.name)], run.planted[(f.id, t.name)] = P.plant_gds(
                            f, t, out / f.id / f"{t.name}.gds", **params)
                    except (ValueError, IndexError) as exc:
                        run.errors.append((f.id, t.name, str(exc)))
            elif f.view == "cdl":
                for t in applies(f):
                    try:
                        text, run.planted[(f.id, t.name)] = P.plant_text(f, t.cdl.read_text(), t.name)
                    except (ValueError, IndexError, StopIteration) as exc:
                        run.errors.append((f.id, t.name, str(exc)))
                        continue
                    path = out / f.id / f"{t.name}.cdl"
                    path.parent.mkdir(parents=True, exist_ok=True)
                    path.write_text(text)
                    damaged_cdl[(f.id, t.name)] = path
            else:
                for cell_set, lib in SETS:
                    view = lib / TEXT_VIEWS.get(f.view, f"{ch.library_name(sim.corner('typ'))}.lib")
                    text = view.read_text()
                    names = [t.name for t in applies(f) if t.name in built and _set_of(t.name, pg4_built) == lib]
                    params = {"dx_um": kit_rules.site_width} if f.view == "lef" else {}
                    for name in names:
                        try:
                            text, run.planted[(f.id, name)] = P.plant_text(f, text, name, **params)
                        except (ValueError, IndexError) as exc:
                            run.errors.append((f.id, name, str(exc)))
                    damaged_text[(f.id, lib)] = (view, text)

    # ---- kit DRC: one run over every damaged and every undamaged copy --------------------------------
    with registry.stage("faults: kit DRC over one layout of every copy"):
        copies = [(f"{name}__undamaged", t.gds) for name, t in targets.items()]
        copies += [(f"{cell}__{fid}", gds) for (fid, cell), gds in damaged_gds.items()
                   if "kit DRC M1.b" in faults[fid].checks]
        chip = copies_in_a_row(copies, "RESKEW_FAULTS_DRC")
        gds = write_chip(chip, out / "drc" / "faults.gds")
        # flat mode: the same rules; the deep mode's per-cell overhead made it 148 s against 16 s for
        # these 264 small cells (measured here)
        per_region = attribute(run_drc(gds, gds.parent, chip.top.name, extra=("--run_mode=flat",)), chip.regions)
        for name in targets:
            counts = per_region[f"{name}__undamaged"]
            run.control[("kit DRC M1.b", name)] = (not counts, dict(counts) or "clean")
        for (fid, cell), _gds in damaged_gds.items():
            if "kit DRC M1.b" in faults[fid].checks:
                counts = per_region[f"{cell}__{fid}"]
                _judge(run, fid, cell, "kit DRC M1.b", counts.get("M1.b", 0) > 0,
                       f"kit DRC: {dict(counts) or 'clean'}")

    # ---- kit LVS --------------------------------------------------------------------------------------
    # The faults that only a comparison of names can see (a port in the wrong place of the .SUBCKT
    # line, two input labels swapped) go through each cell's port-order harness, one deck run each;
    # the others are compared in one deck run with every undamaged copy, each under its own name.
    with registry.stage("faults: kit LVS, every copy in one run"):
        together = [TogetherJob(f"{name}__undamaged", name, t.gds, t.cdl) for name, t in targets.items()]
        together += [TogetherJob(f"{cell}__{fid.replace('-', '_')}", cell, gds, targets[cell].cdl)
                     for (fid, cell), gds in damaged_gds.items()
                     if "kit LVS" in faults[fid].checks and fid not in NAME_MATCHED]
        for j, r in zip(together, run_lvs_together(together, out / "lvs-together")):
            fid = next((f for f in faults if j.name == f"{j.cell}__{f.replace('-', '_')}"), None)
            if fid is None:
                run.control[("kit LVS (together)", j.cell)] = (r.passed, r.detail)
            else:
                _judge(run, fid, j.cell, "kit LVS", not r.passed, f"kit LVS: {r.detail}")
    with registry.stage("faults: kit LVS, port-order harness (undamaged, labels swapped)"):
        jobs = [LvsJob(t.name, t.gds, t.cdl, t.ports, "undamaged") for t in targets.values()]
        jobs += [LvsJob(cell, gds, targets[cell].cdl, targets[cell].ports, fid)
                 for (fid, cell), gds in damaged_gds.items() if fid in NAME_MATCHED]
        extracted = {}
        for r in run_lvs_many(jobs, out / "lvs-harness", workers=workers):
            if r.tag == "undamaged":
                run.control[("kit LVS", r.cell)] = (r.passed, r.detail)
                extracted[r.cell] = r.extracted
            else:
                _judge(run, r.tag, r.cell, "kit LVS", not r.passed, f"kit LVS: {r.detail}")
    with registry.stage("faults: kit LVS, damaged CDL against the extracted layout"):
        jobs = [LvsJob(cell, targets[cell].gds, cdl, targets[cell].ports, fid, extracted.get(cell))
                for (fid, cell), cdl in damaged_cdl.items()]
        for j in jobs:
            if j.layout_netlist is None:
                _judge(run, j.tag, j.cell, "kit LVS", False, "kit LVS: no extracted layout netlist to compare")
        for r in run_lvs_many([j for j in jobs if j.layout_netlist is not None], out / "lvs-cdl", workers=workers):
            _judge(run, r.tag, r.cell, "kit LVS", not r.passed, f"kit LVS: {r.detail}")

    # ---- the function check after extraction, typ ------------------------------------------------------
    # A damaged layout is timed against the committed Liberty; the undamaged cells against a damaged
    # copy of it.  The undamaged cells' extraction is the sign-off's (work_dir: cached by content).
    check = "function after extraction (typ)"
    models = out / "models.v"
    models.write_text("".join((lib / "rsm.v").read_text() for _s, lib in SETS))
    healthy = {c.name: c for c in function_cells(list(built.values()), work_dir)}
    for fid in [fid for fid in faults if check in faults[fid].checks]:
        with registry.stage(f"faults: extraction + function check, {fid} (typ)"):
            if faults[fid].view == "gds":
                cells = [replace(healthy[cell], gds=gds, out=out / f"fn-{fid}")
                         for (f2, cell), gds in damaged_gds.items() if f2 == fid]
                liberty = P_LIB
            else:
                liberty = out / fid / "lib"
                for (f2, lib), (view, text) in damaged_text.items():
                    if f2 == fid:
                        copy = liberty / view.relative_to(P_LIB)
                        copy.parent.mkdir(parents=True, exist_ok=True)
                        copy.write_text(text)
                cells = [healthy[cell] for (f2, cell) in run.planted if f2 == fid]
            res = check_function(cells, models, corners=("typ",), out=out / f"fn-{fid}", workers=workers,
                                 liberty_dir=liberty)
            by_cell = defaultdict(list)
            for r in res:
                by_cell[r.cell].append(r)
            for c in cells:
                rs = by_cell[c.name]
                bad = [f for r in rs for f in r.failures]
                ratios = [t / d for r in rs for *_x, t, d in r.edges if t is not None and d > 0]
                worst = f"{max(ratios):.2f}" if ratios else "none timed"
                _judge(run, fid, c.name, check, bool(rs) and bool(bad),
                       f"function check: {len(bad)} failing samples, e.g. {bad[0]}" if bad else
                       f"passed at typ: no failing sample; worst arc edge {worst} x its Liberty delay "
                       f"(bound {TIME_FACTOR:.2f})")

    # ---- LEF against GDS --------------------------------------------------------------------------------
    with registry.stage("faults: LEF against GDS"):
        gds_of = {name: t.gds for name, t in targets.items()}
        for _set, lib in SETS:
            for name, problems in check_lef((lib / "rsm.lef").read_text(), gds_of).items():
                run.control[("LEF against GDS", name)] = (not problems, problems[:2] or "matches")
        for (fid, lib), (_view, text) in damaged_text.items():
            if faults[fid].view != "lef":
                continue
            found = check_lef(text, gds_of)
            for (f2, cell) in run.planted:
                if f2 == fid and cell in found:
                    _judge(run, fid, cell, "LEF against GDS", bool(found[cell]),
                           f"LEF check: {found[cell][:1] or 'no problem found'}")

    # ---- the views against each other: Liberty functions against the models, paths against the typ Liberty --
    from reskew.verification import viewcheck as vc

    def per_cell(outcome, names):
        """cell -> its failures in a view check's outcome (a failure names its cell first)."""
        return {n: [f for f in outcome.failures if f.startswith((f"{n} ", f"{n}:"))] for n in names}

    view_checks = ("Liberty function against the Verilog model", "Verilog paths against the typ Liberty",
                   "Liberty limits, both sides", "Liberty sdf_cond against when", "Liberty area against the LEF")

    def view_check(chk, liberty, verilog, lib, work):
        """One view check of a typ Liberty and a Verilog file (either a damaged copy) of the set in `lib`."""
        if chk == "Liberty function against the Verilog model":
            return vc.check_functions(liberty, verilog, work / "function")
        if chk == "Verilog paths against the typ Liberty":
            return vc.check_specify(verilog, liberty)
        if chk == "Liberty limits, both sides":
            return vc.check_limits(liberty)
        if chk == "Liberty sdf_cond against when":
            return vc.check_conditions(liberty)
        return vc.check_area(liberty, lib / "rsm.lef")

    with registry.stage("faults: the view checks (Liberty against Verilog and LEF, limits, sdf_cond)"):
        typ_name = f"{ch.library_name(sim.corner('typ'))}.lib"
        for _set, lib in SETS:
            names = [n for n in targets if _set_of(n, pg4_built) == lib]
            for chk in view_checks:
                outcome = view_check(chk, lib / typ_name, lib / "rsm.v", lib, out / "views" / lib.name)
                for name, bad in per_cell(outcome, names).items():
                    run.control[(chk, name)] = (outcome.judged > 0 and not bad, bad[:2] or "agrees")
        for (fid, lib), (view, text) in damaged_text.items():
            chk = faults[fid].checks[0] if faults[fid].view in ("liberty", "verilog") else None
            if chk not in view_checks:
                continue
            copy = out / fid / lib.name / view.name
            copy.parent.mkdir(parents=True, exist_ok=True)
            copy.write_text(text)
            outcome = (view_check(chk, lib / typ_name, copy, lib, copy.parent) if faults[fid].view == "verilog"
                       else view_check(chk, copy, lib / "rsm.v", lib, copy.parent))
            planted = [c for (f2, c) in run.planted if f2 == fid and _set_of(c, pg4_built) == lib]
            for cell, bad in per_cell(outcome, planted).items():
                _judge(run, fid, cell, chk, bool(bad), f"{chk}: {bad[0] if bad else 'no failure'}")

    # ---- the independent Liberty check: damaged copies judged against the one measurement of the committed
    # typ file (the simulation depends on the file's structure, groups and states, which no patch changes)
    from reskew.verification import libcheck as lc

    chk = "independent Liberty check (typ)"
    with registry.stage("faults: independent Liberty check of the damaged typ Liberty copies"):
        typ_name = f"{ch.library_name(sim.corner('typ'))}.lib"
        for _set, lib in SETS:
            key = str((lib / typ_name).relative_to(ROOT))
            failed = lc.compare((lib / typ_name).read_text(), liberty_measured[key]).failed_cells()
            for name in (n for n in targets if _set_of(n, pg4_built) == lib):
                run.control[(chk, name)] = (name not in failed and "*" not in failed, "agrees" if name not in failed
                                            else "fails on the committed file")
        for (fid, lib), (_view, text) in damaged_text.items():
            if chk not in faults[fid].checks:
                continue
            result = lc.compare(text, liberty_measured[str((lib / typ_name).relative_to(ROOT))])
            for (f2, cell) in run.planted:
                if f2 == fid and _set_of(cell, pg4_built) == lib:
                    bad = [str(v) for v in result.failures if v.cell in (cell, "*")]
                    _judge(run, fid, cell, chk, bool(bad), f"{chk}: {bad[0] if bad else 'no failure'}")

    registry.RESULTS["faults"] = {"faults": list(faults.values()), "targets": list(targets),
                                  "caught": dict(run.caught), "planted": dict(run.planted),
                                  "errors": list(run.errors)}
    return run


def _set_of(name: str, pg4_built) -> Path:
    return SETS[1][1] if name in pg4_built else SETS[0][1]


# ---- the list itself ---------------------------------------------------------------------------------

def test_the_list_holds_the_specified_faults_each_a_patch_that_says_so():
    faults = P.load_faults()
    assert [f.id for f in faults] == list(SPECIFIED)
    for f in faults:
        script = P.FAULTS_DIR / f.patch
        assert script.is_file(), f"{f.id}: no patch {script}"
        assert script.read_text().startswith(P.DELIBERATE), f"{f.patch} must open with '{P.DELIBERATE}'"
        assert callable(getattr(P.module(f), "plant", None)), f"{f.patch} has no plant()"
    assert {c for f in faults if f.id in LVS_ALONE for c in f.checks} == {"kit LVS"}


def test_a_malformed_list_is_refused(tmp_path):
    bad = tmp_path / "faults.toml"
    bad.write_text('[[fault]]\nid = "x"\npatch = "x.py"\nview = "gds"\ncells = "all"\nchecks = ["a DRC of my own"]\n'
                   'why = "-"\n')
    with pytest.raises(ValueError, match="not well formed"):
        P.load_faults(bad)
    bad.write_text('[[fault]]\nid = "x"\npatch = "x.py"\nview = "gds"\ncells = "pairs"\nchecks = ["kit LVS"]\n'
                   'why = "-"\n')
    with pytest.raises(ValueError, match="not well formed"):
        P.load_faults(bad)


def test_every_pair_names_inputs_of_cells_of_the_sets(library_built, pg4_built, tmp_path):
    f = next(f for f in P.load_faults() if f.cells == "pairs")
    targets = _targets(library_built, pg4_built, tmp_path)
    used = set()
    for t in targets.values():
        pair = P.pair_for(f, t)
        if pair:
            built = {**library_built, **pg4_built}[t.name]
            assert set(pair) <= set(built.spec.inputs), (t.name, pair, built.spec.inputs)
            used.add(next(k for k, v in f.pairs.items() if v == pair and (k.startswith(t.function))))
    assert used == set(f.pairs), f"pairs naming no cell: {set(f.pairs) - used}"


# ---- the run -----------------------------------------------------------------------------------------

def test_every_fault_is_planted_on_every_cell_it_applies_to(fault_run):
    assert not fault_run.errors, fault_run.errors[:5]
    for f in P.load_faults():
        want = {t.name for t in fault_run.targets.values() if P.applies(f, t)}
        got = {cell for fid, cell in fault_run.planted if fid == f.id}
        assert got == want, f"{f.id}: not planted on {sorted(want - got)[:5]}"
        judged = {(cell, chk) for fid, cell, chk in fault_run.caught if fid == f.id}
        assert judged == {(c, chk) for c in want for chk in f.checks}, f"{f.id}: a verdict is missing"
    assert len(fault_run.targets) == 132


def test_the_undamaged_copies_pass_every_check(fault_run):
    """Every undamaged copy passes each check the gate runs (the function check's undamaged run, against
    the committed Liberty, is the sign-off's: tests/test_function_signoff.py, test_double_height.py)."""
    for chk in ("kit DRC M1.b", "kit LVS", "kit LVS (together)", "LEF against GDS",
                "Liberty function against the Verilog model", "Verilog paths against the typ Liberty",
                "Liberty limits, both sides", "Liberty sdf_cond against when", "Liberty area against the LEF",
                "independent Liberty check (typ)"):
        for name in fault_run.targets:
            passed, said = fault_run.control.get((chk, name), (False, "not run"))
            assert passed, f"undamaged {name} fails {chk}: {said}"


@pytest.mark.parametrize("fault", SPECIFIED)
def test_each_fault_is_caught_or_its_escape_is_listed(fault_run, fault):
    escapes = {fig: said for fig, said in fault_run.escapes().items() if fig.startswith(unmet.fault_family(fault))}
    problems = unmet.compare(unmet.unmet_rows(), escapes, unmet.fault_family(fault))
    assert not problems, problems[:6]


def test_lvs_alone_fails_every_cell_on_its_three_faults(fault_run):
    missed = [(f, c, fault_run.notes[(f, c, chk)]) for (f, c, chk), ok in fault_run.caught.items()
              if f in LVS_ALONE and not ok]
    assert not missed, missed[:5]


def test_the_fault_table_is_printed_and_reported(fault_run):
    import signoff as registry

    table = registry.fault_table(registry.RESULTS["faults"])
    assert len(table) == 132 + 2     # a header, a legend line, one line per cell


def test_the_gate_cut_falls_toward_the_pads_own_nmos_in_both_rows(library_built, tmp_path):
    """In a two-row cell the upper row is mirrored, so an upper-row pad's nmos lies above it: the
    patch's cut must fall between the pad and that nmos, and LVS must see it."""
    from reskew.netlist.topology import rows_of
    from reskew.synth import write
    from reskew.verification.lvs import run_cell_lvs

    f = next(f for f in P.load_faults() if f.id == "gate-cut")
    cut = P.module(f)
    b = next((b for b in library_built.values() if rows_of(b.spec.function) == 2), None)
    assert b is not None, "cells.toml holds no two-row cell"
    gds, cdl = write(b, tmp_path)
    layout = kdb.Layout()
    layout.read(str(gds))
    pads = cut.nmos_gate_pads(layout, layout.top_cell())
    row_h = b.geometry.height // 2
    assert {side for _pad, side in pads} == {-1, 1}
    assert all((side < 0) == (pad.center().y < row_h) for pad, side in pads), pads
    upper = next(k for k, (_pad, side) in enumerate(pads) if side > 0)
    detail = cut.plant(layout, layout.top_cell(), pad_index=upper)
    assert "nmos above" in detail
    layout.write(str(tmp_path / "cut.gds"))
    assert not run_cell_lvs(tmp_path / "cut.gds", cdl, tmp_path / "lvs", b.spec.ports, b.name).passed, detail
