# 121 The loop bench's PFD started latched at ff: the loop closed on a 335-degree error

**Seen.** Loop bench at ff_n40C_1v89 (signoff sim, schematic, sink-fed rings): lock_replica
9.4 degrees against at most 5 (lock_main 1.2). The replica's phase ran away after the loop
closed at 53 ns (189 -> 1352 degrees within 50 ns) and VCTRL fell from its preset 0.869 V to
0.677 V, four cycle slips before it acquired at 0.7 us, and its slow tail still moved 6 to 9
degrees in the hold window. tt and ss closed cleanly (1.2 and 1.7 degrees).

**Cause.** Not the loop: a scratch rerun of the deck's first 75 ns showed DN high from t = 0.
The DC operating point of the tristate PFD (two static state nodes, BU and BD) is bistable, and
at ff it came out with BD low, DN on. The first REF edge set UP, the reset cleared both, and
the next FB edge set DN again, so the PFD paired every REF edge with the FB edge before it:
DN on for 9.3 of every 10 ns, which the loop read as FB leading by 335 degrees the moment
CP_EN rose.

**Fix.** The loop bench starts the PFD in its reset state, as the logic's sequence leaves it
after any reset: `.ic` of both state nodes at VDD beside the existing initial conditions of
VCTRL, VC1 and the ring kicks (benches/loop.py, loop_deck). The same 75 ns rerun: UP from
REF, DN from FB, reset after both from the first edges on, VCTRL rising after the loop closes.
