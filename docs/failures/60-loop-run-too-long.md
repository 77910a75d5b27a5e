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

**Fix.** First, the replica was started at its locked state and the main ring given the
large start (failure note 66 shows why that caps it at 90 degrees). Now the replica starts
100 output degrees from lock again, with VCTRL preset at its lock value from the bench's own
runs (a band and VCTRL search on the replica ring and two open-loop runs of the core, so the
preset lands within a few mV), and the run lasts the linear loop's settling time for that
step at the corner's measured K_VCO plus the hold window: 1.29 us at tt. That is over 15
minutes: 45 minutes in `.ci/run` beside the other runs, 23 minutes for an earlier version of
1.28 us outside signoff with two or three other runs on the machine. At the measured speed of
the whole loop (about 1 ns of circuit time a second at tt with few runs beside it, about 0.3 at
ff_n40C_1v89, failure note 69) a start of 90 degrees or more, its settling and a 50-cycle hold
do not fit 15 minutes.

**Run.** signoff sim signoff/ugari.toml loop (all corners); signoff run signoff/ugari.toml
in .ci/run on a clean clone of commit 4616147; schematic.
