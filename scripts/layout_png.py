"""Picture of a GDS for the docs, drawn with the kit's KLayout layer colours.

Usage: klayout -zz -r scripts/layout_png.py -rd gds=GDS -rd png=PNG [-rd size=1200]

A capacitor array shows metal, capm and vias alone; a block with devices shows every drawn layer.
"""
import os

import pya

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LYP = os.path.join(PDK_ROOT, "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# met1 to met4, capm and the vias; the rest only clutters an array of capacitors
SHOWN = {(68, 20), (69, 20), (70, 20), (71, 20), (89, 44), (68, 44), (69, 44), (70, 44)}
# diff, tap, nwell, poly, li1, licon and mcon
DEVICE_LAYERS = {(65, 20), (65, 44), (64, 20), (66, 20), (67, 20), (66, 44), (67, 44)}

gds = globals().get("gds")
png = globals().get("png")
size = int(globals().get("size", "1200"))  # pixels along the longer side
if not gds or not png:
    raise SystemExit("usage: klayout -zz -r scripts/layout_png.py -rd gds=GDS -rd png=PNG")

view = pya.LayoutView()
view.load_layout(gds, 0)
if os.path.exists(LYP):
    view.load_layer_props(LYP)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
layout = view.cellview(0).layout()
top = layout.top_cell()
# devices may sit in subcells, as the kit's generators draw them
has_devices = any(not top.begin_shapes_rec(index).at_end()
                  for index in layout.layer_indexes()
                  if (layout.get_info(index).layer, layout.get_info(index).datatype) in DEVICE_LAYERS)
for layer in view.each_layer():
    drawn = (layer.source_layer, layer.source_datatype)
    layer.visible = drawn in SHOWN or (has_devices and drawn in DEVICE_LAYERS)
view.max_hier()
box = top.dbbox()
if box.width() >= box.height():
    width, height = size, max(1, int(size * box.height() / box.width()))
else:
    width, height = max(1, int(size * box.width() / box.height())), size
view.resize(width, height)
view.zoom_box(box)
view.save_image(png, width, height)
