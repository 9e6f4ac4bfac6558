"""Gates of the clocked cells: a clocked foot, the clock's own arcs, models with the clock.

- Every clocked cell in every input state, clock included, at typ and slow after extraction is a
  full-swing level equal to its model: tests/test_function_signoff.py runs the vectors
  (tests/cases/vectors/*c_*.txt walk every state); here, the case just past it: a footless copy
  fails, and the thresholds of the comparison one step either side.
- The committed Liberty (typ and slow) has each clocked cell's CLK -> Y (LS) or CLKN -> Y (HS) arc,
  combinational and negative_unate, and every data arc is conditioned on the clock's evaluate
  level; lib/rsm.v models the clock.
- The foot's cost: each clocked cell's evaluate-edge delay at the common point within 15 % of the
  unclocked cell of the same function, S and drive (typ Liberty); a miss is a row of reports/unmet.md
  (tests/unmet.py, family FOOT), and the limit is checked just past on each side.
"""

import re
from dataclasses import replace

import pytest

import unmet as U
from conftest import ROOT
from reskew import char as ch
from reskew.library import load_set
from reskew.synth import cell_name_for
from reskew.verification import simulate as sim
from reskew.verification.function import compare
from reskew.verification.resim import cell_blocks, timing_groups

LIB = ROOT / "lib"
CLOCKED = [r for r in load_set() if r.clocked]


def _lib(corner: str) -> dict:
    return cell_blocks((LIB / f"{ch.library_name(sim.corner(corner))}.lib").read_text())


def footless(spec):
    """A clocked cell's spec without its foot (or head): the evaluation network back on its rail,
    as the clocked cells were drawn before they had a foot."""
    foot = next(d for d in spec.devices if d.role == "foot")
    devices = tuple(replace(d, source=foot.source if d.source == foot.drain else d.source)
                    for d in spec.devices if d is not foot)
    return replace(spec, devices=devices)


@pytest.mark.parametrize("name", ["rsm_nand2_ls2c_x1", "rsm_nor2_hs2c_x1"])
def test_a_footless_copy_fails_the_function_check(name, work_dir, tmp_path):
    """Just past the gate: the same cell drawn without its foot is checked like every cell (extracted,
    every state of the committed vectors at typ, against lib/rsm.v) and must fail, in a reset state
    with the data inputs at their evaluate values, at an intermediate level."""
    from reskew.rules import load_rules
    from reskew.synth import build_spec
    from reskew.netlist.sizing import size_cell
    from reskew.verification.function import check_function, function_cells

    req = next(r for r in CLOCKED if cell_name_for(r) == name)
    rules = load_rules()
    spec = footless(size_cell(req.function, req.skew, req.s, req.drive, rules, clocked=True))
    assert not any(d.role == "foot" for d in spec.devices) and spec.name == name
    built = build_spec(spec, rules)
    res = check_function(function_cells([built], tmp_path), LIB / "rsm.v", corners=("typ",), out=tmp_path)
    assert len(res) == 1 and res[0].samples > 0
    vdd = sim.corner("typ").vdd
    middle = [f for f in res[0].failures if f[2] is not None and 0.1 * vdd < f[2] < 0.9 * vdd]
    assert middle, f"{name} without its foot passed the function check: {res[0].failures}"


@pytest.mark.parametrize("volts, expected, fails", [
    (0.11, "0", True), (0.09, "0", False), (0.89, "1", True), (0.91, "1", False),
    (0.0, "1", True), (1.0, "0", True)])
def test_function_levels_just_past_each_threshold(volts, expected, fails):
    """An output at 0.11 VDD where 0 is expected fails, at 0.09 VDD passes (and the same at 0.89 /
    0.91 for 1); a full-swing level that is not the model's fails."""
    c = sim.corner("typ")
    r = compare("t", c, "ls", ["Y"], [[volts * c.vdd]], [["%s" % expected]])
    assert r.samples == 1 and (not r.passed) is fails


def clock_states(function: str, skew: str) -> list[str]:
    """The data states (A, B) in which the clock moves Y, as `when` texts in binary order: the
    clock's arc is characterised in each (LS Y = !CLK | f, HS Y = !CLKN & f, f = !(A&B) or !(A|B))."""
    f = (lambda a, b: not (a and b)) if function == "nand2" else (lambda a, b: not (a or b))
    live = [(a, b) for a in (0, 1) for b in (0, 1) if (f(a, b) if skew == "hs" else not f(a, b))]
    return [f"{'' if a else '!'}A&{'' if b else '!'}B" for a, b in live]


def clock_arc_problems(name: str, block: str, skew: str) -> list[str]:
    """What a clocked cell's Liberty block lacks: the clock's arc (negative_unate, combinational, both
    edges) once per data state that lets the clock move Y, unconditioned where there is one such
    state and conditioned on that state (never on the clock) where there are several; data arcs A
    and B each with the clock's evaluate level as `when` and `sdf_cond`; a function that names the
    clock."""
    clk, level = ("CLK", "CLK") if skew == "ls" else ("CLKN", "!CLKN")
    states = clock_states(name.split("_")[1], skew)
    groups = timing_groups(block)
    clock = [g["text"].split("internal_power")[0] for g in groups if g["related"] == clk]
    if len(clock) != len(states):
        return [f"{name}: {len(clock)} {clk} -> Y arcs, {len(states)} data states move Y"]
    problems = [f"{name}: a {clk} arc lacks `{want}`" for want in
                ("timing_sense : negative_unate;", "timing_type : combinational;", "cell_rise", "cell_fall")
                for text in clock if want not in text]
    whens = [re.findall(r'when : "([^"]*)";', text) for text in clock]
    if len(states) == 1 and whens != [[]]:
        problems.append(f"{name}: the {clk} arc has a `when` ({whens})")
    if len(states) > 1 and whens != [[s] for s in states]:
        problems.append(f"{name}: the {clk} arcs are conditioned on {whens}, not on the data states {states}")
    data = [g for g in groups if g["related"] != clk]
    if {g["related"] for g in data} != {"A", "B"}:
        problems.append(f"{name}: data arcs {sorted(g['related'] for g in data)}")
    cond = f"sdf_cond : \"{level.lstrip('!')} == 1'b{0 if level.startswith('!') else 1}\";"
    for g in data:
        timing, power = g["text"].split("internal_power")
        for part, want in ((timing, f'when : "{level}";'), (timing, cond), (power, f'when : "{level}";')):
            if want not in part:
                where = "timing" if part is timing else "internal_power"
                problems.append(f"{name}: the {g['related']} arc's {where} group lacks `{want}`")
    fn = re.search(r'function : "([^"]+)";', block)
    if not fn or clk not in fn.group(1):
        problems.append(f"{name}: function {fn.group(1) if fn else None} does not name its clock")
    return problems


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_liberty_has_the_clock_arcs_and_conditions_the_data_arcs(corner):
    blocks = _lib(corner)
    problems = [p for r in CLOCKED for p in clock_arc_problems(cell_name_for(r), blocks[cell_name_for(r)], r.skew)]
    assert not problems, "\n".join(problems)


@pytest.mark.parametrize("damage, arc, old, new", [
    ("clock arc positive_unate", "CLK", "timing_sense : negative_unate;", "timing_sense : positive_unate;"),
    ("clock arc conditioned", "CLK", "timing_type : combinational;", 'timing_type : combinational;\n when : "A";'),
    ("the clock arc conditioned on its clock", "CLK", "timing_type : combinational;",
     'timing_type : combinational;\n when : "CLK";'),
    ("a data arc's timing when dropped", "A", 'when : "CLK";', ""),
    ("a data arc's sdf_cond dropped", "B", "sdf_cond", "sdf_kond"),
    ("the clock arc renamed away", "CLK", 'related_pin : "CLK";', 'related_pin : "CLKX";'),
])
def test_a_damaged_clock_arc_is_found(damage, arc, old, new):
    """Each kind of damage to one arc of rsm_nand2_ls2c_x1's committed typ block is a problem; the
    block as committed has none."""
    block = _lib("typ")["rsm_nand2_ls2c_x1"]
    assert clock_arc_problems("rsm_nand2_ls2c_x1", block, "ls") == []
    text = next(g["text"] for g in timing_groups(block) if g["related"] == arc)
    assert old in text
    damaged = block.replace(text, text.replace(old, new, 1))
    assert clock_arc_problems("rsm_nand2_ls2c_x1", damaged, "ls"), damage


def test_a_function_without_its_clock_is_found():
    block = _lib("typ")["rsm_nand2_ls2c_x1"]
    assert 'function : "!CLK+' in block
    assert clock_arc_problems("rsm_nand2_ls2c_x1", block.replace('function : "!CLK+', 'function : "!CLX+'), "ls")


def model_problems(name: str, module: str, function: str, skew: str) -> list[str]:
    """What a clocked cell's Verilog model lacks: the assign with its clock, the clock's path."""
    data = "~(A&B)" if function == "nand2" else "~(A|B)"
    want = f"assign Y = CLK ? {data} : 1'b1;" if skew == "ls" else f"assign Y = CLKN ? 1'b0 : {data};"
    problems = [] if want in module else [f"{name}: no `{want}`"]
    if not re.search(rf"\({'CLK' if skew == 'ls' else 'CLKN'} -=> Y\) = \(", module):
        problems.append(f"{name}: no specify path from its clock")
    return problems


def _module(name: str) -> str:
    return re.search(rf"(?s)module {name} \(.*?endmodule", (LIB / "rsm.v").read_text()).group(0)


def test_verilog_models_have_the_clock():
    problems = [p for r in CLOCKED for p in model_problems(cell_name_for(r), _module(cell_name_for(r)),
                                                           r.function, r.skew)]
    assert not problems, "\n".join(problems)


@pytest.mark.parametrize("old, new", [("assign Y = CLKN ? 1'b0 : ~(A&B);", "assign Y = ~(A&B);"),
                                      ("(CLKN -=> Y)", "(A -=> Y)")])
def test_a_model_without_its_clock_is_found(old, new):
    module = _module("rsm_nand2_hs2c_x1")
    assert model_problems("rsm_nand2_hs2c_x1", module, "nand2", "hs") == [] and old in module
    assert model_problems("rsm_nand2_hs2c_x1", module.replace(old, new), "nand2", "hs")


def test_foot_delay_figures():
    """Every clocked cell within the limit or listed in reports/unmet.md with its measured ratio."""
    problems = U.compare(U.unmet_rows(), U.missed_foot_delays(), U.FOOT, U.same_ratio)
    assert not problems, "\n".join(problems)


@pytest.mark.parametrize("ratio, missed", [(1.15 * 1.005, True), (1.15 * 0.995, False), (1.15, False)])
def test_a_foot_delay_just_past_its_limit_is_missed(ratio, missed):
    """The same cell pair at a table value 0.5 % past the 15 % limit, and 0.5 % inside it."""
    clocked = {"rsm_nand2_ls2c_x1": {"A": 0.100 * ratio, "B": 0.090}}
    plain = {"rsm_nand2_ls2_x1": {"A": 0.100, "B": 0.095}}
    found = U.foot_delay_misses(clocked, plain)
    assert (f"{U.FOOT}rsm_nand2_ls2c_x1" in found) is missed


def _tiny_liberty(fall_by_state: list[float]) -> str:
    """A Liberty text of one LS cell whose input A has one timing group per value (side states),
    cell_fall at index [1][1] (the common point) = that value."""
    def table(v):
        rows = ", ".join(f'"{", ".join("%.4f" % (v if (i, j) == (1, 1) else 9.0) for j in range(7))}"' for i in range(7))
        return f"cell_fall (T) {{\n values ({rows});\n}}"
    groups = "".join(f'/* side inputs held at B={k % 2}, C={k // 2} */\ntiming () {{\n related_pin : "A";\n'
                     f'{table(v)}\n}}\n' for k, v in enumerate(fall_by_state))
    return "library (x) {\n  cell (rsm_nand3_ls2_x1) {\n    pin (Y) {\n" + groups + "    }\n  }\n}\n"


@pytest.mark.parametrize("values", [[0.10, 0.13, 0.11], [0.13, 0.10, 0.11], [0.11, 0.10, 0.13]])
def test_the_evaluate_delay_of_an_input_is_its_slowest_side_state(values):
    """Unequal delays in several side states of one input, in any order: the figure judged against the
    unclocked sibling is the greatest (STA's), not the first or the least."""
    assert U.evaluate_delays(_tiny_liberty(values)) == {"rsm_nand3_ls2_x1": {"A": pytest.approx(0.13)}}
