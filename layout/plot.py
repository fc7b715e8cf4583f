#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot.py             Drawn layout to a PNG
# ------------------------------------------------------------------------------
"""Render a GDS cell to a PNG, a few layers in flat colours."""

import argparse

import klayout.db as db
import klayout.lay as lay

# ---- layers drawn, bottom first; the capacitor layers in outline, so R shows
LAYERS = [
    ("NWell",     31,  0, 0xd0e8d0, 0),
    ("Activ",     1,   0, 0x40a040, 0),
    ("GatPoly",   5,   0, 0xc03030, 0),
    ("PolyRes",   128, 0, 0xe06060, 0),
    ("Metal1",    8,   0, 0x4060c0, 0),
    ("Metal2",    10,  0, 0xc0a000, 0),
    ("Metal3",    30,  0, 0x9040c0, 0),
    ("Metal4",    50,  0, 0x00a0a0, 0),
    ("Metal5",    67,  0, 0x808080, 1),
    ("MIM",       36,  0, 0xe08040, 1),
    ("TopMetal1", 126, 0, 0x804020, 1),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--out", default="doc/hp_section_layout.png")
    parser.add_argument("--size", type=int, default=900, help="width in pixels")
    parser.add_argument("--box", type=float, nargs=4, metavar=("X0", "Y0", "X1", "Y1"),
                        help="window in um, default the whole cell")
    args = parser.parse_args(argv)

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.clear_layers()
    for name, layer, datatype, colour, dither in LAYERS:
        node = lay.LayerProperties()
        node.source = f"{layer}/{datatype}@1"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = dither
        node.width = 2 if dither else 1
        node.transparent = True
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = db.DBox(*args.box) if args.box else view.box()
    height = int(args.size * box.height() / box.width())
    view.save_image_with_options(args.out, args.size, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    main()
