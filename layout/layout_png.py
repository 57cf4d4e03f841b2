# Render build/layout/CELL.gds into doc/CELL_layout.png with the kit's layer colours.
# klayout -zz -rd cell=CELL -rd width=W -rd height=H -r layout/layout_png.py
import os

import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
colours = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(os.path.join(root, "build/layout", f"{cell}.gds"), True)
view.load_layer_props(colours)
view.max_hier()
view.zoom_fit()
view.save_image(os.path.join(root, "doc", f"{cell}_layout.png"), int(width), int(height))
