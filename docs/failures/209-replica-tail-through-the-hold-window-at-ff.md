# 209 The replica still settling through the loop bench's hold window at ff on the drawn rings

**Seen.** In the clean-clone `.ci/run` of commit 779467f (the drawn block's extraction in every
bench, the bias cell's filtered reference and 5-unit MNR), lock_replica read 5.92 degrees at
ff_n40C_1v89 against at most 5 (1.58 at tt, 0.67 at ss; 3.48 at ff on the schematic rings in the
CI run of dec89bb). The divided replica's phase against REF in that run's loop.loop.dat, edge by
edge: -1.79 degrees of REF at 0.32 us (the hold window began at 0.37 us), -1.36 at 0.48 us, -1.10
at 0.60 us and -1.1 to -1.4 from there to the step at 0.96 us: a tail of about 0.7 degrees of REF,
5.6 output degrees, inside the window, not a wander about a settled point.

**Cause.** The run's settling time comes from the linear loop's response to the replica's start
error (19.0 degrees at ff), taken as settled once within SETTLED_DEG = 2 degrees (0.368 us). At ff
the transistor loop's tail after its overshoot is longer than the linear loop's (the replica's
static offset is -11.0 degrees there, the pump's mismatch), and what was left of 2 degrees came out
during the window.

**Fix.** SETTLED_DEG = 1 degree (benches/loop.py): the hold window starts once the linear loop is
within a fifth of the rows' 5 degrees, 0.467 us after the start at ff and 0.460 at tt with this
run's K_VCO and I_CP (settle_us), about 0.1 us more a corner.
