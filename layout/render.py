# Usage: klayout -zz -r layout/render.py -rd gds=GDS -rd png=PNG [-rd width=PIXELS] [-rd turn=1]
import os

import pya

TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech")
SHOWN = {1, 5, 6, 8, 10, 19, 29, 30, 31, 49, 50}    # Activ, GatPoly, Cont, Metal1-4, vias, NWell

layout = pya.Layout()
layout.read(gds)
cell = layout.top_cell()

# A tall cell is turned a quarter left, so that it fits a page across.
if globals().get("turn") == "1":
    turned = layout.create_cell(cell.name + "_turned")
    turned.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DTrans.R90)))
    cell = turned

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.show_layout(layout, False)
view.active_cellview().cell = cell
view.load_layer_props(os.path.join(TECH, "sg13g2.lyp"))
view.max_hier()

# Implants, markers and fill hide the devices, so only wells, diffusion, poly and wiring show.
for layer in view.each_layer():
    layer.visible = layer.source_layer in SHOWN and layer.source_datatype == 0

view.zoom_fit()
pixels = int(globals().get("width", 600))
box = cell.dbbox()
height = int(pixels * box.height() / box.width())
view.save_image(png, pixels, height)
print(f"wrote {png}, {pixels} x {height}")
