# ==============================================================================
# godet_cal_png.py -- picture of the routed calibration sequencer
# ==============================================================================

import os

import pya

gds = globals().get("gds", "build/flow/results/sky130hd/godet_cal/base/6_final.gds")
png = globals().get("png", "doc/img/godet_cal_routed.png")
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

# metal layers only and the block outline
shown = {(68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (235, 4)}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in shown
    layer.next()

view.zoom_fit()
view.save_image(png, 800, 800)
