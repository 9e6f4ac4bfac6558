"""From Python: synth.cell(...) returns a gdsfactory Component of the cell."""

import klayout.db as kdb

from reskew import synth


def test_cell_returns_component_with_pins_and_layers():
    c = synth.cell("nand2", skew="ls", s=2, drive=1, height=1)
    import gdsfactory as gf

    assert isinstance(c, gf.Component)
    assert c.name == "rsm_nand2_ls2_x1"
    assert {p.name for p in c.ports} == {"A", "B", "Y", "VDD", "VSS"}
    boundary = c.bbox(c.kcl.layer(189, 4))
    assert (round(boundary.width(), 3), round(boundary.height(), 3)) == (1.92, 3.78)
    built = synth.build("nand2", "ls", 2, 1)
    for layer in ("Activ", "GatPoly", "Metal1"):
        from reskew.drawing.layers import LAYERS

        ours = kdb.Region(c.begin_shapes_rec(c.kcl.layer(*LAYERS[layer])))
        drawn = kdb.Region()
        for b in built.geometry.shapes[layer]:
            drawn.insert(kdb.Box(*b))
        assert (ours ^ drawn).is_empty(), layer
