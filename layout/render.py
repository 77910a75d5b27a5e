"""Picture of the drawn delay stage (KLayout's Python module, the kit's layer colours).

Reads build/layout/ugari_delay.gds (written by layout/ugari_rings.tcl), writes
docs/img/ugari_delay_layout.png (or the path given as the first argument). Run with the Python
that has the klayout module:
    $PYTHON_EXE layout/render.py
"""
import os
import sys
import klayout.lay as lay

root = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
gds = os.path.join(root, "build", "layout", "ugari_delay.gds")
png = sys.argv[1] if len(sys.argv) > 1 else os.path.join(root, "docs", "img", "ugari_delay_layout.png")
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
if not os.path.exists(gds):
    sys.exit("render: no GDS at %s (run layout/check.sh first)" % gds)

view = lay.LayoutView()
view.load_layout(gds, 0)
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
# 1400 x 1050 pixels: the stage (about 20 x 15 um), every track and contact visible
view.save_image(png, 1400, 1050)
print("wrote", png, os.path.getsize(png), "bytes")
