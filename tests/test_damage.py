"""Damaged copies must be caught by the check named for them.

Each damage falls on a cell chosen with a fixed seed (damage.DAMAGE_SEED), the same on
every commit.  Every test draws from its own generator, seeded by (that seed, test name)
(damage.seed_for_test), so a test's cell does not depend on which tests ran before it
and the checks are not all tuned to one cell; the seeds and the cells are printed
(and listed in pytest's terminal summary and in the sign-off report)."""

import random

import pytest

from reskew.library import load_set
from reskew.netlist.topology import rows_of
from reskew.synth import build_request, cell_name_for, write
from reskew.verification.damage import (DAMAGE_SEED, Damage, cut_gate, remove_gate_contact, seed_for_test,
                                       spacing_cut, swap_labels)
from reskew.verification.drc import run_drc, violations_in
from reskew.verification.lvs import run_lvs

REQUESTS = load_set()
ASYMMETRIC = {"aoi21": ("A1", "B1"), "oai21": ("A1", "B1"), "aoi22": ("A1", "B2"), "oai22": ("A2", "B1"),
              "pg2": None}


def pick(rng, requests):
    import signoff as registry

    req = rng.choice(requests)
    name = cell_name_for(req)
    registry.RESULTS["seeds"][rng.test]["cell"] = name
    print(f"{rng.test}: seed {rng.seed_value} -> {name}")
    return req, name


@pytest.fixture
def rng(request):
    """This test's own generator, seeded by (the fixed damage seed, test name)."""
    import signoff as registry

    test = request.node.name
    seed = seed_for_test(DAMAGE_SEED, test)
    r = random.Random(seed)
    r.test, r.seed_value = test, seed
    registry.RESULTS["damage_seed"] = DAMAGE_SEED
    registry.RESULTS["seeds"][test] = {"seed": seed}
    print(f"{test}: seed {seed} (damage seed {DAMAGE_SEED})")
    return r


def record(rng, dmg, check, caught):
    import signoff as registry

    registry.RESULTS["damage"].append((rng.test, rng.seed_value, f"{dmg.kind} ({dmg.detail})", dmg.cell, check,
                                       caught))


def built(req, tmp_path):
    b = build_request(req)
    gds, cdl = write(b, tmp_path)
    return b, gds, cdl


def test_spacing_cut_fails_kit_drc(rng, tmp_path, kit_rules):
    req, name = pick(rng, REQUESTS)
    b, gds, _ = built(req, tmp_path)
    dmg = spacing_cut(gds, tmp_path / "damaged" / f"{name}.gds", space_nm=round(kit_rules.M1_b * 1000) - 60,
                      rule_nm=round(kit_rules.M1_b * 1000), rng=rng)
    print(f"{dmg.kind}: {dmg.cell}: {dmg.detail}")
    run_drc(dmg.gds, tmp_path / "drc")
    counts = violations_in(tmp_path / "drc")
    record(rng, dmg, "kit DRC M1.b", counts.get("M1.b", 0) > 0)
    assert counts.get("M1.b", 0) > 0, f"{name}: damaged copy not caught: {dict(counts)}"


def test_removed_contact_fails_lvs(rng, tmp_path):
    req, name = pick(rng, REQUESTS)
    b, gds, cdl = built(req, tmp_path)
    assert run_lvs(gds, cdl, tmp_path / "lvs_ok").passed
    dmg = remove_gate_contact(gds, tmp_path / "damaged" / f"{name}.gds", rng)
    print(f"{dmg.kind}: {dmg.cell}: {dmg.detail}")
    caught = not run_lvs(dmg.gds, cdl, tmp_path / "lvs").passed
    record(rng, dmg, "kit LVS", caught)
    assert caught


def test_swapped_inputs_fail_lvs(rng, tmp_path):
    asym = [r for r in REQUESTS if r.function in ASYMMETRIC]
    req, name = pick(rng, asym)
    a, b_ = ASYMMETRIC[req.function] or (("G1", "G0") if req.skew == "ls" else ("G1N", "G0N"))
    b, gds, cdl = built(req, tmp_path)
    dmg = swap_labels(gds, tmp_path / "damaged" / f"{name}.gds", a, b_)
    print(f"{dmg.kind}: {dmg.cell}: {dmg.detail}")
    caught = not run_lvs(dmg.gds, cdl, tmp_path / "lvs").passed
    record(rng, dmg, "kit LVS", caught)
    assert caught


def test_cut_gate_fails_lvs(rng, tmp_path):
    req, name = pick(rng, REQUESTS)
    b, gds, cdl = built(req, tmp_path)
    dmg = cut_gate(gds, tmp_path / "damaged" / f"{name}.gds", rng)
    print(f"{dmg.kind}: {dmg.cell}: {dmg.detail}")
    caught = not run_lvs(dmg.gds, cdl, tmp_path / "lvs").passed
    record(rng, dmg, "kit LVS", caught)
    assert caught


def test_cut_gate_goes_toward_the_pads_own_nmos_in_both_rows(tmp_path):
    """In a two-row cell the upper row is mirrored, so an upper-row pad's nmos lies
    above it: the cut must fall between the pad and that nmos, and LVS must see it."""
    from reskew.verification.damage import _load, nmos_gate_pads

    req = next((r for r in REQUESTS if rows_of(r.function) == 2), None)
    assert req is not None, "cells.toml holds no two-row cell"
    b, gds, cdl = built(req, tmp_path)
    layout, cell = _load(gds)
    pads = nmos_gate_pads(layout, cell)
    row_h = b.geometry.height // 2
    assert {side for pad, side in pads} == {-1, 1}
    assert all((side < 0) == (pad.center().y < row_h) for pad, side in pads), pads

    class UpperPad:
        """Picks the first pad of the upper row (nmos above)."""
        def choice(self, items):
            return next(i for i in items if i[1] > 0)

    dmg = cut_gate(gds, tmp_path / "damaged" / f"{b.name}.gds", UpperPad())
    assert "nmos above" in dmg.detail
    assert not run_lvs(dmg.gds, cdl, tmp_path / "lvs").passed, dmg.detail


def test_cut_gate_fails_the_post_extraction_function_check(rng, tmp_path):
    """The same kind of damage, on a cell chosen by the seed, found by ngspice on
    the kpex netlist against Icarus on the cell's Verilog model."""
    from reskew.char import cell_info
    from reskew.verification.function import check_function
    from reskew.views.verilog import module_text

    # an unfolded single-row cell: in a folded or a two-row one (its rows are parallel copies
    # of the gate) the cut copy's twin still does the work.  And a cell the check drives with
    # rising inputs (LS or balanced), whose nmos network evaluates: an HS cell's nmos only resets
    # an output that the reset phase already left low, so a dead nmos is not seen (measured on
    # rsm_pg2_hs3_x1: 4 of its 5 nmos gate cuts pass the function check; every cut of
    # rsm_pg2_ls3_x1 and rsm_aoi21_s1_x1 is caught)
    unfolded = [r for r in REQUESTS if r.drive == 1 and rows_of(r.function) == 1 and r.skew != "hs"
                and build_request(r).placement.fold == 1]
    req, name = pick(rng, unfolded)
    b, gds, cdl = built(req, tmp_path)
    models = tmp_path / "model.v"
    models.write_text("`timescale 1ns/1ps\n" + module_text({"cell": b.name, "info": cell_info(b), "arcs": []}))
    good = check_function([b], models, corners=("typ",), out=tmp_path / "good")
    assert all(r.passed for r in good), [r.failures[:3] for r in good]
    dmg = cut_gate(gds, tmp_path / "damaged" / f"{name}.gds", rng)
    print(f"{dmg.kind}: {dmg.cell}: {dmg.detail} (function check)")
    bad = check_function([b], models, corners=("typ",), out=tmp_path / "bad", layouts={b.name: dmg.gds})
    caught = any(not r.passed for r in bad)
    record(rng, dmg, "post-extraction function (typ)", caught)
    assert caught, f"{name}: cut gate not seen by the function check"


def test_moved_lef_pin_fails_the_lef_against_gds_check(rng, tmp_path, kit_rules):
    """The committed LEF describes a seeded cell's GDS; with one pin's PORT moved by
    one site it does not."""
    from pathlib import Path

    from reskew.verification.lefcheck import check_lef, move_pin

    lef = (Path(__file__).resolve().parents[1] / "lib" / "rsm.lef").read_text()
    req, name = pick(rng, REQUESTS)
    b, gds, _ = built(req, tmp_path)
    assert check_lef(lef, {name: gds})[name] == [], "the committed LEF must describe the cell"
    pins = [p for p, use in b.geometry.pin_use.items() if use in ("input", "output")]
    pin = rng.choice(pins)
    damaged = move_pin(lef, name, pin, kit_rules.site_width)
    problems = check_lef(damaged, {name: gds})[name]
    caught = bool(problems)
    record(rng, Damage("LEF pin moved off its Metal1", name, f"pin {pin} shifted one site", gds), "LEF against GDS",
           caught)
    print(f"LEF pin moved: {name}.{pin}: {problems[:2]}")
    assert caught


def test_halved_liberty_delay_fails_the_resimulation_check(rng, tmp_path, work_dir):
    """One delay table of a seeded cell's arc halved in a copy of the committed typ
    Liberty: the re-simulation check (every arc of that cell) must reject it, and
    accept the undamaged table."""
    from pathlib import Path

    from reskew import char as ch
    from reskew.verification import simulate as sim
    from reskew.verification.resim import arcs_of, cell_blocks, halve_delay_table, resimulate

    corner = sim.corner("typ")
    lib = (Path(__file__).resolve().parents[1] / "lib" / f"{ch.library_name(corner)}.lib").read_text()
    req, name = pick(rng, REQUESTS)
    b, gds, cdl = built(req, tmp_path)
    cell = {"name": name, "gds": gds, "cdl": cdl, "info": ch.cell_info(b)}
    arcs = arcs_of(cell_blocks(lib)[name], cell["info"])
    k = rng.randrange(len(arcs))
    kind = rng.choice(("cell_rise", "cell_fall"))
    good = resimulate(lib, [cell], corner, work_dir, tmp_path / "sim", every_arc=True)
    assert all(f.ok for f in good), [str(f) for f in good if not f.ok]
    damaged = halve_delay_table(lib, name, k, kind)
    assert damaged != lib
    bad = resimulate(damaged, [cell], corner, work_dir, tmp_path / "sim", every_arc=True)
    caught = any(not f.ok for f in bad)
    record(rng, Damage("Liberty delay halved", name, f"{kind} of arc {arcs[k]['related']}->{arcs[k]['output']}", gds),
           "re-simulation (typ)", caught)
    print(f"Liberty halved: {name} {kind} arc {k}: {[str(f) for f in bad if not f.ok]}")
    assert caught
