#!/usr/bin/env python3
"""PNG of a GDS layout, all layers, for the documentation."""

import sys

import klayout.lay as lay


def main(gds, png, size=900):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, size, size)


if __name__ == "__main__":
    main(*sys.argv[1:3])
