# 152 The logic bench's loop model had no gain past its tuning points

**Seen.** In the scratch runs of failure note 151 (commit 9eaba3f), the replica's phase after a
wake at phases 0 to 3/8 settled slowly: its PFD pulse last over 5 % of REF 1.31, 1.48, 1.67 and
1.88 us after standby ended at REF 80 MHz, and 1.40 to 1.93 us at phases 1/8 to 3/8 at 90 MHz
(k_lock 5, one window); VCTRL swung from its
lock point of 1.09 V down to 0.92 V and up to 1.28 V over 1.5 us. No wait before INJ_EN could
cover that within the 2 us relock: about 150 REF cycles at 80 MHz and 174 at 90 MHz.

**Cause.** The loop model held the tuning curve flat outside its five measured points (0.66 to
1.14 V), where the specification's ngspice model extends its end pieces. At 80 and 90 MHz the
lock points (1.09 and 0.75 V) lie near an end point, so a relock's swing left the curve's
range: there the ring had no gain, and the filter zero's kick (I_CP x R, 0.66 V, with C2 lumped)
was clipped. With the end pieces extended without bound, as in the ngspice model, the bench
failed elsewhere (signoff sim, scratch, 8 failures): at REF 30 MHz band 0 locked with a standing
DN pulse of 13.5 ns, the kick taking the ring's control below 0 V, and the REF step to 80 MHz
locked band 7, which the tuning bench's range does not reach.

**Fix.** The end pieces go on for one segment (0.12 V) past the end points and are flat beyond
(rtl/tb/ugari_loop_model.sv): the relock's swings keep their gain and a reference must still
fall within one segment of the measured range to lock. The 112 relocks of the relock case then
settle within 5 % of REF at most 0.94 us after CP_EN rose, and the calibration-failure and REF
step cases end as before (signoff sim of the logic bench at tt_025C_1v80, RTL, run named in
rtl/README.md). The cold start at 80 MHz now locks band 5 (5.8 % above 8 x REF at mid-range)
and at 90 MHz band 6 (4.0 % above): the search's first windows start at another FB phase, and
both are within its ranking's resolution (failure note 126).
