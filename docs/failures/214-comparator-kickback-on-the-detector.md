# 214 The comparator's kickback on the detector's output capacitor is over 13 mV at its peak

**Seen.** signoff sim of the bench iqcells at tt_025C_1v80 on commit 7399652 (schematic; the
comparator's inputs through the replica of the detector's output network, C2 0.21 pF a side):
INP - INN leaves its sampled value by up to 13.5 mV about 2 ns after each rising CLK edge
(cmp_kick_mv; 13.0 at ss_105C_1v71, 13.9 at ff_n40C_1v89, 13.4-14.4 over the ten mismatch samples
at tt), the common mode by 48 mV (cmp_kick_cm_mv), against the aim of a few mV. Its sign follows
the decision. At the next decision, 20 ns later, what is left lies within the ramp's resolution:
the hysteresis read -0.19 mV (-0.21 to +0.19 mV over the samples), 0.007 degree of the detector.

**Cause.** After the latch decides, the winning side's node XA (or XB) falls to 0 at once through
the NMOS latch device, the losing side's only through its input device: for 1-2 ns one input
device is in triode with its whole channel and the other in saturation with two thirds of it, so
the two inputs hold unequal gate charge, about a third of C_ox W L times the overdrive, some
7 fC on 0.26 pF. The common part is the channel forming when the tail turns on.

**Attempt.** The input pair at W 4 / L 2 um (the same area, so the same mismatch, half the
overlap capacitance), the same bench and corner: cmp_kick_mv 15.8, cmp_kick_cm_mv 40.6 and the
delay at 2 mV 3.47 ns against 1.81: the slower pair leaves the two sides unequal for longer.
Kept at W 8 / L 1 um. A larger C2 lowers the kick in proportion and lengthens the detector's
settling (its R1 x C2 term, failure note 211); a preamplifier before the latch would isolate the
kick but draws current with CLK low. Not done: the residual at the decisions is what the
integrator sees, and it is 0.2 mV.
