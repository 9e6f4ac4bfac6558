"""The command line: outputs, plan, and one-line errors with exit status 2 that write nothing."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from conftest import CASES, ROOT

RESKEW = [sys.executable, "-m", "reskew.cli"]


def run(args, env=None, cwd=ROOT):
    e = dict(os.environ)
    if env:
        e.update(env)
    e = {k: v for k, v in e.items() if v is not None}
    return subprocess.run(RESKEW + args, capture_output=True, text=True, env=e, cwd=cwd)


def test_synth_writes_gds_and_cdl_and_prints_paths(tmp_path):
    # its wall time is measured in benches/synth_time.py, not here
    p = run(["synth", "nand2", "--skew", "ls", "--s", "2", "--drive", "1", "--out", str(tmp_path)])
    assert p.returncode == 0, p.stderr
    gds, cdl = tmp_path / "gds" / "rsm_nand2_ls2_x1.gds", tmp_path / "cdl" / "rsm_nand2_ls2_x1.cdl"
    assert p.stdout.split() == [str(gds), str(cdl)]
    assert gds.stat().st_size > 0
    text = cdl.read_text()
    assert ".SUBCKT rsm_nand2_ls2_x1 Y A B VDD VSS" in text and "sg13_lv_nmos" in text and "sg13_lv_pmos" in text


@pytest.mark.parametrize("args, cell", [
    (["nor6", "--skew", "ls", "--s", "2", "--height", "2"], "rsm_nor6_ls2_x1"),
    (["nand3", "--skew", "hs", "--s", "3", "--drive", "1", "--height", "1"], "rsm_nand3_hs3_x1"),
])
def test_synth_height_of_the_function_writes_the_cell(tmp_path, args, cell):
    """--height names the rows the cell spans; the function's own height draws the same cell as no
    height at all (the same CDL text, and GDS files whose layouts KLayout finds identical: the
    files' own bytes differ by their time stamps)."""
    import klayout.db as kdb

    with_h, without = tmp_path / "with", tmp_path / "without"
    p = run(["synth", *args, "--out", str(with_h)])
    assert p.returncode == 0, p.stderr
    i = args.index("--height")
    q = run(["synth", *args[:i], *args[i + 2:], "--out", str(without)])
    assert q.returncode == 0, q.stderr
    a, b = with_h / "cdl" / f"{cell}.cdl", without / "cdl" / f"{cell}.cdl"
    assert f".SUBCKT {cell} " in a.read_text() and a.read_text() == b.read_text()
    layouts = []
    for folder in (with_h, without):
        layouts.append(kdb.Layout())
        layouts[-1].read(str(folder / "gds" / f"{cell}.gds"))
    assert layouts[0].top_cell().name == cell
    assert kdb.LayoutDiff().compare(layouts[0], layouts[1])


def test_plan_prints_sizes_and_writes_nothing(tmp_path):
    p = run(["synth", "nor2", "--skew", "hs", "--s", "3", "--drive", "2", "--plan", "--out", str(tmp_path)])
    assert p.returncode == 0, p.stderr
    assert "rsm_nor2_hs3_x2" in p.stdout and "downsizing the reset network" in p.stdout
    assert "MP0" in p.stdout and "fold n x1, p x2" in p.stdout
    # planned and drawn total width per device: the reset nmos keeps its 0.270 um (not two 0.300 fingers)
    assert re.search(r"^\s+MN0\s+0\.270\s+0\.270\s+1$", p.stdout, re.M), p.stdout
    assert not any(tmp_path.iterdir())


def test_rules_from_kit_matches_committed():
    p = run(["rules", "--from-kit"])
    assert p.returncode == 0, p.stderr
    assert p.stdout == (ROOT / "rules" / "sg13g2.yaml").read_text()


def _rules_lacking(tmp_path, name):
    data = yaml.safe_load((ROOT / "rules" / "sg13g2.yaml").read_text())
    del data["kit"][name]
    f = tmp_path / "lacking.yaml"
    f.write_text(yaml.safe_dump(data))
    return str(f)


@pytest.mark.parametrize("args, env, message", [
    (["synth", "nand5"], None, "unknown cell function 'nand5'"),
    (["synth", "nand2", "--s", "4"], None, "S=4 is outside 1..3"),
    (["synth", "nand2", "--drive", "3"], None, "drive x3 is not offered"),
    (["synth", "nand2", "--skew", "mid", "--s", "2"], None, "skew 'mid' is unknown"),
    (["synth", "nand2", "--rules", "/nonexistent/rules.yaml"], None, "rules file not found: /nonexistent/rules.yaml"),
    (["synth", "nand2", "--rules", str(CASES / "rules_malformed.yaml")], None, "is not valid YAML"),
    (["synth", "nand2", "--rules", "LACKING"], None, "lacks rule M1_b"),
    (["synth", "nand2"], {"PDK_ROOT": None}, "PDK_ROOT is not set"),
    (["synth", "nand2"], {"PDK_ROOT": "/nonexistent/pdk"}, "ihp-sg13g2 kit not found under PDK_ROOT=/nonexistent/pdk"),
    (["lib", "--set", "/nonexistent/cells.toml"], None, "cell set file not found"),
    # a height other than the function's own rows, on either side of it
    (["synth", "nor6", "--skew", "ls", "--s", "2", "--height", "1"], None, "height 1: nor6 is drawn on 2 rows only"),
    (["synth", "nor6", "--skew", "ls", "--s", "2", "--height", "3"], None, "height 3: nor6 is drawn on 2 rows only"),
    (["synth", "nand2", "--height", "2"], None, "height 2: nand2 is drawn on 1 row only"),
    (["synth", "nand2", "--height", "0"], None, "height 0: nand2 is drawn on 1 row only"),
    # the request itself is judged first
    (["synth", "nand5", "--height", "2"], None, "unknown cell function 'nand5'"),
    (["synth", "nor6", "--skew", "hs", "--s", "2", "--height", "2"], None, "nor6 is offered as LS only"),
])
def test_bad_input_one_line_exit_2_nothing_written(tmp_path, args, env, message):
    out = tmp_path / "out"
    args = [a if a != "LACKING" else _rules_lacking(tmp_path, "M1_b") for a in args]
    p = run(args + ["--out", str(out)], env=env)
    assert p.returncode == 2
    lines = p.stderr.strip().splitlines()
    assert len(lines) == 1 and message in lines[0], p.stderr
    assert not out.exists()
