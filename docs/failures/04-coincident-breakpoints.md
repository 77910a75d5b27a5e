# 04 "Timestep too small" in the tuning bench

**Seen.** ngspice aborted the tuning transient with `Timestep too small; time = 1.7395e-07,
timestep = 1.5e-23: trouble with node "vb3#branch"` (and once at the very end of the run).

**Cause.** The band pulse sources switched 50 ps before each VCTRL step, and the repeated PWL
(`r=0`) put its wrap-around point on the same instant; breakpoints a few fs apart leave the
time-step control no room.

**Fix.** The VCTRL staircase is written out in full (no `r=`), the band edges start 0.45 ns after
each VCTRL step, and the run ends 8 ns after the last edge.

**Run.** benches/tuning.sp at tt_025C_1v80 and ss_105C_1v71 (schematic).
