"""Layout plot"""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="Draw a GDS top cell to a PNG with the kit's layer colours.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=600)
    args = parser.parse_args()

    # kit layer properties
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech",
                              "sky130A.lyp")
    for path in (args.gds, properties):
        if not os.path.isfile(path):
            sys.exit(f"plot_layout: {path} does not exist")

    # load and fit
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    # save
    os.makedirs(os.path.dirname(os.path.abspath(args.png)), exist_ok=True)
    view.save_image(args.png, args.width, args.height)
    box = view.active_cellview().cell.dbbox()
    print(f"plot_layout: {args.png} drawn from {args.gds} ({box.width():.1f} x {box.height():.1f} um)")


if __name__ == "__main__":
    main()
