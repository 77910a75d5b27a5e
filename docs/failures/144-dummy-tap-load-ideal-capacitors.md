# 144 The dummy tap load carried two ideal capacitors for the drivers' gates

**Seen.** ugari_bufdum, the tap load on the five ring taps whose buffers drive nothing (main
ring tap 3, replica taps 1-3 in ugari_core, and the same taps of the one-ring decks), was the
buffer's input half with two plain 20 fF capacitors, CGYA and CGYB, on YA and YB in place of
the left-out drivers' gates. The specification asks for the kit's devices: no ideal element
stands for a device, and capacitors are the kit's where it has them. The 20 fF had been
fitted to the ring's frequency (15 fF and nothing on YA/YB read 0.014 and 0.059 % off; failure
note on the ff rejected time points), so the figure stood for devices whose own charge (the
channel's, switching on and off with YA) it did not have.

**Cause.** The dummy had been cut behind YA and YB to drop the drivers, whose outputs drove
only their wire and so made a bare edge each half period, the cause of a sixth of the closed
loop's Newton iterations at ff_n40C_1v89; the drivers' gates were then stood in for by the
capacitors, as the wire estimates are.

**Fix.** ugari_bufdum is now the buffer without its YA/YB latch and with each driver device's
drain on its own source (MP3A and MP3B to VDD, MN3A and MN3B to VSS): the drivers' gates are
the buffer's own devices on YA and YB, with no output node to make an edge and no static path
(16 signal FETs against the buffer's 20 and the old dummy's 12, and the six standby devices).
Only the Miller part of the drivers' gate-drain overlap while OUT swings is left out. In
scratch runs of the bench's circuit (transients from the operating point, eight periods read
22 ns after the start; schematic) the ring with the new dummy on taps 1-3 read 816.1519 MHz
against 816.1693 MHz with whole buffers at tt_025C_1v80, band 7 (-0.0021 %), and 826.0206
against 826.1386 MHz at ff_n40C_1v89, band 4 (-0.0143 %). The same dummy with the YA/YB latch
in as well (the buffer's 20 signal FETs) read 816.1564 and 826.0239 MHz, within 0.0006 and
0.0004 % of the dummy without it: the latch does not load the tap path measurably, so it is
left out, which keeps 16 FETs out of ugari_core. The sign-off figures with the new dummy are
in the failure note on the dummy-load bench's cost and the clock cells' notes (the dummy tap
load).

Cost elsewhere: the new dummy has 4 FETs more than the old one on the signal path. ugari_core
holds four dummies (16 FETs more, about 2.4 % of its FETs), the
rings bench's deck four, the loop bench's search deck three, and the buffers, tuning and
injection decks two each; their benches were not rerun here, and their figures and costs in
the README are those of the old dummy (a device more costs about as much as any other: the
closed loop's CPU follows its FET count).

**Run.** Scratch decks /tmp/dmy/s1/e5.sp (tt, the dummy with the latch), x2ff.sp (ff, the
same), x3tt.sp and x3ff.sp (tt and ff, the dummy without the latch), written by
/tmp/dmy/s1/gen2.py and gen3.py with the variants in /tmp/dmy/s1/variants.spice; schematic.
