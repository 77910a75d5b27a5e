# 184 The ring-pair survey read every band as a figure, for half again its cost

**Seen.** The ringpair bench read all sixteen band codes at VCTRL 0.9 V over windows of four
period bounds, settled as strictly as its three figures (one survey of about 190 ns). Its cost
was 1.34 single-core minutes at tt_025C_1v80 and 1.69 at ff_n40C_1v89 (cpu_minutes of signoff
sim runs on the worktree of f2f07f0, not committed; schematic), against about 2 a corner
allowed for the bench on the schematic, with about 1.2 times that to come on the extracted
netlist.

**Cause.** Only band 0 and band 15 are figures; the other fourteen readings rank the bands and
place 800 MHz between two of them, which needs the replica to about 0.1 %, while their holds
took about two thirds of the survey. At ff_n40C_1v89 the survey costs 0.45 CPU s a simulated ns
against 0.3 at ss_105C_1v71.

**Fix.** The ranking readings settle half a period bound and 1 ns and read over two period
bounds (2 ns at least), refused beyond 0.1 % between the halves of the ratio or 0.5 % of drift
(ugari_meas.ringpair RANK_RESOLUTION_PCT, RANK_DRIFT_PCT); band 0 and band 15 keep one bound and
1 ns, four bounds of window and the figures' 0.01 % and 0.1 %. The survey is about 160 ns; the
800 MHz point is read again in its own run, where its replica must lie within 1 % of 800 MHz.
The bench then cost 0.91 single-core minutes at tt_025C_1v80 and at ss_105C_1v71 (the same
worktree); the figures of the committed bench are in the README.
