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

**Run.** See the README's named CI run for the minutes that this gives.
