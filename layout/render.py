# Render the drawn cell to a PNG for the documents: klayout -zz -r layout/render.py
# with $input (GDS) and $output (PNG) set by -rd.
import os

import pya

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# Layers shown, by GDS layer and datatype: wells, diffusion, poly, li, metals 1 to 4 and the MIM
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
index = view.load_layout(input, 0)
view.load_layer_props(LAYER_PROPERTIES)

# HIDE EVERYTHING ELSE
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in SHOWN
    view.set_layer_properties(layer, properties)
    layer.next()

view.max_hier()
view.zoom_fit()
view.save_image(output, 800, 640)
