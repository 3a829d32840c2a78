import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(gds, png, width=1400):
    if not os.path.isfile(gds):
        sys.exit(f"no layout at {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    colours = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(colours):
        sys.exit(f"no layer colours at {colours}")
    view.load_layer_props(colours)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(0).layout().top_cell().dbbox()
    height = round(width * box.height() / box.width())
    view.save_image(png, width, height)
    print(f"wrote {png}, {width} by {height} pixels, cell {box.width():.1f} by {box.height():.1f} um")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds PLOT.png")
    main(*sys.argv[1:])
