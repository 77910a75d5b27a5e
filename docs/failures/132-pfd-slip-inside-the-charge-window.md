# 132 The model's PFD slipped inside a charge window and lost that cycle's charge

**Seen.** tests/test_pfd_model.py on the phase-domain PFD (failure note 130) with PB, its
memory of which input led, toggled by a bridge as soon as |Y| reached the PFD's range: with FB
1 % fast, VCTRL (1 nF of filter) fell by 0.39 mV a cycle up to the slip, as a DN charge of
0.96 I_CP T_REF gives, and then rose by 0.59 mV in the slip's cycle, where the tristate PFD
still delivers that DN charge. The record showed PB toggling at 960.5 ns, 0.5 ns after that
cycle's DN window (REF low, 960 to 965 ns) had opened. With FB 1 % slow the case passed: there
the toggle fell into a DN window, which holds no charge on the UP side.

**Cause.** Y reaches the range between REF's edges. The flip-flop toggled there, in the
middle of the half cycle whose charge it was (the DN window before REF's edge), and the rest of
that window saw Y on the other side, where its part of the charge is zero. In the tristate PFD
the lost edge is the one after the reset that follows the pair's later edge, so the cycle's
full charge is delivered and the pairing moves at the next edge of REF's.

**Fix.** PB toggles at REF's rising edge when |Y| is at or past the range there (a toggle
flip-flop clocked by REF; the forced sides with REF or the ring stopped toggle a second one at
once, through an XOR). The test's cases pass: the charge over two periods within 3 % of the
sawtooth's mean, and no cycle's charge the other way beyond the sawtooth's overshoot.
