"""A PNG picture of a cell, rendered from its GDS with the kit's layer colours."""

from __future__ import annotations

from pathlib import Path


def plot_gds(gds: Path, png: Path, width: int = 800, height: int = 800) -> Path:
    import klayout.lay as lay

    from ..verification.kit import tech

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    lyp = tech() / "klayout/tech/sg13g2.lyp"
    if lyp.is_file():
        view.load_layer_props(str(lyp))
    view.max_hier()
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    return png
