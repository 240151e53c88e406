# Picture of the drawn OTA for the documents, from build/kowsar_ota.gds
import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "kowsar_ota.gds")
png = sys.argv[2] if len(sys.argv) > 2 else os.path.join("doc", "kowsar_ota_layout.png")

# drawing layers only, in the kit's colours where the layer file has them
SHOWN = ["64/20", "65/20", "65/44", "66/20", "67/20", "68/20", "69/20", "70/20", "71/20", "89/44"]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
lyp = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
if os.path.exists(lyp):
    view.load_layer_props(lyp)

# The kit's layer file draws every purpose, so keep only the drawing layers.
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    spec = f"{node.source_layer}/{node.source_datatype}"
    node.visible = spec in SHOWN
    layers.next()

view.max_hier()
view.zoom_fit()

# The picture takes the cell's shape, within 900 by 1000 pixels.
box = view.cellview(0).cell.dbbox()
height = max(200, min(1000, round(900 * box.height() / box.width())))
view.save_image(png, 900, height)
