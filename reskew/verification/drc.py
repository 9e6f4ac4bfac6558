"""The kit's KLayout DRC (run_drc.py --no_density), pass/fail from its report.

The runner's exit code is not trusted: violations are counted from the
.lyrdb report files it writes into the run folder.
"""

from __future__ import annotations

import subprocess
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

from .. import ReskewError
from .kit import kit_env, kit_python, tech


def violations_in(run_dir: Path) -> Counter:
    """Rule name -> count over every .lyrdb report in a run folder."""
    counts: Counter = Counter()
    reports = list(Path(run_dir).rglob("*.lyrdb"))
    if not reports:
        raise ReskewError(f"DRC wrote no report in {run_dir}")
    for rep in reports:
        root = ET.parse(rep).getroot()
        for item in root.iter("item"):
            cat = item.findtext("category", "").strip().strip("'")
            counts[cat] += 1
    return counts


def run_drc(gds: Path, run_dir: Path, topcell: str | None = None, extra: tuple[str, ...] = ()) -> Counter:
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.rglob("*.lyrdb"):
        old.unlink()
    cmd = [kit_python(), str(tech() / "klayout/tech/drc/run_drc.py"), f"--path={Path(gds).resolve()}",
           f"--run_dir={run_dir}", "--no_density", *extra]
    if topcell:
        cmd.append(f"--topcell={topcell}")
    proc = subprocess.run(cmd, capture_output=True, text=True, env=kit_env(), cwd=run_dir)
    (run_dir / "drc.log").write_text(proc.stdout + proc.stderr)
    return violations_in(run_dir)
