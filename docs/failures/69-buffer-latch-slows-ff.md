# 69 The buffers' first latch makes ngspice three times slower at ff, -40 C

**Seen.** Loop bench at ff_n40C_1v89: the loop run of 0.98 us had not finished after 60
minutes (`signoff sim signoff/ugari.toml loop`, all three corners at once, beside other
runs), and in .ci/run (commit 4616147) the run of 1.04 us had not finished after the bench's
75 minutes, while tt_025C_1v80 ran 1.29 us in 45. ngspice's statistics (`rusage all`)
of the loop bench's search deck (one ring, its bias and four ugari_buf) at ff_n40C_1v89, 120
ns: 9.1 Newton iterations a time point and 482 rejected time points (109 s). The same deck
without the four buffers: 3.1 iterations a point, none rejected (15 s); with the buffers but
without their first cross-coupled pair (XA/XB): 4.3 iterations a point, 72 rejected (50 s);
without the second pair (YA/YB) instead: unchanged (104 s). Tolerances (abstol 1e-10, vntol
1e-5, chgtol 1e-13; or gmin 1e-10) changed nothing (112 to 115 s).

**Cause.** At ff and -40 C the ring's taps swing least (about 0.24 V peak-to-peak a side), so
the buffers' input inverters only just overpower their first latch: each XA/XB transition is
a regenerative flip that Newton needs many iterations and cut steps to follow.

**Fix.** Not yet. It is a design item of ugari_buf (the latch against the input inverters at
the smallest swing, failure notes 42 and 43 set its size for hysteresis and duty cycle), to
be taken with the buffers bench that judges the duty cycle. Until then the loop bench at
ff_n40C_1v89 runs about three times slower a nanosecond than at tt and may reach its
time-out.

**Run.** Scratch copies of build/signoff/ugari.sim.loop/spec/loop/ff_n40C_1v89/search_vctrl.sp
with `rusage all`, buffers or latch devices removed (diagnosis only), in /tmp/work/prof (not
kept); schematic.
