"""Layout picture of the filter core."""

import argparse
import os

import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1000)
    args = parser.parse_args()

    # Load the layout with the kit's layer colours
    print(f"plot_layout: reading {args.gds}")
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()

    # Keep the aspect of the cell
    box = view.active_cellview().cell.dbbox()
    height = max(1, round(args.width * box.height() / box.width()))
    view.save_image(args.png, args.width, height)
    print(f"plot_layout: wrote {args.png} ({args.width} x {height})")


if __name__ == "__main__":
    main()
