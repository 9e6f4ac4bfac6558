"""The committed views checked against each other (reskew/verification/viewcheck.py, its own
Liberty and Verilog readers), and each check shown to fail on damaged copies.

(a) every Liberty file's output functions against its rsm.v in Icarus; (b) each rsm.v's specify
paths against its typ Liberty; (c) every Liberty file's output transitions within its own limits,
and each max_capacitance the greatest such load (one 0.1 fF step above it a transition exceeds
max_transition), also on the kit's typ and slow Liberty files; (d) every timing group's sdf_cond
against its when; (e) every cell's area against its LEF SIZE.  The faults are text edits of copies
(or small Liberty texts written here), never a switch of the checks."""

from __future__ import annotations

import itertools
import math
import re
from fractions import Fraction
from pathlib import Path

import pytest

from reskew.verification import viewcheck as vc
from reskew.verification.kit import pdk_root

ROOT = Path(__file__).resolve().parents[1]
TYP, SLOW = "rsm_typ_1p20V_25C.lib", "rsm_slow_1p08V_125C.lib"
SETS = {"cells": ROOT / "lib", "pg4": ROOT / "lib" / "pg4"}
LIBERTY = [(s, c) for s in SETS for c in (TYP, SLOW)]
KIT_CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")


def kit_liberty(corner: str) -> Path:
    return pdk_root() / "libs.ref" / "sg13g2_stdcell" / "lib" / f"sg13g2_stdcell_{corner}.lib"


# ---- editing copies ----------------------------------------------------------

def span(text: str, head: str, end: str) -> tuple[int, int]:
    """Where the block starting at `head` (exactly once in `text`) ends with the first `end` after it
    (the end of the text when there is none)."""
    assert text.count(head) == 1, f"{head!r} occurs {text.count(head)} times"
    i = text.index(head)
    j = text.find(end, i + len(head))
    return i, (len(text) if j < 0 else j)


def cell_span(lib: str, cell: str) -> tuple[int, int]:
    return span(lib, f"\n  cell ({cell}) {{", "\n  cell (")


def module_span(v: str, mod: str) -> tuple[int, int]:
    i, j = span(v, f"\nmodule {mod} (", "endmodule")
    return i, j + len("endmodule")


def edit(text: str, where: tuple[int, int], old: str, new: str, count: int = 1) -> str:
    """`text` with `old` (exactly `count` times between where[0] and where[1]) replaced by `new`."""
    i, j = where
    part = text[i:j]
    assert part.count(old) == count, f"{old!r} occurs {part.count(old)} times, not {count}"
    return text[:i] + part.replace(old, new) + text[j:]


def edit_module(v: str, mod: str, fn) -> str:
    """`v` with the text of module `mod` replaced by fn(that text)."""
    i, j = module_span(v, mod)
    return v[:i] + fn(v[i:j]) + v[j:]


def write(tmp: Path, name: str, text: str) -> Path:
    p = tmp / name
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(text)
    return p


@pytest.fixture(scope="module")
def views() -> dict[str, str]:
    return {"typ": (SETS["cells"] / TYP).read_text(), "slow": (SETS["cells"] / SLOW).read_text(),
            "v": (SETS["cells"] / "rsm.v").read_text(), "pg4typ": (SETS["pg4"] / TYP).read_text(),
            "pg4v": (SETS["pg4"] / "rsm.v").read_text()}


# ---- the committed views -----------------------------------------------------

@pytest.mark.parametrize("cellset,corner", LIBERTY)
def test_function_of_committed_liberty(cellset, corner, tmp_path):
    """(a) every output `function` of the Liberty file on every input vector = its rsm.v in Icarus."""
    lib = SETS[cellset] / corner
    res = vc.check_functions(lib, SETS[cellset] / "rsm.v", tmp_path)
    assert res.ok, res.summary()
    assert res.judged == lib.read_text().count('direction : "output"')


@pytest.mark.parametrize("cellset", list(SETS))
def test_specify_paths_of_committed_verilog(cellset):
    """(b) every specify path of rsm.v = the typ Liberty's first group at 0.0966 ns / 0.0234 pF."""
    res = vc.check_specify(SETS[cellset] / "rsm.v", SETS[cellset] / TYP)
    assert res.ok, res.summary()
    paths = len(re.findall(r"=> \w+\) = \(", (SETS[cellset] / "rsm.v").read_text()))
    assert paths > 0 and res.judged >= paths


@pytest.mark.parametrize("cellset,corner", LIBERTY)
def test_transitions_of_committed_liberty_within_limits(cellset, corner):
    """(c) no output transition of the Liberty file beyond max_transition within its own limits."""
    res = vc.check_limits(SETS[cellset] / corner)
    assert res.ok, res.summary()
    assert res.judged == (SETS[cellset] / corner).read_text().count('direction : "output"')


# ---- (a) planted faults ------------------------------------------------------

def test_function_and_written_as_or_in_one_cell(views, tmp_path):
    lib = edit(views["typ"], cell_span(views["typ"], "rsm_nand2_ls2_x1"),
               'function : "!(A*B)"', 'function : "!(A+B)"')
    res = vc.check_functions(write(tmp_path, "a.lib", lib), SETS["cells"] / "rsm.v", tmp_path / "w")
    assert len(res.failures) == 1 and res.failures[0].startswith("rsm_nand2_ls2_x1 Y: function '!(A+B)'"), \
        res.summary()
    assert res.judged == views["typ"].count('direction : "output"')


def test_function_every_and_written_as_or(views, tmp_path):
    n = 0

    def swap(m):
        nonlocal n
        n += "*" in m.group(1)
        return f'function : "{m.group(1).replace("*", "+")}"'
    lib = re.sub(r'function : "([^"]*)"', swap, views["slow"])
    res = vc.check_functions(write(tmp_path, "a.lib", lib), SETS["cells"] / "rsm.v", tmp_path / "w")
    assert n > 20 and len(res.failures) == n, res.summary()


def test_function_one_output_negated(views, tmp_path):
    lib = edit(views["pg4typ"], cell_span(views["pg4typ"], "rsm_pg4_ls2_x1"),
               'function : "!(P3*P2*P1*P0)"', 'function : "!(!(P3*P2*P1*P0))"')
    res = vc.check_functions(write(tmp_path, "a.lib", lib), SETS["pg4"] / "rsm.v", tmp_path / "w")
    assert len(res.failures) == 1 and res.failures[0].startswith("rsm_pg4_ls2_x1 PN:"), res.summary()
    assert res.judged == 8


def test_function_unparsable(views, tmp_path):
    lib = edit(views["pg4typ"], cell_span(views["pg4typ"], "rsm_pg4_hs3_x1"),
               'function : "!(P3N+P2N+P1N+P0N)"', 'function : "!(P3N+P2N+P1N+P0N"')
    res = vc.check_functions(write(tmp_path, "a.lib", lib), SETS["pg4"] / "rsm.v", tmp_path / "w")
    assert len(res.failures) == 1 and res.failures[0].startswith("rsm_pg4_hs3_x1 P: function '!(P3N+P2N+P1N+P0N'"), \
        res.summary()


def test_function_missing_module(views, tmp_path):
    i, j = module_span(views["pg4v"], "rsm_pg4_ls3_x1")
    v = views["pg4v"][:i] + views["pg4v"][j:]
    res = vc.check_functions(SETS["pg4"] / TYP, write(tmp_path, "a.v", v), tmp_path / "w")
    assert res.failures == ["rsm_pg4_ls3_x1: no Verilog module"], res.summary()
    assert res.judged == 6


def test_function_missing_output(views, tmp_path):
    def drop_p(m: str) -> str:
        m = m.replace("(G, P, G3N,", "(G, G3N,").replace("  output P;\n", "")
        m = m.replace("  assign P = ~(P3N|P2N|P1N|P0N);\n", "")
        return re.sub(r"    \(\w+ -=> P\)[^\n]*\n", "", m)
    v = edit_module(views["pg4v"], "rsm_pg4_hs2_x1", drop_p)
    assert not re.search(r"\bP\b", v[slice(*module_span(v, "rsm_pg4_hs2_x1"))])
    res = vc.check_functions(SETS["pg4"] / TYP, write(tmp_path, "a.v", v), tmp_path / "w")
    assert res.failures == ["rsm_pg4_hs2_x1 P: not an output of the Verilog module"], res.summary()


@pytest.mark.parametrize("drive,level", [("", "z"), ("  assign PN = 1'bx;\n", "x")])
def test_function_model_output_x_or_z(views, tmp_path, drive, level):
    v = edit(views["pg4v"], module_span(views["pg4v"], "rsm_pg4_ls2_x1"), "  assign PN = ~(P3&P2&P1&P0);\n", drive)
    res = vc.check_functions(SETS["pg4"] / TYP, write(tmp_path, "a.v", v), tmp_path / "w")
    assert len(res.failures) == 2 and all(f.startswith("rsm_pg4_ls2_x1 PN:") for f in res.failures), res.summary()
    assert f"gives '{level}'" in res.failures[0]


def test_function_cell_missing_or_without_function(views, tmp_path):
    i, j = cell_span(views["pg4typ"], "rsm_pg4_hs2_x1")
    res = vc.check_functions(write(tmp_path, "a.lib", views["pg4typ"][:i] + views["pg4typ"][j:]),
                             SETS["pg4"] / "rsm.v", tmp_path / "w")
    assert res.failures == ["rsm_pg4_hs2_x1: a Verilog module with no Liberty cell"] and res.judged == 6, \
        res.summary()
    lib = edit(views["pg4typ"], cell_span(views["pg4typ"], "rsm_pg4_ls3_x1"),
               '      function : "!(P3*P2*P1*P0)";\n', "")
    res = vc.check_functions(write(tmp_path, "b.lib", lib), SETS["pg4"] / "rsm.v", tmp_path / "w")
    assert res.failures == ["rsm_pg4_ls3_x1 PN: no function"], res.summary()


def test_function_model_that_icarus_refuses(views, tmp_path):
    v = edit(views["pg4v"], module_span(views["pg4v"], "rsm_pg4_ls2_x1"), "assign PN = ~(P3&P2&P1&P0);",
             "assign PN = ~(P3&P2&P1&;")
    res = vc.check_functions(SETS["pg4"] / TYP, write(tmp_path, "a.v", v), tmp_path / "w")
    assert not res.ok and res.judged == 0 and "iverilog" in res.failures[0], res.summary()


def test_function_garbled_or_missing_files(views, tmp_path):
    cut = write(tmp_path, "cut.lib", views["pg4typ"][:len(views["pg4typ"]) // 2])
    vcut = write(tmp_path, "cut.v", views["pg4v"][:len(views["pg4v"]) // 2])
    for lib, v in ((cut, SETS["pg4"] / "rsm.v"), (tmp_path / "none.lib", SETS["pg4"] / "rsm.v"),
                   (SETS["pg4"] / TYP, vcut), (SETS["pg4"] / TYP, tmp_path / "none.v")):
        res = vc.check_functions(lib, v, tmp_path / "w")
        assert not res.ok and res.judged == 0 and len(res.failures) == 1, res.summary()


def test_function_liberty_text_with_no_cell(tmp_path):
    res = vc.check_functions(write(tmp_path, "a.lib", "library (x) {\n  time_unit : \"1ns\";\n}\n"),
                             SETS["cells"] / "rsm.v", tmp_path / "w")
    assert not res.ok and res.judged == 0


# ---- (b) planted faults ------------------------------------------------------

def liberty_value(lib_text: str, cell: str, rel: str, out: str, edge: str, slew: str, load: str) -> Fraction:
    """The value of the first timing group of rel under out at (slew, load), read here to damage a copy."""
    lib = vc.parse_liberty(lib_text)
    c = next(c for c in vc.cells(lib) if c.name == cell)
    pin = next(p for p in vc.pins(c) if p.name == out)
    tg = next(t for t in pin.sub("timing") if rel in vc.related_pins(t))
    t = vc.table(tg.sub(edge)[0], vc.templates(lib))
    return t.values[t.axes[0][1].index(Fraction(slew))][t.axes[1][1].index(Fraction(load))]


def test_specify_one_path_from_the_next_load_column(views, tmp_path):
    r = liberty_value(views["typ"], "rsm_aoi21_hs2_x1", "A2", "Y", "cell_rise", "0.0966", "0.039")
    f = liberty_value(views["typ"], "rsm_aoi21_hs2_x1", "A2", "Y", "cell_fall", "0.0966", "0.039")
    v = edit_module(views["v"], "rsm_aoi21_hs2_x1", lambda m: re.sub(
        r"\(A2 -=> Y\) = \([^)]*\);", f"(A2 -=> Y) = ({float(r):.4f}, {float(f):.4f});", m))
    assert v != views["v"]
    res = vc.check_specify(write(tmp_path, "a.v", v), SETS["cells"] / TYP)
    assert len(res.failures) == 1 and res.failures[0].startswith("rsm_aoi21_hs2_x1 (A2 -=> Y)"), res.summary()
    assert "rise" in res.failures[0] and "fall" in res.failures[0]


def test_specify_every_path_from_the_next_load_column(views, tmp_path):
    """The writer taking every delay at 0.039 pF instead of 0.0234 pF: every path fails."""
    lib = vc.parse_liberty(views["typ"])
    temps = vc.templates(lib)
    first = {}
    for c in vc.cells(lib):
        for pin in vc.pins(c):
            for tg in pin.sub("timing"):
                for rel in vc.related_pins(tg):
                    first.setdefault((c.name, rel, pin.name), tg)
    out, n = [], 0
    cell = None
    for line in views["v"].splitlines():
        m = re.match(r"module (\w+) ", line)
        cell = m.group(1) if m else cell
        p = re.match(r"(\s*)\((\w+) ([+-]?)=> (\w+)\) = \(", line)
        if p:
            tg = first[(cell, p.group(2), p.group(4))]
            vals = []
            for edge in ("cell_rise", "cell_fall"):
                t = vc.table(tg.sub(edge)[0], temps)
                vals.append(float(t.values[1][2]))
            line = f"{p.group(1)}({p.group(2)} {p.group(3)}=> {p.group(4)}) = ({vals[0]:.4f}, {vals[1]:.4f});"
            n += 1
        out.append(line)
    res = vc.check_specify(write(tmp_path, "a.v", "\n".join(out) + "\n"), SETS["cells"] / TYP)
    assert n > 300 and len(res.failures) == n, res.summary()


def test_specify_path_from_a_later_state(views, tmp_path):
    """rsm_aoi21_hs2_x1 B1 -> Y has one group per sensitising side state: its path taken from the
    second group's values instead of the first's fails (that path alone)."""
    lib = vc.parse_liberty(views["typ"])
    cell = next(c for c in vc.cells(lib) if c.name == "rsm_aoi21_hs2_x1")
    y = next(p for p in vc.pins(cell) if p.name == "Y")
    groups = [t for t in y.sub("timing") if vc.related_pins(t) == ["B1"]]
    assert len(groups) >= 2 and all(t.attr("when") for t in groups), "the typ Liberty has one group per state"
    vals = [[vc.table(t.sub(e)[0], vc.templates(lib)).values[1][1] for e in ("cell_rise", "cell_fall")]
            for t in groups]
    assert [f"{float(x):.4f}" for x in vals[0]] != [f"{float(x):.4f}" for x in vals[1]]
    v = edit_module(views["v"], "rsm_aoi21_hs2_x1", lambda m: re.sub(
        r"\(B1 -=> Y\) = \([^)]*\);", f"(B1 -=> Y) = ({float(vals[1][0]):.4f}, {float(vals[1][1]):.4f});", m))
    res = vc.check_specify(write(tmp_path, "a.v", v), SETS["cells"] / TYP)
    assert len(res.failures) == 1 and res.failures[0].startswith("rsm_aoi21_hs2_x1 (B1 -=> Y)"), res.summary()


def test_specify_rise_and_fall_swapped_in_one_path(views, tmp_path):
    where = module_span(views["pg4v"], "rsm_pg4_hs3_x1")
    m = re.search(r"\(P2N -=> G\) = \(([\d.]+), ([\d.]+)\);", views["pg4v"][slice(*where)])
    assert m.group(1) != m.group(2)
    v = edit(views["pg4v"], where, m.group(0), f"(P2N -=> G) = ({m.group(2)}, {m.group(1)});")
    res = vc.check_specify(write(tmp_path, "a.v", v), SETS["pg4"] / TYP)
    assert len(res.failures) == 1 and res.failures[0].startswith("rsm_pg4_hs3_x1 (P2N -=> G)"), res.summary()


@pytest.mark.parametrize("old,new", [("(G3 -=> GN)", "(G3 +=> GN)"), ("(G3 -=> GN)", "(G3 => GN)")])
def test_specify_polarity_flipped_in_one_path(views, tmp_path, old, new):
    v = edit(views["pg4v"], module_span(views["pg4v"], "rsm_pg4_ls2_x1"), old, new)
    res = vc.check_specify(write(tmp_path, "a.v", v), SETS["pg4"] / TYP)
    assert len(res.failures) == 1 and "sign" in res.failures[0] and \
        res.failures[0].startswith(f"rsm_pg4_ls2_x1 {new}"), res.summary()


def path_line(v: str, mod: str, rel: str, out: str) -> str:
    return re.search(r"\n    \(%s -=> %s\)[^\n]*" % (rel, out), v[slice(*module_span(v, mod))]).group(0)


def test_specify_path_missing(views, tmp_path):
    v = edit(views["pg4v"], module_span(views["pg4v"], "rsm_pg4_ls3_x1"),
             path_line(views["pg4v"], "rsm_pg4_ls3_x1", "P0", "PN"), "")
    res = vc.check_specify(write(tmp_path, "a.v", v), SETS["pg4"] / TYP)
    assert res.failures == ["rsm_pg4_ls3_x1 (P0 => PN): 0 Verilog paths for one Liberty arc"], res.summary()


def test_specify_path_twice_or_with_no_arc(views, tmp_path):
    where = module_span(views["pg4v"], "rsm_pg4_ls3_x1")
    line = path_line(views["pg4v"], "rsm_pg4_ls3_x1", "P0", "PN")
    v = edit(views["pg4v"], where, line, line + line)
    res = vc.check_specify(write(tmp_path, "a.v", v), SETS["pg4"] / TYP)
    assert res.failures == ["rsm_pg4_ls3_x1 (P0 => PN): 2 Verilog paths for one Liberty arc"], res.summary()
    v = edit(views["pg4v"], where, line, line + line.replace("(P0 -=> PN)", "(G0 -=> PN)"))
    res = vc.check_specify(write(tmp_path, "b.v", v), SETS["pg4"] / TYP)
    assert res.failures == ["rsm_pg4_ls3_x1 (G0 => PN): a Verilog path with no Liberty timing group"], \
        res.summary()


def test_specify_unparsed_path(views, tmp_path):
    v = edit(views["pg4v"], module_span(views["pg4v"], "rsm_pg4_ls2_x1"), "(G3 -=> GN) = (", "(G3 *> GN) = (")
    res = vc.check_specify(write(tmp_path, "a.v", v), SETS["pg4"] / TYP)
    assert not res.ok and res.judged == 0 and "unparsed specify" in res.failures[0], res.summary()


def pin_span(lib: str, cell: str, pin: str) -> tuple[int, int]:
    """From the pin's head to the end of its cell."""
    i, j = cell_span(lib, cell)
    k = lib.index(f"\n    pin ({pin}) {{", i, j)
    return k, j


def test_specify_timing_sense_against_the_function(views, tmp_path):
    """A group's timing_sense (and the path's sign with it) that is not its function's unateness."""
    lib = edit(views["pg4typ"], pin_span(views["pg4typ"], "rsm_pg4_hs2_x1", "P"),
               'related_pin : "P3N";\n        timing_sense : negative_unate;',
               'related_pin : "P3N";\n        timing_sense : positive_unate;')
    v = edit(views["pg4v"], module_span(views["pg4v"], "rsm_pg4_hs2_x1"), "(P3N -=> P)", "(P3N +=> P)")
    res = vc.check_specify(write(tmp_path, "a.v", v), write(tmp_path, "a.lib", lib))
    assert len(res.failures) == 1 and \
        res.failures[0].startswith("rsm_pg4_hs2_x1 P3N->P: timing_sense positive_unate"), res.summary()


def test_specify_input_without_timing_group(views, tmp_path):
    """An input the function depends on with no timing group (and no path) fails."""
    where = pin_span(views["pg4typ"], "rsm_pg4_ls3_x1", "PN")
    m = re.search(r'\n      timing \(\) \{\n        related_pin : "P0";.*?\n      \}(?=\n)',
                  views["pg4typ"][slice(*where)], re.S)
    lib = edit(views["pg4typ"], where, m.group(0), "")
    v = edit(views["pg4v"], module_span(views["pg4v"], "rsm_pg4_ls3_x1"),
             path_line(views["pg4v"], "rsm_pg4_ls3_x1", "P0", "PN"), "")
    res = vc.check_specify(write(tmp_path, "a.v", v), write(tmp_path, "a.lib", lib))
    assert res.failures == ["rsm_pg4_ls3_x1 PN: no timing group for input P0, on which its function depends"], \
        res.summary()


def test_specify_garbled_or_missing_files(views, tmp_path):
    cut = write(tmp_path, "cut.lib", views["pg4typ"][:len(views["pg4typ"]) // 3])
    vcut = write(tmp_path, "cut.v", views["pg4v"].replace("endmodule", "", 1))
    for v, lib in ((SETS["pg4"] / "rsm.v", cut), (SETS["pg4"] / "rsm.v", tmp_path / "none.lib"),
                   (vcut, SETS["pg4"] / TYP), (tmp_path / "none.v", SETS["pg4"] / TYP)):
        res = vc.check_specify(v, lib)
        assert not res.ok and res.judged == 0 and len(res.failures) == 1, res.summary()


# Small texts for the exact cases: a library with one 3 x 3 template whose (2nd, 2nd) point is
# the specify point, an aoi21 with one group per side state for B1 (the new format).

MINI_HEAD = """library (mini) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
%(defaults)s
  lu_table_template (T3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("%(index_1)s");
    index_2 ("%(index_2)s");
  }
"""


def mini_lib(cells: str, defaults: str = "  default_max_transition : 2.0;\n  default_max_capacitance : 0.3;",
             index_1: str = "0.0186, 0.0966, 0.174", index_2: str = "0.001, 0.0234, 0.039") -> str:
    return MINI_HEAD % {"defaults": defaults, "index_1": index_1, "index_2": index_2} + cells + "}\n"


def table3(name: str, mid: str, other: str = "0.5") -> str:
    """A 3 x 3 table `name` (T3) with `mid` at the (2nd, 2nd) point and `other` elsewhere."""
    rows = [", ".join(mid if (a, b) == (1, 1) else other for b in range(3)) for a in range(3)]
    return f"        {name} (T3) {{\n          values (" + ", ".join(f'"{r}"' for r in rows) + ");\n        }\n"


def aoi21_group(rel: str, rise: str, fall: str, when: str | None = None, sense: str = "negative_unate") -> str:
    w = f'        when : "{when}";\n' if when else ""
    return (f'      timing () {{\n        related_pin : "{rel}";\n        timing_sense : {sense};\n'
            f'        timing_type : combinational;\n{w}' + table3("cell_rise", rise) +
            table3("rise_transition", "0.3") + table3("cell_fall", fall) + table3("fall_transition", "0.3") +
            "      }\n")


def aoi21_cell(b1_groups: str, extra_y: str = "") -> str:
    pins = "".join(f'    pin ({p}) {{\n      direction : "input";\n    }}\n' for p in ("A1", "A2", "B1"))
    return ("  cell (m_aoi21) {\n" + pins + '    pin (Y) {\n      direction : "output";\n'
            '      function : "!((A1*A2)+B1)";\n' + extra_y +
            aoi21_group("A1", "0.2", "0.3", "A2&!B1") + aoi21_group("A2", "0.21", "0.31", "A1&!B1") +
            b1_groups + "    }\n  }\n")


def aoi21_module(b1: str, sign: str = "-") -> str:
    return ("`timescale 1ns/1ps\nmodule m_aoi21 (Y, A1, A2, B1, VDD, VSS);\n  output Y;\n  input A1;\n"
            "  input A2;\n  input B1;\n  inout VDD, VSS;\n  assign Y = ~((A1&A2)|B1);\n  specify\n"
            f"    (A1 {sign}=> Y) = (0.2000, 0.3000);\n    (A2 -=> Y) = (0.2100, 0.3100);\n"
            f"    (B1 -=> Y) = ({b1});\n  endspecify\nendmodule\n")


B1_STATES = ("!A1&!A2", "!A1&A2", "A1&!A2")


@pytest.mark.parametrize("first,second", [(("0.15", "0.25"), ("0.19", "0.27")), (("0.19", "0.27"), ("0.15", "0.25"))])
def test_specify_takes_the_first_state_of_several(tmp_path, first, second):
    """With one group per side state, the path is the first group's, be it the faster or the slower."""
    groups = aoi21_group("B1", *first, B1_STATES[0]) + aoi21_group("B1", *second, B1_STATES[1]) + \
        aoi21_group("B1", "0.17", "0.26", B1_STATES[2])
    lib = write(tmp_path, "m.lib", mini_lib(aoi21_cell(groups)))
    good = vc.check_specify(write(tmp_path, "good.v", aoi21_module(f"{first[0]}00, {first[1]}00")), lib)
    assert good.ok and good.judged == 3 + 5, good.summary()
    bad = vc.check_specify(write(tmp_path, "bad.v", aoi21_module(f"{second[0]}00, {second[1]}00")), lib)
    assert len(bad.failures) == 1 and bad.failures[0].startswith("m_aoi21 (B1 -=> Y)"), bad.summary()


@pytest.mark.parametrize("edge,liberty,ok", [
    ("rise", "0.150059", True), ("rise", "0.150061", False), ("rise", "0.149941", True), ("rise", "0.149939", False),
    ("fall", "0.250059", True), ("fall", "0.250061", False), ("fall", "0.249941", True), ("fall", "0.249939", False)])
def test_specify_tolerance_either_side(tmp_path, edge, liberty, ok):
    """The path prints 4 decimals: within 6e-5 ns of the Liberty it passes, beyond it fails, above and below."""
    rise, fall = (liberty, "0.25") if edge == "rise" else ("0.15", liberty)
    groups = aoi21_group("B1", rise, fall, B1_STATES[0]) + aoi21_group("B1", "0.4", "0.4", B1_STATES[1]) + \
        aoi21_group("B1", "0.4", "0.4", B1_STATES[2])
    res = vc.check_specify(write(tmp_path, "m.v", aoi21_module("0.1500, 0.2500")),
                           write(tmp_path, "m.lib", mini_lib(aoi21_cell(groups))))
    assert res.ok is ok, res.summary()
    if not ok:
        assert len(res.failures) == 1 and f"{edge} 0." in res.failures[0]


def test_specify_state_that_does_not_sensitise(tmp_path):
    """A group whose `when` holds the output still (A1&A2: Y stays 0) fails; so does a `when` naming
    its own related pin."""
    groups = aoi21_group("B1", "0.15", "0.25", "A1&A2")
    res = vc.check_specify(write(tmp_path, "m.v", aoi21_module("0.1500, 0.2500")),
                           write(tmp_path, "m.lib", mini_lib(aoi21_cell(groups))))
    assert len(res.failures) == 1 and "does not move with B1" in res.failures[0], res.summary()
    groups = aoi21_group("B1", "0.15", "0.25", "!A1&!B1")
    res = vc.check_specify(write(tmp_path, "m.v", aoi21_module("0.1500, 0.2500")),
                           write(tmp_path, "n.lib", mini_lib(aoi21_cell(groups))))
    assert len(res.failures) == 1 and "names the related pin" in res.failures[0], res.summary()


def test_specify_sense_by_state(tmp_path):
    """The unateness is judged in the group's state: an XOR is positive in A when B=0, negative when B=1."""
    def xor_cell(s0, s1):
        pins = "".join(f'    pin ({p}) {{\n      direction : "input";\n    }}\n' for p in ("A", "B"))
        g = ""
        for rel, side, sense in (("A", "!B", s0), ("A", "B", s1), ("B", "!A", "positive_unate"),
                                 ("B", "A", "negative_unate")):
            g += (f'      timing () {{\n        related_pin : "{rel}";\n        timing_sense : {sense};\n'
                  f'        when : "{side}";\n' + table3("cell_rise", "0.1") + table3("cell_fall", "0.2") +
                  "      }\n")
        return ("  cell (m_xor) {\n" + pins + '    pin (Y) {\n      direction : "output";\n'
                '      function : "A^B";\n' + g + "    }\n  }\n")
    v = ("module m_xor (Y, A, B, VDD, VSS);\n  output Y;\n  input A;\n  input B;\n  inout VDD, VSS;\n"
         "  assign Y = A^B;\n  specify\n    (A +=> Y) = (0.1000, 0.2000);\n"
         "    (B +=> Y) = (0.1000, 0.2000);\n  endspecify\nendmodule\n")
    good = vc.check_specify(write(tmp_path, "x.v", v),
                            write(tmp_path, "x.lib", mini_lib(xor_cell("positive_unate", "negative_unate"))))
    assert good.ok, good.summary()
    bad = vc.check_specify(write(tmp_path, "x.v", v),
                           write(tmp_path, "y.lib", mini_lib(xor_cell("positive_unate", "positive_unate"))))
    assert len(bad.failures) == 1 and "when 'B': timing_sense positive_unate" in bad.failures[0], bad.summary()
    fn = vc.check_functions(tmp_path / "x.lib", tmp_path / "x.v", tmp_path / "w")
    assert fn.ok and fn.judged == 1, fn.summary()


def test_specify_point_missing_from_the_index(tmp_path):
    groups = aoi21_group("B1", "0.15", "0.25")
    res = vc.check_specify(write(tmp_path, "m.v", aoi21_module("0.1500, 0.2500")),
                           write(tmp_path, "m.lib", mini_lib(aoi21_cell(groups), index_2="0.001, 0.0235, 0.039")))
    assert not res.ok and all("no index point" in f for f in res.failures), res.summary()


# ---- (c) planted faults ------------------------------------------------------

# A 3 x 3 output transition table (input slew 0.1, 1.0, 2.0 ns; load 0.01, 0.1, 0.3 pF).  At
# slew 2.0 the transition reaches 2.0 ns at 0.225 pF (1.0 + 1.6 x (0.225 - 0.1) / 0.2); at
# 0.3 pF it reaches 2.0 ns at input slew 1.4 ns (1.6 + 1.0 x (1.4 - 1.0)).
RISE = ("0.2, 0.6, 1.2", "0.3, 0.8, 1.6", "0.4, 1.0, 2.6")
FALL = ("0.1, 0.2, 0.3", "0.1, 0.2, 0.3", "0.1, 0.2, 0.3")
LIMIT_INDEX = {"index_1": "0.1, 1.0, 2.0", "index_2": "0.01, 0.1, 0.3"}


def tran(name: str, rows) -> str:
    return f"        {name} (T3) {{\n          values (" + ", ".join(f'"{r}"' for r in rows) + ");\n        }\n"


def inv_cell(name: str = "m_inv", y_extra: str = "", a_extra: str = "", rise=RISE, fall=FALL,
             first: str = "rise") -> str:
    tabs = tran("rise_transition", rise) + tran("fall_transition", fall)
    if first == "fall":
        tabs = tran("fall_transition", fall) + tran("rise_transition", rise)
    return (f"  cell ({name}) {{\n    pin (A) {{\n      direction : \"input\";\n{a_extra}    }}\n"
            f"    pin (Y) {{\n      direction : \"output\";\n      function : \"!A\";\n{y_extra}"
            f"      timing () {{\n        related_pin : \"A\";\n        timing_sense : negative_unate;\n"
            + tabs + "      }\n    }\n  }\n")


def limits(tmp_path: Path, cells: str, name: str = "m.lib", **kw) -> vc.Outcome:
    return vc.check_limits(write(tmp_path, name, mini_lib(cells, **{**LIMIT_INDEX, **kw})))


@pytest.mark.parametrize("cap,ok,side", [("0.225", True, None), ("0.2251", False, "above"),
                                         ("0.2249", False, "below"), ("0.3", False, "above"),
                                         ("0.1", False, "below")])
def test_limits_max_capacitance_either_side_of_the_crossing(tmp_path, cap, ok, side):
    """Interpolated at exactly max_capacitance: at the crossing (0.225 pF, on the 0.1 fF grid) passes,
    one step past fails from above; one step inside fails from below, since at 0.225 pF the worst
    transition is exactly 2.0 ns, not over max_transition (0.225 pF is the greatest load)."""
    res = limits(tmp_path, inv_cell(y_extra=f"      max_capacitance : {cap};\n"))
    assert res.judged == 1 and res.ok is ok, res.summary()
    if side == "above":
        assert len(res.failures) == 1 and "> max_transition" in res.failures[0], res.summary()
    if side == "below":
        assert len(res.failures) == 1 and "is not the greatest" in res.failures[0], res.summary()


@pytest.mark.parametrize("slew,ok", [("1.4", True), ("1.4001", False), ("1.3999", True), ("1.0", True),
                                     ("2.0", False)])
def test_limits_input_slew_bound_either_side(tmp_path, slew, ok):
    """Rows up to the related input's max_transition, interpolated at exactly it; the output's limit 2.0 ns."""
    res = limits(tmp_path, inv_cell(a_extra=f"      max_transition : {slew};\n"))
    assert res.judged == 1 and res.ok is ok, res.summary()


@pytest.mark.parametrize("limit,ok", [("2.6", True), ("2.6001", True), ("2.5999", False)])
def test_limits_output_max_transition_either_side(tmp_path, limit, ok):
    """The output's own max_transition against the worst value (2.6 ns at 2.0 ns, 0.3 pF)."""
    res = limits(tmp_path, inv_cell(y_extra=f"      max_transition : {limit};\n"))
    assert res.judged == 1 and res.ok is ok, res.summary()


@pytest.mark.parametrize("first", ["rise", "fall"])
@pytest.mark.parametrize("worst_in", ["rise", "fall"])
def test_limits_worst_of_rise_and_fall_in_either_order(tmp_path, first, worst_in):
    rise, fall = (RISE, FALL) if worst_in == "rise" else (FALL, RISE)
    res = limits(tmp_path, inv_cell(rise=rise, fall=fall, first=first))
    assert len(res.failures) == 1 and f"({worst_in}_transition of A" in res.failures[0] and \
        res.failures[0].startswith("m_inv Y: 2.6 ns"), res.summary()


@pytest.mark.parametrize("worst_first", [True, False])
def test_limits_worst_of_two_arcs_in_either_order(tmp_path, worst_first):
    def group(rel, rows):
        return (f"      timing () {{\n        related_pin : \"{rel}\";\n        timing_sense : negative_unate;\n"
                + tran("rise_transition", rows) + tran("fall_transition", FALL) + "      }\n")
    gs = [group("A", RISE), group("B", ("0.2, 0.6, 1.2",) * 3)]
    if not worst_first:
        gs.reverse()
    cell = ("  cell (m_nand2) {\n" + "".join(f"    pin ({p}) {{\n      direction : \"input\";\n    }}\n" for p in "AB")
            + "    pin (Y) {\n      direction : \"output\";\n      function : \"!(A*B)\";\n" + "".join(gs)
            + "    }\n  }\n")
    res = limits(tmp_path, cell)
    assert len(res.failures) == 1 and "rise_transition of A" in res.failures[0], res.summary()
    res = limits(tmp_path, cell.replace('function : "!(A*B)";', 'function : "!(A*B)";\n      max_capacitance : 0.225;'),
                 name="n.lib")
    assert res.ok, res.summary()


def test_limits_one_pin_of_several(tmp_path):
    good = "      max_capacitance : 0.225;\n"
    cells = inv_cell("m_inv1", good) + inv_cell("m_inv2", "      max_capacitance : 0.2251;\n") + \
        inv_cell("m_inv3", good)
    res = limits(tmp_path, cells)
    assert res.judged == 3 and len(res.failures) == 1 and res.failures[0].startswith("m_inv2 Y:"), res.summary()


def test_limits_defaults_and_their_absence(tmp_path):
    """The library's defaults stand in for a pin's own limits; with neither, the pin fails."""
    ok = limits(tmp_path, inv_cell(), defaults="  default_max_transition : 2.0;\n  default_max_capacitance : 0.225;")
    assert ok.ok, ok.summary()
    past = limits(tmp_path, inv_cell(), name="b.lib",
                  defaults="  default_max_transition : 2.0;\n  default_max_capacitance : 0.2251;")
    assert len(past.failures) == 1, past.summary()
    for d in ("  default_max_transition : 2.0;", "  default_max_capacitance : 0.2;"):
        res = limits(tmp_path, inv_cell(), name="c.lib", defaults=d)
        assert not res.ok, res.summary()


def test_limits_output_without_timing(tmp_path):
    """A constant output (a tie cell) has nothing to judge; any other output without timing fails."""
    tie = ('  cell (m_tie) {\n    pin (Y) {\n      direction : "output";\n      function : "1";\n    }\n  }\n')
    res = limits(tmp_path, inv_cell() + tie, defaults="  default_max_transition : 2.0;\n"
                 "  default_max_capacitance : 0.225;")
    assert res.ok and res.judged == 1 and res.notes, res.summary()
    a_pin = '    pin (A) {\n      direction : "input";\n    }\n'
    untimed = tie.replace('"1"', '"!A"').replace("    pin (Y)", a_pin + "    pin (Y)")
    res = limits(tmp_path, untimed, name="b.lib")
    assert not res.ok, res.summary()


def test_limits_committed_copy_one_pin_raised(tmp_path):
    """A copy of the typ Liberty with one output's max_capacitance raised far beyond its table:
    that pin (and no other) is added to what the original gives."""
    text = (SETS["cells"] / TYP).read_text()
    base = vc.check_limits(SETS["cells"] / TYP)
    over = {f.split(":")[0] for f in base.failures}
    cell = next(c for c in re.findall(r"\n  cell \((\w+)\)", text)
                if f"{c} Y" not in over and "pin (Y) {" in text[slice(*cell_span(text, c))])
    where = cell_span(text, cell)
    m = re.search(r"max_capacitance : [\d.]+;", text[slice(*where)])
    res = vc.check_limits(write(tmp_path, "a.lib", edit(text, where, m.group(0), "max_capacitance : 1.5;")))
    assert {f.split(":")[0] for f in res.failures} == over | {f"{cell} Y"}, res.summary()


def test_limits_garbled_or_missing_files(tmp_path):
    good = mini_lib(inv_cell(y_extra="      max_capacitance : 0.225;\n"), **LIMIT_INDEX)
    assert vc.check_limits(write(tmp_path, "good.lib", good)).ok
    for p in (write(tmp_path, "cut.lib", good[:len(good) // 2]), tmp_path / "none.lib",
              write(tmp_path, "nan.lib", good.replace('"0.4, 1.0, 2.6"', '"0.4, x, 2.6"')),
              write(tmp_path, "short.lib", good.replace('"0.4, 1.0, 2.6"', '"0.4, 1.0"')),
              write(tmp_path, "notemp.lib", good.replace("fall_transition (T3)", "fall_transition (T9)"))):
        res = vc.check_limits(p)
        assert not res.ok and len(res.failures) == 1, res.summary()


# ---- (c) from below: max_capacitance the greatest load -------------------------

# Output max_transition 2.0004 ns: at input slew 2.0 the rise transition crosses it at 0.22505 pF
# (1.0 + 1.6 x (0.22505 - 0.1) / 0.2), so on the writer's 0.1 fF grid the greatest load is 0.225 pF
# (2.0 ns there); at 0.2251 pF it is 2.0008 ns, at 0.2249 pF one step above is 0.225 pF, within.
OFF_GRID = "      max_transition : 2.0004;\n"


@pytest.mark.parametrize("cap,side", [("0.225", None), ("0.2251", "above"), ("0.2249", "below"),
                                      ("0.2", "below")])
def test_limits_greatest_load_off_the_grid(tmp_path, cap, side):
    res = limits(tmp_path, inv_cell(y_extra=OFF_GRID + f"      max_capacitance : {cap};\n"))
    assert res.judged == 1 and res.ok is (side is None), res.summary()
    if side == "above":
        assert res.failures == ["m_inv Y: 2.0008 ns > max_transition 2.0004 ns within max_capacitance 0.2251 pF "
                                "(rise_transition of A at line 25, slew 2 load 0.2251 (interpolated))"], res.summary()
    if side == "below":
        assert len(res.failures) == 1 and res.failures[0].startswith(
            f"m_inv Y: max_capacitance {float(cap):g} pF is not the greatest: within "
            f"{float(Fraction(cap) + Fraction('0.0001')):g} pF the worst transition is"), res.summary()


@pytest.mark.parametrize("cap,ok", [("0.3", True), ("0.2999", False), ("0.5", True)])
def test_limits_last_load_of_tables_that_never_cross(tmp_path, cap, ok):
    """Transitions that stay within max_transition over the whole table: max_capacitance at (or past)
    the tables' last load (0.3 pF) is the greatest the tables state; one step below it fails."""
    res = limits(tmp_path, inv_cell(rise=FALL, y_extra=f"      max_capacitance : {cap};\n"))
    assert res.judged == 1 and res.ok is ok, res.summary()
    if ok:
        assert any("the tables' last load 0.3 pF" in n for n in res.notes), res.notes
    else:
        assert "is not the greatest" in res.failures[0], res.summary()


@pytest.mark.parametrize("cap,side", [("225", None), ("225.1", "above"), ("224.9", "below")])
def test_limits_step_in_the_library_load_unit(tmp_path, cap, side):
    """The same cell with loads in fF (capacitive_load_unit (1,ff)): the step is 0.1 of the unit."""
    text = mini_lib(inv_cell(y_extra=OFF_GRID + f"      max_capacitance : {cap};\n"),
                    defaults="  default_max_transition : 2.0;\n  default_max_capacitance : 300;",
                    **{**LIMIT_INDEX, "index_2": "10, 100, 300"})
    text = text.replace("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,ff);")
    res = vc.check_limits(write(tmp_path, "ff.lib", text))
    assert res.judged == 1 and res.ok is (side is None), res.summary()
    if side == "below":
        assert "within 225 pF" in res.failures[0], res.summary()


@pytest.mark.parametrize("unit", ["", "  capacitive_load_unit (1,nf);\n", "  capacitive_load_unit (x,pf);\n"])
def test_limits_load_unit_missing_or_unread(tmp_path, unit):
    """Without a load unit it reads, the step is unknown: the check fails, judging nothing."""
    text = mini_lib(inv_cell(y_extra="      max_capacitance : 0.225;\n"), **LIMIT_INDEX)
    text = text.replace("  capacitive_load_unit (1,pf);\n", unit)
    res = vc.check_limits(write(tmp_path, "u.lib", text))
    assert not res.ok and res.judged == 0 and "capacitive_load_unit" in res.failures[0], res.summary()


def test_limits_one_output_of_several_from_below(tmp_path):
    cells = inv_cell("m_inv1", "      max_capacitance : 0.225;\n") + \
        inv_cell("m_inv2", "      max_capacitance : 0.2249;\n") + inv_cell("m_inv3", "      max_capacitance : 0.225;\n")
    res = limits(tmp_path, cells)
    assert res.judged == 3 and len(res.failures) == 1 and \
        res.failures[0].startswith("m_inv2 Y: max_capacitance 0.2249 pF is not the greatest"), res.summary()


STEP = Fraction("0.0001")


def maxcaps(text: str) -> dict[tuple[str, str], tuple[Fraction, Fraction]]:
    """(cell, output) -> (max_capacitance, its tables' last load) of a Liberty text."""
    lib = vc.parse_liberty(text)
    temps = vc.templates(lib)
    out = {}
    for c in vc.cells(lib):
        for p in vc.pins(c):
            if vc.direction(p) == "output":
                last = max(vc.table(g, temps).axes[1][1][-1] for tg in p.sub("timing") for g in tg.groups
                           if g.kind.endswith("_transition"))
                out[(c.name, p.name)] = (Fraction(p.attr("max_capacitance")), last)
    return out


def set_maxcap(text: str, cell: str, pin: str, value: Fraction) -> str:
    """`text` with the max_capacitance of `cell`'s output `pin` written as `value`."""
    i, j = pin_span(text, cell, pin)
    m = re.compile(r"max_capacitance : ([\d.]+);").search(text, i, j)
    return text[:m.start(1)] + f"{float(value):g}" + text[m.end(1):]


@pytest.mark.parametrize("cellset,corner", LIBERTY)
@pytest.mark.parametrize("move", ["lowered", "raised"])
def test_limits_committed_copy_one_output_one_step(cellset, corner, move, tmp_path):
    """A copy of a committed Liberty with one output's max_capacitance one 0.1 fF step below its value
    (it is no longer the greatest) or above it (a transition then exceeds max_transition): that
    output alone fails, on the side moved.  The committed value (the one just inside) passes."""
    text = (SETS[cellset] / corner).read_text()
    caps = maxcaps(text)
    (cell, pin), (cap, _last) = next((k, v) for k, v in sorted(caps.items()) if v[0] < v[1])
    new = cap - STEP if move == "lowered" else cap + STEP
    res = vc.check_limits(write(tmp_path, "a.lib", set_maxcap(text, cell, pin, new)))
    assert res.judged == len(caps) and len(res.failures) == 1, res.summary()
    assert res.failures[0].startswith(f"{cell} {pin}: " + ("max_capacitance " if move == "lowered" else "")), \
        res.summary()
    assert ("is not the greatest" in res.failures[0]) is (move == "lowered"), res.summary()


@pytest.mark.parametrize("corner", [TYP, SLOW])
def test_limits_committed_copy_output_at_the_last_load_lowered(corner, tmp_path):
    """An output whose max_capacitance is the tables' last load (0.3 pF) written one step lower fails."""
    text = (SETS["cells"] / corner).read_text()
    caps = maxcaps(text)
    (cell, pin), (cap, last) = next((k, v) for k, v in sorted(caps.items()) if v[0] == v[1])
    res = vc.check_limits(write(tmp_path, "a.lib", set_maxcap(text, cell, pin, cap - STEP)))
    assert len(res.failures) == 1 and res.failures[0].startswith(
        f"{cell} {pin}: max_capacitance 0.2999 pF is not the greatest"), res.summary()


def greatest_load(tables: list[vc.Table], limit: Fraction) -> Fraction:
    """The writer's definition, computed here to damage copies: the least crossing of `limit` over
    every row with input slew <= `limit`, linear between loads, rounded down to 0.1 fF; the last load
    where no row crosses."""
    loads = tables[0].axes[1][1]
    bound = loads[-1]
    for t in tables:
        assert [a[0] for a in t.axes] == [vc.SLEW_VARIABLE, vc.LOAD_VARIABLE] and t.axes[1][1] == loads
        for s, row in zip(t.axes[0][1], t.values):
            if s > limit:
                continue
            assert row[0] <= limit
            for j in range(len(loads) - 1):
                if row[j + 1] > limit >= row[j]:
                    bound = min(bound, loads[j] + (limit - row[j]) / (row[j + 1] - row[j]) * (loads[j + 1] - loads[j]))
                    break
    return Fraction(math.floor(bound / STEP)) * STEP if bound < loads[-1] else loads[-1]


def rewritten_maxcaps(text: str, limit: Fraction, first_state_only: bool) -> tuple[str, set[str]]:
    """The text with every output's max_capacitance as a faulty writer computes it (against `limit`,
    or from each arc's first group alone), and the outputs whose value that changes."""
    lib = vc.parse_liberty(text)
    temps = vc.templates(lib)
    changed = set()
    for c in vc.cells(lib):
        for p in vc.pins(c):
            if vc.direction(p) != "output":
                continue
            seen, tabs = set(), []
            for tg in p.sub("timing"):
                rel = tg.attr("related_pin")
                if first_state_only and rel in seen:
                    continue
                seen.add(rel)
                tabs += [vc.table(g, temps) for g in tg.groups if g.kind.endswith("_transition")]
            new = greatest_load(tabs, limit)
            if new != Fraction(p.attr("max_capacitance")):
                changed.add(f"{c.name} {p.name}")
                text = set_maxcap(text, c.name, p.name, new)
    return text, changed


@pytest.mark.parametrize("cellset,corner", LIBERTY)
def test_limits_writer_bound_against_the_next_to_last_slew(cellset, corner, tmp_path):
    """A writer that bounds too low: each output's bound computed against 1.263 ns (the next-to-last slew index)
    instead of max_transition; about half the greatest load (typ: 126 of 136 outputs change, slow all
    136).  Every output it changes fails from below."""
    text, changed = rewritten_maxcaps((SETS[cellset] / corner).read_text(), Fraction("1.263"), False)
    res = vc.check_limits(write(tmp_path, "a.lib", text))
    assert len(changed) >= 0.9 * res.judged and over(res) == changed, res.summary()
    assert all("is not the greatest" in f for f in res.failures), res.summary()


@pytest.mark.parametrize("cellset,corner", LIBERTY)
def test_limits_writer_bound_from_the_first_side_state_only(cellset, corner, tmp_path):
    """A writer that bounds each output by each arc's first side state only: a bound too large where a
    later state's transition is slower (typ: 15 of 136 outputs, slow 28; pg4 1 and 2 of 8).  Every
    output it changes fails from above."""
    text, changed = rewritten_maxcaps((SETS[cellset] / corner).read_text(), Fraction("2.5074"), True)
    res = vc.check_limits(write(tmp_path, "a.lib", text))
    assert over(res) == changed, res.summary()
    assert changed and all("> max_transition" in f for f in res.failures), res.summary()


# ---- the kit's Liberty files -------------------------------------------------

# The kit's own sg13g2_stdcell Liberty files hold output transitions beyond their max_transition
# (2.5074 ns) within their own limits: with the input slew at 2.5074 ns (the last row, within the
# inputs' max_transition) and the load at the output's max_capacitance (sg13g2_nor2_1 Y in the typ
# file: 2.60487 ns from A, 2.6959 ns from B at 2.5074 ns / 0.3 pF; sg13g2_a21oi_1 Y: 2.71644 ns).
# Every one of them only in that last row.  These are the outputs over, with 81 outputs judged
# per file (the tie cells' two constant outputs and sg13g2_sighold's inout untimed).
KIT_TYP_OVER = {
    "sg13g2_a21oi_1 Y", "sg13g2_a21oi_2 Y", "sg13g2_a221oi_1 Y", "sg13g2_a22oi_1 Y", "sg13g2_ebufn_2 Z",
    "sg13g2_ebufn_4 Z", "sg13g2_ebufn_8 Z", "sg13g2_einvn_2 Z", "sg13g2_einvn_4 Z", "sg13g2_einvn_8 Z",
    "sg13g2_nand3_1 Y", "sg13g2_nand3b_1 Y", "sg13g2_nand4_1 Y", "sg13g2_nor2_1 Y", "sg13g2_nor2b_1 Y",
    "sg13g2_nor2b_2 Y", "sg13g2_nor3_1 Y", "sg13g2_nor3_2 Y", "sg13g2_nor4_1 Y", "sg13g2_nor4_2 Y",
    "sg13g2_o21ai_1 Y", "sg13g2_xnor2_1 Y", "sg13g2_xor2_1 X"}
KIT_OVER = {"typ_1p20V_25C": KIT_TYP_OVER,
            "slow_1p08V_125C": KIT_TYP_OVER | {"sg13g2_nand2_1 Y", "sg13g2_nand2_2 Y", "sg13g2_nand2b_1 Y",
                                               "sg13g2_nand2b_2 Y"}}


def over(res: vc.Outcome) -> set[str]:
    return {f.split(":")[0] for f in res.failures}


@pytest.mark.parametrize("corner", KIT_CORNERS)
def test_limits_on_the_kit_liberty(corner):
    """The kit's own typ and slow Liberty files, read whole: exactly the outputs over that its
    tables show, each in the last input-slew row (the bound itself)."""
    res = vc.check_limits(kit_liberty(corner))
    assert res.judged == 81 and over(res) == KIT_OVER[corner], res.summary()
    assert all(", slew 2.5074 load " in f for f in res.failures), res.summary()
    assert sorted(n.split(":")[0] for n in res.notes if "no timing" in n) == \
        ["sg13g2_sighold SH", "sg13g2_tiehi L_HI", "sg13g2_tielo L_LO"]
    # from below: every output that passes from above has max_capacitance at its tables' last load
    assert len([n for n in res.notes if "the tables' last load" in n]) == 81 - len(KIT_OVER[corner]), res.notes
    nor2 = next(f for f in res.failures if f.startswith("sg13g2_nor2_1 Y:"))
    if corner == "typ_1p20V_25C":
        assert nor2.startswith("sg13g2_nor2_1 Y: 2.6959 ns > max_transition 2.5074 ns within max_capacitance 0.3 pF "
                               "(rise_transition of B ")


def kit_pin_span(text: str, cell: str, pin: str) -> tuple[int, int]:
    i, j = span(text, f"\n  cell ({cell}) {{", "\n  cell (")
    k = text.index(f"\n    pin ({pin}) {{", i, j)
    return k, j


def test_limits_kit_copy_one_pin_raised_one_lowered(tmp_path):
    """A copy of the kit's typ Liberty: sg13g2_inv_1 Y's max_capacitance raised to 1.0 pF (beyond its
    table) adds that pin; the rest stay."""
    text = kit_liberty("typ_1p20V_25C").read_text()
    raised = edit(text, kit_pin_span(text, "sg13g2_inv_1", "Y"), "max_capacitance : 0.3;", "max_capacitance : 1.0;")
    res = vc.check_limits(write(tmp_path, "raised.lib", raised))
    assert res.judged == 81 and over(res) == KIT_TYP_OVER | {"sg13g2_inv_1 Y"}, res.summary()


@pytest.mark.parametrize("cap,side", [("0.2732", None), ("0.2733", "above"), ("0.2731", "below"), ("0.1", "below")])
def test_limits_kit_copy_nor2_lowered(tmp_path, cap, side):
    """sg13g2_nor2_1 Y in a copy of the kit's typ Liberty, its max_capacitance lowered from 0.3 pF: its
    transitions (rise from B at the 2.5074 ns row) stay within 2.5074 ns up to 0.2732 pF (2.50704 ns) and
    exceed it at 0.2733 pF (2.50775 ns).  At 0.2732 pF the pin leaves the list of the outputs over; one
    0.1 fF step above fails from above, one step below (or 0.1 pF) fails from below; the rest stay."""
    text = kit_liberty("typ_1p20V_25C").read_text()
    lowered = edit(text, kit_pin_span(text, "sg13g2_nor2_1", "Y"), "max_capacitance : 0.3;",
                   f"max_capacitance : {cap};")
    res = vc.check_limits(write(tmp_path, "lowered.lib", lowered))
    want = KIT_TYP_OVER - {"sg13g2_nor2_1 Y"} if side is None else KIT_TYP_OVER
    assert res.judged == 81 and over(res) == want, res.summary()
    nor2 = [f for f in res.failures if f.startswith("sg13g2_nor2_1 Y:")]
    if side == "above":
        assert "2.507745" in nor2[0] and "> max_transition 2.5074 ns" in nor2[0], nor2
    if side == "below":
        assert "is not the greatest" in nor2[0], nor2


# ---- (d) sdf_cond against when -----------------------------------------------

@pytest.mark.parametrize("cellset,corner", LIBERTY)
def test_sdf_cond_of_committed_liberty(cellset, corner):
    """(d) every timing group's sdf_cond names its when's state; groups without when have none."""
    text = (SETS[cellset] / corner).read_text()
    res = vc.check_conditions(SETS[cellset] / corner)
    assert res.ok, res.summary()
    assert res.judged == text.count("timing () {")
    assert res.notes == [f"{res.judged} timing groups, {text.count('sdf_cond :')} with when"]
    assert text.count("sdf_cond :") > 300


def group_span(lib: str, cell: str, rel: str, when: str) -> tuple[int, int]:
    """The timing group of `cell` related to `rel` in state `when` (exactly one)."""
    i, j = cell_span(lib, cell)
    heads = [m.start() for m in re.finditer(r"\n      timing \(\) \{\n        related_pin : \"%s\";" % rel, lib[i:j])]
    hits = [i + h for h in heads if f'when : "{when}";' in lib[i + h:lib.index("\n      }", i + h)]]
    assert len(hits) == 1, hits
    return hits[0], lib.index("\n      }", hits[0])


def test_sdf_cond_one_level_flipped(views, tmp_path):
    """The case's copy: rsm_aoi21_hs2_x1 B1 when "!A1&A2" given sdf_cond "A1 == 1'b0 && A2 == 1'b0"."""
    lib = edit(views["typ"], group_span(views["typ"], "rsm_aoi21_hs2_x1", "B1", "!A1&A2"),
               "sdf_cond : \"A1 == 1'b0 && A2 == 1'b1\";", "sdf_cond : \"A1 == 1'b0 && A2 == 1'b0\";")
    res = vc.check_conditions(write(tmp_path, "a.lib", lib))
    assert len(res.failures) == 1 and res.failures[0].startswith("rsm_aoi21_hs2_x1 B1->Y at line ") and \
        "when '!A1&A2' (A1=0 A2=1)" in res.failures[0] and "differs in A2" in res.failures[0], res.summary()
    assert res.judged == views["typ"].count("timing () {")


def test_sdf_cond_one_level_flipped_in_pg4(views, tmp_path):
    text = views["pg4typ"]
    i, j = cell_span(text, "rsm_pg4_hs3_x1")
    m = re.search(r"sdf_cond : \"([^\"]*1'b1[^\"]*)\";", text[i:j])
    k = i + m.start(1) + m.group(1).index("1'b1")
    lib = text[:k] + "1'b0" + text[k + 4:]
    res = vc.check_conditions(write(tmp_path, "a.lib", lib))
    assert len(res.failures) == 1 and res.failures[0].startswith("rsm_pg4_hs3_x1 "), res.summary()


def first_state_conditions(text: str) -> tuple[str, int]:
    """A writer of stale conditions: every timing group of an arc given the sdf_cond of the arc's first group (its
    when, comment and tables left right); with the number of groups whose sdf_cond that changes."""
    out, first, changed = [], {}, 0
    cell = pin = rel = None
    for line in text.split("\n"):
        m = re.match(r"  cell \((\w+)\) \{$", line) or re.match(r"    pin \((\w+)\) \{$", line)
        if m and line.startswith("  cell"):
            cell = m.group(1)
        elif m:
            pin = m.group(1)
        r = re.match(r'        related_pin : "(\w+)";$', line)
        rel = r.group(1) if r else rel
        s = re.match(r'(        sdf_cond : )"([^"]*)";$', line)
        if s:
            want = first.setdefault((cell, pin, rel), s.group(2))
            if want != s.group(2):
                changed += 1
                line = f'{s.group(1)}"{want}";'
        out.append(line)
    return "\n".join(out), changed


@pytest.mark.parametrize("cellset,corner", LIBERTY)
def test_sdf_cond_of_the_arcs_first_state_everywhere(cellset, corner, tmp_path):
    """Every group of a multi-state arc given the arc's first sdf_cond: each group it changes fails (232
    groups a corner in lib/), and no other."""
    text, changed = first_state_conditions((SETS[cellset] / corner).read_text())
    res = vc.check_conditions(write(tmp_path, "a.lib", text))
    assert changed > 200 and len(res.failures) == changed, res.summary()
    assert all("names another state" in f for f in res.failures)


def test_sdf_cond_added_to_a_group_without_when(views, tmp_path):
    text = views["typ"]
    where = pin_span(text, "rsm_nand2_ls2_x1", "Y")
    head = '        related_pin : "A";\n        timing_sense : negative_unate;\n'
    lib = edit(text, where, head, head + "        sdf_cond : \"B == 1'b1\";\n")
    res = vc.check_conditions(write(tmp_path, "a.lib", lib))
    assert len(res.failures) == 1 and res.failures[0].startswith("rsm_nand2_ls2_x1 A->Y at line ") and \
        "sdf_cond \"B == 1'b1\" in a group without when" in res.failures[0], res.summary()


def test_sdf_cond_removed_from_one_group(views, tmp_path):
    lib = edit(views["slow"], group_span(views["slow"], "rsm_aoi21_hs2_x1", "B1", "A1&!A2"),
               "        sdf_cond : \"A1 == 1'b1 && A2 == 1'b0\";\n", "")
    res = vc.check_conditions(write(tmp_path, "a.lib", lib))
    assert len(res.failures) == 1 and res.failures[0].endswith("when 'A1&!A2': no sdf_cond"), res.summary()


@pytest.mark.parametrize("cond", ["A1 == 1'b0 & A2 == 1'b1", "A1 == 0 && A2 == 1'b1", "A1 == 1'b0 &&",
                                  "A1 == 1'b0 || A2 == 1'b1", "A1 == 1'b0 && A1 == 1'b0 && A2 == 1'b1",
                                  "(A1 == 1'b0 && A2 == 1'b1", "", "!A1 && A2"])
def test_sdf_cond_unparsable_fails(views, tmp_path, cond):
    """An sdf_cond the reader cannot read fails (it is never taken as agreeing)."""
    lib = edit(views["typ"], group_span(views["typ"], "rsm_aoi21_hs2_x1", "B1", "!A1&A2"),
               "sdf_cond : \"A1 == 1'b0 && A2 == 1'b1\";", f'sdf_cond : "{cond}";')
    res = vc.check_conditions(write(tmp_path, "a.lib", lib))
    assert len(res.failures) == 1 and res.failures[0].startswith("rsm_aoi21_hs2_x1 Y timing group at line ") and \
        "sdf_cond" in res.failures[0], res.summary()


@pytest.mark.parametrize("cond,ok", [("A2 == 1'b1 && A1 == 1'b0", True), ("  A1==1'b0&&A2 ==  1'b1 ", True),
                                     ("(A1 == 1'b0 && A2 == 1'b1)", True), ("(A1 == 1'b0) && (A2 == 1'b1)", True),
                                     ("A1 == 1'b0", False), ("A1 == 1'b0 && A2 == 1'b1 && B1 == 1'b0", False),
                                     ("A1 == 1'b0 && A3 == 1'b1", False), ("A1 == 1'b1 && A2 == 1'b0", False)])
def test_sdf_cond_same_state_in_any_form(tmp_path, cond, ok):
    """Any order, spacing and parentheses name the same state; a pin missing, added, renamed or at
    another level names another."""
    g = aoi21_group("B1", "0.15", "0.25", "!A1&A2").replace(
        '        when : "!A1&A2";\n', f'        when : "!A1&A2";\n        sdf_cond : "{cond}";\n')
    res = vc.check_conditions(write(tmp_path, "m.lib", mini_lib(aoi21_cell(g)).replace(
        '        when : "A2&!B1";\n', "        when : \"A2&!B1\";\n        sdf_cond : \"A2 == 1'b1 && B1 == 1'b0\";\n")
        .replace('        when : "A1&!B1";\n', "        when : \"A1&!B1\";\n        sdf_cond : \"A1 == 1'b1 && B1 == 1'b0\";\n")))
    assert res.judged == 3 and res.ok is ok, res.summary()


@pytest.mark.parametrize("when", ["A1|!A2", "!(A1&A2)", "A1^A2", "1", "A1&A1", "A1&"])
def test_sdf_cond_when_not_a_product_of_pins_fails(tmp_path, when):
    g = aoi21_group("B1", "0.15", "0.25", when).replace(
        f'        when : "{when}";\n', f'        when : "{when}";\n        sdf_cond : "A1 == 1\'b1";\n')
    res = vc.check_conditions(write(tmp_path, "m.lib", mini_lib(aoi21_cell(g)).replace(
        '        when : "A2&!B1";\n', '').replace('        when : "A1&!B1";\n', '')))
    assert len(res.failures) == 1 and f"when {when!r}" in res.failures[0], res.summary()


def test_sdf_cond_garbled_or_missing_files(views, tmp_path):
    cut = write(tmp_path, "cut.lib", views["pg4typ"][:len(views["pg4typ"]) // 3])
    for p in (cut, tmp_path / "none.lib", write(tmp_path, "empty.lib", "library (x) {\n}\n")):
        res = vc.check_conditions(p)
        assert not res.ok and res.judged == 0 and len(res.failures) == 1, res.summary()


@pytest.mark.parametrize("corner", KIT_CORNERS)
def test_sdf_cond_on_the_kit_liberty(corner):
    """The kit's own files (written by another tool, the whole condition in parentheses) agree."""
    res = vc.check_conditions(kit_liberty(corner))
    assert res.ok and res.notes == ["384 timing groups, 70 with when"], res.summary()


# ---- (e) area against the LEF ------------------------------------------------

LEF = {"cells": ROOT / "lib" / "rsm.lef", "pg4": ROOT / "lib" / "pg4" / "rsm.lef"}
TWO_ROW_NOR6 = ("rsm_nor6_ls2_x1", "rsm_nor6_ls2_x2", "rsm_nor6_ls3_x1", "rsm_nor6_ls3_x2")


def kit_lef() -> Path:
    return pdk_root() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"


@pytest.mark.parametrize("cellset,corner", LIBERTY)
def test_area_of_committed_liberty(cellset, corner):
    """(e) every cell's area = its LEF SIZE width x height to the printed precision."""
    res = vc.check_area(SETS[cellset] / corner, LEF[cellset])
    assert res.ok, res.summary()
    assert res.judged == (SETS[cellset] / corner).read_text().count("\n  cell (") == \
        LEF[cellset].read_text().count("\nMACRO ")


def set_area(text: str, cell: str, value: str) -> str:
    where = cell_span(text, cell)
    m = re.search(r"area : ([\d.]+);", text[slice(*where)])
    return edit(text, where, m.group(0), f"area : {value};")


def test_area_two_row_nor6_given_one_rows_area(views, tmp_path):
    """A writer taking one row's height: width x one row's height; the four two-row NOR6 cells carry half their area."""
    text = views["typ"]
    assert all(f"\nMACRO {c}\n" in LEF["cells"].read_text() for c in TWO_ROW_NOR6)
    for c in TWO_ROW_NOR6:
        area = Fraction(re.search(r"area : ([\d.]+);", text[slice(*cell_span(text, c))]).group(1))
        text = set_area(text, c, f"{float(area / 2):.5g}")
    res = vc.check_area(write(tmp_path, "a.lib", text), LEF["cells"])
    assert sorted(f.split(":")[0] for f in res.failures) == sorted(TWO_ROW_NOR6), res.summary()
    assert res.judged == 128


# rsm_nor6_ls2_x2: SIZE 8.16 BY 7.56 = 61.6896 um^2, printed 61.69; the tolerance is half a unit of the
# 5th significant digit, 0.0005.  rsm_aoi21_ls2_x1 (a small one): 2.4 x 3.78 = 9.072 um^2, tolerance 0.00005.
@pytest.mark.parametrize("cell,area,ok", [
    ("rsm_nor6_ls2_x2", "61.69", True), ("rsm_nor6_ls2_x2", "61.6901", True), ("rsm_nor6_ls2_x2", "61.68911", True),
    ("rsm_nor6_ls2_x2", "61.69011", False), ("rsm_nor6_ls2_x2", "61.6891", True), ("rsm_nor6_ls2_x2", "61.68909", False),
    ("rsm_nor6_ls2_x2", "61.689", False), ("rsm_nor6_ls2_x2", "61.691", False),
    ("rsm_aoi21_ls2_x1", "9.07205", True), ("rsm_aoi21_ls2_x1", "9.072051", False),
    ("rsm_aoi21_ls2_x1", "9.07195", True), ("rsm_aoi21_ls2_x1", "9.071949", False)])
def test_area_either_side_of_the_printed_precision(views, tmp_path, cell, area, ok):
    lef = LEF["cells"].read_text()
    size = re.search(r"\nMACRO %s\n.*?SIZE ([\d.]+) BY ([\d.]+) ;" % cell, lef, re.S)
    assert cell != "rsm_aoi21_ls2_x1" or Fraction(size.group(1)) * Fraction(size.group(2)) == Fraction("9.072")
    res = vc.check_area(write(tmp_path, "a.lib", set_area(views["typ"], cell, area)), LEF["cells"])
    assert res.judged == 128 and res.ok is ok, res.summary()
    if not ok:
        assert len(res.failures) == 1 and res.failures[0].startswith(f"{cell}: area {area} um^2"), res.summary()


def macro_span(lef: str, cell: str) -> tuple[int, int]:
    i, j = span(lef, f"\nMACRO {cell}\n", f"\nEND {cell}\n")
    return i, j + len(f"\nEND {cell}")


def test_area_cell_missing_in_either_file(views, tmp_path):
    lef = LEF["pg4"].read_text()
    i, j = macro_span(lef, "rsm_pg4_hs2_x1")
    res = vc.check_area(SETS["pg4"] / TYP, write(tmp_path, "a.lef", lef[:i] + lef[j:]))
    assert res.failures == [f"rsm_pg4_hs2_x1: no MACRO rsm_pg4_hs2_x1 in {tmp_path / 'a.lef'}"] and res.judged == 3, \
        res.summary()
    i, j = cell_span(views["pg4typ"], "rsm_pg4_hs3_x1")
    res = vc.check_area(write(tmp_path, "a.lib", views["pg4typ"][:i] + views["pg4typ"][j:]), LEF["pg4"])
    assert res.failures == ["rsm_pg4_hs3_x1: a LEF MACRO with no Liberty cell"] and res.judged == 3, res.summary()
    lib = edit(views["pg4typ"], cell_span(views["pg4typ"], "rsm_pg4_ls2_x1"), "    area : 61.69;\n", "")
    res = vc.check_area(write(tmp_path, "b.lib", lib), LEF["pg4"])
    assert res.failures == ["rsm_pg4_ls2_x1: no area"], res.summary()


def test_area_unreadable_lef_fails(tmp_path):
    lef = LEF["pg4"].read_text()
    where = macro_span(lef, "rsm_pg4_ls3_x1")
    size = re.search(r"  SIZE [\d.]+ BY [\d.]+ ;\n", lef[slice(*where)]).group(0)
    bad = [lef[:len(lef) // 2],                                           # cut: a MACRO not closed
           edit(lef, where, size, size.replace(" BY ", " X ")),            # a SIZE not read
           edit(lef, where, size, ""),                                     # no SIZE
           edit(lef, where, size, size + size),                            # SIZE twice
           lef + lef[slice(*where)] + "\n",                                # a MACRO twice
           "VERSION 5.7 ;\n"]                                              # no MACRO
    for k, text in enumerate(bad):
        res = vc.check_area(SETS["pg4"] / TYP, write(tmp_path, f"{k}.lef", text))
        assert not res.ok and res.judged == 0 and len(res.failures) == 1, (k, res.summary())
    res = vc.check_area(SETS["pg4"] / TYP, tmp_path / "none.lef")
    assert not res.ok and res.judged == 0 and "cannot read" in res.failures[0], res.summary()
    res = vc.check_area(tmp_path / "none.lib", LEF["pg4"])
    assert not res.ok and res.judged == 0, res.summary()


@pytest.mark.parametrize("corner", KIT_CORNERS)
def test_area_on_the_kit_liberty(corner):
    """The kit's own Liberty against its own LEF (read whole, PROPERTYDEFINITIONS and all): 84 cells,
    two differ: sg13g2_a22oi_1 area 10.8486 um^2 against SIZE 2.88 x 3.78 = 10.8864 um^2, and
    sg13g2_sdfrbpq_2 72.576 um^2 against 17.28 x 3.78 = 65.3184 um^2."""
    res = vc.check_area(kit_liberty(corner), kit_lef())
    assert res.judged == 84 and sorted(f.split(":")[0] for f in res.failures) == ["sg13g2_a22oi_1", "sg13g2_sdfrbpq_2"], \
        res.summary()
    assert "area 10.8486 um^2, LEF SIZE 2.88 x 3.78 = 10.8864 um^2" in res.failures[0]


@pytest.mark.parametrize("area,tol", [("61.6896", "0.0005"), ("9.072", "0.00005"), ("100", "0.005"),
                                      ("99.999", "0.0005"), ("0.5", "0.000005")])
def test_area_tolerance(area, tol):
    assert vc.area_tolerance(Fraction(area)) == Fraction(tol)


# ---- the readers -------------------------------------------------------------

@pytest.mark.parametrize("text,pins,table", [
    ("!((A1*A2)+B1)", "A1 A2 B1", "10101000"),   # aoi21 (first pin the most significant bit)
    ("!A1&A2|B1", "A1 A2 B1", "01110101"),
    ("A'", "A", "10"),
    ("!A^B", "A B", "1001"),                     # NOT before XOR
    ("A^B*C", "A B C", "00010100"),              # XOR before AND: (A^B)*C
    ("A+B*C", "A B C", "00011111"),              # AND before OR
    ("(A+B)*C", "A B C", "00010101"),
    ("1", "A", "11"),
    ("!0*A", "A", "01")])
def test_function_evaluator(text, pins, table):
    tree = vc.parse_function(text)
    names = pins.split()
    got = "".join(str(vc.evaluate(tree, dict(zip(names, bits))))
                  for bits in itertools.product((0, 1), repeat=len(names)))
    assert got == table


@pytest.mark.parametrize("text", ["A B", "A*", "(A+B", "A+B)", "", "A[0]", "A ! B", "2"])
def test_function_evaluator_refuses(text):
    with pytest.raises(vc.ViewError):
        vc.parse_function(text)


@pytest.mark.parametrize("text", [
    "library (x) {\n  a : 1;\n",                           # not closed
    "library (x) {\n  a : 1\n}\n",                         # no ';'
    "library (x) {\n  a : 1;\n}\nlibrary (y) {\n}\n",      # text after the library
    "library (x) {\n  /* open comment\n}\n",
    'library (x) {\n  a : "open string;\n}\n',
    "cell (x) {\n}\n"])
def test_liberty_reader_refuses(text):
    with pytest.raises(vc.ViewError):
        vc.parse_liberty(text)


@pytest.mark.parametrize("text", [
    "module m (Y, A);\n  output Y;\n  input A;\n",                              # no endmodule
    "module m (Y, A);\n  output Y;\n  assign Y = A;\nendmodule\n",               # A undeclared
    "wire w;\nmodule m (Y);\n  output Y;\nendmodule\n",                          # outside a module
    "module m (Y, A);\n  output Y;\n  input A;\n  specify\n    specparam t = 1;\n  endspecify\nendmodule\n",
    "module m (Y, A);\n  output Y;\n  input A;\n  specify\n    (A => Y) = (1:2:3, 1);\n  endspecify\nendmodule\n"])
def test_verilog_reader_refuses(text):
    with pytest.raises(vc.ViewError):
        vc.parse_verilog(text)
