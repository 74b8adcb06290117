"""Plot of the gain_stage layout for the documents."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# Layers shown, bottom first: GDS layer/datatype of the kit, name, colour, dither pattern.
# Pattern 0 is solid, 1 hollow, 5 and 9 are diagonal hatches.
SHOWN = [
    ("64/18", "deep n-well", 0xd9c9f2, 0),
    ("64/20", "n-well", 0xf2e6b3, 0),
    ("65/20", "diffusion", 0x6abf69, 0),
    ("66/20", "poly", 0xd9534f, 0),
    ("67/20", "local interconnect", 0x8c6d46, 5),
    ("68/20", "metal 1", 0x3f7fbf, 9),
    ("69/20", "metal 2", 0xc050c0, 5),
    ("70/20", "metal 3", 0x30a0a0, 9),
    ("71/20", "metal 4", 0x606060, 1),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="GDS written by layout/gain_stage.tcl")
    parser.add_argument("png", help="image to write")
    parser.add_argument("--width", type=int, default=900, help="image width in pixels")
    args = parser.parse_args()

    if not os.path.exists(args.gds):
        sys.exit(f"plot_layout: {args.gds} is missing; run make layout first")

    print(f"plot_layout: reading {args.gds}")
    view = lay.LayoutView()
    view.load_layout(args.gds, False)
    view.max_hier()
    view.clear_layers()
    for source, name, colour, pattern in SHOWN:
        props = lay.LayerProperties()
        props.source = source
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = pattern
        props.width = 1
        view.insert_layer(view.end_layers(), props)

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.active_cellview().layout().top_cell().dbbox()
    height = int(args.width * box.height() / box.width())
    view.save_image_with_options(args.png, args.width, height, 0, 0, 0, box, False)
    print(f"plot_layout: wrote {args.png} ({args.width} x {height}, {os.path.getsize(args.png) // 1024} kB)")


if __name__ == "__main__":
    main()
