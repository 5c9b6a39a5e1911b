"""PNG of picoz_core in the kit's layer colours, on white, drawing layers only.

Run from the repository root after the layout:
klayout -zz -r layout/core_png.py [-rd gds=GDS] [-rd png=PNG] [-rd width=PIXELS]
"""

import os

import pya

GDS = globals().get("gds", "build/gds/picoz_core.gds")
PNG = globals().get("png", "doc/picoz_core_layout.png")
WIDTH = int(globals().get("width", 900))
LAYER_PROPERTIES = os.path.join(
    os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"
)
# filled: diffusion, poly, rppd and rhigh bodies, Metal1, Metal2; outlined: thick oxide
FILLED = {(1, 0), (5, 0), (128, 0), (8, 0), (10, 0)}
OUTLINED = {(44, 0)}
SOLID, HOLLOW = 0, 1

if not os.path.exists(GDS):
    raise SystemExit(f"{GDS} is missing; run make layout-core first")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
view.load_layout(GDS, True)
view.load_layer_props(LAYER_PROPERTIES)
for node in view.each_layer():
    layer = (node.source_layer, node.source_datatype)
    node.visible = layer in FILLED | OUTLINED
    node.dither_pattern = SOLID if layer in FILLED else HOLLOW
    node.width = 2 if layer in OUTLINED else 0
view.max_hier()
box = view.cellview(0).cell.dbbox().enlarged(1.0, 1.0)
height = int(WIDTH * box.height() / box.width())
view.save_image_with_options(PNG, WIDTH, height, 0, 2, 0, box, False)
print(f"wrote {PNG}, {WIDTH} by {height} pixels")
