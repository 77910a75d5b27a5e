# 182 The bias cell's DC table did not rise strictly at the bottom of the control range at ff

**Seen.** The ringpair bench (signoff sim at ff_n40C_1v89 on the worktree of f2f07f0, not
committed; schematic) refused the bias cell's DC table: band 2's VBNR fell from 0.6661323 V at
VCTRL 0.415 V to 0.6661320 V at 0.420 V, where the check asked it to rise at every step.

**Cause.** At the bottom of the control range the bias cell's fine branch is nearly off, so
VBNR changes by a few uV over 5 mV of VCTRL (0.6661241 to 0.6661377 V over 0.400-0.425 V), and
the DC solutions scatter by a fraction of a uV at that resolution; the check was stricter than
the solver.

**Fix.** ugari_meas.ringpair.read_bias lets VBNR fall by at most 10 uV (BIAS_FLAT_V) from one
point to the next and asks each band to rise over the range and to lie above the band below at
every VCTRL; the tests hold a table with 0.3 uV of scatter (accepted), one whose VBNR falls with
VCTRL and one with two bands swapped (both refused).
