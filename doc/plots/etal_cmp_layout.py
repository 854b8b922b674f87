#-------------------------------------------------------------------------------
# etal_cmp_layout.py   PNG of the comparator layout from its GDS
#-------------------------------------------------------------------------------
# Run in KLayout's batch mode from the project's root, after `make layout`:
#   klayout -zz -r doc/plots/etal_cmp_layout.py
# Reads build/layout/etal_cmp.gds with the kit's layer colours and writes
# doc/plots/etal_cmp_layout.png.
import os

import pya

ROOT = os.getcwd()
GDS = os.path.join(ROOT, "build", "layout", "etal_cmp.gds")
PNG = os.path.join(ROOT, "doc", "plots", "etal_cmp_layout.png")
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# drawn layers shown: Activ, GatPoly, Metal1 to Metal5, TopMetal1, NWell, MIM, PolyRes
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (31, 0), (36, 0), (128, 0)}

if not os.path.isfile(GDS):
    raise SystemExit(f"etal_cmp_layout: {GDS} missing, run make layout first")

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.max_hier()
it = view.begin_layers()
while not it.at_end():
    props = it.current()
    props.visible = (props.source_layer, props.source_datatype) in SHOWN
    view.set_layer_properties(it, props)
    it.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
# the image takes the block's own proportions, 400 pixels wide
box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
width = 400
height = int(round(width * box.height() / box.width()))
view.save_image_with_options(PNG, width, height, 0, 0, 0, box, False)
print(f"etal_cmp_layout: wrote {PNG}")
