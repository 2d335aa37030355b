"""Layout picture of the drawn leaves at one scale."""

import argparse
import os
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay
import matplotlib

matplotlib.use("Agg")
import matplotlib.image as mpimg  # noqa: E402
import matplotlib.patches as patches  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Margins, label band and narrowest slot, pixels
GAP = 30
LABEL = 40
SLOT = 110


def render(gds, pixels_per_um, folder):
    """One leaf as a PNG at the given scale; returns its path and its size in um."""
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    width = max(1, round(box.width() * pixels_per_um))
    height = max(1, round(box.height() * pixels_per_um))
    view.zoom_box(box)
    path = Path(folder) / (Path(gds).stem + ".png")
    view.save_image(str(path), width, height)
    return path, box.width(), box.height()


def subcells(gds):
    """Name and box (um, from the layout's lower left corner) of each drawn leaf placed in the top cell."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    box = top.dbbox()
    placed = []
    for instance in top.each_inst():
        name = instance.cell.name
        if name.startswith("fcf_"):
            leaf = instance.dbbox()
            placed.append((name, leaf.left - box.left, leaf.bottom - box.bottom, leaf.width(), leaf.height()))
    return placed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("png")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--scale", type=float, default=4.0, help="pixels per um")
    parser.add_argument("--outline", action="store_true", help="outline and name the leaves placed in each layout")
    args = parser.parse_args()

    # Render each leaf at the same scale
    with tempfile.TemporaryDirectory() as folder:
        leaves = []
        for gds in args.gds:
            if not Path(gds).is_file():
                raise SystemExit(f"plot_layout: no layout {gds}")
            print(f"plot_layout: reading {gds}")
            path, width_um, height_um = render(gds, args.scale, folder)
            placed = subcells(gds) if args.outline else []
            if args.outline and not placed:
                raise SystemExit(f"plot_layout: no leaves placed in {gds}")
            leaves.append((Path(gds).stem, mpimg.imread(path), width_um, height_um, placed))

        # Place them side by side, bottoms aligned, each named below
        width = GAP + sum(max(image.shape[1], SLOT) + GAP for _, image, _, _, _ in leaves)
        height = GAP + LABEL + max(image.shape[0] for _, image, _, _, _ in leaves)
        figure = plt.figure(figsize=(width / 100, height / 100), dpi=100, facecolor="white")
        x = GAP
        for name, image, width_um, height_um, placed in leaves:
            slot = max(image.shape[1], SLOT)
            x_image = x + (slot - image.shape[1]) // 2
            figure.figimage(image, xo=x_image, yo=LABEL)
            # Outline each placed leaf in figure pixels, origin at the lower left
            for leaf, left, bottom, leaf_width, leaf_height in placed:
                corner = (x_image + left * args.scale, LABEL + bottom * args.scale)
                figure.add_artist(patches.Rectangle(corner, leaf_width * args.scale, leaf_height * args.scale,
                                                    transform=None, fill=False, edgecolor="white", linewidth=1.5))
                figure.text((corner[0] + 4) / width, (corner[1] + leaf_height * args.scale - 4) / height,
                            leaf, ha="left", va="top", fontsize=9, color="white",
                            bbox={"facecolor": "black", "edgecolor": "none", "pad": 1})
            figure.text((x + slot / 2) / width, LABEL / 2 / height,
                        f"{name}\n{width_um:.0f} x {height_um:.0f} um", ha="center", va="center", fontsize=9)
            x += slot + GAP
        figure.savefig(args.png, dpi=100, facecolor="white")
        plt.close(figure)
    print(f"plot_layout: wrote {args.png} ({width} x {height}, {args.scale:g} pixels per um)")


if __name__ == "__main__":
    main()
