"""Writes doc/CELL_layout.png, a drawn leaf or the core, from build/layout/CELL.gds.

Run from the project root after `make layout`, once for each cell (make layout-plots runs all six):
    klayout -zz -rd cell=comparator -r doc/layout_plot.py
"""
import os

import pya

PDK_ROOT = os.environ["PDK_ROOT"]
LAYERS = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# GDS layers shown for each leaf, and the picture's size in pixels
NWELL, DIFF, TAP, POLY, POLY_RES, LI, MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4, CAPM = (
    (64, 20), (65, 20), (65, 44), (66, 20), (66, 13), (67, 20), (68, 20), (68, 44), (69, 20), (69, 44),
    (70, 20), (70, 44), (71, 20), (89, 44))
LABELS = {layer: (layer[0], 5) for layer in (LI, MET1, MET2, MET3, MET4)}
DEVICES = {NWELL, DIFF, TAP, POLY}
PICTURES = {
    "capdac": ({MET2, MET3, CAPM, VIA3, MET4}, (900, 640)),
    "comparator": (DEVICES | {MET1, VIA1, MET2, VIA2, MET3}, (1000, 580)),
    "bias": ({DIFF, POLY, POLY_RES, NWELL, LI, MET1, MET2, MET3, MET4, CAPM}, (1400, 420)),
    "bpswitch": (DEVICES | {LI, MET1, VIA1, MET2, VIA2, MET3}, (900, 500)),
    "tpswitch": (DEVICES | {LI, MET1, VIA1, MET2, VIA2, MET3}, (900, 500)),
    "adc_analog": (DEVICES | {MET1, MET2, MET3, VIA3, MET4, CAPM}, (1250, 800)),
}

CELL = globals().get("cell", "")
if CELL not in PICTURES:
    raise SystemExit(f"give the leaf with -rd cell=NAME, one of {', '.join(PICTURES)}")
GDS = f"build/layout/{CELL}.gds"
PNG = f"doc/{CELL}_layout.png"
if not os.path.exists(GDS):
    raise SystemExit(f"{GDS} is missing, run make layout first")
drawn, (width, height) = PICTURES[CELL]
shown = drawn | {LABELS[layer] for layer in drawn if layer in LABELS}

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
    layer.visible = info is not None and (info.layer, info.datatype) in shown

view.zoom_fit()
view.save_image(PNG, width, height)
print(f"wrote {PNG}")
