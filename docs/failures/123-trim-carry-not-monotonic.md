# 123 The main ring's trim is not monotonic at its MSB's carry in mismatch

**Seen.** The rings bench (signoff sim at tt_025C_1v80 with ten mismatch samples, schematic; the
seven-bit binary trim of ugari_sink): the step from code 63 to 64 read -0.162, -0.128 and -0.071 % in
samples 1, 5 and 9 and up to +0.210 % in the others, against a mean step of 0.105-0.109 %. With
mismatch off the carry step read 0.109 % at tt, 0.099 % at ss_105C_1v71 and 0.145 % at
ff_n40C_1v89. Every trimmed figure stayed within 0.13 % of 8 x REF (the binary search's rule
keeps the largest code that is not fast), but the code found can be one or two codes off the
best one, and the design's aim is a monotonic trim at every corner and band.

**Cause.** Bit k was 2^k copies of one LSB device (0.8/1 um, 0.8 um2), so the carry from 63 to 64
replaced 63 copies by 64 others. At the low overdrive that the sink's headroom sets, a copy's
current spread is about 10 % (the carry's spread, about 1.1 steps, over sqrt(127) copies), so
the carry's step had a sigma of about one step; the shared VBNR also moves both rings for a few
ns at each trim step, which the bench reads as the ratio of the two rings.

**Fix.** Attempt 2: a segmented trim. The four low bits stay binary; the three high bits are
decoded in ugari_sink (static CMOS, from VDD) to seven equal segments of 16 units, so that a
carry replaces 15 units by 16, never 63 by 64; and the unit has 3.6 to 4 times the area, which
halves its spread. The rings bench now reads every carry (15/16, 31/32, .. 111/112) as well as
the range (trim_carry_min_pct, trim_step_max_pct).
- First unit, 1.6/2 um (scratch, signoff sim of the rings bench at tt with the earlier range
  readings): the carry 63 -> 64 read +0.092 to +0.178 % in samples 1-7, mean step 0.147 %.
- 1.28/2.5 um, every carry read: all 49 carries of samples 1-7 at tt positive, the least
  +0.021 % (a carry read right after a step of 48 codes, which read about half a step low at
  every corner with mismatch off; the deck now reads code 0 first, so that every later step is
  of 15 codes or one), the largest +0.153 %, over the 0.15 % aimed at, mean step 0.10 %.
- 1.15/2.5 um (the cell now; 0.115 % of the sink's current a code at tt, VBNR 0.7 V, against
  0.129 % for 1.28/2.5), the deck reading 0 first (scratch, signoff sim of the rings bench at
  tt_025C_1v80 with samples 1-4, and at ff_n40C_1v89 without mismatch): every carry positive,
  the least +0.065 % (sample 2, 47 -> 48), the largest step +0.133 % (sample 4, 79 -> 80); mean
  step 0.090 % at tt and 0.088 % at ff; range -5.8 / +5.6 % at tt. The CI run's figures are in
  the README.
