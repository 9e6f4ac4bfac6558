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
])
def test_bad_input_one_line_exit_2_nothing_written(tmp_path, args, env, message):
    out = tmp_path / "out"
    args = [a if a != "LACKING" else _rules_lacking(tmp_path, "M1_b") for a in args]
    p = run(args + ["--out", str(out)], env=env)
    assert p.returncode == 2
    lines = p.stderr.strip().splitlines()
    assert len(lines) == 1 and message in lines[0], p.stderr
    assert not out.exists()
