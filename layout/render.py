# Generates doc/gyrelle_switch_bank.png from the built GDS (klayout -zz -r layout/render.py)

import os

import klayout.lay as lay

root = os.environ.get("PDK_ROOT", "/opt/pdk")
view = lay.LayoutView()
view.load_layout("build/layout/gyrelle_switch_bank.gds")
view.load_layer_props(f"{root}/sky130A/libs.tech/klayout/tech/sky130A.lyp")
view.max_hier()

# Only the layers that show the floorplan are drawn, since cuts and implants
# turn an image this small into noise.
shown = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (89, 44)}
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in shown

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image("doc/gyrelle_switch_bank.png", 900, 1500)
