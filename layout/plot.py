"""Layout plot: a GDS drawn to a PNG with the kit's KLayout layer colours."""
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(gds, png, width=1600):
    print(f"plot: reading {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)

    # kit layer properties, where the kit has them
    lyp = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    height = max(200, int(width * box.height() / box.width()))
    view.save_image(png, width, height)
    print(f"plot: wrote {png} ({width} x {height})")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
