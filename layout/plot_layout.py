#!/usr/bin/env python3
"""Picture of a GDS layout."""

import os
import sys

import klayout.lay as lay


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_layout.py LAYOUT.gds PICTURE.png")
    gds, picture = sys.argv[1:]
    if not os.path.isfile(gds):
        raise SystemExit(f"plot_layout: no {gds}")
    layer_properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

    # Load the layout with the kit's colours
    print(f"plot_layout: drawing {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, False)
    if os.path.isfile(layer_properties):
        view.load_layer_props(layer_properties)
    view.max_hier()
    view.zoom_fit()

    # Write a small picture
    view.save_image(picture, 900, 700)
    print(f"plot_layout: wrote {picture}")


if __name__ == "__main__":
    main()
