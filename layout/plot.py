"""Renders the drawn DVCCs from build/gds into doc/dvcc1_layout.png and doc/dvcc2_layout.png."""

from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from layers import numbers

ROOT = Path(__file__).resolve().parent.parent
WIDTH = 900

# Layer, colour and stipple (0 solid, 1 hollow, others KLayout's hatches), bottom to top; the caption
# goes on a layer that the kit does not use
STYLE = [
    ("NWell", 0xd8e8d0, 0),
    ("Activ", 0x3fa34d, 0),
    ("pSD", 0xc07020, 1),
    ("GatPoly", 0xd03030, 0),
    ("Metal1", 0x3060d0, 5),
    ("Metal2", 0xb040b0, 0),
    ("Metal3", 0xe08000, 0),
    ("Metal5", 0x707070, 9),
    ("MIM", 0x404040, 1),
    ("TopMetal1", 0x909090, 13),
]
KIT = numbers(*(name for name, _, _ in STYLE))
LAYERS = [(name, KIT[name], colour, stipple) for name, colour, stipple in STYLE]
LAYERS.append(("caption", (255, 0), 0x000000, 0))


def render(cell_name):
    gds = ROOT / "build" / "gds" / f"{cell_name}.gds"
    if not gds.is_file():
        raise SystemExit(f"{gds} is missing: run make gds first")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell_name)
    box = top.dbbox()

    # Caption under the cell, as polygons so that it scales with the drawing
    words = (f"{cell_name.upper()}, {box.width():.1f} x {box.height():.1f} um, drawn by layout/dvcc.py and "
             f"rendered by layout/plot.py (make plots), not extracted")
    text = db.TextGenerator.default_generator().text(words, layout.dbu, box.width() / 70)
    text.move(db.Point(int(box.left / layout.dbu), int((box.bottom - box.width() / 25) / layout.dbu)))
    top.shapes(layout.layer(*LAYERS[-1][1])).insert(text)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.show_layout(layout, False)
    view.active_cellview_index = index
    view.clear_layers()
    for name, (number, datatype), colour, stipple in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@1"
        node.name = name
        node.fill_color = node.frame_color = colour
        node.dither_pattern = stipple
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    bounds = view.box()
    height = int(WIDTH * bounds.height() / bounds.width())
    png = ROOT / "doc" / f"{cell_name}_layout.png"
    view.save_image_with_options(str(png), WIDTH, height, 1, 1, 0, bounds, False)
    print(f"wrote {png.relative_to(ROOT)}, {png.stat().st_size // 1024} KB")


for cell in ("dvcc1", "dvcc2"):
    render(cell)
