#-------------------------------------------------------------------------------
# etal_buf_layout.py   PNG of the buffer layout from its GDS
#-------------------------------------------------------------------------------
# Run in KLayout's batch mode from the project's root, after `make layout`:
#   klayout -zz -r doc/plots/etal_buf_layout.py
# Reads build/layout/etal_buf.gds with the kit's layer colours and writes
# doc/plots/etal_buf_layout.png.
import os

import pya

ROOT = os.getcwd()
GDS = os.path.join(ROOT, "build", "layout", "etal_buf.gds")
PNG = os.path.join(ROOT, "doc", "plots", "etal_buf_layout.png")
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# drawn layers shown: Activ, GatPoly, Metal1 to Metal5, TopMetal1, NWell, MIM, PolyRes
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (31, 0), (36, 0), (128, 0)}

if not os.path.isfile(GDS):
    raise SystemExit(f"etal_buf_layout: {GDS} missing, run make layout first")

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
view.zoom_fit()
view.save_image_with_options(PNG, 900, 1600, 0, 0, 0, pya.DBox(), False)
print(f"etal_buf_layout: wrote {PNG}")
