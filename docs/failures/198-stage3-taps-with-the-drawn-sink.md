# 198 Stage 3's taps with the drawn sink stay over 22 fF: 22.91 and 22.30 fF at best

**Seen.** The block with the drawn sinks (`sh layout/check.sh` on commit b760893, the flat
extraction read by `layout/tapcap.py --block`): taps P3 and N3 of both rings 23.06 and 22.63 fF
effective against the 22 fF limit of Known here (Rings, loops and noise), every other tap 16.30
to 20.32 fF, each within 0.02 fF of its figure with the stand-in sink.

**Cause.** P3 is the sum of stage 3's OUTP, stage 0's INN, the switch's P and the block's wires
between them. By net (fF, the same extraction): VDD 5.79, VSS 3.83, the sink's NS 1.63, PULSE
0.30, PULSEB 0.53 (ground 12.08); N3 3.50, counted twice; P0 1.70, N2 1.61, P2 0.42, N0 0.25
(cross 3.98). The cells alone carry most of it: stage 3 and the switch 19.06 fF, of which the
stage's own OUTP-INN and INN-OUTP couplings (1.26 fF each, P3 to N2 and to P0) and the switch's
P-N coupling in its devices, whose P and N diffusion strips and their full-length local
interconnect columns face each other across every gate of MNSW and MPSW. The block adds 4.0 fF,
spread over the switch's branch (7.2 um), the crossed return (about 16 um) and the branch to the
pin (5.4 um). Tap 3 is a vertical tap like tap 1 (16.30 fF) with the switch (5.6 fF of wire) and its branch
on it: under 22 fF needs about 1 fF less of the switch's own wire.

**Fix.** Not found in full. Tried, scratch runs of the script on the working tree of b760893 (the block
drawn, extracted flat with cthresh 0, read by `layout/tapcap.py --block`): the vertical taps'
jog of P3 and N3 (from stage 3's output pins' x to stage 0's input pins' x) at y -1.2 um in
stage 3's coordinates, just above its INP and INN pins, instead of +0.2 um: 23.03 / 22.58 fF
(the pair's coupling 0.03 fF less, the cross coupling 0.04 more); in the gap between the rows,
y +3.72 um: 23.22 / 22.82 fF (the stretch over stage 3's cross-coupled pair, whose gates are the
pair's other tap, longer). In the switch cell (scratch runs of the same kind): the switch
pair's gate straps, which run the finger's height beside the outer strips (PULSE on MNSW beside
N, PULSEB on MPSW beside P), 0.74 um from the last S/D column instead of 0.34: 22.93 / 22.24 fF;
1.14 um: 22.88 / 22.18 fF; 0.74 um with 0.5 um more space on each side of MNSW and MPSW (away
from the dummies' and the inverter's rail strips): 22.89 / 22.19 fF, with 1.0 um: 23.42 / 22.27
fF (longer tracks). Kept: the straps at 0.74 um, the switch placed from its P pin (the new
cell's P pin 0.5 um higher), 9.18 x 15.52 um, its wire 5.46 / 5.25 fF effective against 5.63 /
5.60, stage 3's taps 22.91 / 22.30 fF, every DRC 0 and every LVS unique (`sh layout/check.sh` on
commit a68d6a5). Left: P and N columns of the switch pair that face each other for less of the
finger (contacts over part of each strip, weighed against the switch's series resistance and the
injection's strength), P-VDD and N-VSS at the switch cell's level (its metal3 joins over the
well and the substrate), a cell no taller than the stage (13.02 um against 15.52, which MPSW's
4 um fingers at nf 2 do not allow).
