# 163 The first drawing of the injection switch coupled its terminals by 2.54 fF

**Seen.** The first drawing of ugari_injsw alone (layout/ugari_rings.tcl with the switch's rows
dummy, MPSW, MPI, dummy over dummy, MNSW, MNI, dummy, and its terminals P and N wired, as the
stage's signal nets are, in the two middle channels; `sh layout/check.sh` on the working tree of
31a4c2c with that script, extracted layout, flat capacitance-only extraction): both DRCs 0 and
LVS a unique match, 9.69 x 15.52 um, but P and N were coupled by 2.54 fF of wire, and each
terminal carried 7.1 fF of wire effective (about 2.0 fF to AC ground plus the P-N coupling
twice), half the stage's 13.43 fF on top of it at stage 3's taps.

**Cause.** With both terminals in both middle channels, P's and N's metal2 tracks ran side by
side under the PMOS row and over the NMOS row over the switch's width, and their metal3 joins
beside each other between the channels; and every source and drain column of MNSW and MPSW
went to the same channel, so the generator's contacts and metal1 covered the same half of each
column and a P strip's metal1 ran beside an N strip's over the half finger at the 0.48 um
finger pitch.

**Fix.** The outer channels chosen by row: P on the PMOS row's top channel (MPSW's outer
strips) and the NMOS row's middle channel (MNSW's inner strip), N on the PMOS row's middle
channel and the bottom channel (MNSW's outer strips), each joined by one metal3 vertical. P and
N share no channel and every device keeps its source and drain metal on opposite halves: P-N
1.29 fF, 5.83 and 5.81 fF of wire effective at P and N, 9.69 x 15.66 um (`sh layout/check.sh` on
commit b4fd29a). Then P and N on the track next to their rows, inside VDD's and VSS's: 5.63 and
5.60 fF, 9.69 x 16.02 um (on commit 0c68994; Layout of the Ugari rings, The switch). What remains
is the devices' own P-N coupling (0.98 of 1.31 fF) and P-VDD and N-VSS (1.23 and 1.53 fF, mostly
at the cell's level: the well and the substrate under the columns, the tracks beside the rails); stage 3's taps carry 19.06 fF of wire against the 22 fF limit before
any wire between cells, so the switch's wiring is still to be made smaller or stage 3's other
wires kept very short.
