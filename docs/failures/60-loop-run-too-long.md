# 60 Loop run over its time budget with a 120-degree replica start

**Seen.** `signoff sim signoff/ugari.toml loop` at tt_025C_1v80 and ss_105C_1v71 with the
replica started 121 output degrees from REF and VCTRL preset 30 mV off its lock value: 24 and
22 minutes per run (1.1 us simulated), and the replica was still settling in the hold window
(replica_wander_deg 34 at tt, 157 at ss); ff_n40C_1v89 passed the 30-minute time-out.

**Cause.** A 2 MHz loop with 60 degrees of phase margin needs about 0.6 us to settle a
90-degree step (model/README.md), and the 1 % frequency error of a VCTRL preset 30 mV away
first drove the phase error to 245 degrees. With about 700 devices the transient runs at about
1 ns of circuit time per second, so 0.6 us of settling plus 0.5 us of hold does not fit 15
minutes.

**Fix.** The replica starts at its locked state (VCTRL preset at its lock value, REF's edges put
on the free-running FB edges) and the starting error of 90 degrees or more is the main ring's,
which the injection pulls in within tens of reference cycles; the run is 0.8 us.

**Run.** signoff sim signoff/ugari.toml loop (all corners), schematic.
