# 218 The quadrature bench's mismatch samples took their presets from another draw

**Seen.** signoff sim of the quadrature bench with ten mismatch samples at tt_025C_1v80 on
commit b336e2a: in samples 1 and 3 the main ring ran at 788 and 858 MHz through the whole
transient (I's period 1160 to 1354 ps and 1101 to 1245 ps), not injection-locked to 8 x REF, and
the runs were refused ("the ring is not locked"); sample 1's VCTRL search had read 800.3 MHz at
0.660 V, and the transient ran at 0.658 V.

**Cause.** The band and VCTRL searches ran on benches/injection.py's deck and the transient on
benches/quadrature.sp, which holds more devices (the detector, comparator and both trims). A
run's mismatch is drawn device by device in the deck's order from the sample's seed, so the two
decks drew the ring's devices differently: the presets belonged to another sample of the same
circuit.

**Fix.** The searches run on the bench's own deck, with the integrator's lines replaced by ties
(the Q trim at code 16 and IQ_CLK through 1 kohm) and injection off: the same transistors in the
same order as the transient (commit b82c79c; injection.py's search functions reused through a
subclass of its Bench). The mismatch samples were run again on that commit (docs/quadrature.md).
