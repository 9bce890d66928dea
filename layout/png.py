import os
import sys
from pathlib import Path

import klayout.lay as lay

root = Path(__file__).resolve().parent.parent
gds = Path(sys.argv[1]) if len(sys.argv) > 1 else root / "build" / "layout" / "core.gds"
png = Path(sys.argv[2]) if len(sys.argv) > 2 else root / "doc" / "layout" / "core.png"
height = 1200

view = lay.LayoutView()
view.set_config("grid-visible", "false")
view.load_layout(str(gds), True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()

# frame the cell with a small margin, at its own aspect ratio
box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
width = round(height * box.width() / box.height())
view.zoom_box(box)
png.parent.mkdir(parents=True, exist_ok=True)
view.save_image_with_options(str(png), width, height, 0, 1, 0, box, False)
