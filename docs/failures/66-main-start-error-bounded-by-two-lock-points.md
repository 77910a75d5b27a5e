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

**Fix.** The loop bench's starting error of 90 degrees or more is the replica's (100 output
degrees at the PFD, failure note 60), which the tristate PFD and the loop pull in from any
phase. The main ring is kicked as the replica, so it starts offset from its lock point by its
fixed offset plus the replica's start: 91 degrees at tt_025C_1v80 and 68 at ss_105C_1v71
in .ci/run (commit 4616147); it is printed, not aimed at.

**Run.** build/signoff/ugari/spec/loop/*/command.log of that run; /tmp/run_kick (schematic);
signoff sim signoff/ugari.toml loop (all corners), schematic.
