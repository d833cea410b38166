"""Core layout picture"""
import os
import sys
from pathlib import Path

import klayout.lay as lay

KIT = Path(os.environ["KLAYOUT_PATH"])
gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"
output = sys.argv[2] if len(sys.argv) > 2 else "doc/img/core_layout.png"

# Show the whole hierarchy with the kit's layer colours
view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(str(KIT / "tech" / "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
box = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)

# Save a picture of the same aspect as the core
width = 1600
height = int(width * box.height() / box.width())
print(f"snapshot: writing {output}, {width} x {height} pixels")
view.save_image_with_options(output, width, height, 0, 0, 0, box, False)
