"""The all-cells block (issue 5): netlist generator, bad input, and the whole flow.

The whole-flow test runs OpenROAD-flow-scripts, the kit's DRC and LVS and OpenSTA on every
cell (one row or two) (several minutes); it needs FLOW_HOME, PDK_ROOT, PYTHON_EXE and the views
in lib/ (LEF, typ and slow Liberty).
"""

from __future__ import annotations

import os
import re
import shutil
from pathlib import Path

import pytest

from reskew.flows import block as B
from reskew.library import load_set

ROOT = Path(__file__).resolve().parents[1]
LIB = ROOT / "lib"
HAVE_FLOW = bool(os.environ.get("FLOW_HOME")) and shutil.which("openroad") and shutil.which("sta")
HAVE_LIBS = all((LIB / f).is_file() for f in (B.LEF, B.TYP_LIB, B.SLOW_LIB))

SMALL_SET = """
[[group]]
functions = ["nand2", "nor2"]
variants = ["s1", "ls2", "hs2"]
drives = [1]
"""


@pytest.fixture(scope="module")
def cells():
    return B.spec_cells()


def _drivers(n: B.Netlist) -> dict:
    drv = {}
    for inst, (c, conn) in n.instances.items():
        for o in c.outputs:
            drv[conn[o]] = (inst, c)
    return drv


def _kit_source(n: B.Netlist, net: str) -> tuple[str, int]:
    """Follow a net back through the kit's clock buffers/inverter: (port, inversions)."""
    inv = 0
    by_out = {conn[pin]: (cell, conn) for cell, conn in n.kit.values()
              for pin in (B.CLOCK_BUFFER[2], B.CLOCK_INVERTER[2]) if pin in conn}
    while net in by_out:
        cell, conn = by_out[net]
        if cell == B.CLOCK_INVERTER[0]:
            inv += 1
            net = conn[B.CLOCK_INVERTER[1]]
        else:
            assert cell == B.CLOCK_BUFFER[0]
            net = conn[B.CLOCK_BUFFER[1]]
    return net, inv


def test_netlist_has_every_cell_once(cells):
    n = B.netlist(cells)
    used = sorted(c.name for c, _ in n.instances.values())
    assert used == sorted(c.name for c in cells)
    assert len(cells) == len(load_set())
    assert {"rsm_nor6_ls2_x1", "rsm_nand2_s1_x1"} <= set(used)     # two-row cells are in it too
    for c in cells:
        assert re.search(rf"^\s*{c.name} s\d+_", n.text, re.M)


def test_netlist_is_real_logic(cells):
    n = B.netlist(cells)
    drv = _drivers(n)
    kit_out = {conn[p] for cell, conn in n.kit.values() for p in ("X", "Y") if p in conn}
    read = {}
    for inst, (c, conn) in n.instances.items():
        for p in c.inputs + c.clocks:
            read.setdefault(conn[p], []).append((inst, c, p))
    for inst, (cell, conn) in n.kit.items():
        read.setdefault(conn["A"], []).append((inst, None, "A"))
    for net, (inst, c) in drv.items():
        assert net in read or net.startswith("dout["), f"{inst} output {net} drives nothing"
    assert sum(1 for net in drv if net.startswith("dout[")) == n.outputs
    for net, readers in read.items():
        assert net in drv or net in kit_out or re.fullmatch(r"din\[\d+\]|clk", net), f"{net} is not driven"
        # the kit Liberty's default_max_fanout: the resizer may not buffer nets of dont_touch cells
        assert len(readers) <= B.MAX_FANOUT, f"{net} has {len(readers)} loads"
        for inst, c, p in readers:
            if c is None:
                continue
            if p in c.clocks:     # CLK from the port clk, CLKN its inverse, through kit cells only
                assert _kit_source(n, net) == ("clk", 1 if p == "CLKN" else 0), (inst, p, net)
                continue
            assert net not in kit_out and net != "clk"
            if net in drv and c.skew != "bal":
                src = drv[net][1]
                assert src.skew != c.skew, f"{inst} ({c.skew}) fed by {drv[net][0]} ({src.skew})"
    # every LS and HS cell in a stage of its own skew, the skewed stages alternating
    kinds = [k for k, _ in n.stages]
    skewed = [k for k in kinds if k != "bal"]
    assert all(a != b for a, b in zip(skewed, skewed[1:]))
    assert {c.name for c in cells if "CLK" in c.clocks} and {c.name for c in cells if "CLKN" in c.clocks}
    # only the kit's inverter and buffers besides our cells
    assert {cell for cell, _ in n.kit.values()} <= {B.CLOCK_INVERTER[0], B.CLOCK_BUFFER[0]}


def test_fanout_tree_splits_and_keeps_the_limit():
    kit = {}
    nets = B._fanout_tree("x", list(range(70)), kit, limit=8)
    assert all(nets.count(v) <= 8 for v in set(nets)) and "x" not in nets
    feeds = [conn["A"] for _, conn in kit.values()]
    assert all(feeds.count(v) <= 8 for v in set(feeds))
    assert len(set(kit)) == len(kit) == 9 + 2           # 9 leaf buffers fed by 2, fed by x
    assert B._fanout_tree("y", [1, 2, 3], {}) == ["y"] * 3


def test_new_cells_join_by_themselves(tmp_path):
    s = tmp_path / "cells.toml"
    s.write_text(SMALL_SET)
    cells = B.spec_cells(s)
    n = B.netlist(cells)
    assert sorted(c.name for c, _ in n.instances.values()) == sorted(
        ["rsm_nand2_s1_x1", "rsm_nand2_ls2_x1", "rsm_nand2_hs2_x1",
         "rsm_nor2_s1_x1", "rsm_nor2_ls2_x1", "rsm_nor2_hs2_x1"])
    assert "clkn" not in n.text      # no clocked cell: no inverter


def _fake_views(tmp_path, cells, drop_lef=None, drop_lib=None) -> Path:
    d = tmp_path / "lib"
    d.mkdir()
    text = (LIB / B.LEF).read_text()
    if drop_lef:
        text = text.replace(B.lef_macro_blocks(text)[drop_lef], "")
    (d / B.LEF).write_text(text)
    for lib in (B.TYP_LIB, B.SLOW_LIB):
        names = [c.name for c in cells if c.name != drop_lib]
        (d / lib).write_text("library (x) {\n" + "".join(f"  cell ({n}) {{\n  }}\n" for n in names) + "}\n")
    return d


@pytest.mark.skipif(not (LIB / B.LEF).is_file(), reason="lib/rsm.lef not written")
@pytest.mark.parametrize("missing", ["lef", "lib"])
def test_cell_without_view_stops_at_check(tmp_path, missing):
    s = tmp_path / "cells.toml"
    s.write_text(SMALL_SET)
    cells = B.spec_cells(s)
    victim = "rsm_nor2_hs2_x1"
    d = _fake_views(tmp_path, cells, drop_lef=victim if missing == "lef" else None,
                    drop_lib=victim if missing == "lib" else None)
    out = tmp_path / "out"
    r = B.Block(out, d, s, cores=2, echo=lambda *_: None, extra_sets=()).run()
    assert r.error is not None and r.error.step == "check"
    assert victim in r.error.line
    assert (out / "rsm_cells.gds").is_file()          # the earlier step's results stay
    assert not (out / "orfs").exists()                # and the flow never started


@pytest.mark.skipif(not (HAVE_FLOW and HAVE_LIBS), reason="needs ORFS, OpenSTA and lib/*.lib")
def test_failing_flow_step_is_named(tmp_path):
    """A die too small for the power grid: the floorplan step fails with its first error line."""
    s = tmp_path / "cells.toml"
    s.write_text(SMALL_SET)
    out = tmp_path / "out"
    r = B.Block(out, LIB, s, cores=2, echo=lambda *_: None, extra_sets=(),
                make_vars={"DIE_AREA": "0 0 30 30", "CORE_AREA": "5.28 3.78 24.48 26.46"}).run()
    assert r.error is not None and r.error.step == "floorplan", r.error
    assert r.error.line.startswith("[ERROR") or "rror" in r.error.line
    assert (out / "orfs" / "results" / B.PLATFORM / B.DESIGN / "base" / "1_synth.odb").is_file()
    assert (out / f"{B.DESIGN}.v").is_file()
    assert "synth" in r.times and "place" not in r.times


def test_rows_check_finds_a_two_row_instance_off_a_vss_below_row():
    """Step "rows": an instance taller than a row must start where an R0 CoreSite row starts."""
    text = "\n".join(["ROW CoreSite 18900 R0", "ROW CoreSite 22680 MX", "ROW CoreSite 26460 R0",
                      "ROW rsm_DoubleSite 18900 R0", "ROW rsm_DoubleSite 22680 MX",
                      "TALL u1 18900 R0", "TALL u2 26460 MX", "TALL u3 22680 MX", "junk"])
    tall, bad = B.misaligned_instances(text)
    assert [t[0] for t in tall] == ["u1", "u2", "u3"]
    assert bad == [("u3", 22680, "MX")]


def test_cell_of_a_height_without_rows_stops_the_run(monkeypatch, tmp_path):
    """A cell the flow has no rows for is an error, never left out of the block."""
    s = tmp_path / "cells.toml"
    s.write_text(SMALL_SET)
    real = B._build_one

    def three_rows(args):
        cell, height, macro = real(args)
        return cell, 3 * B.ROW_HEIGHT_NM if cell.name == "rsm_nor2_hs2_x1" else height, macro

    monkeypatch.setattr(B, "_build_one", three_rows)
    with pytest.raises(B.StepError, match="rsm_nor2_hs2_x1 \\(11340 nm\\)"):
        B.build_cells(s)


@pytest.mark.skipif(not all((d / B.LEF).is_file() and (d / B.TYP_LIB).is_file() for _s, d in B.EXTRA_SETS),
                    reason="extra sets' views not written")
def test_extra_sets_join_the_library_views():
    """The block reads one LEF and one Liberty per corner: the library's with the extra sets' macros and
    cells added, every site declared once, and every cell of every set there exactly once."""
    from reskew.verification.resim import cell_blocks

    main = (LIB / B.LEF).read_text()
    extras = [(d / B.LEF).read_text() for _s, d in B.EXTRA_SETS]
    lef = B.combined_lef(main, extras)
    want = list(B.lef_macro_blocks(main)) + [n for t in extras for n in B.lef_macro_blocks(t)]
    assert list(B.lef_macro_blocks(lef)) == want and len(set(want)) == len(want)
    assert lef.count("SITE CoreSite\n") == main.count("SITE CoreSite\n") == 1
    assert lef.rstrip().endswith("END LIBRARY")
    for lib in (B.TYP_LIB, B.SLOW_LIB):
        text = B.combined_liberty((LIB / lib).read_text(), [(d / lib).read_text() for _s, d in B.EXTRA_SETS])
        names = list(cell_blocks(text))
        assert names == list(cell_blocks((LIB / lib).read_text())) + \
            [n for _s, d in B.EXTRA_SETS for n in cell_blocks((d / lib).read_text())]


def test_first_error_line():
    log = "info\n[WARNING X-1] fine\n[ERROR DRT-0073] No access point for a/B (c).\n[ERROR DRT-0073] next\n"
    assert B.first_error(log) == "[ERROR DRT-0073] No access point for a/B (c)."


@pytest.fixture(scope="module")
def full_run():
    if not (HAVE_FLOW and HAVE_LIBS):
        pytest.skip("needs ORFS, OpenSTA and lib/*.lib")
    return B.Block(ROOT / "build" / "block-test", LIB, echo=lambda *_: None).run()


# The whole target (issue 5): 0 router violations, 0 kit DRC errors, LVS PASS, a worst path through our
# cells at typ and slow, all in under 8 minutes (measured on 2 cores: see reports/block.md).
BUDGET_S = 8 * 60


def test_block_routes_and_signs_off(full_run):
    r = full_run
    assert r.error is None, str(r.error)
    assert r.router_drc == 0
    assert r.drc == {}
    assert r.lvs == "PASS"
    assert sorted(r.design["ours"]) == sorted(c.name for c in r.cells)
    two_row = [c for c in r.cells if c.height_um > B.ROW_HEIGHT_NM / 1000]
    assert two_row and r.rows == {"tall": len(two_row), "misaligned": []}
    for corner in ("typ", "slow"):
        s = r.sta[corner]
        assert s["arrival"] and s["arrival"] > 0
        assert any(p["cell"].startswith("rsm_") for p in s["path"])
    assert r.sta["slow"]["arrival"] > r.sta["typ"]["arrival"]


def test_block_within_budget(full_run):
    """Issue 5's target for the whole run.  Measured 2026-12-16 on 2 cores of a shared machine
    (load average ~18 on 8 cores): 607 s, over the target; detailed routing (two single-threaded
    pin-access passes over 114 distinct masters, ~85 s each) and the kit DRC (~130 s) dominate."""
    assert full_run.times["total"] < BUDGET_S, f"{full_run.times['total']:.0f} s"
