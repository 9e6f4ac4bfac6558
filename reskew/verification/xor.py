"""No cell of ours equals a kit cell: KLayout XOR of Activ, GatPoly and Metal1.

Every cell of ours is compared with every sg13g2_stdcell cell of the same
outline size (prBoundary); a pair is 'equal' when the XOR of all three layers
is empty.  The kit's cells are read from the kit's GDS at run time.
"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from ..drawing.layers import LAYERS
from .kit import stdcell_gds

COMPARED = ("Activ", "GatPoly", "Metal1")


@dataclass(frozen=True)
class XorPair:
    ours: str
    kit: str
    differing_area_um2: float

    @property
    def equal(self) -> bool:
        return self.differing_area_um2 == 0.0


def _outline(cell: kdb.Cell) -> tuple[int, int]:
    li = cell.layout().find_layer(*LAYERS["prBoundary"])
    box = cell.bbox_per_layer(li) if li is not None else cell.bbox()
    return box.width(), box.height()


def _regions(cell: kdb.Cell) -> dict[str, kdb.Region]:
    layout = cell.layout()
    out = {}
    for name in COMPARED:
        li = layout.find_layer(*LAYERS[name])
        out[name] = kdb.Region(cell.begin_shapes_rec(li)).merged() if li is not None else kdb.Region()
    return out


def xor_against_kit(gds_files: list[Path], kit_gds: Path | None = None) -> list[XorPair]:
    kit = kdb.Layout()
    kit.read(str(kit_gds or stdcell_gds()))
    kit_cells = {}
    for c in kit.each_cell():
        if c.name.startswith("sg13g2_"):
            kit_cells.setdefault(_outline(c), []).append(c)
    pairs = []
    for f in gds_files:
        layout = kdb.Layout()
        layout.read(str(f))
        ours = layout.top_cell()
        mine = _regions(ours)
        for k in kit_cells.get(_outline(ours), []):
            theirs = _regions(k)
            area = sum((mine[n] ^ theirs[n]).area() for n in COMPARED) * layout.dbu * layout.dbu
            pairs.append(XorPair(ours.name, k.name, round(area, 6)))
    return pairs
