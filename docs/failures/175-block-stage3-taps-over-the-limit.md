# 175 Stage 3's taps in the drawn block carry 23.3 and 22.8 fF against the 22 fF limit

**Seen.** The first drawing of the block ugari_rings (layout/ugari_rings.tcl, block section;
`sh layout/check.sh` on commit d8dcdbd, extracted layout, flat capacitance-only extraction read
by `layout/tapcap.py --block`): both DRCs 0, LVS a unique match (stand-in sink), twins equal, but
taps P3 and N3 carried 23.87 and 23.47 fF effective (ground + neighbouring taps + 2 x the pair's
coupling) against the 22 fF limit of Known here (Rings, loops and noise), the other taps 16.9 to
21.1 fF.

**Cause.** Stage 3's taps carry the stage's own wire and the switch's (19.06 / 19.02 fF), and in
the block the crossed return to stage 0 (a column's vertical tap, about 18 um), the switch's
branch (7 um), the branch to the tap's pin on the top edge (6.5 um), and crossings: every tap
vertical crossed six metal3 rail straps (VDD, NS and VSS of both rows) and the other taps'
metal3 runs. The P3 and N3 verticals leave stage 3's pins 2.3 um apart over the cross-coupled
pair, whose gates are the pair's other tap: 0.65 fF more P-N coupling than the stage and the
switch alone.

**Fix.** The rails on metal2 straps merged with the stages' own rail tracks, so that the taps'
metal4 crosses them two layers down: P3 / N3 23.28 / 22.82 fF, every other tap 0.1 to 1.2 fF
less (16.52 to 20.43 fF; `sh layout/check.sh` on commit 95fbe71). Tried and worse: P3 and N3
taken from the outer ends of stage 3's PSD tracks (a via stack 3.56 um from the stage's right
edge, 5.0 um from its left edge) instead of its pins, one metal4 vertical each up to the return
and down to the switch: the pair's coupling fell to 3.11 fF, but the longer wires put 0.8 fF more
on ground, 23.42 / 22.71 fF (a scratch run of the script on commit 95fbe71). Then the tap pins'
row 1.05 um lower, over the top row's VDD strap, and the vertical taps' jogs on metal4: 23.06 /
22.61 fF, every other tap 16.29 to 20.33 fF (`sh layout/check.sh` on commit b7e6924). Stage 3's
taps stay over the limit; the ring's mean tap is 19.31 fF.
