"""The all-cells block: netlist generator, bad input, and the whole flow.

The whole-flow test runs OpenROAD-flow-scripts, the kit's DRC and LVS and OpenSTA on every
cell (one row or two) (several minutes, once per session: the `block_run` fixture of conftest.py);
it needs FLOW_HOME, PDK_ROOT, PYTHON_EXE and the views in lib/ (LEF, typ and slow Liberty).  When
one is missing these tests fail and say which, never pass quietly.  How long the run takes is
measured by benches/block_time.py, not here.
"""

from __future__ import annotations

import re
from pathlib import Path

import pytest

from reskew.flows import block as B
from reskew.library import load_set

ROOT = Path(__file__).resolve().parents[1]
LIB = ROOT / "lib"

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


@pytest.fixture
def flow_tools():
    """The whole flow's tools and views: a test that needs them fails, naming what is missing."""
    missing = B.missing_for_block()
    if missing:
        pytest.fail("the block flow cannot run: " + "; ".join(missing), pytrace=False)


@pytest.mark.parametrize("missing", ["lef", "lib"])
def test_cell_without_view_stops_at_check(tmp_path, missing):
    assert (LIB / B.LEF).is_file(), f"{LIB / B.LEF} is missing (rerun `reskew lib --views lef`)"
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


def test_failing_flow_step_is_named(tmp_path, flow_tools):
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


def test_cell_of_a_height_without_rows_stops_the_run(tmp_path):
    """A cell the flow has no rows for is an error, never left out of the block: the heights of the
    small set as drawn pass, a copy with one cell three rows tall stops the run."""
    s = tmp_path / "cells.toml"
    s.write_text(SMALL_SET)
    cells, macros = B.build_cells(s)
    heights = {c.name: round(float(re.search(r"SIZE\s+\S+\s+BY\s+(\S+)", macros[c.name]).group(1)) * 1000)
               for c in cells}
    B.check_heights(heights)
    with pytest.raises(B.StepError, match="rsm_nor2_hs2_x1 \\(11340 nm\\)"):
        B.check_heights({**heights, "rsm_nor2_hs2_x1": 3 * B.ROW_HEIGHT_NM})


def test_extra_sets_join_the_library_views():
    """The block reads one LEF and one Liberty per corner: the library's with the extra sets' macros and
    cells added, every site declared once, and every cell of every set there exactly once."""
    from reskew.verification.resim import cell_blocks

    views = [d / f for d in [LIB] + [d for _s, d in B.EXTRA_SETS] for f in (B.LEF, B.TYP_LIB, B.SLOW_LIB)]
    missing = [str(v) for v in views if not v.is_file()]
    assert not missing, f"views not written (rerun `reskew lib --views all`): {', '.join(missing)}"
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


def test_parse_sta_reads_the_worst_slack():
    text = """Startpoint: din[4] (input port clocked by vclk)
Endpoint: dout[10] (output port clocked by vclk)
   4.799   data arrival time
   4.000   data required time
  -0.799   slack (VIOLATED)
worst slack max -0.799
"""
    s = B.parse_sta(text)
    assert (s["arrival"], s["required"], s["slack"], s["worst_slack"]) == (4.799, 4.0, -0.799, -0.799)
    assert B.parse_sta(text.replace("worst slack max", "worst slack"))["worst_slack"] == -0.799


def test_parse_sta_reads_a_path_through_a_clock_pin():
    """The per-pin reports of step_sta: each after its own `reskew: through PIN` line."""
    text = """Startpoint: clk (input port clocked by vclk)
Endpoint: dout[3] (output port clocked by vclk)
    0.051    0.100 ^ u_ck/A (sg13g2_buf_2)
    0.070    0.210 ^ u_c7/CLK (rsm_nand2_ls2c_x1)
    0.090    0.400 v u_c7/Y (rsm_nand2_ls2c_x1)
   0.400   data arrival time
"""
    s = B.parse_sta(text)
    assert s["start"] == "clk" and s["arrival"] == 0.4
    assert [(p["inst"], p["pin"], p["cell"]) for p in s["path"]][1] == ("u_c7", "CLK", "rsm_nand2_ls2c_x1")


def through_clock_pin(t: dict, pin: str) -> bool:
    """A parsed path (parse_sta) from the port clk through a clocked cell's `pin`, with an arrival."""
    via = [p for p in t["path"] if p["pin"] == pin and re.fullmatch(r"rsm_\w+c_x[12]", p["cell"])]
    return bool(via) and bool(t["arrival"]) and t["arrival"] > 0 and t["start"] == "clk"


def test_a_path_not_through_a_clocked_cells_clock_pin_is_refused():
    text = """Startpoint: clk (input port clocked by vclk)
Endpoint: dout[3] (output port clocked by vclk)
    0.070    0.210 ^ u_c7/CLK (rsm_nand2_ls2c_x1)
    0.090    0.400 v u_c7/Y (rsm_nand2_ls2c_x1)
   0.400   data arrival time
"""
    assert through_clock_pin(B.parse_sta(text), "CLK")
    assert not through_clock_pin(B.parse_sta(text), "CLKN")                                  # another pin
    assert not through_clock_pin(B.parse_sta(text.replace("ls2c_x1", "ls2_x1")), "CLK")     # not clocked
    assert not through_clock_pin(B.parse_sta(text.replace("Startpoint: clk", "Startpoint: din[0]")), "CLK")
    assert not through_clock_pin(B.parse_sta(text.replace("0.400   data", "0.000   data")), "CLK")


def test_flow_config_sets_the_seed():
    """ORFS's only seed (the detailed router's) is fixed in the block's flow config."""
    assert B.config_values(B.FLOW_DIR / "config.mk", {}).get("OR_SEED", "").isdigit()


# The whole target: 0 router violations, 0 kit DRC errors, LVS PASS, a worst path through our
# cells at typ and slow.  Its time is benches/block_time.py's (target 480 s on 2 cores).

def test_block_routes_and_signs_off(block_run):
    r = block_run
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
        assert isinstance(s["slack"], float) and s["slack"] == s["worst_slack"], s
        assert any(p["cell"].startswith("rsm_") for p in s["path"])
        # OpenSTA times a path through each clock pin (the CLK/CLKN -> Y arcs)
        for pin in B.CLOCK_PINS:
            assert through_clock_pin(s["through"][pin], pin), (corner, pin, s["through"][pin])
    assert r.sta["slow"]["arrival"] > r.sta["typ"]["arrival"]
    assert r.sta["slow"]["slack"] < r.sta["typ"]["slack"]


def test_block_run_writes_only_its_own_folder(block_run):
    """ORFS ran from the run folder: its logs, objects, results and reports are there, the kit DRC and
    LVS each in a folder of their own, and the seed the run used is the config's."""
    r = block_run
    work = r.out / "orfs"
    for d in ("logs", "objects", "results", "reports"):
        assert (work / d / B.PLATFORM / B.DESIGN / "base").is_dir(), d
    assert list((r.out / "drc").rglob("*.lyrdb")) and (r.out / "lvs" / "lvs.log").is_file()
    assert r.seed == B.config_values(B.FLOW_DIR / "config.mk", {})["OR_SEED"]
    assert f"-or_seed {r.seed}" in (work / "logs" / B.PLATFORM / B.DESIGN / "base" / "5_2_route.log").read_text()


def test_a_hung_tool_fails_as_hung(tmp_path):
    """The timeouts are guards against a hang, not gates: a tool that does not exit is killed (with
    its children) and its step fails saying it hung."""
    with pytest.raises(B.StepError, match=r"sh hung \(no exit after 1 s\)") as e:
        B.run_step("sta", ["sh", "-c", "sleep 60 & wait"], tmp_path / "x.log", hang_s=1)
    assert e.value.step == "sta"
