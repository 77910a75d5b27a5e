"""Pictures of the drawn cells of the rings (KLayout's Python module, the kit's layer colours).

Reads build/layout/ugari_delay.gds, ugari_injsw.gds, ugari_sink.gds and ugari_rings.gds (written
by layout/ugari_rings.tcl) and writes docs/img/ugari_delay_layout.png, ugari_injsw_layout.png (the
two cells at the same scale, so that they can be set side by side), ugari_sink_layout.png (about
24 x 120 um, at a seventh of that scale) and ugari_rings_layout.png (the block, at a small scale),
or into the folder given as the first argument. Run with the Python that has the klayout module:
    $PYTHON_EXE layout/render.py
"""
import os
import sys
import klayout.lay as lay

root = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
outdir = sys.argv[1] if len(sys.argv) > 1 else os.path.join(root, "docs", "img")
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
# the stage (about 20 x 13 um) at 1400 pixels wide: every track and contact visible; the block
# (about 95 x 155 um) at about 380 pixels wide: the floorplan and the wires between the cells; the
# sink at 10 pixels a um (240 x 1200 pixels): its rows, tracks and lanes
SCALE = {"ugari_delay": 70.0, "ugari_injsw": 70.0, "ugari_sink": 10.0, "ugari_rings": 4.0}
for cell, PX_PER_UM in SCALE.items():
    gds = os.path.join(root, "build", "layout", cell + ".gds")
    if not os.path.exists(gds):
        sys.exit("render: no GDS at %s (run layout/check.sh first)" % gds)
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    # the cell's bounding box with a 0.5 um margin, at PX_PER_UM
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(0.5, 0.5)
    w = int(round(box.width() * PX_PER_UM))
    h = int(round(box.height() * PX_PER_UM))
    png = os.path.join(outdir, cell + "_layout.png")
    view.save_image_with_options(png, w, h, 0, 0, 0, box, False)
    print("wrote", png, os.path.getsize(png), "bytes")
