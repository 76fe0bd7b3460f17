# doc/layout.png from the built core GDS: klayout -zz -rd gds=... -rd png=... -r doc/layout_plot.py
import os

import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
props = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if os.path.isfile(props):
    view.load_layer_props(props)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(png, 800, 800)
