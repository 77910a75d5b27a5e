"""Wire capacitance of the NS node of the drawn current sink (ugari_sink), read from Magic's flat
capacitance-only netlist of the cell (ext2spice, cthresh 0) with the capacitor reader of
layout/tapcap.py.

Usage: python3 layout/sinkcap.py build/layout/ugari_sink.cext.spice

NS is the common source node of a ring's four stages and the drain of MNS and of the trim's
switches; it moves at twice the ring's frequency, so its capacitance to AC ground is the sink's
load on the ring. The extraction holds wire only (the devices' junctions are in their models, from
the extracted ad/pd). For NS it prints, in fF,
  ns_vss   : to VSS (the sink's ground),
  ns_vbnr  : to VBNR (the mirror's gate line, shared with the other ring and the bias cell),
  ns_other : to every other net (the trim's unit drains, the decoder's nets, VDD),
  ns_total : the sum of the three.
Exit status 1 on a missing file, a line it cannot parse, a missing port (NS, VBNR, VSS) or no
capacitance between NS and VSS.
"""
import importlib.util
import os
import sys

_spec = importlib.util.spec_from_file_location(
    "tapcap", os.path.join(os.path.dirname(os.path.abspath(__file__)), "tapcap.py"))
tapcap = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(tapcap)

PORTS = ("NS", "VBNR", "VSS")


def ns_caps(caps):
    """NS's figures (fF) from the pairwise capacitances {frozenset({a, b}): fF}."""
    to_vss = tapcap.c(caps, "NS", "VSS")
    to_vbnr = tapcap.c(caps, "NS", "VBNR")
    total = sum(v for k, v in caps.items() if "NS" in k and len(k) == 2)
    return {"ns_vss": to_vss, "ns_vbnr": to_vbnr, "ns_other": total - to_vss - to_vbnr,
            "ns_total": total}


def main(argv):
    if len(argv) != 2:
        sys.stderr.write("usage: sinkcap.py CELL.cext.spice\n")
        return 1
    try:
        caps, _ = tapcap.read_caps(argv[1], need=PORTS, pair=("NS", "VSS"))
    except (OSError, ValueError) as e:
        sys.stderr.write("sinkcap: error: %s\n" % e)
        return 1
    f = ns_caps(caps)
    for k in ("ns_vss", "ns_vbnr", "ns_other", "ns_total"):
        print("%s = %.2f fF" % (k, f[k]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
