# ==============================================================================
# layout_png.py -- picture of a GDS through KLayout in batch
# ==============================================================================

import os

import pya

gds = globals()["gds"]
png = globals()["png"]
size = [int(value) for value in globals().get("size", "900x900").split("x")]
# optional layer/datatype pairs to show, as "68/20,69/20"; every layer if unset
shown = globals().get("layers", "")
lyp = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
if os.path.exists(lyp):
    view.load_layout(gds, lyp, True)
else:
    view.load_layout(gds, True)
view.max_hier()

if shown:
    wanted = {tuple(int(part) for part in pair.split("/")) for pair in shown.split(",")}
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        properties.visible = (properties.source_layer, properties.source_datatype) in wanted
        layer.next()

view.zoom_fit()
view.save_image(png, size[0], size[1])
