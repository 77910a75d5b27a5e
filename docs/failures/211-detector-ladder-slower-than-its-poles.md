# 211 The detector's first averaging ladder settled in 40-50 ns

**Seen.** The first ugari_iqdet drove its two-pole ladders straight from XOR / XNOR gates of the
four inputs (stacks Wn 0.6 / Wp 1.2 um, R1 high_po 4.6 um of about 5 kohm, C1 MIM 14 x 14 um of
about 0.4 pF, R2 xhigh_po 2.7 um of 19.7 kohm, C2 MIM 12 x 12 um of about 0.3 pF): in a scratch
transient at tt_025C_1v80 (schematic) the gates' outputs swung 0.26 to 1.07 V only, the gain read
26.3 mV/degree against 20 for a full-swing pair, and DP - DN took 38-39 ns after each 3-degree
step to come within 0.2 degree. With an inverter on each input (Wn 0.5 / Wp 1 um), stacks of
1 / 2 um and R1 19.7 kohm, C1 0.21 pF, R2 24.8 kohm, C2 0.21 pF it still took about 40 ns, and
the first runs of the bench iqcells could not read the -6 degree level settled (still moving
1.9 mV over its last 5 ns, 50 ns after the step).

**Cause.** Gates of a few fF of input load have kilo-ohms of output resistance, a part of R1's
path. And in a ladder R1 -> C1 -> R2 -> C2 the sum of the time constants is R1 C1 + R2 C2 + R1 C2:
with R1 and R2 alike, R1 C2 (the first resistor charging the second capacitor) lengthened the
slow pole to 12-14 ns, where two separate poles of the same product (the same ripple) would have
been near 5 ns each.

**Fix.** The first stage at a low impedance and the second at a high one: R1 high_po 1.8 um
(2.75 kohm) into C1 18 x 18 um (0.66 pF), R2 xhigh_po 2.7 um (19.7 kohm) into C2 10 x 10
um (0.21 pF), the gates (Wn 1.5 / Wp 3 um stacks) driven by an inverter on each input. signoff
sim of the bench iqcells at tt_025C_1v80 on commit cce5a29 (schematic): 24.9 ns after a 3-degree
step, 30.5 ns after a 6-degree one, ripple 3.18 mV peak-to-peak. The bench's segments after a
6-degree step are 65 ns so that the level is read settled at ss_105C_1v71 too.
