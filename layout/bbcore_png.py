import os
import pya

gds = gds  # noqa: F821, from -rd
png = png  # noqa: F821, from -rd

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Fill, tap and implant layers hide the devices at this scale
hidden = {(14, 0), (7, 0), (189, 4)}
iterator = view.begin_layers()
while not iterator.at_end():
    layer = iterator.current()
    if (layer.source_layer, layer.source_datatype) in hidden:
        layer.visible = False
        view.set_layer_properties(iterator, layer)
    iterator.next()

view.zoom_fit()
view.save_image(png, 1000, 850)
