# 66 The main ring can't start 90 degrees or more from its lock point

**Seen.** Loop bench (signoff run in .ci/run, tt_025C_1v80 and ss_105C_1v71): the main ring's
error against its injection-locked phase when injection started was 35 and 24 output degrees.
Kicking the main ring in antiphase to the replica instead gave 35 degrees too, and the locked
phase itself moved by 180 degrees (hold-window mean -91.5 against +88.5 at tt); kicking tap 1
instead of tap 0 gave 40 degrees either way (100 ns scratch runs in /tmp/run_kick).

**Cause.** The switch shorts a differential stage, which is a zero crossing of either sign: the
ring locks with that stage crossing upwards or downwards at the pulse, two lock points half an
output period apart, and it goes to the nearer one. The error from the point it locks to is
therefore never more than 90 degrees.

**Fix (earlier).** The loop bench's starting error of 90 degrees or more is the replica's (100 output
degrees at the PFD, failure note 60), which the tristate PFD and the loop pull in from any
phase. The main ring is kicked as the replica, so it starts offset from its lock point by its
fixed offset plus the replica's start: 91 degrees at tt_025C_1v80 and 68 at ss_105C_1v71
in .ci/run (commit 4616147); it is printed, not aimed at.

**Run.** build/signoff/ugari/spec/loop/*/command.log of that run; /tmp/run_kick (schematic);
signoff sim signoff/ugari.toml loop (all corners), schematic.

**Fix (now).** The main ring is started near midway between its two lock points, 87 degrees
past one, by placing REF: both rings are kicked alike, so moving REF's edges earlier by one
output degree adds one degree to the replica's start and one to the main ring's phase against
REF. benches/loop.py finds where the main ring's tap sits against REF when injection-locked
(a lock-point run of the search deck's ring at the corrected preset), predicts the main ring's
free-running tap phase from an open-loop run of the core at that same preset, and chooses the
replica's start at 55 output degrees or up to 180 more so that the main ring lands 87 degrees
past a lock point (ugari_meas.presets.replica_start_for). Not exactly 90: the midpoint is the
injection's unstable balance, from which the pull-in would start arbitrarily slowly.

Two faults of the first version of this prediction, found on a short closed run (the loop
run's deck stopped 25 ns after the loop closes, a scratch driver outside the project, schematic):
- At tt_025C_1v80 the main ring's phase came 43 degrees from the prediction and the
  replica's 15 degrees. Causes: REF's measured edge (mid-supply crossing) lags its source's
  start by 50 ps (half the 100 ps edge; 14.4 output degrees), and the prediction read one
  reference cycle earlier than the measure does. Fixed: the lag is measured in the lock-point
  run and the REF source started that much earlier; the cycle read is the last whole one
  before injection. Then: main ring predicted 214.70, measured 214.76 degrees against REF
  (89.95 degrees from the nearer lock point, aimed at 90); replica aimed at 74.8, measured
  74.2 to 74.5 degrees.
- At ff_n40C_1v89 the main ring came within 2.5 degrees of its prediction (84.5 degrees from
  the nearer lock point, aimed at 87), but the replica started 360 degrees further than
  aimed (472 against 113): the divider's count at start-up moved by one ring cycle between
  the open-loop run at the searched VCTRL and the loop run at the corrected one (5 mV apart),
  so FB's edges could not be carried from one preset to the other by scaling time. Fixed:
  a second open-loop run at the corrected preset, up to the time the loop closes; the loop
  run is that run until then.
