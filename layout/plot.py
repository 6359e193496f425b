# klayout -zz -r layout/plot.py -rd gds=GDS -rd png=PNG
import os

import pya

props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
shown = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(props)
view.max_hier()

# wells, diffusion, poly, metals and the MIM layer only; implants and markers hide the drawing
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    node.visible = (node.source_layer, node.source_datatype) in shown
    layer.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
# 900 pixels wide, as tall as the cell's shape needs, 860 at the most
view.zoom_fit()
box = view.active_cellview().layout().top_cell().dbbox()
height = min(860, max(120, round(900 * box.height() / box.width()) + 40))
view.save_image(png, 900, height)
