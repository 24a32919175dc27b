import os
import sys

import klayout.lay as lay

gds_path, png_path = sys.argv[1], sys.argv[2]
layer_properties = os.path.join(
    os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"
)

view = lay.LayoutView()
view.load_layout(gds_path, True)
view.load_layer_props(layer_properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

view.save_image(png_path, 900, 880)
