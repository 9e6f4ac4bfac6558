"""The kit's KLayout LVS (run_lvs.py --run_mode=deep) against our CDL.

run_lvs.py exits 0 even when the netlists differ, and (measured here) its
summary table can still say "Status PASS" then; so the verdict is read from
KLayout's own comparison line: PASS only with "Netlists match." and no
"Netlists don't match".  The run folder is emptied first: the runner's
summary also quotes errors from older logs left in its folder (measured).
"""

from __future__ import annotations

import shutil
from dataclasses import dataclass
from pathlib import Path

from .kit import kit_env, kit_python, tech
from ..tools import run_tool


@dataclass(frozen=True)
class LvsResult:
    cell: str
    passed: bool
    detail: str
    log: Path


def run_lvs(gds: Path, cdl: Path, run_dir: Path) -> LvsResult:
    run_dir = Path(run_dir).resolve()
    # A fresh folder each time: the runner also reports errors from older logs it finds there.
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    cmd = [kit_python(), str(tech() / "klayout/tech/lvs/run_lvs.py"), f"--layout={Path(gds).resolve()}",
           f"--netlist={Path(cdl).resolve()}", f"--run_dir={run_dir}", "--run_mode=deep"]
    proc = run_tool(cmd, env=kit_env(), cwd=run_dir)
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
