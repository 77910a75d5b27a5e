# 07 Low bands read as "not oscillating" at ff

**Seen.** The tuning bench wrote freq_mhz = 0 for band 0 at VCTRL 0.4-1.0 V and band 1 at
0.4-0.6 V at ff_n40C_1v89, although a start-up run at the same point oscillated at 638 MHz.

**Cause.** The bench called a point oscillating only when the P0-N0 peak-to-peak exceeded 1.0 V;
at the lowest starve currents the swing of the ring is smaller than that.

**Fix.** Threshold 0.3 V peak-to-peak of P0-N0 (a stalled ring stays within millivolts of its
balanced point, so 0.3 V still separates the cases).

**Run.** benches/tuning.sp at ff_n40C_1v89 against a scratch start-up run at band 0, VCTRL 0.4 V
(schematic).
