# 117 Two buffers runs passed their time-out, and the loop bench's chain waited behind thirty runs

**Seen.** `.ci/run` of 9b1d798 on the project's CI machine (8 cores) ended with exit 2 after
5954 s: SIGNOFF FAIL, the spec stage failed. Two of the buffers bench's thirteen runs,
ff_n40C_1v89 and the tt_025C_1v80 mismatch sample 1, left no ngspice statistics in their logs
(scripts/ci_cost.py listed them as uncounted): signoff had stopped them at the bench's time-out
of 15 minutes. The eleven others took up to 13.8 minutes. In the same run the loop bench at
ff_n40C_1v89 took 91.5 minutes (84.8 in the CI run of 823d9ac on the same code but for the
logic bench's CPU count) and the whole run 99.1 minutes with 538.0 single-core CPU minutes.

**Cause.**
- The buffers deck makes four or five transients of 0.84 to 1.14 us in all. Its time-out came
  from runs with fewer runs beside them (4 to 6 minutes); in the CI run of 823d9ac its runs
  took 3.5 to 11.2 minutes, and on a busier machine two took more than 15.
- The machine holds far more runnable ngspice processes than cores. signoff starts one bench
  run a core, and the command benches run decks side by side inside their runs. In the first
  minutes of the CI run of 823d9ac the eight runs were the three loop benches (each its band
  search beside the pulse and divider decks) and five tuning runs (four decks each): about
  thirty ngspice processes on 8 cores. The loop bench's chain at ff_n40C_1v89 (band search,
  VCTRL points, the two open-loop runs and the lock-point run: 433 CPU seconds by the kernel's
  account of each run) took 18 minutes from the bench's start to its closed-loop run, and that
  run took 67 minutes for its 59 minutes of CPU, with the bench's own injection search (four
  lock runs at a time) beside it for its first 7 minutes. Every minute the chain waits is a
  minute of the whole run: the fault stage starts only when the spec stage has ended.

**Fix.**
- The buffers bench's time-out is 30 minutes, the tuning bench's 30 (its runs now yield, below).
- Priority (ugari_meas.spice): the loop bench names its chain (`CHAIN_DECKS` in
  benches/loop.py: model_band, model_vctrl, open_loop, open_loop_preset, lock_point, loop), which
  keeps the default priority; every other deck it runs (pulse, divider, pump, filter, the
  injection search, the model's step) is lowered by 10 nice steps as it starts, and so is every
  other command bench as a whole (model, loopgain, bands, tuning, logic:
  `spice.yield_priority()` first in each). A runnable process at nice 10 gets about a tenth of
  the share of one at 0 on a shared core, so the three loop chains and the buffers runs (run by
  signoff at the default priority) keep a core each while the others wait. Priority moves only
  the order in which the kernel serves runnable processes; no run's result depends on it.
  tests/test_spice.py runs a deck that writes its own niceness: the chain's deck at the test's
  own, another 10 higher.
- Checked before the whole run: `signoff sim` at tt_025C_1v80 of the bands bench (band_order
  2.44 %, as in the CI run of 823d9ac), the logic bench and the tuning bench, with `ps` showing
  their processes at nice 10.

**Attempts on the cost targets of 330 single-core minutes and 60 minutes on 8 cores** (the
ci_minutes row of signoff/pending keeps the figures):
1. One closed-loop run a corner, each block measured once a bench, faults on short benches
   (the CI run of 823d9ac): 466.3 single-core minutes, 92.0 minutes on 8 cores.
2. Priority for the loop bench's chain (this note).
3. The dummy tap load ugari_bufdum in place of the five whole buffers that drive nothing in
   ugari_core, and on the same taps of the benches' one-ring decks (the search deck as the
   replica; the tuning, injection and buffers decks as the main ring), held to a whole buffer's
   ring frequency by the dummyload bench (failure note on the ff rejected time points). In
   `signoff sim` at tt_025C_1v80 (schematic, other runs beside it) the loop run cost 0.85 CPU
   seconds a nanosecond against 1.26 in the CI run of 823d9ac, and the loop bench 44.1 CPU
   minutes against 58.4.

Attempts 2 and 3 went into one CI run, that of bb352fd on a clean clone (the README's named
run): 51.4 minutes on 8 cores and 380.4 single-core CPU minutes (GNU time of `make test`),
SIGNOFF OPEN with the three faults caught. The ff chain reached its closed-loop run 5.2 minutes
after the bench started (4.2 at tt and ss; 18 in the CI run of 823d9ac), and that run took 38.8
minutes of wall time for its 38.2 of CPU; every buffers run ended within 5.1 minutes. The wall
target of 60 minutes is met, the CPU target of 330 is not: the loop bench takes 153.4 minutes
(three corners), the model bench 76.9, tuning 53.1, buffers 46.4 and the new dummy-load bench
19.8. On 2 cores the run would take at least 190 minutes.

**A slip on the way.** The first CI run with the dummy tap load (7cf29dd, clean clone) signed
off OPEN with every figure of the later runs, but `.ci/run` exited 1: scripts/ci_cost.py could
not count the thirteen dummyload runs, because the deck printed its statistics (`rusage time`)
before its `alterparam` instead of right before its `reset`, so the count of the first
transient would have been lost. The deck now prints them right before the reset, as the
buffers deck does (bb352fd); the counter was right to refuse.
