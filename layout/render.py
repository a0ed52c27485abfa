# Layout picture for the datasheet

import argparse
import os

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--size", type=int, default=900, help="pixels along the cell's longer side")
    args = parser.parse_args()

    # Load the GDS with the kit's layer colours
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                       "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    # Render at the cell's aspect ratio
    box = view.active_cellview().cell.dbbox()
    scale = args.size / max(box.width(), box.height())
    width, height = round(box.width() * scale), round(box.height() * scale)
    view.save_image_with_options(args.png, width, height, 0, 0, 0, db.DBox(), False)
    print(f"wrote {args.png}: {width} x {height} px")


if __name__ == "__main__":
    main()
