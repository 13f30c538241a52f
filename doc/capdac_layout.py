"""Writes doc/capdac_layout.png, the drawn capacitor array, from build/layout/capdac.gds.

Run from the project root after `make layout`:
    klayout -zz -r doc/capdac_layout.py
"""
import os

import pya

PDK_ROOT = os.environ["PDK_ROOT"]
LAYERS = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
GDS = "build/layout/capdac.gds"
PNG = "doc/capdac_layout.png"

# met2, met3, capm, via3, met4 and the pin labels
SHOWN = {(69, 20), (70, 20), (89, 44), (70, 44), (71, 20), (69, 5), (70, 5), (71, 5)}

if not os.path.exists(GDS):
    raise SystemExit(f"{GDS} is missing, run make layout first")

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LAYERS)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-font", "1")

layout = view.cellview(0).layout()
for layer in view.each_layer():
    info = layout.get_info(layer.layer_index()) if layer.layer_index() >= 0 else None
    layer.visible = info is not None and (info.layer, info.datatype) in SHOWN

view.zoom_fit()
view.save_image(PNG, 900, 640)
print(f"wrote {PNG}")
