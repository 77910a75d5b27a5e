# 44: mismatch samples not repeatable with rndseed

**Seen.** With the kit's mismatch switch on (MC_MM_SWITCH=1), two runs of the same deck with
`ngspice -D rndseed=1`, or with `set rndseed=1` in a .spiceinit in the run folder, gave different
duty cycles (51.3 % and 50.2 %): the samples were not fixed.

**Cause.** Neither way set the seed that ngspice 45 uses for the kit's mismatch parameters when
the deck is read in batch mode.

**Fix.** `.options seed=N` in the deck: two runs with seed=1 gave the same result to all printed
digits, seed=2 a different one. Every mismatch run in "Ugari clock cells" uses
`.options seed=1` to `seed=20`.

**Run.** /tmp/run_clk/decks/buf_mm_seed.cir (tt, mismatch models).
