"""Block layout picture

This script renders a block's GDS, its top cell, to the PNG in doc/, so the PNG is
never edited by hand. Run it with `make layout-png` for the core or `make
bias-layout-png` for the bias, which use the klayout module of $PYTHON_EXE.
"""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# SKY130 GDS layers drawn, bottom to top, with fill colours
LAYERS = [
    ("nwell", 64, 20, 0x9a9a9a),
    ("diff", 65, 20, 0x00cc66),
    ("tap", 65, 44, 0x009944),
    ("poly", 66, 20, 0xff3333),
    ("li1", 67, 20, 0xbb66ff),
    ("met1", 68, 20, 0x3399ff),
    ("met2", 69, 20, 0xff9933),
    ("met3", 70, 20, 0x33cccc),
    ("capm", 89, 44, 0xcccc33),
    ("met4", 71, 20, 0xcc3399),
    ("met5", 72, 20, 0x666666),
]


def render(gds, png, width):
    if not os.path.isfile(gds):
        raise SystemExit(f"layout_png: {gds} not found; run make layout first")
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    box = top.dbbox()
    if box.empty():
        raise SystemExit(f"layout_png: {gds} holds no shapes")
    height = max(1, round(width * box.height() / box.width()))
    print(f"layout_png: {top.name} is {box.width():.1f} x {box.height():.1f} um, "
          f"rendering {width} x {height} px", file=sys.stderr)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    index = view.load_layout(gds, True)
    view.max_hier()
    for name, number, datatype, colour in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@{index + 1}"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 5 if name in ("nwell", "capm", "met4", "met5") else 2
        view.insert_layer(view.end_layers(), node)
    view.zoom_box(box.enlarged(2, 2))
    view.save_image(png, width, height)
    print(f"layout_png: wrote {png} ({os.path.getsize(png)} bytes)", file=sys.stderr)


def main():
    parse = argparse.ArgumentParser(description="Render a block's GDS to a PNG.")
    parse.add_argument("gds")
    parse.add_argument("png")
    parse.add_argument("--width", type=int, default=700, help="image width in pixels (default 700)")
    options = parse.parse_args()
    render(options.gds, options.png, options.width)


if __name__ == "__main__":
    main()
