"""Writes doc/bias_layout.png, the drawn bias, from build/layout/bias.gds.

Run from the project root after `make layout`:
    klayout -zz -r doc/bias_layout.py
"""
import os

import pya

PDK_ROOT = os.environ["PDK_ROOT"]
LAYERS = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
GDS = "build/layout/bias.gds"
PNG = "doc/bias_layout.png"

# diffusion, poly, poly resistor, nwell, li, met1 to met4, capm and the pin labels
SHOWN = {
    (65, 20), (66, 20), (66, 13), (64, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44),
    (67, 5), (68, 5), (69, 5), (70, 5), (71, 5),
}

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
view.save_image(PNG, 1400, 420)
print(f"wrote {PNG}")
