"""Gate: the committed Liberty files against benches that share no code with the characteriser.

reskew.verification.libcheck simulates, on the session's kpex netlists (the function check's
extraction in work_dir, reused), every timing group of each committed Liberty file at one
table point chosen by a fixed rotation, every input pin's capacitance at the common point
and every leakage state, and judges the text against that measurement: delays and
transitions within max(5 %, 2 ps), capacitance and leakage within 5 %, internal energy
within libcheck.energy_tolerance.  The four committed files are checked whole; the rest of
this module judges damaged COPIES of the committed text (and of the measurement's plain
data) against the ONE measurement made here: each tolerance just past its limit on each
side and just inside it, and the damages the check exists for (a factor of 2 on every kind
of entry, rise and fall swapped, timing_sense flipped, the tables of another side state,
transitions measured 10-90 % instead of 20-80 %, a stale table x1.5), a garbled or missing
text, a group missing from the measurement or from the text, and one cell of many failing
while the others pass."""

import copy
import re

import pytest

from conftest import ROOT
from reskew.verification import libcheck as lc

TYP, SLOW = "lib/rsm_typ_1p20V_25C.lib", "lib/rsm_slow_1p08V_125C.lib"
PG4_TYP, PG4_SLOW = "lib/pg4/rsm_typ_1p20V_25C.lib", "lib/pg4/rsm_slow_1p08V_125C.lib"
FILES = (TYP, SLOW, PG4_TYP, PG4_SLOW)
TIMING_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ENERGY_KINDS = ("rise_power", "fall_power")
EDGE = {"cell_rise": ("rise", "delay"), "cell_fall": ("fall", "delay"), "rise_transition": ("rise", "transition"),
        "fall_transition": ("fall", "transition"), "rise_power": ("rise", "energy"), "fall_power": ("fall", "energy")}
INSIDE, PAST = 0.99, 1.01         # of a tolerance: just inside it, just past it


# ---- the one measurement ------------------------------------------------------------

@pytest.fixture(scope="module")
def netlists(cell_netlists):
    """The kpex netlist of every cell of both sets: the session's (conftest.cell_netlists), the same
    extraction as the function check's."""
    return cell_netlists


@pytest.fixture(scope="module")
def texts(liberty_texts):
    assert tuple(liberty_texts) == FILES
    return liberty_texts


@pytest.fixture(scope="module")
def measured(liberty_measured):
    """Each committed file measured once (conftest.liberty_measured: one ngspice process per cell and
    corner), the measurement the fault gate judges its damaged copies against too."""
    return liberty_measured


@pytest.fixture(scope="module")
def libs(texts):
    return {f: lc.read_library(t) for f, t in texts.items()}


# ---- damage on copies of a Liberty text -----------------------------------------------

def cell_span(text: str, cell: str) -> tuple[int, int]:
    start = text.index(f"\n  cell ({cell}) {{\n") + 1
    end = _close(text, text.index("{", start))
    return start, end


def _close(text: str, brace: int) -> int:
    """One past the line of the brace closing the one at `brace`."""
    depth = 0
    for k in range(brace, len(text)):
        if text[k] == "{":
            depth += 1
        elif text[k] == "}":
            depth -= 1
            if not depth:
                return text.index("\n", k) + 1
    raise AssertionError("unbalanced braces")


def group_spans(text: str, cell: str, kind: str = "timing") -> list[tuple[int, int]]:
    """The `timing () {` (or `internal_power () {`) groups of a cell, in order: (start of the
    line, one past the closing line)."""
    a, b = cell_span(text, cell)
    out = []
    for m in re.finditer(rf"(?m)^ *{kind} \(\) \{{\n", text[a:b]):
        s = a + m.start()
        out.append((s, _close(text, text.index("{", s))))
    return out


def table_values(text: str, span: tuple, table: str) -> tuple[int, int]:
    """Where the quoted rows of `table` in a group lie."""
    m = re.compile(rf"{table} \(\w+\) \{{\s*values \((.*?)\);", re.S).search(text, span[0], span[1])
    assert m, f"no {table} in the group"
    return m.start(1), m.end(1)


def edit_table(text: str, cell: str, n: int, table: str, fn) -> str:
    """The n-th group's `table` (a timing or a power table) with every value x -> fn(i, j, x)."""
    kind = "internal_power" if table in ENERGY_KINDS else "timing"
    a, b = table_values(text, group_spans(text, cell, kind)[n], table)
    rows = re.findall(r'"([^"]+)"', text[a:b])
    new = [[fn(i, j, float(x)) for j, x in enumerate(r.split(","))] for i, r in enumerate(rows)]
    body = ", \\\n".join('"' + ", ".join(f"{v:.9g}" for v in r) + '"' for r in new)
    return text[:a] + " \\\n" + body + " \\\n" + text[b:]


def set_entry(text, cell, n, table, i, j, value):
    return edit_table(text, cell, n, table, lambda a, b, x: value if (a, b) == (i, j) else x)


def scale_table(text, cell, n, table, factor):
    return edit_table(text, cell, n, table, lambda a, b, x: x * factor)


def swap_tables(text, cell, n, first, second):
    """Two tables of one group exchange their values (e.g. cell_rise and cell_fall)."""
    kind = "internal_power" if first in ENERGY_KINDS else "timing"
    span = group_spans(text, cell, kind)[n]
    (a1, b1), (a2, b2) = table_values(text, span, first), table_values(text, span, second)
    assert b1 < a2
    return text[:a1] + text[a2:b2] + text[b1:a2] + text[a1:b1] + text[b2:]


def set_attr(text, cell, pattern, value):
    """The first `pattern` (a regex with one group: the number) in the cell's block -> value."""
    a, b = cell_span(text, cell)
    m = re.compile(pattern).search(text, a, b)
    assert m, pattern
    return text[:m.start(1)] + f"{value:.9g}" + text[m.end(1):]


def first_cells(text, measured, n, lib=None):
    """A smaller library: the header and the file's first n cells (so every group keeps its
    place in the file and its check point), with their part of the measurement."""
    lib = lib or lc.read_library(text)
    names = list(lib.cells)[:n]
    end = cell_span(text, names[-1])[1]
    small = text[:end] + "}\n"
    m = copy.deepcopy(measured)
    m["cells"] = {c: m["cells"][c] for c in names}
    return small, m, names


def point_of(lib, cell, n):
    return lc.group_points(lib, lib.cells[cell])[n][0]


def verdicts_of(result, kind=None, cell=None):
    return [v for v in result.verdicts if (kind is None or v.kind == kind) and (cell is None or v.cell == cell)]


# ---- the committed files --------------------------------------------------------------

@pytest.mark.parametrize("path", FILES)
def test_committed_liberty_agrees_with_the_independent_benches(texts, measured, libs, path):
    res = lc.compare(texts[path], measured[path])
    assert res.passed, f"{path}: {len(res.failures)} failures, e.g.\n" + "\n".join(map(str, res.failures[:12]))
    lib = libs[path]
    groups = sum(len(c.groups) for c in lib.cells.values())
    assert len(verdicts_of(res, "timing_sense")) == groups > 0        # every group judged
    assert len(verdicts_of(res, "cell_rise")) >= groups
    assert len(verdicts_of(res, "leakage")) == sum(len(c.leakage) + 1 for c in lib.cells.values())


def test_every_file_holds_the_cells_of_its_set(libs):
    from reskew.library import load_set
    from reskew.synth import cell_name_for

    main = {cell_name_for(r) for r in load_set()}
    pg4 = {cell_name_for(r) for r in load_set(ROOT / "cells_pg4.toml")}
    for f in (TYP, SLOW):
        assert set(libs[f].cells) == main
    for f in (PG4_TYP, PG4_SLOW):
        assert set(libs[f].cells) == pg4
    assert (libs[TYP].model, libs[TYP].vdd, libs[TYP].temp) == ("mos_tt", 1.2, 25)
    assert (libs[SLOW].model, libs[SLOW].vdd, libs[SLOW].temp) == ("mos_ss", 1.08, 125)


# ---- each tolerance just past its limit on each side, and just inside ---------------------

def _boundary(text, lib, measured, kind, pick):
    """For the file's first group that `pick(measured value, load)` accepts: the table entry at its
    check point set to the measured value +/- the tolerance x INSIDE (passes) and x PAST (fails,
    that entry alone), in the file cut after that group's cell."""
    edge, q = EDGE[kind]
    for k, cell in enumerate(lib.cells):
        for n, g in enumerate(lib.cells[cell].groups):
            i, j = point_of(lib, cell, n)
            mv = measured["cells"][cell]["groups"][g.key]["points"][f"{i},{j}"][edge][q]
            if not pick(mv, lib.index_2[j]):
                continue
            tol = (lc.time_tolerance(mv) if kind in TIMING_KINDS
                   else lc.energy_tolerance(mv))
            small, m, _names = first_cells(text, measured, k + 1, lib)
            out = []
            for sign in (+1, -1):
                for factor in (INSIDE, PAST):
                    res = lc.compare(set_entry(small, cell, n, kind, i, j, mv + sign * factor * tol), m)
                    out.append((sign, factor, res))
            return out, (cell, g.key, i, j, mv, tol)
    pytest.fail(f"no group of the file suits the {kind} boundary case", pytrace=False)


def _assert_boundary(out, kind, where):
    for sign, factor, res in out:
        if factor == INSIDE:
            assert res.passed, f"{kind} {where} {sign:+d} x {factor}: {res.failures[:3]}"
        else:
            assert [v.kind for v in res.failures] == [kind], f"{kind} {where} {sign:+d} x {factor}: {res.failures[:3]}"


@pytest.mark.parametrize("kind", TIMING_KINDS)
def test_time_tolerance_relative_part_just_inside_and_past(texts, measured, libs, kind):
    out, where = _boundary(texts[TYP], libs[TYP], measured[TYP], kind,
                           lambda mv, load: lc.TIME_REL * abs(mv) > 1.3 * lc.TIME_ABS_NS)
    assert where[5] == pytest.approx(lc.TIME_REL * abs(where[4]))
    _assert_boundary(out, kind, where)


@pytest.mark.parametrize("kind", TIMING_KINDS)
def test_time_tolerance_2ps_floor_just_inside_and_past(texts, measured, libs, kind):
    out, where = _boundary(texts[TYP], libs[TYP], measured[TYP], kind,
                           lambda mv, load: lc.TIME_REL * abs(mv) < 0.7 * lc.TIME_ABS_NS)
    assert where[5] == lc.TIME_ABS_NS
    _assert_boundary(out, kind, where)


@pytest.mark.parametrize("kind", ENERGY_KINDS)
def test_energy_tolerance_just_inside_and_past(texts, measured, libs, kind):
    out, where = _boundary(texts[TYP], libs[TYP], measured[TYP], kind, lambda mv, load: True)
    _assert_boundary(out, kind, where)


@pytest.mark.parametrize("kind", ENERGY_KINDS)
def test_energy_tolerance_at_a_heavy_load_just_inside_and_past(texts, measured, libs, kind):
    out, where = _boundary(texts[TYP], libs[TYP], measured[TYP], kind, lambda mv, load: load >= 0.1)
    _assert_boundary(out, kind, where)


CAP_ATTRS = {"rise_capacitance": r"\brise_capacitance : ([-+0-9.eE]+);",
             "fall_capacitance": r"\bfall_capacitance : ([-+0-9.eE]+);",
             "capacitance": r"\n +capacitance : ([-+0-9.eE]+);",
             "rise_capacitance_range least": r"rise_capacitance_range \(([-+0-9.eE]+),",
             "rise_capacitance_range greatest": r"rise_capacitance_range \([-+0-9.eE]+, ([-+0-9.eE]+)\);",
             "fall_capacitance_range least": r"fall_capacitance_range \(([-+0-9.eE]+),",
             "fall_capacitance_range greatest": r"fall_capacitance_range \([-+0-9.eE]+, ([-+0-9.eE]+)\);"}
DIFF_ATTRS = ("rise_capacitance", "fall_capacitance")


@pytest.mark.parametrize("attr", CAP_ATTRS)
def test_capacitance_tolerance_just_inside_and_past(texts, measured, attr):
    """Each capacitance entry of a pin set to the simulated value x (1 +/- 5 % x INSIDE / PAST).
    rise_capacitance and fall_capacitance move together (each to its own simulated value x the
    same factor), so that their difference stays within its own 1 % gate."""
    small, m, names = first_cells(texts[TYP], measured[TYP], 2)
    res = lc.compare(small, m)
    assert res.passed
    cell = names[0]
    pin = lc.read_library(small).cells[cell].inputs[0].name
    caps = {v.where: v for v in verdicts_of(res, "capacitance", cell)}
    moved = DIFF_ATTRS if attr in DIFF_ATTRS else (attr,)
    at = small.index(f"pin ({pin})", cell_span(small, cell)[0])   # the pin's own block
    for sign in (+1, -1):
        for factor in (INSIDE, PAST):
            damaged = small
            for a in moved:
                value = caps[f"pin {pin} {a}"].measured * (1 + sign * factor * lc.CAP_REL)
                m_ = re.compile(CAP_ATTRS[a]).search(damaged, at)
                damaged = damaged[:m_.start(1)] + f"{value:.9g}" + damaged[m_.end(1):]
            r = lc.compare(damaged, m)
            if factor == INSIDE:
                assert r.passed, (attr, sign, r.failures[:3])
            else:
                assert sorted((f.kind, f.where) for f in r.failures) == \
                    sorted(("capacitance", f"pin {pin} {a}") for a in moved), r.failures


@pytest.mark.parametrize("attr", DIFF_ATTRS)
def test_capacitance_difference_tolerance_just_inside_and_past(texts, measured, attr):
    """rise_capacitance - fall_capacitance against the simulated difference: one of them moved by
    the difference's tolerance (1 % of the mean) x INSIDE / PAST, each alone within its 5 %."""
    small, m, names = first_cells(texts[TYP], measured[TYP], 2)
    res = lc.compare(small, m)
    cell = names[0]
    pin = lc.read_library(small).cells[cell].inputs[1].name
    v = next(v for v in verdicts_of(res, "capacitance", cell) if v.where == f"pin {pin} {attr}")
    d = next(v for v in verdicts_of(res, "capacitance", cell) if v.where == f"pin {pin} rise - fall")
    at = small.index(f"pin ({pin})", cell_span(small, cell)[0])
    rise_t, fall_t = (v.liberty, v.liberty - d.liberty) if attr == "rise_capacitance" else (v.liberty + d.liberty, v.liberty)
    for sign in (+1, -1):
        for factor in (INSIDE, PAST):
            want = d.measured + sign * factor * d.tolerance      # the text's rise - fall
            value = fall_t + want if attr == "rise_capacitance" else rise_t - want
            m_ = re.compile(CAP_ATTRS[attr]).search(small, at)
            r = lc.compare(small[:m_.start(1)] + f"{value:.9g}" + small[m_.end(1):], m)
            if factor == INSIDE:
                assert r.passed, (attr, sign, r.failures[:3])
            else:
                assert [(f.kind, f.where) for f in r.failures] == [("capacitance", f"pin {pin} rise - fall")], r.failures


@pytest.mark.parametrize("which", ["state", "cell_leakage_power"])
def test_leakage_tolerance_just_inside_and_past(texts, measured, which):
    small, m, names = first_cells(texts[TYP], measured[TYP], 2)
    cell = names[1]
    lib = lc.read_library(small)
    order = [p.name for p in lib.cells[cell].inputs]
    when, _v = lib.cells[cell].leakage[3]                      # one state among eight; the rest pass
    leak = m["cells"][cell]["leakage"]
    if which == "state":
        mv = leak[lc._vector_name(lc._when_terms(when, ""), order)]
        pattern = rf'value : ([-+0-9.eE]+);\s*when : "{re.escape(when)}";'
        where = f"leakage_power when {when}"
    else:
        mv = sum(leak.values()) / len(leak)
        pattern = r"cell_leakage_power : ([-+0-9.eE]+);"
        where = "cell_leakage_power"
    for sign in (+1, -1):
        for factor in (INSIDE, PAST):
            r = lc.compare(set_attr(small, cell, pattern, mv * (1 + sign * factor * lc.LEAK_REL)), m)
            if factor == INSIDE:
                assert r.passed, r.failures[:3]
            else:
                assert [(f.kind, f.cell, f.where) for f in r.failures] == [("leakage", cell, where)]


# ---- the damages the check exists for (copies of the committed typ text) ------------------

def _only_cell_fails(res, cell):
    assert not res.passed
    assert res.failed_cells() == {cell}, res.failures[:6]


@pytest.mark.parametrize("kind", TIMING_KINDS + ENERGY_KINDS)
def test_a_factor_of_2_on_every_table_of_one_kind_of_one_cell_fails_that_cell(texts, measured, libs, kind):
    cell = "rsm_aoi21_ls3_x2"
    text = texts[TYP]
    for n in range(len(libs[TYP].cells[cell].groups)):
        text = scale_table(text, cell, n, kind, 2.0)
    res = lc.compare(text, measured[TYP])
    _only_cell_fails(res, cell)
    assert {v.kind for v in res.failures} == {kind}


@pytest.mark.parametrize("kind", TIMING_KINDS + ENERGY_KINDS)
def test_a_factor_of_2_on_one_table_fails_where_the_value_is_above_the_floor(texts, measured, libs, kind):
    """The first group of the file whose check-point value is at least twice the absolute part
    of its tolerance: that one table x2 fails, that group alone."""
    lib, m = libs[TYP], measured[TYP]
    edge, q = EDGE[kind]
    for cell in lib.cells.values():
        for n, g in enumerate(cell.groups):
            i, j = point_of(lib, cell.name, n)
            mv = m["cells"][cell.name]["groups"][g.key]["points"][f"{i},{j}"][edge][q]
            floor = (lc.TIME_ABS_NS if kind in TIMING_KINDS
                     else lc.energy_tolerance(0.0))
            if abs(mv) > 2 * floor:
                res = lc.compare(scale_table(texts[TYP], cell.name, n, kind, 2.0), m)
                assert res.failures and {(v.kind, v.cell, v.where.split(" at [")[0]) for v in res.failures} == \
                    {(kind, cell.name, f"{g.key} (group {g.index})")}, res.failures[:4]
                return
    pytest.fail(f"no {kind} value above twice the floor", pytrace=False)


def test_every_transition_of_one_cell_x1_35_fails_that_cell(texts, measured, libs):
    """Transitions measured 10-90 % instead of 20-80 % (a linear edge: 1.33 x, an RC one 1.58 x)."""
    cell = "rsm_nand2_ls2_x1"
    text = texts[TYP]
    for n in range(len(libs[TYP].cells[cell].groups)):
        for t in ("rise_transition", "fall_transition"):
            text = scale_table(text, cell, n, t, 1.35)
    res = lc.compare(text, measured[TYP])
    _only_cell_fails(res, cell)
    assert {v.kind for v in res.failures} == {"rise_transition", "fall_transition"}


def test_every_transition_of_the_file_x1_35_fails_every_cell(texts, measured, libs):
    text = re.sub(r"(_transition \(\w+\) \{\s*values \()(.*?)(\);)",
                  lambda mm: mm.group(1) + re.sub(r"[-+0-9.eE]+(?=[,\"])", lambda x: f"{float(x.group()) * 1.35:.6g}",
                                                  mm.group(2)) + mm.group(3), texts[TYP], flags=re.S)
    res = lc.compare(text, measured[TYP])
    assert res.failed_cells() == set(libs[TYP].cells)


def test_the_last_cell_fall_of_rsm_pg4_hs3_x1_x1_5_fails(texts, measured, libs):
    cell = "rsm_pg4_hs3_x1"
    n = len(libs[PG4_TYP].cells[cell].groups) - 1
    res = lc.compare(scale_table(texts[PG4_TYP], cell, n, "cell_fall", 1.5), measured[PG4_TYP])
    assert res.failures and {(v.kind, v.cell) for v in res.failures} == {("cell_fall", cell)}, res.failures[:4]


@pytest.mark.parametrize("pair", [("cell_rise", "cell_fall"), ("rise_transition", "fall_transition"),
                                  ("rise_power", "fall_power")])
def test_rise_and_fall_swapped_in_one_group_fails(texts, measured, pair):
    cell = "rsm_nand2_ls2_x1"          # LS: a slow rise, a fast fall
    res = lc.compare(swap_tables(texts[TYP], cell, 0, *pair), measured[TYP])
    _only_cell_fails(res, cell)
    assert {v.kind for v in res.failures} == set(pair)


def test_rise_and_fall_capacitance_swapped_fails(texts, measured, libs):
    """On the first pin of the file whose rise and fall capacitance differ by more than 2 % (each
    alone then stays within its 5 %; their difference does not)."""
    for cell in libs[TYP].cells.values():
        for p in cell.inputs:
            if abs(p.rise - p.fall) > 0.02 * min(p.rise, p.fall):
                a = cell_span(texts[TYP], cell.name)[0]
                at = texts[TYP].index(f"pin ({p.name})", a)
                block = texts[TYP][at:texts[TYP].index("}", at)]
                swapped = block.replace(f"rise_capacitance : ", "@@").replace(f"fall_capacitance : ", "rise_capacitance : ") \
                    .replace("@@", "fall_capacitance : ")
                text = texts[TYP][:at] + swapped + texts[TYP][at + len(block):]
                res = lc.compare(text, measured[TYP])
                assert [(v.cell, v.where) for v in res.failures] == [(cell.name, f"pin {p.name} rise - fall")]
                return
    pytest.fail("no pin whose rise and fall capacitance differ by 12 %", pytrace=False)


def test_timing_sense_flipped_in_one_group_fails(texts, measured):
    cell = "rsm_aoi21_ls3_x2"
    a, b = group_spans(texts[TYP], cell)[1]
    group = texts[TYP][a:b]
    assert "negative_unate" in group
    res = lc.compare(texts[TYP][:a] + group.replace("negative_unate", "positive_unate") + texts[TYP][b:], measured[TYP])
    assert [(v.kind, v.cell) for v in res.failures] == [("timing_sense", cell)]


def test_the_tables_of_two_side_states_of_one_arc_exchanged_fail(texts, measured, libs):
    """rsm_aoi21_ls3_x2 B1 -> Y in its states A1=0,A2=0 and A1=1,A2=0 (the text's groups 2 and 4):
    the side state changes the delays more than the tolerance at both groups' check points."""
    cell, n1, n2 = "rsm_aoi21_ls3_x2", 2, 4
    lib = libs[TYP]
    g1, g2 = lib.cells[cell].groups[n1], lib.cells[cell].groups[n2]
    assert (g1.related, g2.related) == ("B1", "B1") and g1.side != g2.side
    differ = [k for n, g, h in ((n1, g1, g2), (n2, g2, g1)) for k in TIMING_KINDS
              if abs(g.tables[k][point_of(lib, cell, n)[0]][point_of(lib, cell, n)[1]]
                     - h.tables[k][point_of(lib, cell, n)[0]][point_of(lib, cell, n)[1]])
              > lc.time_tolerance(g.tables[k][point_of(lib, cell, n)[0]][point_of(lib, cell, n)[1]])]
    assert differ, "the two states do not differ by more than the tolerance at the check points"
    text = texts[TYP]
    for kind in TIMING_KINDS + ENERGY_KINDS:
        group = "internal_power" if kind in ENERGY_KINDS else "timing"
        s1, s2 = (table_values(text, group_spans(text, cell, group)[n], kind) for n in (n1, n2))
        text = text[:s1[0]] + text[s2[0]:s2[1]] + text[s1[1]:s2[0]] + text[s1[0]:s1[1]] + text[s2[1]:]
    res = lc.compare(text, measured[TYP])
    _only_cell_fails(res, cell)
    assert {v.where.split(" (group")[0] for v in res.failures} <= {g1.key, g2.key}


def test_capacitance_x2_fails(texts, measured):
    cell = "rsm_nand3_ls2_x1"
    text = set_attr(texts[TYP], cell, r"\n +capacitance : ([-+0-9.eE]+);",
                    2 * float(re.search(r"\n +capacitance : ([-+0-9.eE]+);",
                                        texts[TYP][cell_span(texts[TYP], cell)[0]:]).group(1)))
    res = lc.compare(text, measured[TYP])
    assert [(v.kind, v.cell, v.where) for v in res.failures] == [("capacitance", cell, "pin A capacitance")]


def test_leakage_of_two_states_swapped_fails(texts, measured, libs):
    cell = "rsm_oai21_ls3_x1"
    states = libs[TYP].cells[cell].leakage
    (w1, v1), (w2, v2) = next(((a, b) for a in states for b in states if abs(a[1] - b[1]) > 0.2 * min(a[1], b[1])))
    text = set_attr(texts[TYP], cell, rf'value : ([-+0-9.eE]+);\s*when : "{re.escape(w1)}";', v2)
    text = set_attr(text, cell, rf'value : ([-+0-9.eE]+);\s*when : "{re.escape(w2)}";', v1)
    res = lc.compare(text, measured[TYP])
    assert sorted(v.where for v in res.failures) == sorted([f"leakage_power when {w1}", f"leakage_power when {w2}"])


def test_leakage_x2_and_cell_leakage_x2_fail(texts, measured):
    cell = "rsm_nor2_hs3_x1"
    res = lc.compare(set_attr(texts[TYP], cell, r"leakage_power \(\) \{\s*value : ([-+0-9.eE]+);",
                              2 * float(re.search(r"leakage_power \(\) \{\s*value : ([-+0-9.eE]+);",
                                                  texts[TYP][cell_span(texts[TYP], cell)[0]:]).group(1))),
                     measured[TYP])
    assert [(v.kind, v.cell) for v in res.failures] == [("leakage", cell)]
    a = cell_span(texts[TYP], cell)[0]
    v = float(re.search(r"cell_leakage_power : ([-+0-9.eE]+);", texts[TYP][a:]).group(1))
    res = lc.compare(set_attr(texts[TYP], cell, r"cell_leakage_power : ([-+0-9.eE]+);", 2 * v), measured[TYP])
    assert [(v.kind, v.cell, v.where) for v in res.failures] == [("leakage", cell, "cell_leakage_power")]


def test_one_cell_of_many_fails_while_the_rest_pass(texts, measured, libs):
    cell = "rsm_oai22_hs2_x2"
    res = lc.compare(scale_table(texts[TYP], cell, 5, "cell_rise", 1.2), measured[TYP])
    _only_cell_fails(res, cell)
    assert len(res.failed_cells()) == 1 and len(libs[TYP].cells) > 100
    assert all(v.ok for v in res.verdicts if v.cell != cell)


# ---- structure: what was not measured, a text that does not read ---------------------------

def test_a_group_missing_from_the_measurement_fails(texts, measured, libs):
    cell = "rsm_aoi22_ls2_x1"
    m = copy.deepcopy(measured[TYP])
    key = libs[TYP].cells[cell].groups[7].key
    del m["cells"][cell]["groups"][key]
    res = lc.compare(texts[TYP], m)
    assert [(v.kind, v.cell, v.note) for v in res.failures][:1] == [("structure", cell, "not measured")]
    _only_cell_fails(res, cell)


def test_a_group_missing_from_the_text_fails(texts, measured):
    cell = "rsm_aoi22_ls2_x1"
    t = texts[TYP]
    (a, b), (c, d) = group_spans(t, cell)[7], group_spans(t, cell, "internal_power")[7]
    comment = t.rindex("/* side inputs held at", 0, a)
    res = lc.compare(t[:comment] + t[b:c] + t[d:], measured[TYP])
    assert not res.passed
    assert any("measured, but the text has no such timing group" in v.note for v in res.failures)


def test_a_missing_table_fails(texts, measured):
    cell = "rsm_nor3_hs3_x1"
    t = texts[TYP]
    a, b = group_spans(t, cell)[1]
    group = re.sub(r"(?s)\n *fall_transition \(\w+\) \{.*?\);\n *\}", "", t[a:b], count=1)
    assert group != t[a:b]
    res = lc.compare(t[:a] + group + t[b:], measured[TYP])
    assert any("0 fall_transition tables" in v.note for v in res.failures)
    _only_cell_fails(res, cell)


def test_a_cell_missing_from_the_measurement_or_its_bench_failed_fails_that_cell(texts, measured):
    m = copy.deepcopy(measured[TYP])
    del m["cells"]["rsm_inv_s1_x1"]
    m["cells"]["rsm_inv_hs2_x2"]["error"] = "ngspice failed (exit 1) in a planted failure"
    res = lc.compare(texts[TYP], m)
    assert res.failed_cells() == {"rsm_inv_s1_x1", "rsm_inv_hs2_x2"}


def test_a_measurement_of_another_corner_fails(texts, measured):
    res = lc.compare(texts[TYP], measured[SLOW])
    assert not res.passed
    assert any(v.cell == "*" for v in res.failures)


@pytest.mark.parametrize("damage", ["empty", "cut in half", "an unknown line", "a '}' missing", "no library"])
def test_a_garbled_or_missing_liberty_fails(texts, measured, damage):
    t = texts[TYP]
    text = {"empty": "",
            "cut in half": t[:len(t) // 2],
            "an unknown line": t.replace("  nom_process : 1;\n", "  nom_process : 1;\n  ? what is this\n"),
            "a '}' missing": t.rstrip()[:-1],
            "no library": t.replace("library (rsm_typ_1p20V_25C) {", "librar (rsm_typ_1p20V_25C) {")}[damage]
    res = lc.compare(text, measured[TYP])
    assert not res.passed
    assert res.failures[0].kind == "structure" and res.failures[0].cell == "*"


@pytest.mark.parametrize("header", [("slew_lower_threshold_pct_rise : 20;", "slew_lower_threshold_pct_rise : 10;"),
                                    ("time_unit : \"1ns\";", "time_unit : \"1ps\";"),
                                    ("nom_voltage : 1.2;", "nom_voltage : 1.08;")])
def test_a_header_the_benches_do_not_measure_to_fails(texts, measured, header):
    res = lc.compare(texts[TYP].replace(*header), measured[TYP])
    assert not res.passed and res.failures[0].cell == "*"


@pytest.mark.parametrize("value, ok", [("20", True), ("20.000001", False), ("19.999999", False)])
def test_a_slew_threshold_just_off_20_percent_fails(texts, measured, value, ok):
    small, m, _names = first_cells(texts[TYP], measured[TYP], 1)
    res = lc.compare(small.replace("slew_lower_threshold_pct_fall : 20;", f"slew_lower_threshold_pct_fall : {value};"), m)
    assert res.passed is ok, res.failures[:2]


def test_a_when_that_does_not_hold_in_the_side_state_fails(texts, measured):
    cell = "rsm_aoi21_ls3_x2"
    t = texts[TYP]
    a, b = group_spans(t, cell)[2]
    group = t[a:b]
    assert 'when : "!A1&!A2";' in group
    res = lc.compare(t[:a] + group.replace('when : "!A1&!A2";', 'when : "A1&!A2";', 1) + t[b:], measured[TYP])
    assert any("does not hold in the side state" in v.note for v in res.failures)
    _only_cell_fails(res, cell)


# ---- least and greatest, in both orders ------------------------------------------------

def test_capacitance_ranges_take_the_least_and_greatest_in_either_order(texts, measured):
    """Two groups of one pin given unequal input charges in both orders: the range's least and
    greatest are found either way (the text's range written from the same two values)."""
    small, m, names = first_cells(texts[TYP], measured[TYP], 1)
    cell = names[0]
    lib = lc.read_library(small)
    pins = [g.related for g in lib.cells[cell].groups]
    pin = next(p for p in pins if pins.count(p) >= 2)
    keys = [g.key for g in lib.cells[cell].groups if g.related == pin]
    i, j = lc.common_point(lib)
    vdd = lib.vdd
    for lo_first in (True, False):
        mm = copy.deepcopy(m)
        charges = [1.0e-15, 1.5e-15, 1.2e-15] if lo_first else [1.5e-15, 1.0e-15, 1.2e-15]
        for key, q in zip(keys, charges + [1.2e-15] * len(keys)):
            for at, p in mm["cells"][cell]["groups"][key]["points"].items():
                p["charge"] = {"rise": q, "fall": q}
        first = charges[0] / vdd * 1e12
        lo, hi = 1.0e-15 / vdd * 1e12, 1.5e-15 / vdd * 1e12
        t = small
        a = cell_span(t, cell)[0]
        at = t.index(f"pin ({pin})", a)
        end = t.index("}", at)
        block = t[at:end]
        for name, value in (("rise_capacitance", first), ("fall_capacitance", first), ("capacitance", first)):
            block = re.sub(rf"(\n +{name} : )[-+0-9.eE]+;", lambda x: x.group(1) + f"{value:.9g};", block)
        block = re.sub(r"(rise|fall)_capacitance_range \([^)]*\);",
                       lambda x: f"{x.group(1)}_capacitance_range ({lo:.9g}, {hi:.9g});", block)
        res = lc.compare(t[:at] + block + t[end:], mm)
        assert res.passed, (lo_first, res.failures[:4])
        swapped = block.replace(f"({lo:.9g}, {hi:.9g})", f"({hi:.9g}, {lo:.9g})")
        assert not lc.compare(t[:at] + swapped + t[end:], mm).passed


def test_worst_is_the_greatest_difference_against_tolerance_in_either_order():
    a = lc.Verdict("cell_rise", "c", "x", 1.00, 1.01, 0.05, True)
    b = lc.Verdict("cell_rise", "c", "y", 1.00, 1.04, 0.05, True)
    assert lc.CheckResult([a, b]).worst("cell_rise") is b
    assert lc.CheckResult([b, a]).worst("cell_rise") is b
    assert lc.CheckResult([a, b]).worst_relative("cell_rise") is b
    assert lc.CheckResult([b, a]).worst_relative("cell_rise") is b


def test_a_measurement_with_no_verdict_does_not_pass():
    assert not lc.CheckResult([]).passed


# ---- the bench's own gates, on its parsed numbers ---------------------------------------

def _vals(levels, slew_ns=0.0966, tag="t"):
    """A run's results: `levels` are the output at the start and end of transient 1 (the input rises)
    and at the start and end of transient 2 (it falls)."""
    names = ["va1", "vb1", "va2", "vb2"]
    vals = {f"{n}_{tag}": x for n, x in zip(names, levels)}
    vals.update({f"{q}{n}{e}_{tag}": 0.0 for q in "qc" for n in "ab" for e in (1, 2)})
    for e in (1, 2):
        vals.update({f"s{e}_{tag}": slew_ns * 1e-9, f"d{e}_{tag}": 1e-11, f"x{e}_{tag}": 2e-11})
    return vals


@pytest.mark.parametrize("where", [1, 3])
def test_an_output_not_within_1_percent_of_its_rail_at_a_windows_end_is_unsettled(where):
    run = lc._Run(0, (1, 1), 0.0966, 0.0234, 2.0, "t")
    vdd = 1.2
    for gap, settled in ((0.99, True), (1.01, False)):
        levels = [vdd, 0.0, 0.0, vdd]
        levels[where] += (-1 if levels[where] else 1) * gap * lc.SETTLED * vdd
        if settled:
            lc._edge_results(_vals(levels), run, vdd, (0.0, 0.0), {})
        else:
            with pytest.raises(lc._Unsettled):
                lc._edge_results(_vals(levels), run, vdd, (0.0, 0.0), {})


@pytest.mark.parametrize("where", [0, 2])
def test_an_operating_point_that_does_not_hold_the_output_at_a_rail_fails(where):
    """The start of each transient is its state's operating point: an output off its rail there is a
    wrong start (not a window too short), a failure just past 1 %, a pass just inside."""
    run = lc._Run(0, (1, 1), 0.0966, 0.0234, 2.0, "t")
    vdd = 1.2
    for gap, ok in ((0.99, True), (1.01, False)):
        levels = [vdd, 0.0, 0.0, vdd]
        levels[where] += (-1 if levels[where] else 1) * gap * lc.SETTLED * vdd
        if ok:
            lc._edge_results(_vals(levels), run, vdd, (0.0, 0.0), {})
        else:
            with pytest.raises(lc.LibcheckError, match="operating point") as info:
                lc._edge_results(_vals(levels), run, vdd, (0.0, 0.0), {})
            assert not isinstance(info.value, lc._Unsettled)


def test_an_input_ramp_other_than_the_slew_asked_for_fails():
    run = lc._Run(0, (1, 1), 0.0966, 0.0234, 2.0, "t")
    lc._edge_results(_vals([1.2, 0, 0, 1.2], 0.0966 * 1.0009), run, 1.2, (0.0, 0.0), {})
    with pytest.raises(lc.LibcheckError, match="input slew"):
        lc._edge_results(_vals([1.2, 0, 0, 1.2], 0.0966 * 1.0011), run, 1.2, (0.0, 0.0), {})


def test_a_missing_result_or_an_output_that_does_not_switch_fails():
    run = lc._Run(0, (1, 1), 0.0966, 0.0234, 2.0, "t")
    vals = _vals([1.2, 0, 0, 1.2])
    del vals["d2_t"]
    with pytest.raises(lc.LibcheckError, match="no result"):
        lc._edge_results(vals, run, 1.2, (0.0, 0.0), {})
    for levels in ([1.2, 1.2, 1.2, 1.2], [1.2, 0, 1.2, 1.2], [1.2, 0, 0, 0]):
        with pytest.raises(lc.LibcheckError, match="does not follow"):
            lc._edge_results(_vals(levels), run, 1.2, (0.0, 0.0), {})


def test_each_edge_of_the_check_starts_from_its_states_operating_point():
    """Two transients a run, each input source starting at its edge's start level (the operating point
    the transient starts from is then the settled state before the edge)."""
    job = {"vdd": 1.2, "cell": "folded_inv", "inputs": ["A"], "outputs": ["Y"], "least_load": 0.001,
           "library": "t", "model": "mos_tt", "temp": 25.0,
           "netlist": str(ROOT / "tests" / "cases" / "netlists" / "folded_inv.spice"),
           "groups": [{"related": "A", "output": "Y", "side": []}]}
    deck = lc._deck(job, [lc._Run(0, (1, 1), 0.0966, 0.0234, 2.0, "t")], []).splitlines()
    trans = [i for i, l in enumerate(deck) if l.startswith("tran ")]
    assert len(trans) == 2
    waves = [deck[i - 1] for i in trans]
    assert waves[0].startswith("alter @vi_a[pwl] = [ 0n 0 ") and waves[1].startswith("alter @vi_a[pwl] = [ 0n 1.2 ")
    assert deck.index(f"option {lc.OP_OPTIONS}") < trans[0]


def test_the_check_points_walk_the_whole_grid_in_49_groups():
    assert {lc.check_point(k) for k in range(49)} == {(i, j) for i in range(7) for j in range(7)}
    assert {lc.check_point(k) for k in range(49, 98)} == {(i, j) for i in range(7) for j in range(7)}
    assert all(lc.check_point(k)[0] != lc.check_point(k + 1)[0] and lc.check_point(k)[1] != lc.check_point(k + 1)[1]
               for k in range(200))


def test_the_subckt_port_reader_follows_continuation_lines():
    text = ".SUBCKT other A Y\n.ends\n.SUBCKT cell Y A\n+ B VDD\n+ VSS m=1\nX1 a b c\n.ENDS\n"
    assert lc.subckt_pins(text, "cell") == ["Y", "A", "B", "VDD", "VSS"]
    with pytest.raises(lc.LibcheckError):
        lc.subckt_pins(text, "nothere")


def test_a_missing_netlist_stops_the_measurement(texts, tmp_path):
    with pytest.raises(lc.LibcheckError, match="no extracted netlist"):
        lc.measure(texts[PG4_TYP], {}, tmp_path)
