#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import klayout.lay as lay

root = Path(__file__).resolve().parents[1]
COLOURS = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# image width in pixels; the height follows the block's aspect
WIDTHS = {"core": 1800, "bias": 700, "driver": 900, "loads": 700}


def plot(block):
    view = lay.LayoutView()
    view.load_layout(str(root / "build/layout" / f"{block}.gds"))
    view.load_layer_props(str(COLOURS))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = view.cellview(0).layout().top_cell().dbbox()
    width = WIDTHS[block]
    height = max(120, round(width * box.height() / box.width()))
    view.save_image(str(root / "doc" / f"{block}_layout.png"), width, height)


def main():
    for block in sys.argv[1:] or WIDTHS:
        plot(block)


if __name__ == "__main__":
    main()
