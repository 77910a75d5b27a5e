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

**Fix.** Not yet: the start has to be set between the two lock points (for instance a kick on
two taps whose sum lands about 90 degrees from both) and the lock then takes longer; or the
bench judges the error against a fixed reference phase. Open for the next loop bench.

**Run.** build/signoff/ugari/spec/loop/*/command.log of that run; /tmp/run_kick (schematic).
