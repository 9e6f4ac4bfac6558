"""The kit's KLayout DRC (run_drc.py --no_density), pass/fail from its report.

The runner's exit code is not trusted: violations are counted from the
.lyrdb report files it writes into the run folder.
"""

from __future__ import annotations

import re
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

from .. import ReskewError
from ..tools import run_tool
from .kit import kit_env, kit_python, tech


_POINT = re.compile(r"\(?(-?[0-9.]+),(-?[0-9.]+)")


def markers_in(run_dir: Path) -> list[tuple[str, float, float]]:
    """Every violation as (rule, x, y) in µm, from the .lyrdb reports."""
    markers = []
    reports = list(Path(run_dir).rglob("*.lyrdb"))
    if not reports:
        raise ReskewError(f"DRC wrote no report in {run_dir}")
    for rep in reports:
        root = ET.parse(rep).getroot()
        for item in root.iter("item"):
            cat = item.findtext("category", "").strip().strip("'")
            value = " ".join(v.text or "" for v in item.iter("value"))
            m = _POINT.search(value.split(":", 1)[-1])
            x, y = (float(m.group(1)), float(m.group(2))) if m else (float("nan"), float("nan"))
            markers.append((cat, x, y))
    return markers


def violations_in(run_dir: Path) -> Counter:
    """Rule name -> count over every .lyrdb report in a run folder."""
    return Counter(rule for rule, _, _ in markers_in(run_dir))


def attribute(markers, regions) -> dict[str, Counter]:
    """Violations per labelled region (regions: [(label, klayout Box in nm)])."""
    out: dict[str, Counter] = {label: Counter() for label, _ in regions}
    out["(outside every region)"] = Counter()
    for rule, x, y in markers:
        px, py = round(x * 1000), round(y * 1000)
        for label, box in regions:
            if box.left <= px <= box.right and box.bottom <= py <= box.top:
                out[label][rule] += 1
                break
        else:
            out["(outside every region)"][rule] += 1
    return out


def run_drc(gds: Path, run_dir: Path, topcell: str | None = None, extra: tuple[str, ...] = ()) -> list:
    """Run the kit's DRC; returns markers [(rule, x, y)]."""
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.rglob("*.lyrdb"):
        old.unlink()
    cmd = [kit_python(), str(tech() / "klayout/tech/drc/run_drc.py"), f"--path={Path(gds).resolve()}",
           f"--run_dir={run_dir}", "--no_density", *extra]
    if topcell:
        cmd.append(f"--topcell={topcell}")
    proc = run_tool(cmd, env=kit_env(), cwd=run_dir)
    (run_dir / "drc.log").write_text(proc.stdout + proc.stderr)
    markers = markers_in(run_dir)
    if proc.returncode not in (0, 1):
        raise ReskewError(f"kit DRC failed to run (exit {proc.returncode}); see {run_dir / 'drc.log'}")
    return markers
