# 116 The phase error that the loop closes with did not serve as the model's step

**Seen.** The loop bench compares the model with the transistor loop on a reference phase
step of at least 90 output degrees. The step was first taken to be the phase error with which
the lock run closes (no transistor time added): the main ring placed 95 degrees behind one of
its lock points, the replica wherever that put it, the model run from lock with its rings moved
back by the same errors (schematic and model; `signoff sim signoff/ugari.toml loop`, the
corners named):
- REF placed ahead of the replica's FB (as the lock run had always started), tt_025C_1v80 and
  ss_105C_1v71: at tt the main ring's responses differed by 14.7 % (in the closing's own
  reference cycle); at ss, REF 117.6 degrees ahead, the model's main ring advanced 277.6 % of
  its 99.0-degree error, one lock point too far, between 0.1 and 0.2 us after the closing,
  while the transistors' held at 100.0 %: 178 %. The model alone with ff_n40C_1v89's block
  figures and REF 227.2 degrees ahead (a scratch driver of the model's runs, /tmp/mtest/try.py)
  slipped two lock points.
- REF placed behind FB instead (the same errors less 180 degrees), ss_105C_1v71: no slip, but
  the transistors' main ring moved only 7 % of its 98.8-degree error in the first reference
  cycle against the model's 30 %, then 41 against 63 %: 22.9 %, over the row's 20 %.

**Cause.** Two limits of the model's main ring (model/README.md), both met where the closing
puts it. A replica that starts with REF ahead is pulled in by speeding up, and both rings then
run fast by a few tenths of a percent for 0.1-0.3 us: the weak side of the injection holds only
0.375 % (3 MHz), and in the model its unstable point lies only 0.2 of a lock period (36
degrees) ahead of the lock point, so the model's ring slipped where the transistors' held. And
a main ring 95-99 degrees behind its lock point sits near the pulse-injected ring's own
unstable balance, where one pulse moves it little, while the model's half-sine pull is near
its peak there; at 90 degrees (a REF step from lock) the first cycle's moves were 19-28 %
against 36 % (the agreement bench of ad2f7dd: 7.5 and 17.2 % at tt and ss).

**Fix.** The step is a REF step after the hold window: the lock run as before (its hold window
read for the lock rows), then every REF edge 90 output degrees earlier and 40 more reference
cycles, the model's same step beside it from lock. It costs about 0.4 us of closed-loop run a
corner, and one closed-loop transistor run a corner serves both the lock rows and the model's
comparison: 7.5, 13.7 and 8.4 % at tt, ss and ff in the CI run of 823d9ac (the README's named
run; schematic and model).

**Run.** `signoff sim signoff/ugari.toml loop --corner tt_025C_1v80` and `--corner
ss_105C_1v71,ff_n40C_1v89 --out /tmp/ssff/loop` (REF ahead), `--corner
tt_025C_1v80,ss_105C_1v71,ff_n40C_1v89 --out /tmp/v2/loop` (REF behind; tt and ff stopped when
ss had failed); /tmp/mtest/try.py on their command logs (model).
