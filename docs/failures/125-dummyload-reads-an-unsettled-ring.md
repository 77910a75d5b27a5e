# 125 The dummy-load bench compared two rings still settling after a band step

**Seen.** The CI run of 647a695 (the segmented trim in ugari_sink, schematic): row dummy_load
0.523 % at ff_n40C_1v89 against at most 0.1 % (0.0028 % at tt, 0.0019 % at ss; 0.087 % at ff in
the CI run of 00fd7ed). The difference lay in one band: band 3 read 760.6 MHz with whole buffers
and 764.6 MHz with the dummies, its neighbours within 0.07 %. Read period by period (that run's
dummyload_a.dat and dummyload_b.dat), band 3 still fell from 796 to 751 MHz over the four
periods of its 6 ns, and the two runs' windows of the last 4.5 ns held four periods and three.

**Cause.** The bench held each band code 6 ns and read it over its last 4.5 ns. After a band
step the bias cell and the sinks' gate VBNR settle for several ns, more slowly since the
segmented trim put some 600 um2 more gate on VBNR; both runs settle alike, but a window that
counts whole periods of a falling frequency reads it where its edges fall, which differs between
the two runs by up to a period. The bench measured that, not the load.

**Fix.** 12 ns a code (the deck's band bits and the post's SEG_NS), read over the last 4.5 ns:
signoff sim of the bench at ff_n40C_1v89 (schematic, mismatch samples not run): err_pct 0.023 %,
the largest difference over every band 0.077 %; at tt_025C_1v80 0.0025 % and 0.011 %, and
with its ten mismatch samples (a second signoff sim at tt) dummy_load_mismatch_800 / _640
+0.012 / +0.020 % (means), the samples' 800 MHz differences -0.041 to +0.059 % (in the CI run
of 647a695, with 6 ns, one sample's 640 MHz difference read -0.74 %). The bench
costs about 1.7 times its single-core minutes (220 ns a run against 130).
