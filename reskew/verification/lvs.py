"""The kit's KLayout LVS (run_lvs.py --run_mode=deep) against our CDL.

run_lvs.py exits 0 even when the netlists differ, and (measured here) its
summary table can still say "Status PASS" then; so the verdict is read from
KLayout's own comparison line: PASS only with "Netlists match." and no
"Netlists don't match".
"""

from __future__ import annotations

import subprocess
from dataclasses import dataclass
from pathlib import Path

from .kit import kit_env, kit_python, tech


@dataclass(frozen=True)
class LvsResult:
    cell: str
    passed: bool
    detail: str
    log: Path


def run_lvs(gds: Path, cdl: Path, run_dir: Path) -> LvsResult:
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    cmd = [kit_python(), str(tech() / "klayout/tech/lvs/run_lvs.py"), f"--layout={Path(gds).resolve()}",
           f"--netlist={Path(cdl).resolve()}", f"--run_dir={run_dir}", "--run_mode=deep"]
    proc = subprocess.run(cmd, capture_output=True, text=True, env=kit_env(), cwd=run_dir)
    log = run_dir / "lvs.log"
    text = proc.stdout + proc.stderr
    log.write_text(text)
    matched = "Congratulations! Netlists match." in text
    mismatched = "Netlists don't match" in text
    passed = matched and not mismatched
    if passed:
        detail = "netlists match"
    elif mismatched:
        detail = "netlists do not match"
    else:
        detail = f"LVS did not complete (exit {proc.returncode}); see {log}"
    return LvsResult(Path(gds).stem, passed, detail, log)
