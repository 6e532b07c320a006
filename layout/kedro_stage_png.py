#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# kedro_stage_png.py  Picture of the drawn stage for the documents
# -----------------------------------------------------------------------------

import os
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "build" / "gds" / "kedro_stage.gds"
PICTURE = ROOT / "doc" / "kedro_stage.png"
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

WIDTH, HEIGHT = 1200, 520

view = lay.LayoutView()
view.load_layout(str(LAYOUT), True)
view.load_layer_props(str(LAYERS))
view.set_config("grid-visible", "false")
view.set_config("background-color", "#ffffff")
view.max_hier()
view.zoom_fit()
view.save_image(str(PICTURE), WIDTH, HEIGHT)
print(f"wrote {PICTURE.relative_to(ROOT)}, {PICTURE.stat().st_size // 1024} KB")
