# 03 First point of every band read too high

**Seen.** In the first tuning sweep (VCTRL stepped 0.4, 0.6, ... 1.4 V in every band, then back
to 0.4 V for the next band) the 0.4 V point of each band came out above the 0.6 V point
(band 0: 472.5 MHz at 0.4 V, 474.0 MHz at 0.6 V; band 5: 854.9 against 846.8 MHz), tt_025C_1v80.

**Cause.** After the 1.4 V to 0.4 V step the fine-bias diodes (VBPF, VBNF) carry almost no
current, so they discharge the 16 starve gates slowly; 4 ns of settling was not enough and
the fine current was still above its final value.

**Fix.** VCTRL runs up in even bands and down in odd bands (0.2 V steps only), so no step is
larger than 0.2 V.

**Run.** benches/tuning.sp at tt_025C_1v80 in its first form and in the present one (schematic).
