"""Wire capacitance of the NS node of the drawn current sink (ugari_sink), read from Magic's flat
capacitance-only netlist of the cell (ext2spice, cthresh 0) with the capacitor reader of
layout/tapcap.py.

Usage: python3 layout/sinkcap.py build/layout/ugari_sink.cext.spice [LAYOUT_AC.log SCHEMATIC_AC.log]

NS is the common source node of a ring's four stages and the drain of MNS and of the trim's
switches; it moves at twice the ring's frequency, so its capacitance to AC ground is the sink's
load on the ring. The extraction holds wire only (the devices' junctions are in their models, from
the extracted ad/pd). For NS it prints, in fF,
  ns_vss   : to VSS (the sink's ground),
  ns_vbnr  : to VBNR (the mirror's gate line, shared with the other ring and the bias cell),
  ns_other : to every other net (the trim's unit drains, the decoder's nets, VDD),
  ns_total : the sum of the three.
With the two logs of layout/check.sh's ngspice runs of the sink (the flat extraction, then the
schematic's netlist; NS held at a DC level with an AC source on it, every other port on a DC
source), it prints for each the sink's DC current (i_sink, uA: minus the current of NS's source,
from 'i(vns) = value') and NS's whole capacitance to AC ground (ns_ac, fF: devices and, in the
layout's run, wire; from 'c_ns = value' in farad), and their differences layout - schematic.
Exit status 1 on a missing file, a line it cannot parse, a missing port (NS, VBNR, VSS), no
capacitance between NS and VSS, or a missing, garbled or non-positive AC figure or current.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from ugari_meas.script import load_script  # noqa: E402

tapcap = load_script("layout/tapcap.py", "tapcap")

PORTS = ("NS", "VBNR", "VSS")


def ns_caps(caps):
    """NS's figures (fF) from the pairwise capacitances {frozenset({a, b}): fF}."""
    to_vss = tapcap.c(caps, "NS", "VSS")
    to_vbnr = tapcap.c(caps, "NS", "VBNR")
    total = sum(v for k, v in caps.items() if "NS" in k and len(k) == 2)
    return {"ns_vss": to_vss, "ns_vbnr": to_vbnr, "ns_other": total - to_vss - to_vbnr,
            "ns_total": total}


def read_ac(path):
    """The sink's current (uA) and NS's capacitance (fF) from one run's log."""
    vals = {}
    with open(path) as f:
        for line in f:
            w = line.split()
            if len(w) == 3 and w[1] == "=" and w[0] in ("i(vns)", "c_ns"):
                try:
                    vals[w[0]] = float(w[2])
                except ValueError:
                    raise ValueError("%s: unparsed value %r for %s" % (path, w[2], w[0]))
    missing = [n for n in ("i(vns)", "c_ns") if n not in vals]
    if missing:
        raise ValueError("%s: figures missing: %s" % (path, " ".join(missing)))
    i_sink, c_ns = -vals["i(vns)"] * 1e6, vals["c_ns"] * 1e15
    if i_sink <= 0 or c_ns <= 0:
        raise ValueError("%s: the sink's current or NS's capacitance is not positive" % path)
    return {"i_sink": i_sink, "ns_ac": c_ns}


def main(argv):
    if len(argv) not in (2, 4):
        sys.stderr.write("usage: sinkcap.py CELL.cext.spice [LAYOUT_AC.log SCHEMATIC_AC.log]\n")
        return 1
    try:
        caps, _ = tapcap.read_caps(argv[1], need=PORTS, pair=("NS", "VSS"))
        runs = [read_ac(a) for a in argv[2:]]
    except (OSError, ValueError) as e:
        sys.stderr.write("sinkcap: error: %s\n" % e)
        return 1
    f = ns_caps(caps)
    for k in ("ns_vss", "ns_vbnr", "ns_other", "ns_total"):
        print("%s = %.2f fF" % (k, f[k]))
    if runs:
        lay, sch = runs
        print("i_sink_layout = %.2f uA, i_sink_schematic = %.2f uA, difference %+.3f %%"
              % (lay["i_sink"], sch["i_sink"], 100.0 * (lay["i_sink"] / sch["i_sink"] - 1)))
        print("ns_ac_layout = %.1f fF, ns_ac_schematic = %.1f fF, difference %+.1f fF"
              % (lay["ns_ac"], sch["ns_ac"], lay["ns_ac"] - sch["ns_ac"]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
