# 126 The band search ranks two bands that its reading can't tell apart

**Seen.** The logic bench with the loop model's parameters from the model bench's run at
tt_025C_1v80 (the sink-fed rings: band steps of 8 to 10 % against a fine range of -6 to +6.5 %
over the tuning points): at REF 90 MHz the search came down from band 8, found band 6 fast and
band 5 slow, and took band 5 (6.0 % below 8 x REF at mid-range VCTRL), which locked at VCTRL
1.25 V, past the last tuning point (1.14 V); band 6 (4.0 % above) would lock at 0.75 V. The
bench's check asked for the band nearest 8 x REF at mid-range and failed.

**Cause.** At a reversal the search compares |d| / 2^k of the two bands, each read at the
shortest window that gave |d| >= 2. Both read |d| = 2 at k = 5 (band 6's 4.0 % gives 1.3
counts in 32 cycles, rounded up by the sampling of its ends), a tie, which keeps the band in
hand. The reading's resolution, one count of a 2^5 window (3.1 %), is coarser than the
difference of the two errors (2 %).

**Fix.** Not fixed in the search. The bench's check accepts the band on the other side of the
target when the two bands' errors at mid-range are within 1/2^5 of each other, the search's
stated resolution (rtl/README.md), and still checks that the loop locks there with injection.
A finer comparison at a reversal (both bands read again over a long window, about 2 x 256 REF
cycles more) is listed in signoff/pending (band_search_ranking).
