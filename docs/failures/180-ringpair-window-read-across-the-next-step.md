# 180 The ring-pair survey read a band's window across the next band's step

**Seen.** The first version of the ringpair bench (benches/ringpair.py, signoff sim at
tt_025C_1v80 on the worktree of f2f07f0, not committed; schematic) refused its own survey at
band 14: a ring drifted 0.2431 % between the halves of its window, against the 0.1 % it allows.
Read period by period from the survey's waveform, band 14 had settled within 1.3 ns of its step
and moved only 0.06 % from 1210.97 to 1210.24 MHz over its window (16.0-20.0 ns).

**Cause.** Each reading takes a ring's phase at the window's end by interpolating between the
rising crossing before it and the one after it. The next band's VBNR step lay at the window's
end (20.0 ns), so the crossing after it fell in band 13's first period (1191 MHz and falling),
and the phase of the window's second half counted part of a faster or slower period that was
not band 14's.

**Fix.** Each survey point holds one period bound (benches/ringpair.py, period_bound_ns) after
its window before the next step (hold_ns's guard), so that the crossing after the window still
falls at that point's VBNR; the tests check that every step lies one guard after the window
before it. With the guard, the same run at tt read band 14 with a drift of 0.032 % and its
rings' ratio halves agreeing to 0.0001 %.
