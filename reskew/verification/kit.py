"""Where the kit's tools lie, with one clear error when the kit is missing."""

from __future__ import annotations

import os
from pathlib import Path

from .. import ReskewError


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ReskewError("PDK_ROOT is not set: the ihp-sg13g2 kit is needed")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise ReskewError(f"ihp-sg13g2 kit not found under PDK_ROOT={root}")
    return kit


def tech() -> Path:
    return pdk_root() / "libs.tech"


def kit_python() -> str:
    """The Python that runs the kit's runners (has klayout, pandas, docopt)."""
    exe = os.environ.get("PYTHON_EXE")
    if not exe or not Path(exe).exists():
        raise ReskewError("PYTHON_EXE (the Python for the kit's run_drc.py/run_lvs.py) is not set or missing")
    return exe


def stdcell_gds() -> Path:
    return pdk_root() / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"


def kit_env() -> dict:
    env = dict(os.environ)
    env["PDK"] = "ihp-sg13g2"
    env["PDK_ROOT"] = str(pdk_root().parent)
    return env
