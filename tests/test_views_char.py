"""Views and characterisation gates (issue 4).

Economy (CI has 2 cores and 60 minutes for everything): the committed Liberty
is compared against a FRESH characterisation of a sample of five cells of
different kinds (see sample(); both corners; Liberty and Verilog) -- the whole
library takes 3,527 CPU-s with its extractions (reports/characterisation.md),
about 30 minutes on CI's 2 cores, and the rest of the suite about 35.
The cell list of each committed Liberty must still equal the cell set.  The
LEF is regenerated whole (no simulation needed).  EVERY cell is simulated fresh
at both corners at the common point (one table point of every arc, leakage,
pin capacitances: ~200 CPU-s with the extractions cached) and must print
exactly as the committed Liberty, and lib/rsm.v must equal the regenerated
file.  One arc of EVERY cell is re-simulated at one rotating point of its table
(typ) and must agree within 10 %.
"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from reskew import char as ch
from reskew.verification import simulate as sim
from reskew.verification.resim import cell_blocks
from reskew.views.liberty import cell_text, liberty_text, strip_date

ROOT = Path(__file__).resolve().parents[1]
LIB = ROOT / "lib"
BUILD = ROOT / "build"          # GDS/CDL/extraction shared with `make lib` (cached by content)
OUT = BUILD / "test_views"
CORNERS = [sim.corner("typ"), sim.corner("slow")]


@pytest.fixture(scope="module")
def cells():
    return ch.built_cells(out=BUILD)


def _lib_path(c):
    return LIB / f"{ch.library_name(c)}.lib"


def sample(cells):
    """Five cells of different kinds: a balanced x1 NAND2, a skewed x2 cell, the cell
    with the most inputs, the first clocked cell and the first multi-output cell."""
    rules = [lambda i: i["function"] == "nand2" and i["s"] == 1 and i["drive"] == 1,
             lambda i: i["s"] == 3 and i["skew"] == "hs" and i["drive"] == 2,
             lambda i: len(i["inputs"]) == max(len(c["info"]["inputs"]) for c in cells),
             lambda i: bool(ch.clock_pins(i)),
             lambda i: len(i["outputs"]) > 1]
    picked = []
    for rule in rules:
        for c in cells:
            if rule(c["info"]) and c not in picked:
                picked.append(c)
                break
    return picked


def test_committed_lef_equals_regenerated(cells):
    from reskew.views.lef import lef_text

    assert (LIB / "rsm.lef").read_text() == lef_text([c["built"].geometry for c in cells])


def test_openroad_reads_lef_without_warning():
    from reskew.verification.kit import pdk_root

    lefdir = pdk_root() / "libs.ref" / "sg13g2_stdcell" / "lef"
    OUT.mkdir(parents=True, exist_ok=True)
    tcl = OUT / "read_lef.tcl"
    tcl.write_text(f"read_lef {lefdir / 'sg13g2_tech.lef'}\nread_lef {lefdir / 'sg13g2_stdcell.lef'}\n"
                   f"read_lef {LIB / 'rsm.lef'}\nexit\n")
    p = subprocess.run(["openroad", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True, timeout=300)
    log = p.stdout + p.stderr
    assert p.returncode == 0, log
    assert "created" in log and "rsm.lef" in log
    bad = [l for l in log.splitlines() if "WARNING" in l or "ERROR" in l]
    assert not bad, "\n".join(bad)


@pytest.mark.parametrize("corner", CORNERS, ids=lambda c: c.tag)
def test_opensta_reads_liberty(corner):
    path = _lib_path(corner)
    OUT.mkdir(parents=True, exist_ok=True)
    tcl = OUT / f"sta_{corner.tag}.tcl"
    tcl.write_text(f"read_liberty {path}\nputs \"CELLS [llength [get_lib_cells */*]]\"\nexit\n")
    p = subprocess.run(["sta", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True, timeout=300)
    log = p.stdout + p.stderr
    assert p.returncode == 0, log
    bad = [l for l in log.splitlines() if re.search(r"\b(error|warning)\b", l, re.I)]
    assert not bad, "\n".join(bad)
    n = len(re.findall(r"(?m)^  cell \(", path.read_text()))
    assert f"CELLS {n}" in log


@pytest.mark.parametrize("corner", CORNERS, ids=lambda c: c.tag)
def test_committed_liberty_lists_every_cell(cells, corner):
    names = set(cell_blocks(_lib_path(corner).read_text()))
    assert names == {c["name"] for c in cells}


def test_committed_liberty_equals_fresh_characterisation(cells):
    picked = sample(cells)
    res = ch.characterise(picked, CORNERS, BUILD, fresh=True, cache=False)
    for c in CORNERS:
        committed = cell_blocks(_lib_path(c).read_text())
        fresh = cell_blocks(strip_date(liberty_text(res[c.tag], c)))
        for cell in picked:
            assert fresh[cell["name"]] == committed[cell["name"]], f"{cell['name']} at {c.tag} differs"
        # the header too (all but the date line)
        head = lambda t: strip_date(t.split("\n  cell (")[0])
        assert head(liberty_text(res[c.tag], c)) == head(_lib_path(c).read_text())
    # and the same cells' Verilog modules (specify delays from the typ results)
    from reskew.views.verilog import module_text

    committed_v = (LIB / "rsm.v").read_text()
    for cell in picked:
        fresh_module = module_text(res[CORNERS[0].tag][cell["name"]]).strip()
        assert fresh_module in committed_v, f"{cell['name']}: Verilog module differs from a fresh run"


_TABLE = re.compile(r"(cell_rise|rise_transition|cell_fall|fall_transition|rise_power|fall_power) \(\w+\) \{\s*"
                    r"values \((.*?)\);", re.S)
_TABLE_KEY = {"cell_rise": ("rise", "delay"), "rise_transition": ("rise", "transition"),
              "cell_fall": ("fall", "delay"), "fall_transition": ("fall", "transition"),
              "rise_power": ("rise", "energy"), "fall_power": ("fall", "energy")}


def _committed_tables(block: str) -> dict:
    """(output, related pin) -> {(edge, quantity): 7 x 7 floats} of one committed cell block."""
    out = {}
    for pin_m in re.finditer(r"(?s)\n    pin \((\w+)\) \{\n      direction : \"output\";(.*?)(?=\n    pin \(|\Z)", block):
        for arc in pin_m.group(2).split("/* side inputs held at")[1:]:
            related = re.search(r'related_pin : "(\w+)"', arc).group(1)
            tables = {}
            for kind, body in _TABLE.findall(arc):
                tables[_TABLE_KEY[kind]] = [[float(x) for x in row.split(",")] for row in re.findall(r'"([^"]*)"', body)]
            out[(pin_m.group(1), related)] = tables
    return out


def _with_committed_grid(result: dict, block: str) -> dict:
    """A one-point result (the common point) given every other table point from the committed
    block, so that the Liberty writer renders the whole cell: what it then prints differs from
    the committed block only where the fresh run differs (the common point of every table,
    leakage, pin capacitances) or where the arcs, senses, side inputs, function or area do."""
    tables = _committed_tables(block)
    r = dict(result, arcs=[])
    for entry in result["arcs"]:
        fresh = entry["points"][0]
        t = tables.get((entry["output"], entry["related"]), {})
        points = []
        for i, slew in enumerate(ch.INDEX_SLEW):
            for j, load in enumerate(ch.INDEX_LOAD):
                if (slew, load) == ch.COMMON:
                    points.append(fresh)
                    continue
                pt = {"slew": slew, "load": load}
                for edge in ("rise", "fall"):
                    pt[edge] = {q: (t[(edge, q)][i][j] if (edge, q) in t else float("nan"))
                                for q in ("delay", "transition", "energy")}
                points.append(pt)
        r["arcs"].append(dict(entry, points=points))
    return r


def test_every_cell_at_the_common_point_equals_the_committed_views(cells):
    """Every cell of the library, both corners, simulated fresh at the common point (slew 0.0966 ns,
    load 0.0234 pF; a one-point run gives that point bit for bit as the whole-grid run does):
    leakage per state, pin capacitances, every arc's delay, transition and energy there, and the
    arcs themselves must print exactly as the committed Liberty; the whole lib/rsm.v (its specify
    delays are that point) must equal the committed file.  The other 48 points of each table are
    checked by the five-cell sample above and the rotating one-arc probe below."""
    from reskew.views.verilog import verilog_text

    res = ch.characterise(cells, CORNERS, BUILD, points=[ch.COMMON], cache=False)
    for c in CORNERS:
        committed = cell_blocks(_lib_path(c).read_text())
        filled = {n: _with_committed_grid(r, committed.get(n, "")) for n, r in res[c.tag].items()
                  if not n.startswith("_")}
        fresh = cell_blocks(strip_date(liberty_text(filled, c)))
        assert set(fresh) == set(committed)
        bad = [n for n in sorted(fresh) if fresh[n] != committed[n]]
        assert not bad, f"{c.tag}: {len(bad)} cell(s) differ from a fresh run at the common point: {bad[:5]}"
    typ = {n: r for n, r in res[CORNERS[0].tag].items() if not n.startswith("_")}
    assert verilog_text(typ) == (LIB / "rsm.v").read_text()


def test_one_arc_per_cell_resimulated_within_10_percent(cells):
    """Every cell: one arc (rotating), one table point (rotating), fresh single-point run, typ."""
    from reskew.verification.resim import resimulate

    findings = resimulate(_lib_path(CORNERS[0]).read_text(), cells, CORNERS[0], BUILD, OUT / "sim")
    assert {f.probe.cell for f in findings} == {c["name"] for c in cells}
    bad = [str(f) for f in findings if not f.ok]
    assert not bad, "\n".join(bad)


def test_icarus_and_yosys_read_verilog():
    v = LIB / "rsm.v"
    OUT.mkdir(parents=True, exist_ok=True)
    for flags in ([], ["-gspecify"]):
        p = subprocess.run(["iverilog", *flags, "-o", str(OUT / "rsm.vvp"), str(v)], capture_output=True, text=True)
        assert p.returncode == 0 and "error" not in (p.stdout + p.stderr).lower(), p.stdout + p.stderr
    p = subprocess.run(["yosys", "-q", "-p", f"read_verilog -specify {v}; hierarchy; stat"],
                       capture_output=True, text=True, timeout=300)
    assert p.returncode == 0, p.stdout + p.stderr


def test_verilog_paths_match_typ_liberty():
    """Every arc of the typ Liberty has a specify path, and every cell a module."""
    text = (LIB / "rsm.v").read_text()
    blocks = cell_blocks(_lib_path(CORNERS[0]).read_text())
    for name, blk in blocks.items():
        m = re.search(rf"(?s)module {name} \(.*?endmodule", text)
        assert m, name
        for rel in re.findall(r'timing \(\) \{\s*related_pin : "(\w+)"', blk):
            assert re.search(rf"\({rel} [+-]?=> \w+\)", m.group(0)), (name, rel)
