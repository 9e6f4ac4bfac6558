"""The cell set named in cells.toml, as (function, skew, s, drive) requests."""

from __future__ import annotations

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import ReskewError

DEFAULT_SET = Path(__file__).resolve().parents[1] / "cells.toml"


@dataclass(frozen=True)
class Request:
    function: str
    skew: str
    s: int
    drive: int
    clocked: bool = False


def parse_variant(variant: str) -> tuple[str, int, bool]:
    """'s1' -> balanced; 'ls2' / 'hs3' -> skewed; a trailing 'c' -> clocked precharge."""
    if variant == "s1":
        return "ls", 1, False
    m = re.fullmatch(r"(ls|hs)([0-9]+)(c?)", variant)
    if not m:
        raise ReskewError(f"variant '{variant}' is not s1 or ls<S>/hs<S>[c]")
    return m.group(1), int(m.group(2)), m.group(3) == "c"


def load_set(path: str | Path | None = None) -> list[Request]:
    p = Path(path) if path else DEFAULT_SET
    if not p.is_file():
        raise ReskewError(f"cell set file not found: {p}")
    try:
        data = tomllib.loads(p.read_text())
    except tomllib.TOMLDecodeError as exc:
        raise ReskewError(f"cell set file {p} is not valid TOML: {exc}") from None
    out = []
    for group in data.get("group", []):
        for fn in group["functions"]:
            for v in group["variants"]:
                skew, s, clocked = parse_variant(v)
                for d in group["drives"]:
                    out.append(Request(fn, skew, s, int(d), clocked))
    if not out:
        raise ReskewError(f"cell set file {p} names no cells")
    return out
