# 101 The VCTRL search read one point two ways at ff, -40 C

**Seen.** Bench `model` (signoff sim, ff_n40C_1v89, first run): the VCTRL search reads band 0
twice in one run, once for 800 MHz and once for 640 MHz (the same band there). At 0.705 V it
read 734.7 MHz as the run's first segment, after the ring's start-up, and 773.2 MHz as the
sixth, after a step down from 1.185 V; the points above agreed within 3 % and then within
0.5 %. K_VCO at 800 MHz came out 912 MHz/V from the first set and would be 799 MHz/V from the
second. The main ring at the preset taken from the first set free-ran at 827.6 MHz in the
injection bench, 3.4 % above the target.

**Cause.** The search held each point 16 ns and read its last 6 ns. At ff, -40 C the ring's
frequency still creeps after the start-up and after a large VCTRL step (failure notes 67
and 68 for tt), from below after the start-up and from above after a step down, so the first
point of each set was read before it settled, one way in each set.

**Fix.** Each set of five points starts with one extra segment at its first point (read and
dropped), and each point is held 24 ns (read over its last 6 ns). After it (second run, ff_n40C_1v89, the cells as netlisted
then) the two reads at 0.705 V are 685.8 and 701.0 MHz, 2.2 % apart, and the points above
agree within 0.8 %; the main ring free-runs 0.49 % above the target at the preset. The first
point of a set still reads low after the start-up at this corner: a longer first segment is
the next step. The tt_025C_1v80 and ss_105C_1v71 figures of model/README.md were made before
this change, with 16 ns segments and no extra segment.

**Run.** `signoff sim signoff/ugari.toml model --corner ff_n40C_1v89` before and after the
change (model_vctrl.sp in the bench's run folder; schematic); the first run's log kept in
/tmp/work/model/ff_command_run1.log.
