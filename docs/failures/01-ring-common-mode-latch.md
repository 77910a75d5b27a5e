# 01 Ring held in a common-mode latched state

**Seen.** Four-stage ring of pseudo-differential stages (two current-starved inverters and a
cross-coupled pair of 0.42/0.84 um, no other load), ss_105C_1v71: the operating point and the
transient both sat at P0 = N0 = 0.30 V, P1 = N1 = 1.30 V, P2 = N2 = 0.30 V, P3 = N3 = 1.30 V,
with no oscillation (differential swing 1e-10 V after 60 ns). Forced into that state by an
initial condition, the ring stayed there at tt and ff too, and at every band tried.

**Cause.** For the common mode each stage is a plain inverter, and the crossed connection only
swaps P and N, so the common-mode loop has four (an even number of) inversions: a bistable
latch, like a ring of four single-ended inverters. The shared starve sources reject the common
mode only while both of them are saturated; with equal NMOS and PMOS starve currents one of
them always ends in triode, and then the stage has common-mode gain of about
W(main)/W(cross-coupled) = 5. A weak cross-coupled pair gives the common mode almost no load.

**Fix.** A diode-connected starved inverter on each output, next to the cross-coupled pair
(final sizes: pair 0.7/1.4 um, diodes 1.4/2.8 um, main inverters 2/4 um). For the common mode
both the pair and the diodes are loads (2.1/4.2 um of "diode" against 2/4 um of main
inverter: common-mode gain below 1 per stage, no latched state); for the differential mode the
pair's negative conductance cancels half of the diodes, so the stage keeps its gain. Weaker
common-mode loads escaped the forced latched state but left a history-dependent common-mode
pattern (note 06).
**Run.** Scratch start-up runs of the ring with its four buffers and the bias cell, each case
once from the forced latched state (.ic P0=N0=0.3 V, P1=N1=vdd-0.3 V, ...) and once from a
supply ramp, 100 ns, at ss_105C_1v71 band 0 / VCTRL 0.4 V, band 15 / 1.4 V, band 4 / 0.9 V,
tt_025C_1v80 bands 0, 4, 15 and ff_n40C_1v89 bands 0, 15 (schematic). The final check is
benches/ring_startup.sp (see the ring document).
