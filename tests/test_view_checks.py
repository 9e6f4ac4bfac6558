"""The committed views checked against each other (reskew/verification/viewcheck.py, its own
Liberty and Verilog readers), and each check shown to fail on damaged copies.

(a) every Liberty file's output functions against its rsm.v in Icarus; (b) each rsm.v's specify
paths against its typ Liberty; (c) every Liberty file's output transitions within its own limits,
also on the kit's typ and slow Liberty files.  The faults are text edits of copies (or small
Liberty texts written here), never a switch of the checks."""

from __future__ import annotations

import itertools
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


@pytest.mark.parametrize("cap,ok", [("0.225", True), ("0.2251", False), ("0.2249", True), ("0.3", False),
                                    ("0.1", True)])
def test_limits_max_capacitance_either_side_of_the_crossing(tmp_path, cap, ok):
    """Interpolated at exactly max_capacitance: at or inside the crossing passes, just past fails."""
    res = limits(tmp_path, inv_cell(y_extra=f"      max_capacitance : {cap};\n"))
    assert res.judged == 1 and res.ok is ok, res.summary()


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
    res = limits(tmp_path, cell.replace('function : "!(A*B)";', 'function : "!(A*B)";\n      max_capacitance : 0.2;'),
                 name="n.lib")
    assert res.ok, res.summary()


def test_limits_one_pin_of_several(tmp_path):
    good = "      max_capacitance : 0.2;\n"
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
                 "  default_max_capacitance : 0.2;")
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
    good = mini_lib(inv_cell(y_extra="      max_capacitance : 0.2;\n"), **LIMIT_INDEX)
    assert vc.check_limits(write(tmp_path, "good.lib", good)).ok
    for p in (write(tmp_path, "cut.lib", good[:len(good) // 2]), tmp_path / "none.lib",
              write(tmp_path, "nan.lib", good.replace('"0.4, 1.0, 2.6"', '"0.4, x, 2.6"')),
              write(tmp_path, "short.lib", good.replace('"0.4, 1.0, 2.6"', '"0.4, 1.0"')),
              write(tmp_path, "notemp.lib", good.replace("fall_transition (T3)", "fall_transition (T9)"))):
        res = vc.check_limits(p)
        assert not res.ok and len(res.failures) == 1, res.summary()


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
    assert sorted(n.split(":")[0] for n in res.notes) == ["sg13g2_sighold SH", "sg13g2_tiehi L_HI",
                                                          "sg13g2_tielo L_LO"]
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
    table) adds that pin; sg13g2_nor2_1 Y's lowered to 0.1 pF takes that pin out; the rest stay."""
    text = kit_liberty("typ_1p20V_25C").read_text()
    raised = edit(text, kit_pin_span(text, "sg13g2_inv_1", "Y"), "max_capacitance : 0.3;", "max_capacitance : 1.0;")
    res = vc.check_limits(write(tmp_path, "raised.lib", raised))
    assert res.judged == 81 and over(res) == KIT_TYP_OVER | {"sg13g2_inv_1 Y"}, res.summary()
    lowered = edit(text, kit_pin_span(text, "sg13g2_nor2_1", "Y"), "max_capacitance : 0.3;", "max_capacitance : 0.1;")
    res = vc.check_limits(write(tmp_path, "lowered.lib", lowered))
    assert res.judged == 81 and over(res) == KIT_TYP_OVER - {"sg13g2_nor2_1 Y"}, res.summary()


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
