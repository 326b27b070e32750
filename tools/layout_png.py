# ==============================================================================
# layout_png.py    Picture of a GDS layout for the documents
# ==============================================================================

import sys

import klayout.db as db
import klayout.lay as lay

# ------------------------------------------------------------------------------
# Layers drawn
# ------------------------------------------------------------------------------
#   name        layer  datatype  colour     dither
LAYERS = [
    ("NWell",     31, 0, 0x268c6b, 5),
    ("Activ",      1, 0, 0x00ff00, 5),
    ("pSD",       14, 0, 0xccb899, 9),
    ("GatPoly",    5, 0, 0xbf4026, 3),
    ("Cont",       6, 0, 0x00ffff, 0),
    ("Metal1",     8, 0, 0x39bfff, 7),
    ("Via1",      19, 0, 0xccccff, 0),
    ("Metal2",    10, 0, 0xccccd9, 8),
    ("Text1",      8, 25, 0x000000, 1),
    ("Text2",     10, 25, 0x000000, 1),
]


def main(gds, png, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "1")
    view.set_config("default-text-size", "0.4")
    index = view.load_layout(gds, True)
    view.clear_layers()
    for name, layer, datatype, colour, dither in LAYERS:
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = round(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: layout_png.py GDS PNG WIDTH")
    main(sys.argv[1], sys.argv[2], int(sys.argv[3]))
