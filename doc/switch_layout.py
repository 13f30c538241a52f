"""Writes doc/CELL_layout.png, a drawn switch, from build/layout/CELL.gds.

Run from the project root after `make layout`, once for each switch:
    klayout -zz -rd cell=bpswitch -r doc/switch_layout.py
    klayout -zz -rd cell=tpswitch -r doc/switch_layout.py
"""
import os

import pya

PDK_ROOT = os.environ["PDK_ROOT"]
LAYERS = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
CELL = globals().get("cell", "")
if CELL not in ("bpswitch", "tpswitch"):
    raise SystemExit("give the cell with -rd cell=bpswitch or -rd cell=tpswitch")
GDS = f"build/layout/{CELL}.gds"
PNG = f"doc/{CELL}_layout.png"

# nwell, diffusion, tap, poly, li, met1, via1, met2, via2, met3 and the pin labels
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20),
         (67, 5), (68, 5), (69, 5), (70, 5)}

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
view.save_image(PNG, 900, 500)
print(f"wrote {PNG}")
