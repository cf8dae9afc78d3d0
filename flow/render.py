# Render the routed controller to a PNG for the documents: klayout -zz -r flow/render.py
# with $input (GDS) and $output (PNG) set by -rd.
import os

import pya

LAYER_PROPERTIES = os.path.join(os.environ["FLOW_HOME"], "platforms", "sky130hd", "sky130hd.lyp")
SIZE = 600

# Layers shown, by GDS layer and datatype: metals 1 to 5 and the outline of the block
SHOWN = {(68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (235, 4)}

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(input, 0)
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
view.save_image(output, SIZE, SIZE)
