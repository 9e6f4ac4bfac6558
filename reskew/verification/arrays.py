"""Layouts for DRC: each cell alone, and abutment arrays.

Arrays: our cells side by side; each of our cells between the kit's
sg13g2_inv_1 and sg13g2_nand2_1 (read from the kit's GDS now, never copied
into the repo); and rows mirrored about VSS and about VDD, so that every cell
meets its neighbours the way a placer may put them.
"""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from .kit import stdcell_gds

KIT_NEIGHBOURS = ("sg13g2_inv_1", "sg13g2_nand2_1")
SPACING = 5000   # nm between separate test structures


@dataclass
class TestChip:
    layout: kdb.Layout
    top: kdb.Cell
    regions: list = field(default_factory=list)   # (label, kdb.Box) for attributing violations
    placements: list = field(default_factory=list)   # (label, kdb.Cell, kdb.Trans) of copies_in_a_row


def _import_cell(target: kdb.Layout, source: kdb.Layout, name: str) -> kdb.Cell:
    existing = target.cell(name)
    if existing is not None:
        return existing
    src = source.cell(name)
    new = target.create_cell(name)
    new.copy_tree(src)
    return new


def copies_in_a_row(copies: list[tuple[str, Path]], top_name: str, spacing_nm: int = SPACING) -> TestChip:
    """Each (name, GDS) copy's top cell under its own name, side by side SPACING apart under one
    top cell; regions: (name, the copy's box with a margin) for attributing violations, and
    placements: (name, its cell, its Trans) for what goes on top of each."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    chip = TestChip(layout, layout.create_cell(top_name))
    x = 0
    for name, gds in copies:
        src = kdb.Layout()
        src.read(str(gds))
        cell = layout.create_cell(name)
        cell.copy_tree(src.top_cell())
        box = cell.bbox()
        place = kdb.Trans(x - box.left, -box.bottom)
        chip.top.insert(kdb.CellInstArray(cell.cell_index(), place))
        chip.regions.append((name, kdb.Box(x - 500, -500, x + box.width() + 500, box.height() + 500)))
        chip.placements.append((name, cell, place))
        x += box.width() + spacing_nm
    return chip


def build_chip(gds_files: list[Path], arrays: bool = True, single_neighbours: list[Path] = ()) -> TestChip:
    """Cells of two rows (7.56 µm) go alone and into the double-height arrays;
    single-height cells into the arrays below.  single_neighbours: our
    single-height cells to put beside the double-height ones (default: the
    single-height cells among gds_files)."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("RESKEW_DRC_TOP")
    chip = TestChip(layout, top)
    every = []
    for f in gds_files:
        src = kdb.Layout()
        src.read(str(f))
        every.append(_import_cell(layout, src, src.top_cell().name))
    ours = [c for c in every if _height(c) <= ROW_H]
    tall = [c for c in every if _height(c) > ROW_H]
    neighbours_ours = []
    for f in single_neighbours:
        src = kdb.Layout()
        src.read(str(f))
        neighbours_ours.append(_import_cell(layout, src, src.top_cell().name))
    neighbours_ours = neighbours_ours or ours[:2]

    def place_row(cells, x0, y0, mirror=False):
        x = x0
        for c in cells:
            w = _width(c)
            trans = kdb.Trans(kdb.Trans.M0, x, y0) if mirror else kdb.Trans(x, y0)
            top.insert(kdb.CellInstArray(c.cell_index(), trans))
            x += w
        return x

    y = 0
    x = 0
    for c in every:   # each alone
        top.insert(kdb.CellInstArray(c.cell_index(), kdb.Trans(x, y)))
        chip.regions.append((c.name, kdb.Box(x, y - 500, x + _width(c), y + _height(c) + 520)))
        x += _width(c) + SPACING
    if not arrays:
        return chip

    kit = kdb.Layout()
    kit.read(str(stdcell_gds()))
    neighbours = [_import_cell(layout, kit, n) for n in KIT_NEIGHBOURS]
    row_h = ROW_H
    if not ours:
        if tall:
            _double_height_arrays(chip, tall, neighbours, neighbours_ours, 2 * row_h + SPACING)
        return chip

    def region(label, x0, x1, y0, y1):
        chip.regions.append((label, kdb.Box(x0, y0 - 500, x1, y1 + 500)))

    # our cells side by side
    y = 2 * row_h + SPACING
    end = place_row(ours, 0, y)
    region("abut: ours side by side", 0, end, y, y + row_h)
    # each of ours between kit cells
    y += row_h + SPACING
    seq = [neighbours[0]]
    for i, c in enumerate(ours):
        seq += [c, neighbours[(i + 1) % 2]]
    end = place_row(seq, 0, y)
    region("abut: ours between kit cells", 0, end, y, y + row_h)
    # mirrored about VSS: a normal row over a row flipped about its VSS rail
    y += 2 * row_h + SPACING
    mixed = [c for pair in zip(ours, (neighbours * len(ours))[:len(ours)]) for c in pair]
    end1 = place_row(mixed, 0, y)
    end2 = place_row(list(reversed(mixed)), 0, y, mirror=True)
    region("abut: rows mirrored about VSS", 0, max(end1, end2), y - row_h, y + row_h)
    # mirrored about VDD: a normal row under a row flipped about its VDD rail
    y += row_h + SPACING
    end1 = place_row(mixed, 0, y)
    end2 = place_row(list(reversed(mixed)), 0, y + 2 * row_h, mirror=True)
    region("abut: rows mirrored about VDD", 0, max(end1, end2), y, y + 2 * row_h)
    if tall:
        _double_height_arrays(chip, tall, neighbours, neighbours_ours, y + 3 * row_h + SPACING)
    return chip


def _double_height_arrays(chip: TestChip, tall, kit_cells, our_singles, y0: int) -> None:
    """Two-row cells as a placer puts them, on an R0 row (VSS below) and the MX
    row above it (VDD below, VSS on top): beside single-height cells of the kit
    and of ours in both rows (the upper one flipped), all side by side, and
    a second band stacked on the first (sharing its top VSS rail); a row
    flipped about VSS below the stack and a normal row on top of it."""
    top = chip.top
    singles = [c for pair in zip(kit_cells, (our_singles * 2)[:len(kit_cells)]) for c in pair] or list(kit_cells)

    def put(c, x, y, flip=False):
        trans = kdb.Trans(kdb.Trans.M0, x, y) if flip else kdb.Trans(x, y)
        top.insert(kdb.CellInstArray(c.cell_index(), trans))
        return x + _width(c)

    def band(y, rotate):
        x = 0
        for i, d in enumerate(tall):
            s = singles[(i + rotate) % len(singles)]
            put(s, x, y)                       # lower row, R0
            x = put(s, x, y + 2 * ROW_H, flip=True)   # upper row, flipped (VDD below)
            x = put(d, x, y)
        for d in tall:                         # all side by side
            x = put(d, x, y)
        s = singles[rotate % len(singles)]
        put(s, x, y)
        return put(s, x, y + 2 * ROW_H, flip=True)

    end = 0
    x = 0
    for c in singles * 2:                      # a row flipped about VSS below the stack
        x = put(c, x, y0, flip=True)
    end = max(end, x)
    end = max(end, band(y0, 0))
    end = max(end, band(y0 + 2 * ROW_H, 1))
    x = 0
    for c in singles * 2:                      # a normal row on top (VSS shared with the band's top)
        x = put(c, x, y0 + 4 * ROW_H)
    end = max(end, x)
    chip.regions.append(("abut: double-height beside and between rows",
                         kdb.Box(0, y0 - ROW_H - 500, end, y0 + 5 * ROW_H + 500)))


ROW_H = 3780   # nm, the kit's row (CoreSite height)


def _outline(cell: kdb.Cell) -> kdb.Box:
    """Cell outline from its prBoundary (189/4), as placers see it; else its bbox."""
    layout = cell.layout()
    li = layout.find_layer(189, 4)
    if li is not None and not cell.bbox_per_layer(li).empty():
        return cell.bbox_per_layer(li)
    return cell.bbox()


def _height(cell: kdb.Cell) -> int:
    return _outline(cell).height()


def _width(cell: kdb.Cell) -> int:
    return _outline(cell).width()


def write_chip(chip: TestChip, path: Path) -> Path:
    """Write the chip flattened: the kit's deep-mode DRC reports markers in each
    cell's own coordinates, so only a flat chip lets a marker name its place."""
    path.parent.mkdir(parents=True, exist_ok=True)
    chip.top.flatten(-1, True)
    chip.layout.write(str(path))
    return path
