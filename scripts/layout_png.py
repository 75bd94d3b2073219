"""Picture of a GDS for the docs, drawn with the kit's KLayout layer colours.

Usage: klayout -zz -r scripts/layout_png.py -rd gds=GDS -rd png=PNG [-rd width=800]
"""
import os

import pya

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LYP = os.path.join(PDK_ROOT, "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# met1 to met4, capm and the vias; the rest only clutters an array of capacitors
SHOWN = {(68, 20), (69, 20), (70, 20), (71, 20), (89, 44), (68, 44), (69, 44), (70, 44)}

gds = globals().get("gds")
png = globals().get("png")
width = int(globals().get("width", "800"))
if not gds or not png:
    raise SystemExit("usage: klayout -zz -r scripts/layout_png.py -rd gds=GDS -rd png=PNG")

view = pya.LayoutView()
view.load_layout(gds, 0)
if os.path.exists(LYP):
    view.load_layer_props(LYP)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.max_hier()
view.zoom_fit()
box = view.box()
height = int(width * box.height() / box.width())
view.save_image(png, width, height)
