"""Small PNG plot of a GDS (docs/rkz_core.png), drawn with KLayout's Python module.

    $PYTHON_EXE layout/plot.py build/layout/rkz_core.gds docs/rkz_core.png

Generator of the committed plot: it draws the main drawing layers of the sky130
kit (well, diffusion, poly, res_high_po marker, li1, met1 to met4, MIM) in fixed
colours, no labels, at a fixed size, so the PNG changes only when the drawing does.
"""

import sys

import klayout.db as db
import klayout.lay as lay

# (layer, datatype, fill colour, frame colour, dither pattern) in drawing order
LAYERS = [
    (64, 20, 0xc8e6c9, 0x66bb6a, 2),    # nwell
    (65, 20, 0xffe082, 0xffb300, 0),    # diff / tap
    (66, 20, 0xef9a9a, 0xe53935, 0),    # poly
    (79, 20, 0xce93d8, 0x8e24aa, 5),    # res_high_po implant (hrpoly region)
    (67, 20, 0x90caf9, 0x1e88e5, 3),    # li1
    (68, 20, 0x80cbc4, 0x00897b, 3),    # met1
    (69, 20, 0xb39ddb, 0x5e35b1, 3),    # met2
    (70, 20, 0xf48fb1, 0xd81b60, 3),    # met3
    (89, 44, 0xbcaaa4, 0x6d4c41, 3),    # capm (MIM top plate)
    (71, 20, 0xa5d6a7, 0x2e7d32, 3),    # met4
]


def main(gds, png, width=640):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    idx = view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    for ln, dt, fill, frame, dither in LAYERS:
        p = lay.LayerPropertiesNode()
        p.source = f"{ln}/{dt}@{idx + 1}"
        p.fill_color = fill
        p.frame_color = frame
        p.dither_pattern = dither
        view.insert_layer(view.end_layers(), p)
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = int(width * box.height() / box.width()) if box.width() > 0 else width
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py GDS PNG")
    main(sys.argv[1], sys.argv[2])
