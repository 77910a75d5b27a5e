"""Tap capacitances of the drawn delay stage and of the injection switch on stage 3, read from
Magic's capacitance-only netlists and an ngspice AC run.

Usage: python3 layout/tapcap.py build/layout/ugari_delay.cext.spice
       python3 layout/tapcap.py --switch ugari_injsw.cext.spice ugari_injsw.ac.log ugari_delay.cext.spice
       python3 layout/tapcap.py --block ugari_rings.cext.spice
       python3 layout/tapcap.py --total NETLIST        (the sum of its capacitors, fF)

The netlist is the flat extraction of one ugari_delay (ext2spice, cthresh 0): every capacitor line
`Cname node1 node2 value` is read. A tap of the ring is one stage's output joined to the next
stage's input (P_k = OUTP of stage k = INP of stage k + 1), so a tap's wire is this stage's output
net plus its input net of the same polarity (the next stage is the same drawing):
  tap P: OUTP + INP,  tap N: OUTN + INN.
For each tap it prints
  ground    : coupling to VDD, VSS and NS (AC ground),
  cross     : coupling to the neighbouring taps (OUTP-INP, OUTP-INN, INP-OUTP, INP-OUTN for P),
  pn        : coupling between the tap pair (OUTP-OUTN + INP-INN),
  effective : ground + cross + 2 pn (the pair's coupling counts twice for the differential swing,
              the convention of the schematic's estimate: 10 fF + 2 x 2 fF = 14 fF),
  weighted  : as effective, but each coupling to a neighbouring tap weighted by the voltage across
              it for sinusoidal taps 45 degrees apart (|1 - exp(j phi)|): 0.765 to a tap of the same
              sense 45 degrees away (OUTP-INP), 1.848 to one of the opposite sense 135 degrees away
              (OUTP-INN, the inverter's own gate-drain coupling), 2 to the pair,
all in fF, and the stage's pairwise capacitances of OUTP and OUTN. Wiring between stages and the
tap buffer's input are not in the stage and are not counted. Exit status 1 on a missing file, a
line it cannot parse, a missing port or a missing capacitance between OUTP and OUTN.

With --switch it reads the flat extraction of ugari_injsw (ports P N PULSE VDD VSS) and the log of
layout/check.sh's AC run of that netlist (the switch off: PULSE at VSS, its inverter's output at VDD,
P and N at a DC level; P driven with N held, then N driven with P held). Off, every net but the
other terminal is AC ground, so for terminal P (N the same with the roles swapped)
  wire      : from the capacitor lines: ground = P to every net but N, pn = P-N,
              effective = ground + 2 pn (the stage's convention);
  total     : from the AC run (devices with their extracted junctions, gates and overlaps, and the
              wire): c_pp = ground + pn (the current into P), pn = -c_np (the current into the held N),
              effective = c_pp + pn;
  devices   : total - wire.
The switch's P sits on the stage's OUTP (tap P3), its N on OUTN (tap N3): the stage's taps with
the switch carry the stage's effective wire plus the switch's, and the switch's devices besides
(the schematic has those devices too). Exit status 1 on a missing or garbled AC figure as well.

With --block it reads the flat capacitance-only extraction of the block ugari_rings (its 27 ports;
taps MP0..MN3 of the main ring, RP0..RN3 of the replica). Each tap net there is the whole tap: the
stage's output, the next stage's input, the wires between them, the switch on tap 3 and the
branch to the tap's pin. For each tap: ground (every net that is not a tap: supplies, NS, PULSE,
the switch's PULSEB, the sink's nets), pn (the same stage's other polarity of its own ring),
cross (the other taps of its ring), other (the other ring's taps), effective = ground + cross +
other + 2 pn; then main against replica tap by tap, the largest twin difference (by magnitude)
and the largest tap. Exit status 1 on a missing file or port, an unparsed line, or a tap without
a capacitance to its pair.
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from ugari_meas.levels import capacitor, farad  # noqa: E402

PORTS = ("INP", "INN", "OUTP", "OUTN", "NS", "VDD", "VSS")
GROUND = ("VDD", "VSS", "NS")


def value_ff(text):
    """A SPICE capacitance value in fF ('0.53f', '12a', '1.2p' or a plain number in farad;
    ugari_meas.levels.farad)."""
    return farad(text) * 1e15


def capacitor_ff(path, number, words):
    """(node, node, fF) of a capacitor line (ugari_meas.levels.capacitor), None for another
    line; ValueError naming the file and line where its value is missing or garbled."""
    try:
        cap = capacitor(words)
    except ValueError as e:
        raise ValueError("%s:%d: %s: %r" % (path, number, e, " ".join(words)))
    return None if cap is None else (cap[0], cap[1], cap[2] * 1e15)


def read_caps(path, need=PORTS, pair=("OUTP", "OUTN")):
    """Pairwise capacitance {frozenset({a, b}): fF} and the subcircuit's ports; the ports in need
    and a capacitance between the nets of pair must be there."""
    caps, ports = {}, None
    header = False   # on the .subckt line or its continuation lines
    with open(path) as f:
        for n, line in enumerate(f, 1):
            w = line.split()
            if not w or w[0].startswith("*"):
                continue
            if w[0].lower() == ".subckt":
                ports, header = w[2:], True
                continue
            if w[0] == "+" and header:
                ports += w[1:]
                continue
            header = False
            cap = capacitor_ff(path, n, w)
            if cap is not None:
                key = frozenset(cap[:2])
                caps[key] = caps.get(key, 0.0) + cap[2]
    if ports is None:
        raise ValueError("%s: no .subckt line" % path)
    missing = [p for p in need if p not in ports]
    if missing:
        raise ValueError("%s: ports missing: %s" % (path, " ".join(missing)))
    if not caps:
        raise ValueError("%s: no capacitor lines" % path)
    if frozenset(pair) not in caps:
        raise ValueError("%s: no capacitance between %s and %s" % (path, pair[0], pair[1]))
    return caps, ports


SWITCH_PORTS = ("P", "N", "PULSE", "VDD", "VSS")
AC_NAMES = ("c_pp", "c_np", "c_nn", "c_pn")


def switch_wire(caps, term):
    """Wire figures of switch terminal term ('P' or 'N'), fF: every other net but the other
    terminal is AC ground while the switch is off."""
    other = "N" if term == "P" else "P"
    ground = sum(v for k, v in caps.items() if term in k and other not in k and len(k) == 2)
    pn = c(caps, term, other)
    return {"ground": ground, "pn": pn, "effective": ground + 2 * pn}


def read_ac(path):
    """The four capacitances (fF) printed by the AC run: c_pp, c_np (P driven), c_nn, c_pn (N
    driven), each from ngspice's 'name = value' line, in farad."""
    vals = {}
    with open(path) as f:
        for line in f:
            w = line.split()
            if len(w) == 3 and w[1] == "=" and w[0] in AC_NAMES:
                try:
                    vals[w[0]] = float(w[2]) * 1e15
                except ValueError:
                    raise ValueError("%s: unparsed value %r for %s" % (path, w[2], w[0]))
    missing = [n for n in AC_NAMES if n not in vals]
    if missing:
        raise ValueError("%s: AC figures missing: %s" % (path, " ".join(missing)))
    if vals["c_pp"] <= 0 or vals["c_nn"] <= 0:
        raise ValueError("%s: a driven terminal's capacitance is not positive" % path)
    return vals


def switch_total(ac, term):
    """Figures of terminal term from the AC run, fF (devices and wire)."""
    if term == "P":
        se, pn = ac["c_pp"], -ac["c_np"]
    else:
        se, pn = ac["c_nn"], -ac["c_pn"]
    return {"ground": se - pn, "pn": pn, "effective": se + pn}


def main_switch(argv):
    if len(argv) != 5:
        print("usage: tapcap.py --switch SWITCH_NETLIST AC_LOG STAGE_NETLIST", file=sys.stderr)
        return 1
    try:
        caps, _ = read_caps(argv[2], SWITCH_PORTS, ("P", "N"))
        ac = read_ac(argv[3])
        stage, _ = read_caps(argv[4])
    except (OSError, ValueError) as e:
        print("tapcap: error: %s" % e, file=sys.stderr)
        return 1
    for term, pol in (("P", "P"), ("N", "N")):
        w, t = switch_wire(caps, term), switch_total(ac, term)
        dev = {k: t[k] - w[k] for k in t}
        s = tap(stage, pol)["effective"]
        for kind, f in (("wire", w), ("total", t), ("devices", dev)):
            print("switch_%s_%s: ground %.2f fF, pn %.2f fF, effective %.2f fF"
                  % (term.lower(), kind, f["ground"], f["pn"], f["effective"]))
        print("stage 3 tap %s: wire %.2f fF (stage %.2f + switch %.2f), switch devices %.2f fF"
              % (pol, s + w["effective"], s, w["effective"], dev["effective"]))
    return 0


def c(caps, a, b):
    return caps.get(frozenset((a, b)), 0.0)


def tap(caps, pol):
    """Figures of tap P (pol 'P') or N (pol 'N'), fF."""
    out, inp = ("OUTP", "INP") if pol == "P" else ("OUTN", "INN")
    out_o, inp_o = ("OUTN", "INN") if pol == "P" else ("OUTP", "INP")
    ground = sum(c(caps, n, g) for n in (out, inp) for g in GROUND)
    cross = c(caps, out, inp) + c(caps, out, inp_o) + c(caps, inp, out) + c(caps, inp, out_o)
    pn = c(caps, out, out_o) + c(caps, inp, inp_o)
    same = c(caps, out, inp) + c(caps, inp, out)
    opposite = c(caps, out, inp_o) + c(caps, inp, out_o)
    weighted = (ground + 2 * math.sin(math.radians(22.5)) * same
                + 2 * math.sin(math.radians(67.5)) * opposite + 2 * pn)
    return {"ground": ground, "cross": cross, "pn": pn, "effective": ground + cross + 2 * pn,
            "weighted": weighted}


BLOCK_PORTS = tuple("%s%s%d" % (r, p, k) for r in "MR" for k in range(4) for p in "PN") + (
    "PULSE", "VBNR") + tuple("MT%d" % i for i in range(7)) + ("VDD", "VSS")
TAPS = [t for t in BLOCK_PORTS if t[0] in "MR" and t[1] in "PN" and len(t) == 3]


def block_tap(caps, net):
    """Figures of the block's tap net (e.g. 'MP0', 'RN3'), fF: every net that is not a tap is AC
    ground; pn is the coupling to the same ring's tap of the other polarity and the same stage,
    counted twice in effective (the stage's convention); cross is the coupling to the other taps
    of the same ring, other the coupling to the other ring's taps."""
    ring, pol, k = net[0], net[1], net[2]
    pair = ring + ("N" if pol == "P" else "P") + k
    ground = cross = other = 0.0
    for key, v in caps.items():
        if net not in key or len(key) != 2:
            continue
        (b,) = key - {net}
        if b == pair:
            continue
        if b in TAPS:
            if b[0] == ring:
                cross += v
            else:
                other += v
        else:
            ground += v
    pn = c(caps, net, pair)
    return {"ground": ground, "cross": cross, "other": other, "pn": pn,
            "effective": ground + cross + other + 2 * pn}


def main_block(argv):
    """The block's taps, main ring against replica, from the block's flat capacitance-only
    netlist (ports of ugari_rings); prints each tap's figures, the twins side by side and the
    largest twin difference and the largest tap."""
    if len(argv) != 3:
        print("usage: tapcap.py --block BLOCK_NETLIST", file=sys.stderr)
        return 1
    try:
        caps, _ = read_caps(argv[2], BLOCK_PORTS, ("MP3", "MN3"))
        for t in TAPS:
            pair = t[0] + ("N" if t[1] == "P" else "P") + t[2]
            if frozenset((t, pair)) not in caps:
                raise ValueError("%s: no capacitance between %s and %s" % (argv[2], t, pair))
    except (OSError, ValueError) as e:
        print("tapcap: error: %s" % e, file=sys.stderr)
        return 1
    fig = {t: block_tap(caps, t) for t in TAPS}
    for t in TAPS:
        f = fig[t]
        print("tap %s: ground %.2f fF, pn %.2f fF, cross %.2f fF, other ring %.2f fF, "
              "effective %.2f fF" % (t, f["ground"], f["pn"], f["cross"], f["other"],
                                     f["effective"]))
    worst_d, worst_t = -1.0, None
    for k in range(4):
        for pol in "PN":
            m, r = fig["M%s%d" % (pol, k)]["effective"], fig["R%s%d" % (pol, k)]["effective"]
            d = m - r
            print("twin %s%d: main %.2f fF, replica %.2f fF, difference %+.2f fF" % (pol, k, m, r, d))
            if abs(d) > worst_d:
                worst_d, worst_t = abs(d), "%s%d" % (pol, k)
    top = max(TAPS, key=lambda t: fig[t]["effective"])
    print("largest twin difference: %.2f fF (tap %s)" % (worst_d, worst_t))
    print("largest tap: %.2f fF (%s)" % (fig[top]["effective"], top))
    return 0


def total_caps(path):
    """The sum of every capacitor's value in a netlist, fF; a capacitor line without a value or
    with one it cannot parse, or a netlist without capacitors, is an error."""
    total, n_caps = 0.0, 0
    with open(path) as f:
        for n, line in enumerate(f, 1):
            cap = capacitor_ff(path, n, line.split())
            if cap is not None:
                total += cap[2]
                n_caps += 1
    if not n_caps:
        raise ValueError("%s: no capacitor lines" % path)
    return total


def main(argv):
    if len(argv) == 3 and argv[1] == "--total":
        try:
            print("%.2f" % total_caps(argv[2]))
        except (OSError, ValueError) as e:
            print("tapcap: error: %s" % e, file=sys.stderr)
            return 1
        return 0
    if len(argv) > 1 and argv[1] == "--switch":
        return main_switch(argv)
    if len(argv) > 1 and argv[1] == "--block":
        return main_block(argv)
    if len(argv) != 2:
        print("usage: tapcap.py NETLIST", file=sys.stderr)
        return 1
    try:
        caps, _ = read_caps(argv[1])
    except (OSError, ValueError) as e:
        print("tapcap: error: %s" % e, file=sys.stderr)
        return 1
    for net in ("OUTP", "OUTN", "INP", "INN"):
        parts = sorted((n, v) for k, v in caps.items() if net in k
                       for n in k if n != net)
        total = sum(v for _, v in parts)
        print("net %s: total %.2f fF (%s)" % (net, total, ", ".join("%s %.2f" % p for p in parts)))
    eff = []
    for pol in ("P", "N"):
        t = tap(caps, pol)
        eff.append(t["effective"])
        print("tap_%s_ground = %.2f fF" % (pol.lower(), t["ground"]))
        print("tap_%s_cross = %.2f fF" % (pol.lower(), t["cross"]))
        print("tap_%s_pn = %.2f fF" % (pol.lower(), t["pn"]))
        print("tap_%s_effective = %.2f fF" % (pol.lower(), t["effective"]))
        print("tap_%s_weighted = %.2f fF" % (pol.lower(), t["weighted"]))
    print("effective tap capacitance of the stage's wiring: P %.2f fF, N %.2f fF, largest %.2f fF"
          % (eff[0], eff[1], max(eff)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
