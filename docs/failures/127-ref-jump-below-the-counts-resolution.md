# 127 A REF phase jump of half a cycle is not flagged by the logic's counts

**Seen.** The logic bench's disturbance cases (RTL, loop model with the model bench's tt
parameters, main ring trimmed): REF 180 degrees later, 180 degrees earlier, +1 % and -1 %
after lock. The loop recovered from each (the main ring held within 5 degrees of a lock point
again 0.04 to 0.31 us after it), but `locked` stayed high and no flag was set; the main ring
slipped 9, 1, 0 and 0 of its lock points (two an output cycle).

**Cause.** The logic sees the rings only through counts of FB and MFB sampled at REF's rising
edges. MFB's count on both edges resolves half an MFB cycle, 8 lock points of the main ring,
and a phase-locked count moves by one either way from the sampling of its ends, so a slip of
up to about 16 lock points can read as that. A REF jump of half a cycle puts REF's edges where
FB's falling edge (and the watchdog's sample) was: exactly the boundary of any comparison made
at half-cycle resolution. A 1 % step is followed by the 2 MHz replica loop with a phase error
far below a cycle.

**Fix.** Not fixed. A detector with output-cycle resolution is needed: a phase sample of one of
the main ring's taps (the one away from the injected crossing) taken at REF's edge, which in
lock stays constant and changes on any odd slip (a sampler cell and a port of ugari_core). It
is listed in signoff/pending (main_slip_flag); the cases stay in the bench, checking the
recovery and printing what was flagged.
