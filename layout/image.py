# ------------------------------------------------------------------------
# image.py  PNG of the core layout for the documents
# ------------------------------------------------------------------------
#
# klayout -zz -r layout/image.py [-rd gds=...] [-rd png=...]

import os
import pya

gds = globals().get("gds", "build/layout/core.gds")
png = globals().get("png", "doc/img/layout.png")
layers = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")

# ---------------------------------------------------------------- view
view = pya.LayoutView()
view.load_layout(gds, True)
if os.path.exists(layers):
    view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# The device layers only: implants, markers and fill would hide them.
shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0), (128, 0)}
item = view.begin_layers()
while not item.at_end():
    node = item.current()
    node.visible = (node.source_layer, node.source_datatype) in shown
    item.next()

view.zoom_fit()
box = view.active_cellview().cell.dbbox()
view.save_image(png, 1000, int(1000 * box.height() / box.width()))
print(f"image.py: {png}, core {box.width():.1f} x {box.height():.1f} um, {box.area():.0f} um2")
