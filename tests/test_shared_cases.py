"""The outside known-answer cases in ../shared/cases (beside the checkout), each run as its own
text says, from the project's root: every one must exit 0.  The list of (case, command) is fixed
here; a missing cases folder or case file fails (it is never skipped)."""

from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SHARED = ROOT.parent / "shared" / "cases"
HANG_S = 900

LIBERTY = ["lib/rsm_typ_1p20V_25C.lib", "lib/rsm_slow_1p08V_125C.lib",
           "lib/pg4/rsm_typ_1p20V_25C.lib", "lib/pg4/rsm_slow_1p08V_125C.lib"]
CASES = [
    ("c-liberty-function", "check.py", ["lib/rsm_typ_1p20V_25C.lib"]),
    ("c-liberty-function", "check.py", ["lib/rsm_slow_1p08V_125C.lib"]),
    ("c-verilog-delays", "check.py", ["lib/rsm.v", "lib/rsm_typ_1p20V_25C.lib"]),
    ("c-verilog-delays", "check.py", ["lib/pg4/rsm.v", "lib/pg4/rsm_typ_1p20V_25C.lib"]),
    *[("c-liberty-limits", "check.py", [lib]) for lib in LIBERTY],
    *[("c-liberty-sdf-cond", "check.py", [lib]) for lib in LIBERTY],
    *[("c-liberty-maxcap-greatest", "check.py", [lib]) for lib in LIBERTY],
    *[("c-liberty-area", "check.py", [lib, str(Path(lib).parent / "rsm.lef")]) for lib in LIBERTY],
    ("c-liberty-side-state", "check.py", ["lib/rsm_typ_1p20V_25C.lib"]),
    *[("c-liberty-settled-reset", "check.py", [lib]) for lib in LIBERTY[:2]],   # its rows are of lib/ cells
    *[("c-liberty-energy", "check.py", [lib]) for lib in LIBERTY],
    ("c-liberty-known-values", "check.py", []),
    ("c-radix4-listed", "run.sh", []),
    ("c-synth-height", "run.sh", []),
]


def case_id(case) -> str:
    name, _, args = case
    return "-".join([name] + [a.removeprefix("lib/").replace("/", "_") for a in args])


@pytest.mark.parametrize("case", CASES, ids=case_id)
def test_shared_case(case, tmp_path):
    name, script, args = case
    path = SHARED / name / script
    assert SHARED.is_dir(), f"no cases folder {SHARED} (../shared/cases beside the checkout)"
    assert path.is_file(), f"no case file {path}"
    env = dict(os.environ, PDK="ihp-sg13g2")
    if script.endswith(".py"):
        cmd = [sys.executable, str(path), *args]
    else:
        cmd = ["bash", str(path), *args]
    if name == "c-synth-height":
        # the case runs the venv's reskew: its drawn cells go to this test's folder, not the checkout
        assert (ROOT / ".venv" / "bin" / "reskew").is_file(), "no .venv/bin/reskew (make venv)"
        env["RESKEW_CELLCACHE"] = str(tmp_path / "cellcache")
    try:
        p = subprocess.run(cmd, cwd=ROOT, env=env, capture_output=True, text=True, timeout=HANG_S)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{name}/{script} {' '.join(args)}: no exit after {HANG_S} s")
    assert p.returncode == 0, (f"{name}/{script} {' '.join(args)}: exit {p.returncode}\n"
                               f"{p.stdout[-3000:]}\n{p.stderr[-2000:]}")


@pytest.mark.parametrize("missing", ["folder", "file"])
def test_missing_case_fails(missing, tmp_path, monkeypatch):
    """Without the cases folder, or with a case folder missing its file, the case test fails."""
    cases = tmp_path / "cases"
    if missing == "file":
        (cases / "c-liberty-function").mkdir(parents=True)
    monkeypatch.setattr(sys.modules[__name__], "SHARED", cases)
    with pytest.raises(AssertionError, match=f"no case{' file' if missing == 'file' else 's folder'}"):
        test_shared_case(CASES[0], tmp_path)
