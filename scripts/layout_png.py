# Plot of the buffer's layout for doc/: klayout -zz -r scripts/layout_png.py -rd gds=IN -rd png=OUT -rd lyp=LYP
import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
hidden = {(81, 4), (235, 4), (66, 44), (67, 44), (68, 44), (69, 44), (70, 44), (71, 44)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    if (props.source_layer, props.source_datatype) in hidden:
        props.visible = False
        view.set_layer_properties(layer, props)
    layer.next()
view.zoom_fit()
view.save_image(png, 900, 1400)
