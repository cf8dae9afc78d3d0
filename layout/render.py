# Render a GDS to a PNG for the documents: klayout -zz -r layout/render.py with -rd input=GDS,
# output=PNG, properties=LYP, layers=L/D,L/D,..., size=WIDTHxHEIGHT and labels=0 or 1.
import pya

width, height = (int(number) for number in size.split("x"))
shown = {tuple(int(part) for part in item.split("/")) for item in layers.split(",")}

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true" if labels == "1" else "false")
view.load_layout(input, 0)
view.load_layer_props(properties)

# HIDE EVERYTHING ELSE
layer = view.begin_layers()
while not layer.at_end():
    layer_properties = layer.current()
    layer_properties.visible = (layer_properties.source_layer, layer_properties.source_datatype) in shown
    view.set_layer_properties(layer, layer_properties)
    layer.next()

view.max_hier()
view.zoom_fit()
view.save_image(output, width, height)
