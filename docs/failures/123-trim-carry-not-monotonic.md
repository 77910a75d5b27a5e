# 123 The main ring's trim is not monotonic at its MSB's carry in mismatch

**Seen.** The rings bench (signoff sim at tt_025C_1v80 with ten mismatch samples, schematic; the
seven-bit trim of ugari_sink): the step from code 63 to 64 read -0.162, -0.128 and -0.071 % in
samples 1, 5 and 9 and up to +0.210 % in the others, against a mean step of 0.105-0.109 %. With
mismatch off the carry step read 0.109 % at tt, 0.099 % at ss_105C_1v71 and 0.145 % at
ff_n40C_1v89. Every trimmed figure stayed within 0.13 % of 8 x REF (the binary search's rule
keeps the largest code that is not fast), but the code found can be one or two codes off the
best one, and the design's aim is a monotonic trim at every corner and band.

**Cause.** Bit k is 2^k copies of one LSB device (0.8/1 um, 0.8 um2), so the carry from 63 to 64
replaces 63 copies by 64 others. A copy's threshold sigma of about 6 mV (the kit's mismatch at
that area) moves its current by several per cent, so the difference of the two sets has a sigma
of the order of half a code, and a few codes at the tails; the shared VBNR also moves both rings
for a few ns at each trim step, which the bench reads as the ratio of the two rings.

**Fix (not built).** Thermometer-coded upper bits (each a set of equal copies switched one more at
a time, so that no step replaces one set by another) or larger LSB copies. Listed in
signoff/pending (trim_monotonic).
