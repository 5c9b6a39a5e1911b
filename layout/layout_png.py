"""PNG of a drawn cell in the kit's layer colours, on white, drawing layers only.

Run from the repository root after the layout:
klayout -zz -r layout/layout_png.py -rd gds=GDS -rd png=PNG [-rd width=PIXELS] [-rd upper=1]
upper=1 adds the top cell's layers: Metal4 filled, Metal5 and the cell boundary outlined.
"""

import os

import pya

GDS = globals().get("gds")
PNG = globals().get("png")
WIDTH = int(globals().get("width", 800))
LAYER_PROPERTIES = os.path.join(
    os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"
)
# filled: diffusion, poly, rppd and rhigh bodies, metals 1 to 3; outlined: n-well, MIM, thick oxide
FILLED = {(1, 0), (5, 0), (128, 0), (8, 0), (10, 0), (30, 0)}
OUTLINED = {(31, 0), (36, 0)}
NWELL, THICK_OXIDE = (31, 0), (44, 0)
if globals().get("upper"):
    FILLED.add((50, 0))
    OUTLINED |= {(67, 0), (189, 4)}
SOLID, HOLLOW = 0, 1

# KLayout exits 0 on SystemExit, so a missing input raises an error instead.
if not GDS or not PNG:
    raise RuntimeError("give the cell and the picture: -rd gds=GDS -rd png=PNG")
if not os.path.exists(GDS):
    raise RuntimeError(f"{GDS} is missing; run make layout first")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
view.load_layout(GDS, True)
view.load_layer_props(LAYER_PROPERTIES)
# Thick oxide is outlined only in a cell without n-well, because in a PMOS cell it follows the well and hides it.
layout = view.cellview(0).layout()
well = layout.find_layer(*NWELL)
if well is None or view.cellview(0).cell.bbox_per_layer(well).empty():
    OUTLINED.add(THICK_OXIDE)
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
