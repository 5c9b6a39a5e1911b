"""PNG of a drawn cell in the kit's layer colours, on white, drawing layers only.

Run from the repository root: klayout -zz -r layout/layout_png.py -rd gds=GDS -rd png=PNG [-rd width=PIXELS]
"""

import os

import pya

GDS = gds  # noqa: F821, given with -rd
PNG = png  # noqa: F821
WIDTH = int(globals().get("width", 800))
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
# filled: diffusion, poly, metals 1 to 3; outlined: n-well, MIM
FILLED = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0)}
OUTLINED = {(31, 0), (36, 0)}
SOLID, HOLLOW = 0, 1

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
