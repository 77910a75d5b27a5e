# 113 The whole CI ran past its 120 minutes

**Seen.** The project's CI of a41ddd9 was stopped at its hard limit of 120 minutes (make
Error 143), with the spec stage not finished. The CI run of dda3bcb before it had taken 98.2
minutes on 8 cores (436 single-core minutes of user time): a spec stage of 62 minutes, whose
end was set by the loop and agreement benches at ff_n40C_1v89 (42 and 39 minutes), and a
fault stage of 35 minutes, which starts only once the spec stage has ended and whose end was
set by the faulted model bench at ff. a41ddd9 added to the agreement bench a run of eight ring
pairs for its kicks (8 to 15 single-core minutes a corner) and to every injection search a
fourth step (four more lock runs in the injection bench and two in each of the model and
agreement benches a corner).

**Cause.** Three things, each measured in the runs named:
- Work done twice or more. The fault cpb_diode_doubled is caught by the loop-bandwidth rows,
  whose figures came from the model bench: the fault stage reran the whole model bench (block
  measurements, the injection search, four model runs) at each corner for figures that need
  only its first three steps. The injection bench (sixteen lock runs a corner) ran only for
  two stretch rows, beside the model bench's own search at 800 MHz.
- Runs one after another that need nothing from each other: the block measurements after the
  tuning points, the injection search's two sides, the eight kick pairs, the lock-point run.
  signoff starts the agreement bench after the loop, tuning and buffers runs (the order of the
  specification's rows), so its runs at ff set the end of the spec stage.
- The default sparse solver. ngspice's KLU ran an open-loop run of ugari_core in 77 % and an
  injection lock run in 84 % of its time with the same waveforms within 37 nV on the ring (12 mV
  on one FB edge; scratch copies of those decks of the CI run of a41ddd9 at tt_025C_1v80,
  schematic).

**Fix.**
- `[spice] options = "method=trap klu"`: every deck that includes signoff's header runs KLU.
  The tuning bench at tt_025C_1v80 (`signoff sim signoff/ugari.toml tuning --corner
  tt_025C_1v80`, schematic) then gave f_low 372.92 MHz and a least overlap of 21.69 % at 25 C,
  against 373.25 MHz and 21.70 % with the default solver in the CI run of a41ddd9.
- A `loopgain` bench (benches/model.py's steps 1-3: tuning points, pump, filter) serves the
  loop-bandwidth rows and their fault, which now reruns only that: at tt_025C_1v80 it gave
  2.17 MHz and 56.8 degrees at 800 MHz, 1.74 MHz and 56.9 degrees at 640 MHz, in 10.6 minutes
  run one step after another (`signoff sim signoff/ugari.toml loopgain --corner
  tt_025C_1v80`, schematic and loop equations).
- The injection stretch rows read the model bench's search at 800 MHz; the injection bench
  (both frequencies) runs by `make injection` and no longer in `signoff run`.
- Independent runs side by side (ugari_meas.spice.side_by_side, one thread each): the block
  measurements after the tuning points; the injection search's two sides; the kick pairs as
  four decks of two beside the lock-point run; the loop bench's second open-loop run beside
  its lock-point run. Runs side by side in one folder write data files of their own names;
  ugari_meas.spice.run_deck refuses a run that would write a file another running deck is
  writing (the first test of two decks side by side, both writing out.dat in one folder,
  failed on it; such a pair now fails at once with that reason).

**Seen again, after that fix.** `.ci/run` on a clean clone of 5b72426 (the fix above), on 8
cores, beside scratch runs (up to seven more ngspice processes) in its second hour: the spec
stage took 5555 s (92.6 minutes), and
the run was stopped at 121 minutes, in its fault stage, which had run about 27 minutes and was
not near its end. Its figures agreed with the earlier runs' (model_agreement 7.5, 17.2 and 6.9
% at tt, ss and ff; the faulted loopgain bench 1.07 and 1.11 MHz at tt and ss).
- The spec stage: signoff runs the benches in the order of the specification's rows, eight at
  a time on 8 cores. The agreement bench comes after the loop (three runs of 40-62 minutes),
  tuning (nine), buffers (thirteen) and model benches, so its run at ff_n40C_1v89 started 38
  minutes in, when the first model run ended, and took 53.9 minutes (16.5 of block
  measurements, then its open-loop, lock-point and kick runs one after another, then its
  0.91 us loop run). Until about 60 minutes the machine ran 14 to 20 ngspice processes at
  once, so each run took about twice its time alone (the pump-gain deck 9-11 minutes against
  about 4 in signoff sim).
- The fault stage: signoff reruns each fault's row with `-j` of its cores divided by the
  number of faults (the runs' `run.log.cmd`: `-j 2` for each of the three faults on 8 cores),
  so the band-weight fault's nine tuning runs (5-6 minutes each) went two at a time, five
  waves, and the pump fault's three loopgain runs (8-12 minutes each) two at a time.

**Fix, second part.** The model and agreement benches take I_CP from the own pump deck
(within 0.4 % of the pump-gain bench's at tt, ss and ff in that run; the loopgain bench keeps
the pump-gain bench for the rows) and measure no pump at the 640 MHz band, which their model
runs do not use; the agreement bench's first open-loop run, lock-point run and kick decks run
beside the block measurements (they need only the tuning points) and the model's step beside
the loop run; the VCTRL searches of the two bands run as two decks side by side; the model's
four runs with the logic run at once; the tuning bench runs as four decks of four bands side
by side (benches/tuning.py; at tt_025C_1v80 at -40, 25 and 105 C it gave the one deck's
f_low, f_high and overlap within 0.2 MHz and 0.001 points, `signoff sim signoff/ugari.toml
tuning --corner tt_025C_1v80`, schematic); the loopgain fault is listed first.

**Run.** `.ci/run` on a clean clone of ad2f7dd (both parts of the fix), 8 cores, an empty HOME,
nothing else running (the README's named run): 104.8 minutes, exit 0, SIGNOFF OPEN; spec stage
5448 s (90.8 minutes), fault stage 792 s (13.2 minutes, against about 27 and unfinished
before). The spec stage is still set by the agreement bench at ff_n40C_1v89: it started 44
minutes in, its block measurements took 17.3 minutes and its loop run about 25, so the second
part of the fix gave the spec stage 1.8 minutes and the fault stage about half its time; with
14-23 ngspice processes on the 8 cores for the first 65 minutes the loop bench at ff took 73.8
minutes (62.4 before). Still open (signoff/pending, ci_minutes): 30 minutes on 8 cores and
120 on 2; what sets them now is the work of the loop and agreement benches' long runs and the
order in which signoff starts the benches.

**Corrected later.** The named run of ad2f7dd counted no CPU time (its counter read 0): its
650-700 single-core minutes are an estimate from rates and bench times, not a measurement, and
the benches' long wall times at ff_n40C_1v89 were mostly the runs beside them (ff costs about
1.45 times tt's CPU a nanosecond, not three times; failure notes 60, 69 and 114). The cost is
now counted (failure note 115). The one agreement bench and the one loop bench of each corner
became one bench (the loop bench's run locks, then takes the model's reference step), the
band fault moved to a bench of one ring run a corner, and the loopgain bench measures its pump
once: the CI run of 823d9ac took 92.0 minutes on 8 cores and 466.3 single-core minutes (GNU
time), its fault stage 388 s; its end is set by the loop bench's closed-loop run at ff, which
starts first but runs 85 minutes (README).
