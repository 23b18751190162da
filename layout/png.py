import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="Render a GDS cell to a PNG with the kit's layer colours.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--title", required=True)
    parser.add_argument("--cell", default="ring")
    parser.add_argument("--width", type=int, default=1100)
    args = parser.parse_args()

    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    for path in (args.gds, layers):
        if not os.path.isfile(path):
            sys.exit(f"missing file: {path}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(args.gds, True)
    view.load_layer_props(layers)
    layout = view.active_cellview().layout()
    top = layout.cell(args.cell)
    if top is None:
        sys.exit(f"no cell {args.cell} in {args.gds}")
    view.active_cellview().cell = top
    view.max_hier()
    view.zoom_fit()

    # the title goes in as a text on a layer of its own, above the drawing
    box = top.dbbox()
    title_layer = layout.layer(db.LayerInfo(1000, 0, "title"))
    height = int(round(1.2 / layout.dbu))
    x = int(round(box.left / layout.dbu))
    y = int(round((box.top + 1.5) / layout.dbu))
    top.shapes(title_layer).insert(db.Text(args.title, db.Trans(x, y), height, 0))
    properties = lay.LayerPropertiesNode()
    properties.source = "1000/0@1"
    properties.fill_color = 0x000000
    properties.frame_color = 0x000000
    view.insert_layer(view.end_layers(), properties)
    view.set_config("text-font", "1")
    view.set_config("default-text-size", "1.2")
    view.zoom_box(db.DBox(box.left - 1, box.bottom - 1, box.right + 1, box.top + 3.5))

    height_px = int(args.width * (box.height() + 4.5) / (box.width() + 2))
    view.save_image(args.png, args.width, height_px)
    if not os.path.isfile(args.png) or os.path.getsize(args.png) == 0:
        sys.exit(f"no image written to {args.png}")


if __name__ == "__main__":
    main()
