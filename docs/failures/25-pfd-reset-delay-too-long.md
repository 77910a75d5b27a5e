# 25: PFD reset loop with long-channel delay inverters, 1.2 ns overlap

**Seen.** First PFD: the two delay inverters in the reset path had L = 1 um; at zero phase
offset both UP and DN stayed high for 1.21 / 1.25 ns at tt (transistor-level simulation of
the schematic).

**Cause.** An L = 1 um inverter driving the next one is about 0.4 ns at tt; the reset loop
needs only enough time for the charge pump's switches to settle.

**Fix.** Minimum-length delay inverters: overlap 0.36 ns tt, 0.47 ns ss, 0.29 ns ff with that
cell (0.38 / 0.48 / 0.34 ns in the final cell, which has a keeper and a NOR reset); the
net charge against phase offset stays monotonic and proportional down to 5 ps offsets
(docs/loopctl.md), so there is no dead zone, with a third of the overlap.

**Run.** /tmp/run_loopctl/dztest_tt_25_0.9.sp (tt).
