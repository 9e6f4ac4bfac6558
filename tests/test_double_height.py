"""Gate for the double-height cells of cells_dh.toml: each is clean in the
kit's DRC alone and in the double-height arrays (beside our and the kit's
single-height rows, stacked, under and over single rows), passes the kit's
LVS, and has the two-row rail order VSS / VDD / VSS."""

import pytest

from conftest import ROOT
from reskew import ReskewError
from reskew.library import load_set
from reskew.synth import build, cell_name_for
from reskew.verification.signoff import verify_library

DH_SET = ROOT / "cells_dh.toml"
REQUESTS = load_set(DH_SET)
NAMES = [cell_name_for(r) for r in REQUESTS]


@pytest.fixture(scope="module")
def dh_built(kit_rules):
    """Every cell of the set built once for all the tests here (a pg4 takes
    about 40-50 s to draw: its access modes and candidates are searched)."""
    return {cell_name_for(r): build(r.function, r.skew, r.s, r.drive, rules=kit_rules) for r in REQUESTS}


@pytest.fixture(scope="module")
def dh_signoff(tmp_path_factory, dh_built):
    out = tmp_path_factory.mktemp("dh")
    return verify_library(DH_SET, None, out, None, echo=lambda *a: None, built=dh_built)


@pytest.mark.parametrize("name", NAMES)
def test_dh_cell_drc_clean_alone(dh_signoff, name):
    row = next(r for r in dh_signoff.rows if r.name == name)
    assert row.height_nm == 7560
    assert row.drc == {}, f"{name}: kit DRC {row.drc}"


@pytest.mark.parametrize("name", NAMES)
def test_dh_cell_lvs_pass(dh_signoff, name):
    row = next(r for r in dh_signoff.rows if r.name == name)
    assert row.lvs_ok, f"{name}: kit LVS {row.lvs}"


def test_dh_arrays_drc_clean(dh_signoff):
    label = "abut: double-height beside and between rows"
    assert label in dh_signoff.arrays
    assert dh_signoff.arrays[label] == {}, dh_signoff.arrays[label]
    assert dh_signoff.arrays.get("(outside every region)") == {}


@pytest.mark.parametrize("req", REQUESTS[:1])
def test_rails_vss_vdd_vss(req, kit_rules):
    b = build(req.function, req.skew, req.s, req.drive, rules=kit_rules)
    g = b.geometry
    centre = {net: sorted({(b[1] + b[3]) // 2 for b in g.pins[net] if b[2] - b[0] == g.width})
              for net in ("VSS", "VDD")}
    assert centre["VSS"] == [0, 7560] and centre["VDD"] == [3780]
    assert [p for p in g.shapes["prBoundary"]] == [(0, 0, g.width, 7560)]


def test_nor6_offered_as_ls_only_and_not_on_one_row(kit_rules):
    with pytest.raises(ReskewError, match="LS only"):
        build("nor6", "hs", 2, 1, rules=kit_rules)
    with pytest.raises(ReskewError, match="drawn on 2 row"):
        build("nor6", "ls", 2, 1, height=1, rules=kit_rules)


def test_pg4_refused_on_one_row_and_at_s1(kit_rules):
    with pytest.raises(ReskewError, match="drawn on 2 row"):
        build("pg4", "ls", 2, 1, height=1, rules=kit_rules)
    with pytest.raises(ReskewError, match="S = 2 and 3 only"):
        build("pg4", "hs", 1, 1, rules=kit_rules)


def test_pg4_route_notes_say_what_was_needed(dh_built):
    """A pg4 that needed Metal1 jumpers or links drawn once says so in its plan
    (the report's notes); a NOR6 routes as the plain mirrored pair."""
    for name, b in dh_built.items():
        extra = [n for n in b.placement.notes if "jumpers" in n or "links drawn once" in n]
        assert bool(extra) == ("pg4" in name), (name, b.placement.notes)


def test_committed_dh_lef_equals_regenerated(dh_built):
    from reskew.views.lef import lef_text

    geos = [dh_built[n].geometry for n in NAMES]
    assert (ROOT / "lib" / "dh" / "rsm.lef").read_text() == lef_text(geos)


def _openroad(tmp_path, body: str) -> str:
    import subprocess

    from reskew.verification.kit import pdk_root

    lefdir = pdk_root() / "libs.ref" / "sg13g2_stdcell" / "lef"
    tcl = tmp_path / "run.tcl"
    tcl.write_text(f"read_lef {lefdir / 'sg13g2_tech.lef'}\nread_lef {lefdir / 'sg13g2_stdcell.lef'}\n"
                   f"read_lef {ROOT / 'lib' / 'dh' / 'rsm.lef'}\n{body}\nexit\n")
    p = subprocess.run(["openroad", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True,
                       timeout=300, cwd=tmp_path)
    log = p.stdout + p.stderr
    assert p.returncode == 0, log
    return log


def test_openroad_reads_dh_lef_without_warning(tmp_path):
    log = _openroad(tmp_path, "")
    assert f"created {len(NAMES)} library cells" in log
    bad = [l for l in log.splitlines() if "WARNING" in l or "ERROR" in l]
    assert not bad, "\n".join(bad)


def test_openroad_places_dh_cells_with_rails_aligned(tmp_path):
    """initialize_floorplan -additional_sites: every two-row instance stands on
    a row whose bottom rail is VSS (an R0 CoreSite row), so its VSS/VDD/VSS
    rails meet the single-height rows'; check_placement is clean."""
    body = f"""read_verilog {ROOT / 'tests' / 'cases' / 'dh_place.v'}
link_design top
initialize_floorplan -die_area {{0 0 40 40}} -core_area {{5 5 35 35}} -site CoreSite -additional_sites rsm_DoubleSite
make_tracks
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -density 0.5
detailed_placement
check_placement -verbose
set block [ord::get_db_block]
foreach inst [$block getInsts] {{
  puts "INST [$inst getName] [[$inst getMaster] getHeight] [lindex [$inst getLocation] 1] [$inst getOrient]"
}}
foreach row [$block getRows] {{
  puts "ROW [[$row getSite] getName] [lindex [$row getOrigin] 1] [$row getOrient]"
}}"""
    log = _openroad(tmp_path, body)
    assert "ERROR" not in log and "DPL-" not in log.replace("[INFO DPL", ""), log
    vss_bottom = {int(y) for site, y, o in
                  (l.split()[1:] for l in log.splitlines() if l.startswith("ROW ")) if site == "CoreSite" and o == "R0"}
    tall = [l.split()[1:] for l in log.splitlines() if l.startswith("INST ") and l.split()[2] == "7560"]
    assert len(tall) == 4
    for name, _, y, orient in tall:
        assert int(y) in vss_bottom, f"{name} at y={y} ({orient}) does not start on a VSS-below row"


def test_dh_function_after_extraction(tmp_path, dh_built):
    """Each cell extracted (kpex 2.5D) and simulated with every input vector from
    reset (NOR6: 64, pg4: 256) at typ and slow equals Icarus on its Verilog model."""
    from reskew.char import cell_info
    from reskew.verification.function import check_function
    from reskew.views.verilog import module_text

    cells = [dh_built[n] for n in NAMES]
    models = tmp_path / "models.v"
    models.write_text("`timescale 1ns/1ps\n" + "".join(
        module_text({"cell": b.name, "info": cell_info(b), "arcs": []}) for b in cells))
    res = check_function(cells, models, corners=("typ", "slow"), out=tmp_path, workers=2)
    assert {(r.cell, r.corner) for r in res} == {(b.name, c) for b in cells for c in ("typ", "slow")}
    for r in res:
        assert r.passed, f"{r.cell} {r.corner}: {r.failures[:4]}"


@pytest.mark.parametrize("lib", ["rsm_typ_1p20V_25C.lib", "rsm_slow_1p08V_125C.lib"])
def test_dh_liberty_read_by_opensta_and_lists_the_set(tmp_path, lib):
    """The committed double-height Liberty (reskew char --set cells_dh.toml --lib-dir lib/dh)
    names exactly the set's cells and OpenSTA reads it with no error or warning."""
    import re
    import subprocess

    path = ROOT / "lib" / "dh" / lib
    assert set(re.findall(r"(?m)^  cell \((\w+)\)", path.read_text())) == set(NAMES)
    tcl = tmp_path / "sta.tcl"
    tcl.write_text(f"read_liberty {path}\nputs \"CELLS [llength [get_lib_cells */*]]\"\nexit\n")
    p = subprocess.run(["sta", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True, timeout=300)
    log = p.stdout + p.stderr
    assert p.returncode == 0, log
    assert not [l for l in log.splitlines() if re.search(r"\b(error|warning)\b", l, re.I)], log
    assert f"CELLS {len(NAMES)}" in log


def test_dh_verilog_read_by_icarus(tmp_path):
    import subprocess

    v = ROOT / "lib" / "dh" / "rsm.v"
    for flags in ([], ["-gspecify"]):
        p = subprocess.run(["iverilog", *flags, "-o", str(tmp_path / "dh.vvp"), str(v)], capture_output=True, text=True)
        assert p.returncode == 0 and "error" not in (p.stdout + p.stderr).lower(), p.stdout + p.stderr
    assert all(f"module {n}" in v.read_text() for n in NAMES)
