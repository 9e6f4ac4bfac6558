"""Views and characterisation gates.

The committed Liberty (typ and slow) and lib/rsm.v must equal a FRESH
characterisation of EVERY cell of the set: extraction (shared with the function
check), operating points and every arc at all 49 table points at both corners,
printed by the writers (all but the date line): every arc in every side state
(634 arc states a corner), with the library's step options
(simulate.STEP_OPTIONS, the common point strict), the largest part of CI on 2 cores.  The LEF is regenerated whole (no
simulation needed).  Whether the Liberty tells the truth about the cells is
judged apart, by benches that share no code with the characteriser
(tests/test_liberty_independent.py).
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
CORNERS = [sim.corner("typ"), sim.corner("slow")]
HANG_S = 1800       # a tool that has not exited by then is reported as hung (a guard, not a gate)


def run_tool(cmd, **kw):
    from reskew.tools import run_tool as run

    return run(cmd, hang_s=HANG_S, **kw)


@pytest.fixture(scope="module")
def cells(work_dir):
    """Every cell drawn into the session's work folder (the function check extracts there too)."""
    return ch.built_cells(out=work_dir)


@pytest.fixture
def out(tmp_path):
    return tmp_path


def _lib_path(c):
    return LIB / f"{ch.library_name(c)}.lib"


def test_committed_lef_equals_regenerated(cells):
    from reskew.views.lef import lef_text

    assert (LIB / "rsm.lef").read_text() == lef_text([c["built"].geometry for c in cells])


def test_openroad_reads_lef_without_warning(out):
    from reskew.verification.kit import pdk_root

    lefdir = pdk_root() / "libs.ref" / "sg13g2_stdcell" / "lef"
    tcl = out / "read_lef.tcl"
    tcl.write_text(f"read_lef {lefdir / 'sg13g2_tech.lef'}\nread_lef {lefdir / 'sg13g2_stdcell.lef'}\n"
                   f"read_lef {LIB / 'rsm.lef'}\nexit\n")
    p = run_tool(["openroad", "-no_splash", "-exit", str(tcl)], cwd=out)
    log = p.stdout + p.stderr
    assert p.returncode == 0, log
    assert "created" in log and "rsm.lef" in log
    bad = [l for l in log.splitlines() if "WARNING" in l or "ERROR" in l]
    assert not bad, "\n".join(bad)


@pytest.mark.parametrize("corner", CORNERS, ids=lambda c: c.tag)
def test_opensta_reads_liberty(corner, out):
    path = _lib_path(corner)
    tcl = out / f"sta_{corner.tag}.tcl"
    tcl.write_text(f"read_liberty {path}\nputs \"CELLS [llength [get_lib_cells */*]]\"\nexit\n")
    p = run_tool(["sta", "-no_splash", "-exit", str(tcl)], cwd=out)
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


@pytest.fixture(scope="module")
def fresh(cells, work_dir):
    """Every cell characterised fresh at typ and slow (extraction shared with the function check)."""
    import signoff as registry

    with registry.stage("characterisation of every cell, typ + slow, fresh; Liberty and Verilog compared"):
        return ch.characterise(cells, CORNERS, work_dir, fresh=True)


def test_committed_views_equal_a_fresh_characterisation_of_every_cell(cells, fresh):
    """Issue 6, check 1: every cell rebuilt from source and characterised fresh at typ and
    slow (nothing taken from build/char) must print exactly as the committed Liberty files
    (every cell block and the header, all but the date line) and lib/rsm.v.  Each cell's
    outcome goes into reports/signoff.md."""
    import signoff as registry
    from reskew.views.liberty import first_difference
    from reskew.views.verilog import module_text, verilog_text

    res = fresh
    print(f"\nfresh characterisation: {len(cells)} cells x {len(CORNERS)} corners in {res['_seconds']:.0f} s wall, "
          f"{res['_cpu_seconds']:.0f} CPU-s, {res['_workers']} processes")
    differ = {c["name"]: [] for c in cells}
    first = {}
    head = lambda t: strip_date(t.split("\n  cell (")[0])
    for c in CORNERS:
        text, committed_text = liberty_text(res[c.tag], c), _lib_path(c).read_text()
        assert head(text) == head(committed_text), \
            f"{c.tag}: Liberty header differs from a fresh run: {first_difference(head(committed_text), head(text))}"
        committed, new = cell_blocks(committed_text), cell_blocks(strip_date(text))
        assert set(new) == set(committed) == set(differ)
        for name in new:
            if new[name] != committed[name]:
                differ[name].append(c.tag)
                first.setdefault(name, f"{c.tag}: {first_difference(committed[name], new[name])}")
    typ = {n: r for n, r in res[CORNERS[0].tag].items() if not n.startswith("_")}
    committed_v = (LIB / "rsm.v").read_text()
    for name, r in typ.items():
        if module_text(r).strip() not in committed_v:
            differ[name].append("Verilog")
    for name, where in differ.items():
        registry.cell(name)["lib"] = (f"DIFFERS ({', '.join(where)})" if where
                                      else "equal (typ, slow, Verilog)")
    bad = {n: w for n, w in differ.items() if w}
    assert not bad, (f"{len(bad)} cell(s) differ from a fresh characterisation: {dict(list(bad.items())[:5])}; "
                     "first differing entries:\n" + "\n".join(f"  {v}" for v in list(first.values())[:5]))
    assert verilog_text(typ) == committed_v


ALONE = ("rsm_pg2_ls2_x2", "rsm_aoi21_s1_x2")     # the two cells a 2-core CI run once found different


@pytest.mark.parametrize("name", ALONE)
def test_a_cell_alone_prints_as_inside_the_whole_run(cells, fresh, name, tmp_path):
    """Reproducible characterisation: the cell extracted alone (its own KLayout process, no batch) and
    characterised by one process in a folder of its own prints exactly as inside the whole-library run
    (batched extraction, every core), at both corners."""
    from reskew.views.liberty import cell_text, first_difference

    cell = next(c for c in cells if c["name"] == name)
    alone = ch.characterise([cell], CORNERS, tmp_path, workers=1, fresh=True, cache=False)
    for c in CORNERS:
        a, b = "\n".join(cell_text(fresh[c.tag][name])), "\n".join(cell_text(alone[c.tag][name]))
        assert a == b, f"{c.tag}: {first_difference(a, b)}"


def test_a_cell_split_into_more_sessions_gives_the_same_values(cells, fresh, tmp_path, monkeypatch):
    """A cell's arcs and side states split over several ngspice sessions (as a pg4's are, 12 a session)
    give the same values as in one: rsm_aoi22_ls2_x1's 12 arc states run 5 a session here, at typ, at
    the common point (strict step options) and the table's two far corners (the library's)."""
    name = "rsm_aoi22_ls2_x1"
    cell = next(c for c in cells if c["name"] == name)
    whole = fresh[CORNERS[0].tag][name]["arcs"]
    assert len(whole) == 12 <= ch.ARCS_PER_SESSION
    points = [ch.COMMON, (ch.INDEX_SLEW[0], ch.INDEX_LOAD[0]), (ch.INDEX_SLEW[-1], ch.INDEX_LOAD[-1])]
    monkeypatch.setattr(ch, "ARCS_PER_SESSION", 5)
    split = ch.characterise([cell], CORNERS[:1], tmp_path, points=points, fresh=True, cache=False)
    parts = split[CORNERS[0].tag][name]["arcs"]
    assert [(e["related"], e["side"]) for e in parts] == [(e["related"], e["side"]) for e in whole]
    for a, b in zip(whole, parts):
        for s, l in points:
            pa, pb = ch.point(a, s, l), ch.point(b, s, l)
            for edge in ("rise", "fall"):
                for q in ("delay", "transition", "energy", "input_charge"):
                    assert pb[edge][q] == pa[edge][q], (a["related"], a["side"], s, l, edge, q)


def test_icarus_and_yosys_read_verilog(out):
    v = LIB / "rsm.v"
    for flags in ([], ["-gspecify"]):
        p = run_tool(["iverilog", *flags, "-o", str(out / "rsm.vvp"), str(v)], cwd=out)
        assert p.returncode == 0 and "error" not in (p.stdout + p.stderr).lower(), p.stdout + p.stderr
    p = run_tool(["yosys", "-q", "-p", f"read_verilog -specify {v}; hierarchy; stat"], cwd=out)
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
