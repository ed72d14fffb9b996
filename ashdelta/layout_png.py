# ----------------------------------------------------------------------------
# layout_png.py  datasheet picture of a drawn cell
# ----------------------------------------------------------------------------
import argparse
import os

import klayout.db as db
import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def render(gds, png, width, window=None):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    if os.path.exists(LAYERS):
        view.load_layer_props(LAYERS)
    view.max_hier()
    box = db.DBox(*window) if window else view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
    height = max(1, round(width * box.height() / box.width()))
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)


def main():
    parser = argparse.ArgumentParser(description="render a GDS cell to PNG")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--window", type=float, nargs=4, metavar=("X0", "Y0", "X1", "Y1"))
    arguments = parser.parse_args()
    render(arguments.gds, arguments.png, arguments.width, arguments.window)


if __name__ == "__main__":
    main()
