# writes the layout pictures of the README (make layout-plot)
import os

import pya

gds = globals().get("gds", "build/layout/line.gds")
out = globals().get("out", "doc/line_layout.png")
properties = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds)
if os.path.exists(properties):
    view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")

# whole array, then the turn at the right end
view.zoom_fit()
view.save_image(out, 1600, 110)
box = view.active_cellview().cell.dbbox()
view.zoom_box(pya.DBox(box.right - 18, -8, box.right + 1, 8))
view.save_image(out.replace(".png", "_turn.png"), 900, 760)
