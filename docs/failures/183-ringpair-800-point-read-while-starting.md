# 183 The ring-pair bench read its 800 MHz point while both rings still fell from their start

**Seen.** In the ringpair bench's first whole run (signoff sim at tt_025C_1v80 on the worktree
of f2f07f0, not committed; schematic) the 800 MHz point, read over 10-20 ns of its own
transient, had a drift of 0.0975 % between the halves of its window, at the edge of the 0.1 %
the bench allows; its ratio was resolved (the halves agreed to 0.0011 %).

**Cause.** The point runs in a transient of its own, started from the operating point with a
kick (the survey before it ends at band 0). Both rings then fall together from 802.9 to
800.4 MHz over about 20 ns, as the tap buffers' coupling capacitors charge from the operating
point (that run's waveform read period by period); after a VBNR step in a running survey they
move only about 0.01 % a period.

**Fix.** The point settles 16 ns before its 10 ns window (POINT_SETTLE_NS): the same bench at
tt then read a drift of 0.039 %. The fall is common to both rings and leaves their ratio alone
(its halves agree to 0.0002 % there), so the settling costs about 6 ns of simulation and
changes no figure by more than the reading's resolution.
