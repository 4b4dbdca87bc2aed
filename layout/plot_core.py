"""Draws a PNG of the built alykvco_core GDS with the kit's layer colours."""

import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
layer_file = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(layer_file)
view.max_hier()
view.zoom_fit()

# Implant and marker layers hide the devices at this scale, so only the drawn
# conductors and wells are shown.
shown = {(64, 20), (64, 18), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20),
         (70, 20), (71, 20), (72, 20), (89, 44)}
for node in view.each_layer():
    node.visible = (node.source_layer, node.source_datatype) in shown

view.save_image(png, 900, 1800)
