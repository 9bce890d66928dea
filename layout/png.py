import os
import sys
from pathlib import Path

import klayout.lay as lay

root = Path(__file__).resolve().parent.parent
gds = Path(sys.argv[1]) if len(sys.argv) > 1 else root / "build" / "layout" / "core.gds"
png = Path(sys.argv[2]) if len(sys.argv) > 2 else root / "doc" / "layout" / "core.png"

view = lay.LayoutView()
view.load_layout(str(gds), True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
png.parent.mkdir(parents=True, exist_ok=True)
view.save_image_with_options(str(png), 1400, 1000, 0, 2, 0, view.box(), False)
