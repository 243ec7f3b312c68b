# ---- fratail_core layout picture: GDS -> PNG with the kit's layer colours (KLayout) ------------
# Usage: $PYTHON_EXE layout/plot_core.py build/layout/fratail_core.gds doc/fratail_core_layout.png
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
# 900 px square keeps the file small; labels of the ports stay legible
view.save_image(png, 900, 900)
