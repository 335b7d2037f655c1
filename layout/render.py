import os

import pya

view = pya.LayoutView()
view.load_layout("build/gds/sylis_preamp.gds", 0)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image("doc/sylis_preamp_layout.png", 900, 860)
