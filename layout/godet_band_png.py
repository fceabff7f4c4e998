# ==============================================================================
# godet_band_png.py -- picture of the drawn band
# ==============================================================================

import os

import pya

gds = globals().get("gds", "build/layout/godet_band.gds")
png = globals().get("png", "doc/img/godet_band_layout.png")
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
view.zoom_fit()
view.save_image(png, 900, 1400)
