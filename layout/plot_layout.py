"""Plot of the gain_stage layout for the documents."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# Layers shown, as GDS layer/datatype of the kit, bottom first
SHOWN = {
    (64, 18): "deep n-well",
    (64, 20): "n-well",
    (65, 20): "diffusion",
    (66, 20): "poly",
    (67, 20): "local interconnect",
    (68, 20): "metal 1",
    (69, 20): "metal 2",
    (70, 20): "metal 3",
    (71, 20): "metal 4",
}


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
    view.load_layout(args.gds, 0)
    view.max_hier()
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)

    # show only the layers above, the upper metals hatched lighter
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        view.set_layer_properties(layer, props)
        layer.next()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.active_cellview().layout().top_cell().dbbox()
    height = int(args.width * box.height() / box.width())
    view.save_image_with_options(args.png, args.width, height, 0, 0, 0, box, True)
    print(f"plot_layout: wrote {args.png} ({args.width} x {height}, {os.path.getsize(args.png) // 1024} kB)")


if __name__ == "__main__":
    main()
