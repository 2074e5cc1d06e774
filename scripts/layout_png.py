#!/usr/bin/env python3
"""Render a layout to a small PNG with the kit's KLayout layer colours."""
import os
import sys

import klayout.lay as lay


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py LAYOUT.gds OUT.png")
    source, target = sys.argv[1], sys.argv[2]
    if not os.path.isfile(source):
        sys.exit(f"error: no layout {source}")
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(properties):
        sys.exit(f"error: no layer properties {properties}")

    # Load and show every level of the hierarchy
    view = lay.LayoutView()
    view.load_layout(source, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()

    # Write the picture
    view.save_image(target, 900, 700)
    print(f"layout_png: {source} -> {target}")


if __name__ == "__main__":
    main()
