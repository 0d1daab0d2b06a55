#!/usr/bin/env python3
"""Usage: plot.py LAYOUT.gds OUT.png [--width PIXELS]"""
import argparse
import os

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="Plot a layout with the kit's layer colours.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200)
    arguments = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(arguments.gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(2, 2)
    view.zoom_box(box)
    view.save_image(arguments.png, arguments.width, round(arguments.width * box.height() / box.width()))


if __name__ == "__main__":
    main()
