# Render build/layout/dvcc.gds into doc/dvcc_layout.png with the kit's layer colours.
import os

import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
colours = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(os.path.join(root, "build/layout/dvcc.gds"), True)
view.load_layer_props(colours)
view.max_hier()
view.zoom_fit()
view.save_image(os.path.join(root, "doc/dvcc_layout.png"), 800, 350)
