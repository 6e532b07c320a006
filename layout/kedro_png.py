#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# kedro_png.py  Pictures of the drawn blocks for the documents
# -----------------------------------------------------------------------------
"""Usage: kedro_png.py CELL [CELL ...]"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
LONG_SIDE = 1200


def picture(cell):
    layout = ROOT / "build" / "gds" / f"{cell}.gds"
    output = ROOT / "doc" / f"{cell}.png"
    view = lay.LayoutView()
    view.load_layout(str(layout), True)
    view.load_layer_props(str(LAYERS))
    view.set_config("grid-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()

    # The picture keeps the cell's aspect, with its long side fixed.
    box = view.active_cellview().layout().top_cell().dbbox()
    scale = LONG_SIDE / max(box.width(), box.height())
    width, height = max(200, round(box.width() * scale)), max(200, round(box.height() * scale))
    view.save_image(str(output), width, height)
    print(f"wrote {output.relative_to(ROOT)}, {output.stat().st_size // 1024} KB")


for name in sys.argv[1:] or ["kedro_stage"]:
    picture(name)
