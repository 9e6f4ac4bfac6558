"""What only the double-height cells of cells.toml (functions drawn on two rows)
must show besides the library-wide gates: each is 7.56 µm high with the rails
VSS / VDD / VSS, names the LEF's two-row site, and OpenROAD puts every one on a
VSS-below row.  Their kit DRC (alone and in the double-height array), kit LVS,
post-extraction function, LEF, Liberty and Verilog are checked with every other
cell (test_library_signoff, test_function_signoff, test_views_char)."""

import re

import pytest

from conftest import ROOT
from reskew import ReskewError
from reskew.library import load_set
from reskew.netlist.topology import rows_of
from reskew.synth import build, build_request, cell_name_for
from reskew.views.lef import DOUBLE_SITE

REQUESTS = [r for r in load_set() if rows_of(r.function) == 2]
NAMES = [cell_name_for(r) for r in REQUESTS]


def test_the_set_holds_double_height_cells():
    assert {"rsm_nor6_ls2_x1", "rsm_nor6_ls2_x2", "rsm_nor6_ls3_x1", "rsm_nor6_ls3_x2"} <= set(NAMES)


@pytest.mark.parametrize("name", NAMES)
def test_dh_cell_is_two_rows_in_the_signoff(library_signoff, name):
    row = next(r for r in library_signoff.rows if r.name == name)
    assert row.height_nm == 7560


@pytest.mark.parametrize("req", [next(r for r in REQUESTS if r.function == f)
                                 for f in sorted({r.function for r in REQUESTS})], ids=lambda r: r.function)
def test_rails_vss_vdd_vss(req):
    g = build_request(req).geometry
    centre = {net: sorted({(b[1] + b[3]) // 2 for b in g.pins[net] if b[2] - b[0] == g.width})
              for net in ("VSS", "VDD")}
    assert centre["VSS"] == [0, 7560] and centre["VDD"] == [3780]
    assert [p for p in g.shapes["prBoundary"]] == [(0, 0, g.width, 7560)]


def test_nor6_offered_as_ls_only_and_not_on_one_row(kit_rules):
    with pytest.raises(ReskewError, match="LS only"):
        build("nor6", "hs", 2, 1, rules=kit_rules)
    with pytest.raises(ReskewError, match="drawn on 2 row"):
        build("nor6", "ls", 2, 1, height=1, rules=kit_rules)


def test_lef_declares_the_two_row_site_and_the_dh_macros_name_it():

    from reskew.flows.block import lef_macro_blocks

    text = (ROOT / "lib" / "rsm.lef").read_text()
    assert re.search(rf"^SITE {DOUBLE_SITE}\n.*?^  SIZE 0\.48 BY 7\.56 ;.*?^END {DOUBLE_SITE}$", text, re.M | re.S)
    macros = lef_macro_blocks(text)
    for name, block in macros.items():
        site = DOUBLE_SITE if name in NAMES else "CoreSite"
        assert f"  SITE {site} ;" in block, f"{name} does not name {site}"


OPENROAD_HANG_S = 1800       # a guard against a hang only: a run normally takes seconds


def _openroad(tmp_path, body: str) -> str:
    from reskew.tools import run_tool
    from reskew.verification.kit import pdk_root

    lefdir = pdk_root() / "libs.ref" / "sg13g2_stdcell" / "lef"
    tcl = tmp_path / "run.tcl"
    tcl.write_text(f"read_lef {lefdir / 'sg13g2_tech.lef'}\nread_lef {lefdir / 'sg13g2_stdcell.lef'}\n"
                   f"read_lef {ROOT / 'lib' / 'rsm.lef'}\n{body}\nexit\n")
    p = run_tool(["openroad", "-no_splash", "-exit", tcl], hang_s=OPENROAD_HANG_S, cwd=tmp_path)   # "hung" raises
    log = p.stdout + p.stderr
    assert p.returncode == 0, log
    return log


def placement_netlist() -> str:
    """Every double-height cell of the set in a chain, with the kit's inv_1 and nand2_1 beside them."""
    from reskew.flows.block import spec_cells

    cells = [c for c in spec_cells() if c.name in NAMES]
    ports, lines, prev = ["a"], [], "a"
    for k, c in enumerate(cells):
        conn = {p: (prev if j == 0 else "a") for j, p in enumerate(c.inputs)}
        conn.update({p: "a" for p in c.clocks})
        conn.update({o: f"n{k}_{o}" for o in c.outputs})
        prev = conn[c.outputs[0]]
        lines.append(f"{c.name} u{k} ({', '.join(f'.{p}({n})' for p, n in conn.items())});")
    lines += [f"sg13g2_inv_1 i1 (.A({prev}), .Y(y1));", f"sg13g2_nand2_1 i2 (.A({prev}), .B(a), .Y(y2));"]
    nets = sorted({n for l in lines for n in re.findall(r"\((n\d+_\w+)\)", l)})
    return ("module top (a, y1, y2);\ninput a;\noutput y1, y2;\n" + "".join(f"wire {n};\n" for n in nets)
            + "\n".join(lines) + "\nendmodule\n")


def test_openroad_places_dh_cells_with_rails_aligned(tmp_path):
    """initialize_floorplan -additional_sites: every two-row instance stands on
    a row whose bottom rail is VSS (an R0 CoreSite row), so its VSS/VDD/VSS
    rails meet the single-height rows'; check_placement is clean.  The same
    check as the all-cells block's step "rows" (reskew.flows.block)."""
    from reskew.flows.block import ROW_PLACEMENT_TCL, misaligned_instances

    (tmp_path / "top.v").write_text(placement_netlist())
    body = f"""read_verilog {tmp_path / 'top.v'}
link_design top
initialize_floorplan -die_area {{0 0 40 40}} -core_area {{5 5 35 35}} -site CoreSite -additional_sites {DOUBLE_SITE}
make_tracks
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -density 0.5
detailed_placement
check_placement -verbose
{ROW_PLACEMENT_TCL}"""
    log = _openroad(tmp_path, body)
    assert "ERROR" not in log and "DPL-" not in log.replace("[INFO DPL", ""), log
    tall, bad = misaligned_instances(log)
    assert len(tall) == len(NAMES)
    assert not bad, f"not on a VSS-below row: {bad}"


def test_pg4_refused_on_one_row_and_at_s1(kit_rules):
    with pytest.raises(ReskewError, match="drawn on 2 row"):
        build("pg4", "ls", 2, 1, height=1, rules=kit_rules)
    with pytest.raises(ReskewError, match="S = 2 and 3 only"):
        build("pg4", "hs", 1, 1, rules=kit_rules)


PG4_SET = ROOT / "cells_pg4.toml"


# pg4_built (conftest): the radix-4 P/G cells (their own set, cells_pg4.toml: see README);
# verify_library gets the same drawings from synth's build cache.


def test_pg4_route_notes_say_what_was_needed(pg4_built):
    """A pg4 needed Metal1 jumpers or links drawn once and says so in its plan."""
    assert len(pg4_built) == 4
    for name, b in pg4_built.items():
        assert any("jumpers" in n or "links drawn once" in n for n in b.placement.notes), (name, b.placement.notes)


def test_pg4_drc_lvs_and_function_after_extraction(tmp_path, pg4_built):
    """The pg4 set: kit DRC alone and in the double-height arrays, kit LVS, and the
    post-extraction function with all 256 vectors at typ and slow against Icarus."""
    from reskew.char import cell_info
    from reskew.verification.function import check_function, function_cells
    from reskew.verification.signoff import verify_library
    from reskew.views.verilog import module_text

    res = verify_library(PG4_SET, None, tmp_path / "v", None, echo=lambda *a: None)
    assert {r.name for r in res.rows} == set(pg4_built)
    assert res.clean, [(r.name, r.drc, r.lvs) for r in res.rows if r.drc or not r.lvs_ok] + \
        [(k, v) for k, v in res.arrays.items() if v]
    cells = list(pg4_built.values())
    models = tmp_path / "models.v"
    models.write_text("`timescale 1ns/1ps\n" + "".join(
        module_text({"cell": b.name, "info": cell_info(b), "arcs": []}) for b in cells))
    found = check_function(function_cells(cells, tmp_path / "f"), models, corners=("typ", "slow"), out=tmp_path / "f")
    assert {(r.cell, r.corner) for r in found} == {(b.name, c) for b in cells for c in ("typ", "slow")}
    for r in found:
        assert r.passed, f"{r.cell} {r.corner}: {r.failures[:4]}"


def test_short_nmos_row_lends_room_to_pmos(kit_rules):
    """With Cnt_c loosened the gap grows and the HS pg4's pmos (1.205 um a row)
    would fold; its nmos is short, so the pmos may reach down to NW_c inside the
    fixed well edge and stays one finger.  At the kit's values no pg4 x1 takes
    that frame (they are drawn as before).  (ms: no drawing.)"""
    from reskew.netlist.sizing import size_cell, split_rows
    from reskew.placement.euler import _fold
    from reskew.placement.row import row_frame
    from reskew.synth import _lent_frame

    def lent_of(rules, skew):
        spec = split_rows(size_cell("pg4", skew, 2, 1, rules), 2, rules)
        frame = row_frame(rules)
        return spec, frame, _lent_frame(spec, rules, frame, rules.snap_up(rules.Cnt_a + 2 * rules.Cnt_c))

    for skew in ("ls", "hs"):
        assert lent_of(kit_rules, skew)[2] is None
    loose = kit_rules.with_values(Cnt_c=kit_rules.Cnt_c - 0.04)
    spec, frame, lent = lent_of(loose, "hs")
    assert _fold(spec, frame) == 2 and lent is not None and _fold(spec, lent) == 1
    assert lent.p_bottom >= loose.nwell_edge + loose.NW_c - 1e-9
    assert lent.p_bottom - (lent.n_bottom + max(d.width for d in spec.devices if d.kind == "n")) >= lent.gap_min - 1e-9
