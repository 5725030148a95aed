# Coarse array picture for the datasheet
import os
import pya

view = pya.LayoutView()
view.load_layout("build/gds/coarse_array.gds", 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# show the wells, devices, metals and MIM only
shown = {1, 5, 8, 10, 30, 31, 36, 50, 67, 126, 134}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = props.source_layer in shown and props.source_datatype == 0
    view.set_layer_properties(layer, props)
    layer.next()

view.zoom_fit()
os.makedirs("doc/plots", exist_ok=True)
view.save_image("doc/plots/coarse_array_layout.png", 800, 1000)
print("wrote doc/plots/coarse_array_layout.png")
