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

**First fix (not enough).** The loop bench started the PFD in its reset state (`.ic` of both
state nodes at VDD). The 75 ns rerun at ff was then clean, but in the CI run of 00fd7ed the tt
loop closed the same way (replica wander 37.2 degrees; VCTRL from its preset 0.782 V down to
0.28 V within 50 ns): there the replica's divider gave its first FB edge at 1.33 ns, before
REF's first edge at 10.5 ns, so DN latched from that lone edge and the PFD again paired every
REF edge with the FB edge before it.

**Fix.** The bench starts the PFD with UP pending (`.ic` BU = 0, BD = VDD, benches/loop.py,
loop_deck): the first FB edge resets it, whether it comes before or after the first REF edge,
and every REF edge then pairs with the FB edge after it. 110 ns reruns of the CI run's tt deck
and of the earlier ff deck: UP from each REF edge, DN from the FB edge after it, reset after
both, VCTRL rising after the loop closes (0.782 -> 0.805 V at tt by 100 ns, 0.869 -> 0.877 V at
ff by 75 ns). The first 600 ns of the CI run's tt and ff loop decks with this start (scratch
reruns): no cycle slip; the replica from 186 degrees to -23 degrees by 0.55 us at tt (overshoot to
-83), to -6 degrees by 0.55 us at ff, VCTRL within 0.78-0.82 V. Not yet run as a whole loop run
(the hold window and the step).
