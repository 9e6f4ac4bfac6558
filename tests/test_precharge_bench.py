"""Precharge of one clocked cell finishes within half a 1 GHz period (ngspice).

Runs benches/precharge.py for the slowest cell measured (rsm_nand2_ls2c_x1:
the LS PMOS stack is the weak case); the bench itself takes `--cell NAME` for
any other.  A missing ngspice or kit is a failure.  The runs go under the test's own tmp_path, one
folder per ngspice run.
"""
import importlib.util
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "precharge.py"
SLOWEST = "rsm_nand2_ls2c_x1"


def _bench():
    spec = importlib.util.spec_from_file_location("precharge_bench", BENCH)
    mod = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = mod
    spec.loader.exec_module(mod)
    return mod


def test_precharge_within_half_period(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not on PATH: the precharge bench needs it", pytrace=False)
    bench = _bench()
    if not (bench.TECH / ".spiceinit").is_file():
        pytest.fail(f"IHP kit not found: no {bench.TECH / '.spiceinit'} (PDK_ROOT={bench.PDK_ROOT})", pytrace=False)
    cell = SLOWEST
    cells = bench.build_cells({cell})
    run = bench.make_run_dir(tmp_path)    # one folder per ngspice run under it
    rows, errs = bench.measure(cells, run)
    r = rows[cell]
    assert not errs, f"ngspice problems (logs in {run}): {errs}"
    assert r["t_stack_ps"] is not None, "measurement (a) precharge stack alone is missing"
    assert r["t_cell_ps"] is not None, "measurement (b) whole cell is missing"
    assert r["t_stack_ps"] < bench.LIMIT_PS, (
        f"{cell}: precharge stack alone takes {r['t_stack_ps']} ps (W={r['w_um']} um, L={r['l_um']} um), "
        f"limit {bench.LIMIT_PS} ps")
    assert r["t_cell_ps"] < bench.LIMIT_PS, (
        f"{cell}: precharge of the whole cell takes {r['t_cell_ps']} ps, limit {bench.LIMIT_PS} ps")
