"""Draws doc/layout.png, the picture of the drawn core, from build/layout/core.gds.

Run with a Python that has the klayout module:
    $PYTHON_EXE layout/plot.py build/layout/core.gds doc/layout.png
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(gds, png, width=1600):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
    props = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layer_props(props)
    view.max_hier()
    height = int(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
