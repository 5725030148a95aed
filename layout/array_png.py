# Array pictures for the datasheet
import os
import pya

os.makedirs("doc/plots", exist_ok=True)

# draw each array at its own width
for name, width in (("fine_array", 900), ("coarse_array", 800)):
    view = pya.LayoutView()
    view.load_layout(f"build/gds/{name}.gds", 0)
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
    view.save_image(f"doc/plots/{name}_layout.png", width, 1000)
    print(f"wrote doc/plots/{name}_layout.png")
