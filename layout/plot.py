#!/usr/bin/env python3
"""Renders a drawn cell, build/layout/CELL.gds (bridge unless named), to doc/CELL_layout.png with the
kit's layer colours. Run with the Python that has the klayout module ($PYTHON_EXE)."""

import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
LONG_SIDE = 1400


def main():
    cell = sys.argv[1] if len(sys.argv) > 1 else "bridge"
    source = os.path.join(ROOT, "build", "layout", f"{cell}.gds")
    target = os.path.join(ROOT, "doc", f"{cell}_layout.png")
    view = lay.LayoutView()
    view.load_layout(source)
    view.load_layer_props(LYP)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.cellview(0).layout().top_cell().dbbox()
    scale = LONG_SIDE / max(box.width(), box.height())
    view.save_image(target, round(box.width() * scale), round(box.height() * scale))
    print(f"{target}: {os.path.getsize(target) // 1024} kB")


if __name__ == "__main__":
    main()
