"""Write a CellGeometry into a klayout.db Layout (flat, kit layers)."""

from __future__ import annotations

import klayout.db as kdb

from .geometry import CellGeometry
from .layers import LAYERS


def add_to_layout(layout: kdb.Layout, geo: CellGeometry) -> kdb.Cell:
    cell = layout.create_cell(geo.name)
    region_by_layer = {}
    for name, boxes in geo.shapes.items():
        reg = kdb.Region()
        for b in boxes:
            reg.insert(kdb.Box(*b))
        region_by_layer[name] = reg.merged()
    for name, reg in region_by_layer.items():
        li = layout.layer(*LAYERS[name])
        cell.shapes(li).insert(reg)
    text_layer = layout.layer(*LAYERS["Metal1.text"])
    for pin, (x, y) in list(geo.labels.items()) + list(geo.rail_labels):
        cell.shapes(text_layer).insert(kdb.Text(pin, kdb.Trans(x, y)))
    return cell


def new_layout() -> kdb.Layout:
    layout = kdb.Layout()
    layout.dbu = 0.001
    return layout


def write_gds(geo: CellGeometry, path) -> None:
    layout = new_layout()
    add_to_layout(layout, geo)
    layout.write(str(path))
