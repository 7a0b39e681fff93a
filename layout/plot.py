# PLOT
# KLayout in batch mode: klayout -zz -rd gds=CELL.gds -rd png=OUT.png -r plot.py
import os
import pya

lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
# a small PNG for the datasheet
view.save_image(png, 1200, 700)
