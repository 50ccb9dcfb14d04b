# Plot of a layout for doc/: klayout -zz -r scripts/layout_png.py -rd gds=IN -rd png=OUT -rd lyp=LAYER_PROPERTIES
import pya

HEIGHT = 1200

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()

# cut layers and the tap-density marker hide the wiring at this scale
hidden = {(66, 44), (67, 44), (68, 44), (69, 44), (70, 44), (71, 44), (81, 14)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    if (props.source_layer, props.source_datatype) in hidden:
        props.visible = False
        view.set_layer_properties(layer, props)
    layer.next()

box = view.active_cellview().cell.dbbox()
view.zoom_fit()
view.save_image(png, int(HEIGHT * box.width() / box.height()) + 40, HEIGHT + 40)
