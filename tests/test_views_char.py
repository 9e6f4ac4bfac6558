"""Views and characterisation gates (issue 4).

Economy (CI has 2 cores and 60 minutes for everything): the committed Liberty
is compared against a FRESH characterisation of a sample of five cells of
different kinds (see sample(); both corners; Liberty and Verilog) -- the whole
library takes 3,527 CPU-s with its extractions (reports/characterisation.md),
about 30 minutes on CI's 2 cores, and the rest of the suite about 35.
The cell list of each committed Liberty must still equal the cell set.  The
LEF is regenerated whole (no simulation needed).  One arc of EVERY cell is
re-simulated at one point of its table (typ) and must agree within 10 %.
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
