"""Draws the left end of the array layout (a dummy slice and three units) to a PNG."""

import sys

import klayout.db as db
import klayout.lay as lay

WINDOW = db.DBox(-2.0, -2.0, 198.0, 146.0)  # um
WIDTH = 1000  # pixels


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.max_hier()
    view.zoom_box(WINDOW)
    view.save_image(png, WIDTH, int(WIDTH * WINDOW.height() / WINDOW.width()))


if __name__ == "__main__":
    main(*sys.argv[1:3])
