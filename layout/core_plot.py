# writes the pictures of the drawn core for the README (make core-plot): the line, the flip-flop bank
# and the strobe tree overlaid in the line's frame, whole and a zoom on the first columns
import os

import pya

gds = globals().get("gds", "build/layout/line.gds build/layout/saff_bank.gds build/layout/strobe.gds").split()
out = globals().get("out", "doc/core_layout.png")
properties = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")

# one layout, one top cell holding the three blocks at one origin
layout = pya.Layout()
tops = []
for path in gds:
    before = {cell.cell_index() for cell in layout.each_cell()}
    layout.read(path)
    tops += [cell for cell in layout.top_cells() if cell.cell_index() not in before]
core = layout.create_cell("core")
for top in tops:
    core.insert(pya.DCellInstArray(top.cell_index(), pya.DTrans()))
merged = os.path.join(os.path.dirname(gds[0]), "core.gds")
layout.write(merged)

box = core.dbbox()
print(f"core_width_um = {box.width():.2f}")
print(f"core_height_um = {box.height():.2f}")
print(f"core_area_um2 = {box.width() * box.height():.0f}")

view = pya.LayoutView()
view.load_layout(merged)
if os.path.exists(properties):
    view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")

view.zoom_fit()
view.save_image(out, 1600, max(120, int(1600 * box.height() / box.width())))
view.zoom_box(pya.DBox(box.left - 1, box.bottom - 1, box.left + 30, box.top + 1))
view.save_image(out.replace(".png", "_columns.png"), 700, int(700 * (box.height() + 2) / 31))
