"""Render a drawn cell's GDS to a small PNG with the PDK's layer colours (KLayout)."""

import os
import sys

import klayout.lay as lay

WIDTH, HEIGHT = 800, 940


def render(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.exists(properties):
        raise SystemExit(f"no layer properties at {properties}")
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: layout_png.py CELL.gds CELL.png")
    render(*sys.argv[1:])
