# 213 One mismatch sample's comparator ramp left the solution

**Seen.** signoff sim of the bench iqcells at tt_025C_1v80 with ten mismatch samples (schematic;
the first cells with inverters Wn 0.6 / Wp 1.2 um): in sample 1 the comparator's input INN
stepped from 0.697 V to -23.3 V at 2.3116 us, 1.5 ns after a rising CLK edge, and ran away to
-8.6 kV by the end of the ramp; the post refused the run (the input difference no longer fell on
the way down). The time steps before the jump were 0.30 to 0.45 ns, during a decision.

**Cause.** The ramp transient allowed steps of up to 1 ns: between CLK edges that is cheap, but
the latch resolves 1-2 ns after an edge, after the edge's breakpoint has released the step, and
a step of 0.4 ns across the regeneration took the solution away.

**Fix.** Steps of at most 0.2 ns in the ramp (ten a clock period at least); the run costs about
1.5 times as much (the detector's transient is still the larger part).
