"""Draws a small PNG of a drawn block from its GDS, for the datasheet (run by `make pictures`)."""

import os

import pya

WIDTH = 640


def main(gds, png):
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.add_missing_layers()
    view.zoom_fit()
    box = view.box()
    height = max(1, round(WIDTH * box.height() / box.width()))
    view.save_image(png, WIDTH, height)


# klayout -zz -r layout/picture.py -rd gds=BLOCK.gds -rd png=BLOCK.png
main(gds, png)  # noqa: F821 (set by -rd)
