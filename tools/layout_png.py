import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/core_layout.png"
size = int(sys.argv[3]) if len(sys.argv) > 3 else 900

view = lay.LayoutView()
view.load_layout(gds, True)
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
if len(sys.argv) > 4:
    x1, y1, x2, y2 = (float(v) for v in sys.argv[4].split(","))
    view.zoom_box(db.DBox(x1, y1, x2, y2))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(png, size, size)
