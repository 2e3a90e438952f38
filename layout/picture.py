# Run as: klayout -zz -rd gds=GDS -rd png=PNG -r layout/picture.py
import os

import pya

WIDTH = 1000
HEIGHT = 900

view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)
