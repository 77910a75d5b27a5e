# 214 The comparator's kickback on the detector's output capacitor is over 13 mV at its peak

**Seen.** signoff sim of the bench iqcells at tt_025C_1v80 on commit 6db3303 (schematic; the
comparator's inputs through the replica of the detector's output network, C2 0.21 pF a side):
INP - INN leaves its sampled value by up to 13.4 mV about 2 ns after each rising CLK edge
(cmp_kick_mv; 12.9 at ss_105C_1v71, 13.8 at ff_n40C_1v89, 13.1-14.6 over the ten mismatch samples
at tt), the common mode by 44.5 mV (cmp_kick_cm_mv), against the aim of a few mV. Its sign
follows the decision. At the next decision, 20 ns later, what is left lies within the ramp's
resolution: the hysteresis read +0.04 mV (-0.09 to +0.04 mV over the samples), 0.002 degree of
the detector.

**Cause.** After the latch decides, the winning side's node XA (or XB) falls to 0 at once through
the NMOS latch device, the losing side's only through its input device: for 1-2 ns one input
device is in triode with its whole channel and the other in saturation with two thirds of it, so
the two inputs hold unequal gate charge, about a third of C_ox W L times the overdrive, some
7 fC on 0.26 pF. The common part is the channel forming when the tail turns on.

**Attempts.** (1) The input pair at W 4 / L 2 um (the same area, so the same mismatch, half the
overlap capacitance), the same bench at tt (signoff sim, not committed; the ramp's replica then
held the first ladder's R1 and C1): cmp_kick_mv 15.8 against 13.5 in the same setting,
cmp_kick_cm_mv 40.6 against 48.4, and the delay at 2 mV 3.47 ns against 1.81: the slower pair
leaves the two sides unequal for longer. Kept at W 8 / L 1 um. (2) C2 14 x 14 um (0.40 pF) with
R2 xhigh_po 1.55 um (11.2 kohm) for the same R2 x C2, the replica likewise (signoff sim at tt and
ss, not committed): cmp_kick_mv 7.6 / 7.2 and cmp_kick_cm_mv 26.5 / 28.5 at tt / ss, but the
detector's settling after 6-degree steps 36.0 / 45.5 ns (against 30.1 / 40.0) and after 3-degree
steps 28.0 / 34.0 ns (against 24.3 / 30.9), R1 x C2 lengthening the slow pole: half the kick, not
a few mV, for about 5 ns more of every settling the integrator waits. Kept at 0.21 pF: the
residual at the decisions, what the integrator reads, is within 0.1 mV either way. A
preamplifier before the latch would isolate the kick but draws current with CLK low.

**Fix.** None built: the input pair stays at W 8 / L 1 um and C2 at 0.21 pF, since what the
integrator reads, the residual at the next decision, lies within 0.1 mV (0.004 degree) either
way, and the larger C2 would lengthen every settling the integrator waits. A preamplifier, or a
latch whose two sides discharge alike, would isolate the kick; neither is built.
