import os

import pya

view = pya.LayoutView()
view.load_layout(f"build/gds/{cell}.gds", 0)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
box = view.active_cellview().cell.dbbox()
scale = 900 / max(box.width(), box.height())
view.save_image(f"doc/{cell}_layout.png", int(box.width() * scale), int(box.height() * scale))
