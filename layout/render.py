"""Picture of the ugari_rings layout (KLayout's Python module, the kit's layer colours).

Reads build/layout/ugari_rings.gds (written by layout/ugari_rings.tcl), writes
docs/img/ugari_rings_layout.png. Run with the Python that has the klayout module:
    $PYTHON_EXE layout/render.py
"""
import os
import klayout.lay as lay

root = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
gds = os.path.join(root, "build", "layout", "ugari_rings.gds")
png = os.path.join(root, "docs", "img", "ugari_rings_layout.png")
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

view = lay.LayoutView()
view.load_layout(gds, 0)
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
# 1400 x 1400 pixels: the whole block, every metal line still visible
view.save_image(png, 1400, 1400)
print("wrote", png, os.path.getsize(png), "bytes")
