"""Views and characterisation gates (issues 4 and 6).

The committed Liberty (typ and slow) and lib/rsm.v must equal a FRESH
characterisation of EVERY cell of the set: extraction (shared with the function
check), operating points and every arc at all 49 table points at both corners,
printed by the writers (all but the date line).  With the library's step
options (simulate.STEP_OPTIONS, the common point strict) that is about 2,200
CPU-s, the largest part of CI on 2 cores.  The LEF is regenerated whole (no
simulation needed).  One arc of EVERY cell is re-simulated at one rotating
point of its table (typ) and must agree within 10 % (the re-simulation check
that the damage test also exercises).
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


def test_committed_views_equal_a_fresh_characterisation_of_every_cell(cells):
    """Issue 6, check 1: every cell rebuilt from source and characterised fresh at typ and
    slow (nothing taken from build/char) must print exactly as the committed Liberty files
    (every cell block and the header, all but the date line) and lib/rsm.v.  Each cell's
    outcome goes into reports/signoff.md."""
    import signoff as registry
    from reskew.views.verilog import module_text, verilog_text

    with registry.stage("characterisation of every cell, typ + slow, fresh; Liberty and Verilog compared"):
        res = ch.characterise(cells, CORNERS, BUILD, fresh=True)
    print(f"\nfresh characterisation: {len(cells)} cells x {len(CORNERS)} corners in {res['_seconds']:.0f} s wall, "
          f"{res['_cpu_seconds']:.0f} CPU-s, {res['_workers']} processes")
    differ = {c["name"]: [] for c in cells}
    head = lambda t: strip_date(t.split("\n  cell (")[0])
    for c in CORNERS:
        text, committed_text = liberty_text(res[c.tag], c), _lib_path(c).read_text()
        assert head(text) == head(committed_text), f"{c.tag}: Liberty header differs from a fresh run"
        committed, fresh = cell_blocks(committed_text), cell_blocks(strip_date(text))
        assert set(fresh) == set(committed) == set(differ)
        for name in fresh:
            if fresh[name] != committed[name]:
                differ[name].append(c.tag)
    typ = {n: r for n, r in res[CORNERS[0].tag].items() if not n.startswith("_")}
    committed_v = (LIB / "rsm.v").read_text()
    for name, r in typ.items():
        if module_text(r).strip() not in committed_v:
            differ[name].append("Verilog")
    for name, where in differ.items():
        registry.cell(name)["lib"] = (f"DIFFERS ({', '.join(where)})" if where
                                      else "equal (typ, slow, Verilog)")
    bad = {n: w for n, w in differ.items() if w}
    assert not bad, f"{len(bad)} cell(s) differ from a fresh characterisation: {dict(list(bad.items())[:5])}"
    assert verilog_text(typ) == committed_v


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
