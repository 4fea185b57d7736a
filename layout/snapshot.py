#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# snapshot.py    PNG of a GDS cell with the kit's layer colours
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"
WIDTH = 900

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds)
view.load_layer_props(str(KIT / "tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()

box = view.active_cellview().cell.dbbox()
view.save_image(png, WIDTH, int(WIDTH * box.height() / box.width()))
print(f"wrote {png}: {os.path.getsize(png) // 1024} kB")
