#!/usr/bin/env python3
import os
from pathlib import Path

import klayout.lay as lay

root = Path(__file__).resolve().parents[1]
LAYOUT = root / "build/layout/core.gds"
COLOURS = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main():
    view = lay.LayoutView()
    view.load_layout(str(LAYOUT))
    view.load_layer_props(str(COLOURS))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(str(root / "doc/core_layout.png"), 1800, 420)


if __name__ == "__main__":
    main()
