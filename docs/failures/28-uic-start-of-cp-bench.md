# 28: PFD + CP + LF bench started with every node at zero

**Seen.** First PFD + CP + LF bench at tt: VCTRL of every instance, the zero-offset one too,
jumped from 0.900 V to 0.948 V in the first 1.5 ns and then drifted 50 mV down over 200 ns
(transistor-level simulation of the schematic).

**Cause.** `tran ... uic` skipped the operating point: the mirror gates, cascode biases and
CPB started at 0 V and charged from the bench's 10 uA while the output cascodes moved charge
into the filter; the figures showed the bench's start, not the cells.

**Fix.** No `uic`: the operating point is solved with `.ic` holding only VCTRL and VC1 at
0.9 V, so the bias nodes start settled; VCTRL then starts at 0.90 V and the zero-offset
instance stays within 1 mV over 12 cycles.

**Run.** /tmp/run_loopctl/lf_loop_tt.sp (tt, 1.8 V, 25 C), before and after.
