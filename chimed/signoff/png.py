"""Small PNG of a GDS cell (klayout Python module, pya.LayoutView without a GUI)."""
from __future__ import annotations

from pathlib import Path

# sky130 drawing layers shown, bottom to top: (layer, datatype, colour, dither pattern)
LAYERS = [
    (64, 20, 0x4060ff, 2),   # nwell
    (65, 20, 0x00cc00, 0),   # diff
    (65, 44, 0x008800, 0),   # tap
    (66, 20, 0xff0000, 0),   # poly
    (67, 20, 0xa0a0ff, 4),   # li
    (68, 20, 0x0000ff, 5),   # met1
    (69, 20, 0xff00ff, 6),   # met2
    (70, 20, 0x00c0c0, 7),   # met3
    (71, 20, 0xc0c000, 8),   # met4
    (72, 20, 0x808080, 9),   # met5
]


def render(gds: Path | str, top: str, png: Path | str, width: int = 800, height: int = 800,
           box_um: tuple[float, float, float, float] | None = None,
           layers: list[tuple[int, int, int, int]] | None = None) -> Path:
    """Write a PNG of ``top`` (whole cell, or ``box_um`` = x0, y0, x1, y1 in µm)."""
    import klayout.db as db
    import klayout.lay as lay
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    idx = view.load_layout(str(gds), True)
    cv = view.cellview(idx)
    cv.cell_name = top
    view.clear_layers()
    for ln, dt, col, dither in layers or LAYERS:
        lp = lay.LayerPropertiesNode()
        lp.source = f"{ln}/{dt}@{idx + 1}"
        lp.fill_color = col
        lp.frame_color = col
        lp.dither_pattern = dither
        lp.transparent = True
        view.insert_layer(view.end_layers(), lp)
    view.max_hier()
    if box_um:
        view.zoom_box(db.DBox(*box_um))
    else:
        view.zoom_fit()
    view.save_image(str(png), width, height)
    return png
