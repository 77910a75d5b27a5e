#!/usr/bin/env python3
"""Command of the signoff bench `area`: the IP's area, the sum of three parts, each its own
figure (um2):

- rings_um2: the drawn block ugari_rings, its bounding box in build/layout/ugari_rings.gds
  (`make gds`), read with KLayout's Python module (the klayout module of $PYTHON_EXE);
- logic_um2: ugari_ctrl, the die area of the routed design of the OpenROAD flow (`make flow`;
  ugari_meas.flow reads it and fails on a missing or stale flow): the die, core and its margin,
  is the logic's footprint;
- undrawn_um2: an estimate for every block of ugari_core not drawn yet: each instance's device
  area (ugari_meas.area: FETs W x L x mult, MIM capacitors W x L x MF, poly resistors width x
  L, over the leaf cells' netlists build/*.spice and the instances of spice/ugari_core.spice)
  with the FETs times an overhead factor for wiring and spacing, which is taken from the drawn
  rings: their bounding box over their own device area by the same sum (the schematic view
  build/ugari_rings.spice), and the MIM capacitors and poly resistors times the factors of
  MIM_FACTOR and RES_FACTOR (the kit's spacing and enclosure rules, below), which the rings,
  of FETs only, do not measure. Each block's estimate is printed (est_INSTANCE_um2).

total_um2 is the sum of the three (the blocks' own areas, nothing for the space between them).
The leaf netlists are those of the cells that signoff/ugari.toml lists. No transistor corner bears on it; the row
names tt_025C_1v80. It exits non-zero, printing no figure, when a file is missing or can't be
read.
"""
import json
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from ugari_meas import MeasureError  # noqa: E402
from ugari_meas import area, flow  # noqa: E402
from ugari_meas.spice import cpu_minutes  # noqa: E402

GDS = os.path.join("build", "layout", "ugari_rings.gds")
DRAWN = "ugari_rings"
CORE = "ugari_core"
# the schematic levels and the leaf netlists that ugari_core holds: its level, the drawn
# block's schematic view (build/ugari_rings.spice carries the rings' own leaves: ugari_delay,
# ugari_injsw, ugari_sink), and the netlist of every other leaf cell that signoff/ugari.toml lists


def netlists(config=os.path.join(ROOT, "signoff", "ugari.toml")):
    import tomllib
    with open(config, "rb") as handle:
        cells = tomllib.load(handle).get("library", {}).get("cells", [])
    if DRAWN not in cells:
        raise MeasureError("%s lists no cell %s" % (config, DRAWN))
    return ["spice/ugari_core.spice", "build/ugari_rings.spice"] + [
        "build/%s.spice" % c for c in cells if c != DRAWN]


_BBOX_SCRIPT = r"""
import json, sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
cell = layout.cell(sys.argv[2])
if cell is None:
    sys.exit("no cell %s in %s" % (sys.argv[2], sys.argv[1]))
box = cell.dbbox()
if box.empty():
    sys.exit("cell %s is empty" % sys.argv[2])
print(json.dumps({"width_um": box.width(), "height_um": box.height()}))
"""


def gds_bbox(path, cell):
    """(width, height) in um of `cell`'s bounding box in the GDS `path`, read by KLayout."""
    if not os.path.isfile(path):
        raise MeasureError("missing layout %s (run `make gds`)" % path)
    exe = os.environ.get("PYTHON_EXE") or "python3"
    p = subprocess.run([exe, "-c", _BBOX_SCRIPT, path, cell], stdout=subprocess.PIPE,
                       stderr=subprocess.PIPE, text=True, timeout=300)
    if p.returncode != 0:
        raise MeasureError("KLayout could not read %s: %s" % (path, p.stderr.strip()[-300:]))
    try:
        box = json.loads(p.stdout.strip().splitlines()[-1])
        w, h = float(box["width_um"]), float(box["height_um"])
    except (ValueError, KeyError, IndexError) as e:
        raise MeasureError("unreadable bounding box from KLayout: %r (%s)" % (p.stdout, e))
    if not (w > 0 and h > 0):
        raise MeasureError("bounding box %g x %g um" % (w, h))
    return w, h


# The overhead of the passive devices, which the drawn rings (FETs only) do not measure: a MIM
# capacitor of the kit is a plate in metal 3 under a capm plate, 0.84 um from the next and
# enclosed by 0.14 um of metal 3, so that an array of the loop filter's 30 um squares is
# (30 + 0.84 + 0.28)^2 / 30^2 = 1.08 times its plates, and 1.2 with its top plates' contacts
# and routes; a high-sheet poly resistor 0.35 um wide needs its implant's enclosure and its
# spacing to the next (about a micrometre on each side), so about four times its width.
MIM_FACTOR = 1.2
RES_FACTOR = 4.0


def estimate(subs, rings_box_um2, drawn=DRAWN, core=CORE):
    """The undrawn blocks' estimates: (factor, drawn device area, [(instance, cell, device
    um2, estimate um2)]) with factor = the drawn block's box over its device area, applied to
    the FETs; the MIM capacitors and poly resistors at MIM_FACTOR and RES_FACTOR."""
    drawn_dev = area.subckt_area(subs, drawn)
    if not drawn_dev > 0:
        raise MeasureError("the drawn block %s has no device area" % drawn)
    factor = rings_box_um2 / drawn_dev
    blocks = []
    seen_drawn = False
    for inst, cell, mult in area.instances(subs, core):
        if cell == drawn:
            seen_drawn = True
            continue
        dev = mult * area.subckt_area(subs, cell)
        fet = mult * area.subckt_area(subs, cell, "fet")
        mim = mult * area.subckt_area(subs, cell, "mim")
        res = mult * area.subckt_area(subs, cell, "res")
        blocks.append((inst, cell, dev, fet * factor + mim * MIM_FACTOR + res * RES_FACTOR))
    if not seen_drawn:
        raise MeasureError("%s holds no instance of the drawn block %s" % (core, drawn))
    return factor, drawn_dev, blocks


def main():
    os.chdir(ROOT)
    try:
        w, h = gds_bbox(GDS, DRAWN)
        rings = w * h
        subs = area.read_netlists(netlists())
        factor, drawn_dev, blocks = estimate(subs, rings)
        logic = flow.read_flow()["die_area_um2"]
    except (MeasureError, OSError, subprocess.TimeoutExpired) as e:
        print("area bench failed: %s" % str(e).replace("=", ":"), file=sys.stderr)
        return 1
    undrawn = sum(b[3] for b in blocks)
    print("drawn %s: bounding box %.2f x %.2f um; device area %.1f um2 (schematic)"
          % (DRAWN, w, h, drawn_dev))
    print("undrawn blocks: FET area times the drawn block's overhead factor, MIM area times %g, "
          "poly resistor area times %g" % (MIM_FACTOR, RES_FACTOR))
    for inst, cell, dev, est in blocks:
        print("est_%s_um2 = %.1f" % (inst.lower(), est))
        print("  %s (%s): device area %.1f um2" % (inst, cell, dev))
    print("overhead_factor = %.4g" % factor)
    print("rings_device_um2 = %.1f" % drawn_dev)
    print("rings_um2 = %.1f" % rings)
    print("logic_um2 = %.1f" % logic)
    print("undrawn_um2 = %.1f" % undrawn)
    print("total_um2 = %.1f" % (rings + logic + undrawn))
    print("cpu_minutes = %.6g" % cpu_minutes())
    return 0


if __name__ == "__main__":
    sys.exit(main())
