"""The 16-bit radix-2 MS-CMOS adder: its generator, its clocked bench in Icarus with the planted faults
it must catch, and both adders (ours and Yosys onto the kit) through the flow.

The flow test runs OpenROAD-flow-scripts twice, the kit's DRC and LVS and OpenSTA (the `adders_run`
fixture of conftest.py, once per session); it needs what the block flow needs, and fails naming what
is missing.  How long it takes is not judged here.
"""

from __future__ import annotations

import re
import shutil

import pytest

import adder_bench as AB
from reskew import ReskewError
from reskew.flows import adder_netlist as AN

# The fixed list of planted faults (tests/cases/adder_faults/<name>.patch, each a patch applied to a copy
# of the generated netlist) and the check that must name it: (problem prefix, text the problem holds).
FAULTS = {
    "ls_cell_as_hs_twin": ("structure: u_gn_5_0 (rsm_aoi21_hs2_x1, HS) is driven by", "levels must alternate"),
    "tree_wires_swapped": ("FAIL sum", "expected"),
    "reset_value_wrong": ("FAIL reset", "g_15_8 is 1, its reset value is 0"),
    "node_changes_twice": ("FAIL monotonic", "gn_9_9 changed 2 times"),
}


@pytest.fixture(scope="module")
def adder():
    return AN.ms_adder()


@pytest.fixture(scope="module")
def netlist(adder, tmp_path_factory):
    path = tmp_path_factory.mktemp("adder") / f"{AN.DESIGN}.v"
    path.write_text(AN.verilog(adder))
    return path


# ---- the generator ---------------------------------------------------------------------------------

@pytest.mark.parametrize("tree, levels, black, grey", [("Brent-Kung", 7, 11, 15), ("Sklansky", 4, 17, 16)])
def test_each_tree_gives_every_carry(tree, levels, black, grey):
    nodes = AN.prefix_tree(16, tree)
    assert len(nodes) == levels
    span = {i: (i, i) for i in range(16)}
    for level in nodes:
        new = {}
        for i, j in level:
            assert span[j][0] == span[i][1] - 1, f"{tree}: ({i}, {j}) joins groups that do not meet"
            new[i] = (i, span[j][1])
        span.update(new)
    assert all(span[i][1] == 0 for i in range(16))
    a = AN.ms_adder(tree=tree)
    roles = AN.summary(a)["roles"]
    assert (roles["black"], roles["grey"]) == (black, grey)
    assert AN.alternation_problems(AN.verilog(a)) == []


def test_the_generated_netlist_keeps_the_rules(adder):
    text = AN.verilog(adder)
    ports, insts = AN.parse(text)
    assert ports == {"a": "input", "b": "input", "clk": "input", "s": "output", "cout": "output"}
    assert AN.alternation_problems(text) == []
    assert adder.tree == AN.TREE == "Brent-Kung" and adder.levels == 7
    loads: dict[str, int] = {}
    drivers: dict[str, str] = {}
    for i in insts:
        for p, net in i.pins.items():
            if p in i.outputs:
                assert net not in drivers, f"{net} driven by {drivers.get(net)} and {i.inst}"
                drivers[net] = i.inst
            else:
                loads[net] = loads.get(net, 0) + 1
    assert max(loads.values()) <= AN.MAX_FANOUT
    assert loads["clk"] == len(adder.clocked) == AN.MAX_FANOUT
    # the kit's cells: only XOR2 and XNOR2, only for the sum
    kit = {i.cell for i in insts if i.skew is None}
    assert kit == {AN.KIT_XOR, AN.KIT_XNOR}
    # every bit's sum and the carry out are driven
    assert {f"s[{k}]" for k in range(16)} | {"cout"} <= set(drivers)
    # every LS node resets to 1, every HS node to 0, and the names say the polarity
    for net, value in AN.ms_nodes(text).items():
        if net != "cout":
            assert net.startswith(("gn_", "pn_")) == (value == 1), net


def test_the_clocked_cells_start_the_longest_reset_chains(adder):
    chains = AN.reset_chains(adder.gates)
    bit_level = {g.inst: chains[g.inst] for g in adder.gates if g.level == 0}
    chosen = [bit_level[i] for i in adder.clocked]
    others = [v for k, v in bit_level.items() if k not in adder.clocked]
    assert min(chosen) >= max(others)
    assert all(g.clocked == (g.inst in adder.clocked) for g in adder.gates)
    assert all(g.role in ("generate", "propagate") for g in adder.gates if g.clocked)


def test_a_net_over_the_fanout_limit_gets_a_second_gate():
    a = AN.ms_adder(tree="Sklansky")         # G[7:0] reaches all of the upper byte and the sum of bit 8
    copies = [g for g in a.gates if g.inst.endswith("_d1")]
    assert [g.inst for g in copies] == ["u_g_7_0_d1"]
    loads = {}
    for g in a.gates:
        for p, n in g.pins:
            if p not in g.outputs:
                loads[n] = loads.get(n, 0) + 1
    assert (loads["g_7_0"], loads["g_7_0_d1"]) == (5, 4) and max(loads.values()) <= AN.MAX_FANOUT


@pytest.mark.parametrize("bits", [12, 1, 0])
def test_a_tree_needs_a_power_of_two_bits(bits):
    with pytest.raises(ReskewError, match="power of two"):
        AN.ms_adder(bits)


def test_an_unknown_tree_is_refused():
    with pytest.raises(ReskewError, match="unknown prefix tree"):
        AN.prefix_tree(16, "Ling")


@pytest.mark.parametrize("line, message", [
    ("  rsm_nand2_ls2_x1 u_x (.A(a[0]), .B(b[0]), .Y(n1)", "not understood"),
    ("  sg13g2_and2_1 u_x (.A(a[0]), .B(b[0]), .X(n1));", "neither our cell nor a kit sum cell"),
])
def test_a_netlist_line_the_checks_cannot_read_fails(netlist, line, message):
    text = netlist.read_text().replace("endmodule", line + "\nendmodule")
    with pytest.raises(ReskewError, match=message):
        AN.alternation_problems(text)


@pytest.mark.parametrize("old, new, problem", [
    # an HS gate on a primary input, a balanced gate, a clock pin off clk, an input nothing drives
    ("rsm_nand2_ls2_x1 u_gn_9_9", "rsm_nand2_hs2_x1 u_gn_9_9", "reads the primary input"),
    ("rsm_nand2_ls2_x1 u_gn_9_9", "rsm_nand2_s1_x1 u_gn_9_9", "is balanced"),
    (".CLK(clk), .Y(gn_0_0)", ".CLK(a[0]), .Y(gn_0_0)", "clock pin CLK on a[0]"),
    (".B(b[9]), .Y(gn_9_9)", ".B(floating), .Y(gn_9_9)", "which nothing drives"),
    (".A2(g_3_0), .B1(g_5_4)", ".A2(x_5), .B1(g_5_4)", "driven by the kit's sg13g2_xor2_1"),
])
def test_each_break_of_the_ms_rules_is_named(netlist, old, new, problem):
    text = netlist.read_text()
    assert text.count(old) == 1
    problems = AN.alternation_problems(text.replace(old, new))
    assert any(problem in p for p in problems), problems


# ---- the clocked bench ------------------------------------------------------------------------------

def test_the_vectors_are_the_scripts(tmp_path):
    """tests/cases/adder16_vectors.txt is what its script writes (seed in the header), with at least 64
    corner vectors and 2,000 random pairs."""
    import importlib.util

    spec = importlib.util.spec_from_file_location("make_vectors", AB.VECTORS.parent / "make_adder16_vectors.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    mod.OUT = tmp_path / "v.txt"
    mod.main()
    assert mod.OUT.read_text() == AB.VECTORS.read_text()
    assert len(mod.corner_vectors()) >= 64 and mod.RANDOM == 2000
    assert f"random.Random({mod.SEED})" in AB.VECTORS.read_text().splitlines()[1]
    pairs = {(l.split()[0], l.split()[1]) for l in AB.VECTORS.read_text().splitlines() if not l.startswith("#")}
    assert {("ffff", "0001"), ("ffff", "ffff"), ("aaaa", "5555")} <= pairs


def test_the_generated_adder_passes_the_bench(netlist, tmp_path):
    r = AB.bench(netlist, tmp_path)
    assert r.passed, "\n".join(r.problems[:10])
    assert r.cycles == AB.vector_count() >= 2064
    # just inside the monotonic limit: some node changes exactly once while evaluating
    assert "most changes of one MS node in an evaluate half: 1" in r.log.read_text()


def test_the_fault_list_is_the_folder():
    assert sorted(p.stem for p in AB.FAULTS.glob("*.patch")) == sorted(FAULTS)
    for p in AB.FAULTS.glob("*.patch"):
        assert p.read_text().startswith("Deliberate test bug"), p.name


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_each_planted_fault_fails_the_bench(fault, netlist, tmp_path):
    copy = AB.apply_fault(netlist, AB.FAULTS / f"{fault}.patch", tmp_path / "copy")
    r = AB.bench(copy, tmp_path / "run")
    prefix, text = FAULTS[fault]
    assert not r.passed
    named = [p for p in r.problems if p.startswith(prefix) and text in p]
    assert named, f"{fault}: no problem '{prefix} ... {text}' among {r.problems[:6]}"


def test_the_swapped_wires_are_caught_by_the_sums_alone(netlist, tmp_path):
    """The swap keeps the structure and every reset value: only the sum check can see it."""
    copy = AB.apply_fault(netlist, AB.FAULTS / "tree_wires_swapped.patch", tmp_path / "copy")
    r = AB.bench(copy, tmp_path / "run")
    assert r.problems and all(p.startswith("FAIL sum") for p in r.problems), r.problems[:4]


def test_the_bench_fails_without_its_vectors(netlist, tmp_path):
    r = AB.bench(netlist, tmp_path / "run", vectors=tmp_path / "none.txt")
    assert not r.passed and "missing" in r.problems[0]


@pytest.mark.parametrize("garbled", ["gq 12", "zz 12 x", "0001"])
def test_a_garbled_vector_line_fails(netlist, tmp_path, garbled):
    v = tmp_path / "v.txt"
    v.write_text(f"# two pairs and a line that is none\n0001 0001\n{garbled}\nffff 0001\n")
    r = AB.bench(netlist, tmp_path / "run", vectors=v)
    assert any(f"'{garbled}' is not two 16-bit hex numbers" in p for p in r.problems), r.problems
    if garbled != "zz 12 x":              # Verilog reads z and x as hex digits: only the file check sees it
        assert any(p.startswith("FAIL unparsed") for p in r.problems), r.problems


def test_a_half_period_too_short_to_settle_fails(netlist, tmp_path):
    """The sum and reset checks look at the end of each half: with no time to settle they fail."""
    v = tmp_path / "v.txt"
    v.write_text("ffff 0001\n")
    r = AB.bench(netlist, tmp_path / "run", vectors=v, half_ns=0.05)
    assert any(p.startswith(("FAIL sum", "FAIL reset")) for p in r.problems), r.problems


def test_a_bench_that_does_not_finish_fails(netlist, tmp_path):
    models = tmp_path / "models.v"
    models.write_text(AB.OUR_MODELS.read_text().replace("module rsm_inv_ls2_x1", "module rsm_inv_ls2_x1_gone"))
    r = AB.bench(netlist, tmp_path / "run", models=models)
    assert not r.passed and r.problems[-1].startswith(("iverilog failed", "the bench did not finish")), r.problems


# ---- both adders through the flow -------------------------------------------------------------------

def test_both_adders_are_routed_and_clean(adders_run):
    c = adders_run
    assert not c.errors, c.errors
    for fig in (c.ms, c.kit):
        assert fig.router == 0, f"{fig.design}: {fig.router} router violations"
        assert fig.drc == {}, f"{fig.design}: kit DRC {fig.drc}"
        assert fig.lvs == "PASS", f"{fig.design}: kit LVS {fig.lvs}"
        for corner in ("typ", "slow"):
            assert fig.sta[corner]["worst"]["arrival"] > 0
    assert sum(c.ms.ours.values()) == sum(1 for g in c.adder.gates if g.skew)
    assert set(c.ms.kit) == {AN.KIT_XOR, AN.KIT_XNOR} and not c.kit.ours
    assert c.ms.transistors > 0 and c.kit.transistors > 0


def test_our_paths_are_the_tree_edges(adders_run):
    """The evaluate path starts on a rising input and goes through the tree's falling LS and rising HS
    outputs; the reset path on a falling input; both end on s or cout; slow is slower than typ."""
    for corner in ("typ", "slow"):
        sta = adders_run.ms.sta[corner]
        for name in ("evaluate", "reset"):
            p = sta[name]
            assert re.fullmatch(r"(a|b)\[\d+\]|clk", p["start"]), p["start"]
            assert re.fullmatch(r"s\[\d+\]|cout", p["end"]), p["end"]
            assert any(q["cell"].startswith("rsm_") for q in p["path"])
    for name in ("evaluate", "reset"):
        assert adders_run.ms.sta["slow"][name]["arrival"] > adders_run.ms.sta["typ"][name]["arrival"]
    assert adders_run.kit.sta["slow"]["worst"]["arrival"] > adders_run.kit.sta["typ"]["worst"]["arrival"]


def test_the_kit_adder_adds(adders_run, tmp_path):
    """The reference the flow placed (Yosys onto the kit) gives a + b for every vector in Icarus."""
    net = adders_run.results["kit"].out / "adder16_kit.v"
    r = AB.bench(net, tmp_path, ms=False, design="adder16_kit")
    assert r.passed, r.problems[:5]


def test_the_report_holds_both_adders(adders_run):
    from reskew.flows.adders import report_text

    text = report_text(adders_run, "test run")
    for part in ("## Side by side", "## Targets", "evaluate path", "reset path", "adder16_kit", "Brent-Kung",
                 "transistors", "kit LVS"):
        assert part in text, part
    assert "FAILED" not in text


# ---- the flow's gates, given what they cannot use -----------------------------------------------------

def test_an_unknown_adder_kind_is_refused(tmp_path):
    from reskew.flows.adders import AdderRun

    with pytest.raises(ReskewError, match="adder kind 'radix4'"):
        AdderRun(tmp_path, "radix4")


def test_our_adder_without_a_view_stops_at_check(tmp_path):
    from reskew.flows.adders import AdderRun

    lib = tmp_path / "lib"
    shutil.copytree(AB.ROOT / "lib", lib, ignore=shutil.ignore_patterns("pg4", "rsm.lef"))
    r = AdderRun(tmp_path / "run", "ms", lib, cores=1, echo=lambda *_: None).run()
    assert r.error is not None and r.error.step == "check" and "no LEF" in r.error.line


def test_a_netlist_breaking_the_ms_rules_stops_the_flow(tmp_path, monkeypatch):
    from reskew.flows import adders as A

    good = AN.verilog
    monkeypatch.setattr(A.AN, "verilog", lambda a: good(a).replace("rsm_aoi21_ls2_x1 u_gn_5_0",
                                                                    "rsm_aoi21_hs2_x1 u_gn_5_0"))
    r = A.AdderRun(tmp_path / "run", "ms", cores=1, echo=lambda *_: None).run()
    assert r.error is not None and r.error.step == "verilog" and "break(s) of the MS rules" in r.error.line


def test_a_garbled_reference_rtl_stops_the_flow(tmp_path, monkeypatch):
    from reskew.flows import adders as A

    rtl = tmp_path / "adder16_kit.v"
    rtl.write_text(A.RTL.read_text().replace("assign {cout, s} = a + b;", "assign {cout, s} = a + ;"))
    monkeypatch.setattr(A, "RTL", rtl)
    r = A.AdderRun(tmp_path / "run", "kit", cores=1, echo=lambda *_: None).run()
    assert r.error is not None and r.error.step == "verilog"


STA_TEXT = """reskew: section worst
Startpoint: b[0] (input port clocked by vclk)
Endpoint: s[15] (output port clocked by vclk)
   0.100    0.500 ^ u1/X (sg13g2_xor2_1)
           2.069   data arrival time
reskew: section evaluate
Startpoint: clk (input port clocked by vclk)
Endpoint: s[15] (output port clocked by vclk)
           1.339   data arrival time
"""


def test_sta_sections_are_read_by_name():
    from reskew.flows.adders import sta_sections

    got = sta_sections(STA_TEXT, ["worst", "evaluate"], "typ")
    assert (got["worst"]["arrival"], got["evaluate"]["arrival"]) == (2.069, 1.339)
    assert (got["evaluate"]["start"], got["worst"]["start"]) == ("clk", "b[0]")


@pytest.mark.parametrize("text", [STA_TEXT.replace("reskew: section evaluate", "reskew: section other"),
                                  STA_TEXT.replace("1.339   data arrival time", "data arrival time"), ""])
def test_a_missing_or_garbled_sta_section_stops_the_step(text):
    from reskew.flows.adders import sta_sections
    from reskew.flows.block import StepError

    with pytest.raises(StepError, match="no (evaluate|worst) path reported"):
        sta_sections(text, ["worst", "evaluate"], "typ")


def test_both_adders_share_the_sdc_die_core_and_seed():
    """The flow settings that make the comparison fair come from one file for both adders."""
    from reskew.flows import adders as A
    from reskew.flows.block import config_values

    ms, kit = (config_values(A.FLOW_DIR / f"{k}.mk", {}) for k in ("ms", "kit"))
    for key in ("SDC_FILE", "DIE_AREA", "CORE_AREA", "PLACE_DENSITY", "OR_SEED", "DONT_BUFFER_PORTS", "FILL_CELLS"):
        assert ms[key] == kit[key], key
    assert "decap" not in ms["FILL_CELLS"]
    assert ms["DESIGN_NAME"] == AN.DESIGN and kit["DESIGN_NAME"] == "adder16_kit"
