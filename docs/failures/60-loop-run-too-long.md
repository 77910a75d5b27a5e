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

**Later (statistics of the run).** With the loop's pump and filter of failure note 50 the
settling time for the replica's start falls to 0.49-0.53 us at tt and ss (model/loop_design.py
with the searched K_VCO), and 1.1 us (the cap) at ff_n40C_1v89, where the searched K_VCO at
band 0 is half the figure the pump was sized with. ngspice's own statistics of the loop run
(`rusage all` in benches/loop.sp; `signoff sim signoff/ugari.toml loop`, all three corners at
once beside the buffers bench, schematic):

| corner | simulated | time points | a ns | iterations a point | rejected | analysis time | device load |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1049 ns | 43740 | 41.7 | 4.88 | 277 | 1005 s (1.04 ns/s) | 74 % |
| ss_105C_1v71 | 1091 ns | 44978 | 41.2 | 4.47 | 5 | 940 s (1.16 ns/s) | 74 % |

The time points are the 25 ps step's 40 a nanosecond and little more; about three quarters of
the time goes to evaluating the devices, at 4.5 to 4.9 Newton iterations a point. A 1 us run
therefore costs about 15 minutes of one core on its own, and the presets' runs (band and
VCTRL search, two open-loop runs, the lock-point run) add about 4 minutes: the bench took 21
minutes at tt and 20 at ss. Within 15 minutes would need fewer devices (the dummy buffers on
the replica's taps and the main ring's taps 1 and 3 are whole buffers) or a shorter run; the
specification's 50 hold cycles and 50 steps a cycle are kept.

**Later (the replica's tail).** With the pump of (1 + 0.75 BAND) units and the filter of
failure note 50 (19.3 kohm, 14.6 pF, 1.40 pF; phase margin about 56 degrees), `signoff sim
signoff/ugari.toml loop --corner tt_025C_1v80,ss_105C_1v71,ff_n40C_1v89 -j 3` (schematic) gave
at tt a replica wander of 5.06 degrees, over the 5-degree limit, with the run sized for 3
degrees of the linear loop (0.54 us): the replica, started 83.6 degrees from lock (61.3 set,
plus its static lock offset of about 21 degrees), overshot to 23 degrees past lock at 0.29 us
and then crept back with a time constant of about 0.2 us, still 5.6 degrees off when the hold
window began at 0.59 us. ss_105C_1v71 gave 4.25 degrees in the same run (22.0 minutes at tt,
21.6 at ss). The run is now sized for 1 degree of the linear loop (tt 0.75 us, ss 0.84 us, ff
0.95 us for the same starts), about 0.2 us longer at tt.

**Corrected later.** "About 0.3 [ns a second] at ff_n40C_1v89" above is wrong: measured alone
on one core, ugari_core's closed loop costs about 1.3 CPU seconds a nanosecond at tt and ss and
1.65-2.1 at ff_n40C_1v89 (50 ns windows through signoff's header, scratch runs on 95c4669;
schematic), about 1.45 times tt's, not three times; in the scratch runs of failure note 114 the
ff-to-tt ratio of Newton iterations a nanosecond was 1.41. The longer wall times at ff came
from the runs beside it on a shared machine. The loop bench's own CPU minutes are now counted
(failure note 115) and given in the README with their run.
