import os

import pya

# KLayout passes gds and png with -rd.
view = pya.LayoutView()
view.load_layout(gds, 0)
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.load_layer_props(lyp)
view.set_config("background-color", "#000000")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()

# Fill patterns thin out on a small image, so the layers are drawn half transparent.
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.transparent = True
    props.dither_pattern = 0
    view.set_layer_properties(layer, props)
    layer.next()

box = view.active_cellview().cell.dbbox()
scale = 900.0 / max(box.width(), box.height())
view.save_image(png, int(box.width() * scale) + 20, int(box.height() * scale) + 20)
