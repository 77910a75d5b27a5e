# 234 The stock flow failed under a parallel make

**Seen.** The first clean-clone CI run of 0dcfe3c, in which `make test` runs `make -j2 gds flow`
(the drawn block's checks and the logic's flow side by side), stopped within a minute: the
stock flow's make said "No rule to make target .../2_1_floorplan.sdc, needed by
.../2_floorplan.sdc", and `make test` failed before any sign-off run. `make flow` alone had run
the same flow through to the end on the same tree.

**Cause.** flow/run.sh calls the stock Makefile with make; a make started from a parallel make
inherits its jobserver through MAKEFLAGS and runs in parallel too. The stock flow's rules are
written for one step at a time (a step's outputs are made as side effects of the step before),
so in parallel it asked for a file that no rule makes.

**Fix.** flow/run.sh drops the caller's MAKEFLAGS, MFLAGS and MAKELEVEL and runs the stock
flow with -j1; the flow's own threads (NUM_CORES 2 for OpenROAD) are unchanged.
