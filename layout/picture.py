"""Draws the notch core's GDS from make layout into a PNG for the documents. Run with the klayout module
of PYTHON_EXE: picture.py GDS PNG."""
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 640


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = round(WIDTH * box.height() / box.width())
    view.save_image_with_options(png, WIDTH, height, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    main(*sys.argv[1:3])
