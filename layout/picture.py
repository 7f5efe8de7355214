"""Layout picture of the column or the routed controller"""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# drawing layers shown, as (layer, datatype)
SHOWN = {
    # wells, diffusion, poly, li, met1 to met3 and cuts
    "column": {(64, 20), (65, 20), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20),
               (65, 44), (69, 44), (70, 20)},
    # poly, li, met1 to met5 and their cuts
    "routing": {(66, 20), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44),
                (71, 20), (71, 44), (72, 20)},
}


def main():
    parser = argparse.ArgumentParser(description="Write a PNG picture of a GDS layout.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--layers", choices=sorted(SHOWN), default="column", help="layers to show")
    parser.add_argument("--size", type=int, default=1400, help="longer side in pixels")
    args = parser.parse_args()

    # read the layout and the kit's layer colours
    if not os.path.isfile(args.gds):
        sys.exit(f"picture: no layout at {args.gds}")
    layer_file = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(layer_file):
        sys.exit(f"picture: no layer properties at {layer_file}")
    print(f"picture: reading {args.gds}")
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(layer_file)

    # hide everything but the drawing layers and texts
    layout = view.cellview(0).layout()
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN[args.layers]
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    # keep the layout's aspect ratio
    box = layout.top_cell().dbbox()
    scale = args.size / max(box.width(), box.height())
    width = max(1, round(box.width() * scale))
    height = max(1, round(box.height() * scale))
    view.save_image(args.png, width, height)
    print(f"picture: wrote {args.png}, {width} by {height} pixels, {os.path.getsize(args.png)} bytes")


if __name__ == "__main__":
    main()
