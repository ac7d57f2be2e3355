#!/usr/bin/env python3
"""Renders build/layout/bridge.gds to doc/bridge_layout.png with the kit's layer colours.
Run with the Python that has the klayout module ($PYTHON_EXE)."""

import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "bridge.gds")
PNG = os.path.join(ROOT, "doc", "bridge_layout.png")
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")


def main():
    source = sys.argv[1] if len(sys.argv) > 1 else GDS
    target = sys.argv[2] if len(sys.argv) > 2 else PNG
    view = lay.LayoutView()
    view.load_layout(source)
    view.load_layer_props(LYP)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image(target, 500, 1400)
    print(f"{target}: {os.path.getsize(target) // 1024} kB")


if __name__ == "__main__":
    main()
