# 06 Stage common modes alternating, frequency depending on history

**Seen.** With a cross-coupled pair of 0.6/1.2 um and diodes of 1.0/2.0 um (main inverter 2/4 um)
the ring oscillated everywhere, but the mean level of stages 0 and 2 sat at 0.67 V and of stages
1 and 3 at 0.87 V (tt_025C_1v80, band 3, VCTRL 0.96 V, started from a supply ramp), and the
frequency at the same band and VCTRL was 817 MHz after a ramp start against 794 MHz after a
VCTRL sweep: two oscillation states. With diodes 1.2/2.4 um the pattern was still 110 mV.

**Cause.** The common-mode loop of four inverting stages still had a gain near 1 (common-mode
load 0.8 to 0.9 of the main inverter), so the common mode settled in one of several states and
moved the frequency by 3 %: enough to put the main and replica rings 3 % apart although both are
the same circuit with the same bias (the specification allows 1.5 %).

**Fix.** Common-mode load at least equal to the main inverter: pair 0.7/1.4 um and diodes
1.4/2.8 um; the stage common modes then agreed within 10 mV at tt, ss and ff, from a ramp and
after sweeps. Cost: a smaller swing (about 0.5 V peak-to-peak per output at tt).

**Run.** Scratch start-up runs (ramp, 150 ns, ring with its four buffers and the bias cell) at
tt_025C_1v80 band 3 / VCTRL 0.96 V, ss_105C_1v71 band 0 / 0.4 V, ff_n40C_1v89 band 0 / 0.4 V
(schematic); stage common modes read as the mean of P0 and of P1 over 110-150 ns.
