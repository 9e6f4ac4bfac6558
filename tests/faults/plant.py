"""Reads faults.toml and plants its faults on copies (tests/test_faults.py uses it).

Nothing here decides a verdict: each function takes plain data (a fault, a cell's
files or a view's text) and returns the damaged copy and what was done to it."""

from __future__ import annotations

import importlib
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

FAULTS_DIR = Path(__file__).resolve().parent
LIST = FAULTS_DIR / "faults.toml"
VIEWS = ("gds", "cdl", "lef", "liberty", "verilog")
CHECKS = ("kit DRC M1.b", "kit LVS", "function after extraction (typ)", "LEF against GDS",
          "independent Liberty check (typ)", "Liberty function against the Verilog model",
          "Verilog paths against the typ Liberty", "Liberty limits, both sides", "Liberty sdf_cond against when",
          "Liberty area against the LEF")
DELIBERATE = "# Deliberate test bug:"


@dataclass(frozen=True)
class Fault:
    id: str
    patch: str
    view: str
    cells: str
    checks: tuple[str, ...]
    why: str
    pairs: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Target:
    """One cell as the faults see it."""
    name: str
    function: str
    skew: str            # "ls" or "hs" ("ls" for S = 1, as the cell set names it)
    clocked: bool
    gds: Path
    cdl: Path
    ports: tuple[str, ...]


def load_faults(path: Path = LIST) -> list[Fault]:
    data = tomllib.loads(Path(path).read_text())
    faults = []
    for f in data.get("fault", []):
        fault = Fault(f["id"], f["patch"], f["view"], f["cells"], tuple(f["checks"]), f["why"],
                      {k: tuple(v) for k, v in f.get("pairs", {}).items()})
        if fault.view not in VIEWS or fault.cells not in ("all", "pairs") or not fault.checks \
                or any(c not in CHECKS for c in fault.checks) or (fault.cells == "pairs") != bool(fault.pairs):
            raise ValueError(f"{path}: fault {fault.id} is not well formed: {fault}")
        faults.append(fault)
    if len({f.id for f in faults}) != len(faults):
        raise ValueError(f"{path}: a fault id is used twice")
    return faults


def module(fault: Fault):
    """The fault's patch script, imported from this folder."""
    if str(FAULTS_DIR) not in sys.path:
        sys.path.insert(0, str(FAULTS_DIR))
    return importlib.import_module(Path(fault.patch).stem)


def pair_for(fault: Fault, t: Target) -> tuple[str, str] | None:
    base = t.function + ("c" if t.clocked else "")
    return fault.pairs.get(f"{base}_{t.skew}") or fault.pairs.get(base)


def applies(fault: Fault, t: Target) -> bool:
    return fault.cells == "all" or pair_for(fault, t) is not None


def plant_gds(fault: Fault, t: Target, out: Path, **params) -> tuple[Path, str]:
    """A damaged copy of the cell's GDS at `out`."""
    if fault.view != "gds":
        raise ValueError(f"{fault.id} patches {fault.view}, not a GDS")
    layout = kdb.Layout()
    layout.read(str(t.gds))
    cell = layout.top_cell()
    if fault.cells == "pairs":
        params = {**params, "a": pair_for(fault, t)[0], "b": pair_for(fault, t)[1]}
    detail = module(fault).plant(layout, cell, **params)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return out, detail


def plant_text(fault: Fault, text: str, cell: str, **params) -> tuple[str, str]:
    """A damaged copy of a view's text (CDL, LEF, Liberty or Verilog) for one cell."""
    if fault.view == "gds":
        raise ValueError(f"{fault.id} patches a GDS, not a text")
    new, detail = module(fault).plant(text, cell, **params)
    if new == text:
        raise ValueError(f"{fault.id} on {cell}: the patch changed nothing")
    return new, detail
