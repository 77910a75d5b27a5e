# Ugari: results of earlier runs

The results of the project's earlier named runs (CI runs of a clean clone, and `signoff sim`
runs of single benches), each section as it was recorded then, newest first. Later runs replaced
their figures: the latest named run, with every row at every corner, is in the README and the
datasheet. Where a section says "above" or "below", it means the sections of this file; the
design it describes is the one of its own commit. The plots are redrawn after named runs: the
phase-noise, lock-transient, tuning and agreement plots linked here now show the CI run of
87d2ac2 (the datasheet's list of plots), not the run that their captions name.

## The loop judged settled: the CI run of 87d2ac2 (SIGNOFF PASS)

`.ci/run` on a clean clone of **87d2ac2** (empty HOME, only ../shared beside it): exit 0.
signoff/ugari.toml **SIGNOFF PASS** (spec 32 of 32 items, faults 3 of 3 caught, lock pass);
signoff/rings.toml **SIGNOFF PASS**. pytest 649 passed. **55.5 minutes wall on 8 cores, 403.8
single-core CPU minutes** (GNU time of make test; the whole .ci/run 55.5 minutes from its start to its last line), on a
machine that ran nothing else through it.
Every figure is from that run unless it names another: the rings **extracted** (the project's
merged extraction of the drawn block), every other block its **schematic**, the logic **RTL**
or **flow**, the loop's timing **model**: in the table, "transistors" is the drawn rings'
extraction with every other block's schematic.

The table is the one in [docs/datasheet.md](datasheet.md) ("Every row at every corner"),
which has the rest of the datasheet (pins, modes, start-up, registers, the loop per corner,
power by block, quadrature, jitter, area). scripts/datasheet_rows.py writes it, here and there,
between the `rows` markers, from the run's values (`signoff run` leaves them under
`build/signoff/ugari/spec/` and `build/signoff/rings/spec/`):

    python3 scripts/datasheet_rows.py build/signoff/ugari/spec/values.csv "the CI run of 87d2ac2" \
        --rings build/signoff/rings/spec/values.csv --doc README.md

(The table as scripts/datasheet_rows.py wrote it from that run.)

Every row of the specification's limits, from the CI run of 87d2ac2.

| row | limit | tt_025C_1v80 | ss_105C_1v71 | ff_n40C_1v89 | mismatch (tt) | source | status |
|---|---|---|---|---|---|---|---|
| lock_typical_main | at most 5 deg | 0.00893 |  |  |  | transistors | met |
| lock_typical_replica | at most 5 deg | 0.156 |  |  |  | transistors | met |
| lock_main | at most 5 deg | 0.00893 | 0.00619 | 0.112 |  | transistors | met |
| lock_replica | at most 5 deg | 0.156 | 0.261 | 0.742 |  | transistors | met |
| band_low | at most 640 MHz | 231 to 260 | 153 to 184 | 343 to 378 |  | transistors | met |
| band_high | at least 800 MHz | 1272 to 1456 | 926 to 1113 | 1732 to 1892 |  | transistors | met |
| band_overlap | at least 3 % | 12.8 to 15.9 | 8.52 to 12.2 | 18.0 to 21.1 |  | transistors | met |
| main_free_run | at most 1.5 % | 0.0186 | 0.0563 | 0.0430 |  | transistors | met |
| main_free_run_mismatch | at most 1.5 % |  |  |  | worst 0.103 (sample 7) of 10 | transistors | met |
| ref_spur | at most -30 dBc | -62.0 | -56.9 | -72.3 |  | transistors | met |
| quad_error | at most 3 deg | 0.467 | 0.124 | 0.0473 |  | transistors | met |
| quad_error_mismatch | at most 3 deg |  |  |  | worst 2.39 (sample 10) of 10 | transistors | met |
| quad_error_untrimmed_mismatch | printed (stretch) |  |  |  | worst 5.30 (sample 2) of 10 | transistors | printed |
| duty_cycle | at most 3 % | 0.0978 | 0.659 | 0.278 |  | transistors | met |
| duty_cycle_mismatch | at most 3 % |  |  |  | worst 1.22 (sample 7) of 10 | transistors | met |
| jitter | at most 8 ps | 4.86 | 4.75 | 4.74 |  | estimate (.noise and ISF) | met |
| jitter_stretch | at most 6 ps (stretch) | 4.86 | 4.75 | 4.74 |  | estimate (.noise and ISF) | met (stretch) |
| relock | at most 2 us | 1.35 | 1.43 | 1.40 |  | model (transistor parameters) | met |
| cold_lock | at most 20 us (stretch) | 20.9 | 15.9 | 20.5 |  | model (transistor parameters) | **not met** (stretch) |
| power | at most 20 mW | 7.22 |  |  |  | transistors | met |
| model_agreement | at most 20 % | 6.40 | 6.28 | 6.90 |  | model against transistors | met |
| logic_bench | at most 0 | 0 |  |  |  | RTL | met |
| logic_reset | at most 0 | 0 |  |  |  | RTL | met |
| flow_setup_slack | at least 0 ns | 0.119 |  |  |  | flow (OpenROAD) | met |
| flow_hold_slack | at least 0 ns | 0.121 |  |  |  | flow (OpenROAD) | met |
| flow_route_drc | at most 0 | 0 |  |  |  | flow (OpenROAD) | met |
| flow_antenna | at most 0 | 0 |  |  |  | flow (OpenROAD) | met |
| area | printed (stretch) | 129878 |  |  |  | layout, flow and estimate | printed |
| loop_bandwidth | 1.4 to 2.6 MHz | 2.52 | 2.37 | 2.21 |  | model (transistor parameters) | met |
| loop_bandwidth_640 | 1.4 to 2.6 MHz | 1.90 | 1.75 | 1.78 |  | model (transistor parameters) | met |
| loop_phase_margin | at least 50 deg | 56.8 | 55.8 | 55.9 |  | model (transistor parameters) | met |
| loop_phase_margin_640 | at least 50 deg | 56.6 | 57.0 | 53.6 |  | model (transistor parameters) | met |
| band_order | at least 0.5 % | 4.42 | 4.49 | 4.31 |  | transistors | met |
| dummy_load | at most 0.1 % | 0.00145 | 0.00101 | 0.00255 |  | transistors | met |
| dummy_load_mismatch_800 | -0.1 to 0.1 % (mean of the samples) |  |  |  | 0.00583 (mean of 10 samples) | transistors | met |
| dummy_load_mismatch_640 | -0.1 to 0.1 % (mean of the samples) |  |  |  | 0.00583 (mean of 10 samples) | transistors | met |
| injection_range_low | printed (stretch) | 0.865 | 0.879 | 0.736 |  | transistors | printed |
| injection_range_high | printed (stretch) | 1.20 | 1.11 | 1.32 |  | transistors | printed |

| row | limit | tt_025C_1v80 | ss_105C_1v71 | ff_n40C_1v89 | mismatch (tt) | source | status |
|---|---|---|---|---|---|---|---|
| ring_pair_match | at most 1.5 % | 0.00027 | 0.00076 | 0.00073 |  | transistors (the drawn block alone) | met |

Beside the rows, from the same run (figures that no row judges, or judges at another corner):
- the loop is judged settled at every corner: each ring's drift over the hold window (the mean
  phase of its last ten cycles less that of its first ten) -0.66 to +0.11 degree for the
  replica, within 0.033 for the main ring, each in its first lock run of 0.83 / 0.92 / 0.85 us
  of settling at tt / ss / ff (1.8 times the linear loop's);
- the quadrature error of the rising edges, I to Q, before the trims: 0.82 / 2.51 / 0.44 deg at
  tt / ss / ff; in the ten samples at tt 0.37 to 5.30 before and 0.28 to 2.39 after (sample 10
  the worst after);
- the four edges from their grid after the trims, mean (worst period), against the project's
  target of 2 deg: 0.27 (0.38) / 0.16 (0.45) / 0.29 (0.42); in the ten samples at tt 0.58 to
  2.27, sample 10 over: **not met** (signoff/pending four_edge_error);
- the final codes QT, QBT and their steps: 14, 14 and 0.61, 0.60 deg at tt; 13, 13 and 0.82,
  0.74 at ss; 17, 16 and 0.48, 0.48 at ff; the detector's balance in the circuit, Q / QB:
  -0.06 / +0.10 deg at tt, -0.12 / +0.09 at ss, -0.03 / +0.02 at ff; the preset within 0.011 /
  0.012 / 0.008 % of 800 MHz;
- the model's quadrature searches (its I/Q detector from a short run of the quadrature circuit
  at each corner) end with done high and qtrim_limit low on codes 14 / 15, 13 / 13 and 17 / 17,
  0.705 us after `locked`;
- duty_cycle is read untrimmed (the Q codes at 16);
- power, judged at tt: 7.22 mW; at ss and ff, printed and not judged, 6.82 and 7.51 mW;
- the flow: 5022 cells on an 87536 um2 die.

Built for this run (the circuits are those of 3553e58; the benches, the model and the scripts changed):
- the loop bench measures its settling before it judges (failure note 240): the lock run lasts
  1.8 times the linear loop's settling time, each ring's drift over the hold window (the mean
  phase of its last ten cycles less that of its first ten) must lie within 1 degree, else the
  run is made again 1.4 times longer (once at most); the model's step run starts at lock (the
  replica's lock phase modulo 2N) and is judged only from a steady start; a failure of the model
  comparison fails model_agreement alone, every transistor figure still printed; REF from the
  bench's parameter fref_mhz (`--at fref_mhz=80`, the 640 MHz case), and `make loop-ends`;
- the injection lock range's ramps widen until the ring slips on both sides;
- the quadrature bench's presets in one search run steered by stop / alter / resume, and its
  checks within 0.02 % of 800 MHz (failure note 242);
- the model's I/Q detector: the quadrature errors e0 + step x (code - 16) from a short run of the
  quadrature circuit at three codes at the corner, so that the model's searches end as the
  transistors' do (model/README.md); no row reads its figures;
- `make spur-worst`: the loop bench on the mismatch sample whose main ring sits farthest from its
  replica (docs/spur_worst.md);
- the scripts' shared start-up and end (ugari_meas.script), one waveform reader, one capacitor
  reader.

**The loop beyond CI's corners** (`make loop-ends`: the loop bench through signoff sim at the
temperature ends that CI's corners do not pair, at 800 MHz and, with the bench's parameter
fref_mhz = 80, at 640 MHz; the drawn rings' extraction, every other block's schematic, the
working tree before 87d2ac2, whose loop bench differs from these runs' only in its start-up
lines, its plot's copy and its guard against a longer run of a loop that has not locked, none
of which acts in them; failure note 240). Every run settled in its first lock
run (its drift over the hold window within 1 degree) and meets every loop row there:

| run | band | replica wander (deg) | main wander (deg) | ref_spur (dBc) | power (mW) | model_agreement (%) | injection range (%) |
|---|---|---|---|---|---|---|---|
| ss_105C_1v71, -40 C, 800 MHz | 14 | 0.065 | 0.006 | -57.2 | 6.82 | 7.52 | -1.050 / +1.044 |
| ff_n40C_1v89, 105 C, 800 MHz | 3 | 0.025 | 0.002 | -64.3 | 8.26 | 7.90 | -0.913 / +1.332 |
| ss_105C_1v71, -40 C, 640 MHz | 10 | 0.015 | 0.003 | -76.8 | 5.41 | 6.42 | -0.866 / +1.063 |
| ff_n40C_1v89, 105 C, 640 MHz | 1 | 0.012 | 0.001 | -68.9 | 6.89 | 7.59 | -0.875 / +1.330 |

The injection range is the model's block measurement in each run, short of the design's +/-2 %
on both sides (signoff/pending injection_lock_range); at ff, 105 C, 640 MHz its high side lay
past the first +/-2.5 % ramp, and the widened ramp of +/-4 % found it. Power is judged at tt
only. Before, at ss -40 C the bench exited with the model's error (its step run did not start at
lock) and the replica wandered 3.33 degrees (failure note 240).

quad_error at ff_n40C_1v89 reads 0.047 degree against 0.432 in the CI run of 3553e58, and the
codes there are 17 / 16 against 16 / 17: the bench's preset now lies within 0.02 % of 800 MHz
(0.008 % at ff) where 0.1 % let +0.058 % pass, and the quadrature figures follow the main ring's
offset at that level (failure note 242).

**The four edges.** The searches end within one step of the edges' balance at every corner, and
the detector balances within 0.12 degree of the edges' midpoints in the circuit. In mismatch the
detector's own offset, up to 1.5 degrees, and the I buffer's pair skew set what the trims leave
(failure note 237): four_edge_error is missed in sample 10 at tt (2.27, its I edge +2.27 from the
grid); quad_error's 3 degrees held in every sample (docs/quadrature.md, "Mismatch").

**Open items.** [signoff/pending](../signoff/pending) holds the project's own open items: its design targets not yet
met, the parts not built and the known faults of built benches (`.ci/run` prints it at its
start). In this run every row that gates the sign-off is met; of the open items the run read
four_edge_error (above) and ci_minutes (its cost, below).

**Cost.** Single-core CPU minutes by bench (signoff's cost table in the run's log): quadrature
115.2 (13 runs, the longest 9.6 minutes of wall time), loop 75.1 (its longest run 24.8 minutes
of wall time), tuning 57.0, model 25.5, buffers 22.3, jitter 22.3, loopgain 13.3, rings 12.1,
dummyload 10.7, logic 2.6, bands 2.4, faults 16.8; the spec stage spanned 49.0 minutes and the
fault stage 5.8. Against the CI run of 3553e58 (71.2 minutes, 484.7 CPU minutes, three
quadrature runs of another draw beside it at a lower priority) the quadrature bench's presets
cost half as much, the loop bench's lock runs are longer (1.8 times the linear loop's
settling; its CPU minutes fell nonetheless, on a machine with nothing beside the run) and the
model bench holds the I/Q detector's run. The project's own aims for the run's cost (within
45 minutes on 8 cores and 300 single-core minutes; ci_minutes: 30 minutes on 8 cores and 120 on
2) are not met: on 2 cores this run would take at least 202 minutes (signoff/pending
ci_minutes).

The results of the earlier named runs, each as it was recorded then, are in
this file.

Pictures (each from the run that the datasheet's list of plots names): from the CI run of
87d2ac2, the [tuning curves](img/tuning.png), the [lock transient at tt](img/lock_transient.png),
the [model against the transistors on a REF step](img/agreement_tt.png) and the
[phase noise by source](img/phase_noise.png) (an estimate); the drawn
[delay stage](img/ugari_delay_layout.png), from `make layout`.

## Room in CI: the CI run of 3553e58 (SIGNOFF PASS)

`.ci/run` on a clean clone of **3553e58** (empty HOME, only ../shared beside it): exit 0.
signoff/ugari.toml **SIGNOFF PASS** (spec 32 of 32 items, faults 3 of 3 caught, lock pass);
signoff/rings.toml **SIGNOFF PASS**. pytest 585 passed. **71.2 minutes wall on 8 cores, 484.7
single-core CPU minutes** (GNU time of make test; the whole .ci/run about 73 minutes), on a
machine that also ran three quadrature runs of another draw of samples at a lower priority
(nice 15) through the run.
Every figure is from that run unless it names another: the rings **extracted** (the project's
merged extraction of the drawn block), every other block its **schematic**, the logic **RTL**
or **flow**, the loop's timing **model**: in the table, "transistors" is the drawn rings'
extraction with every other block's schematic.

The table is the one in [docs/datasheet.md](datasheet.md) ("Every row at every corner"),
which has the rest of the datasheet (pins, modes, start-up, registers, the loop per corner,
power by block, quadrature, jitter, area). scripts/datasheet_rows.py writes it, here and there,
between the `rows` markers, from the run's values (`signoff run` leaves them under
`build/signoff/ugari/spec/` and `build/signoff/rings/spec/`):

    python3 scripts/datasheet_rows.py build/signoff/ugari/spec/values.csv "the CI run of 3553e58" \
        --rings build/signoff/rings/spec/values.csv --doc README.md

(The table as scripts/datasheet_rows.py wrote it from that run.)

Every row of the specification's limits, from the CI run of 3553e58.

| row | limit | tt_025C_1v80 | ss_105C_1v71 | ff_n40C_1v89 | mismatch (tt) | source | status |
|---|---|---|---|---|---|---|---|
| lock_typical_main | at most 5 deg | 0.0150 |  |  |  | transistors | met |
| lock_typical_replica | at most 5 deg | 1.01 |  |  |  | transistors | met |
| lock_main | at most 5 deg | 0.0150 | 0.0158 | 0.422 |  | transistors | met |
| lock_replica | at most 5 deg | 1.01 | 1.13 | 4.52 |  | transistors | met |
| band_low | at most 640 MHz | 231 to 260 | 153 to 184 | 343 to 378 |  | transistors | met |
| band_high | at least 800 MHz | 1272 to 1456 | 926 to 1113 | 1732 to 1892 |  | transistors | met |
| band_overlap | at least 3 % | 12.8 to 15.9 | 8.52 to 12.2 | 18.0 to 21.1 |  | transistors | met |
| main_free_run | at most 1.5 % | 0.0186 | 0.0563 | 0.0430 |  | transistors | met |
| main_free_run_mismatch | at most 1.5 % |  |  |  | worst 0.103 (sample 7) of 10 | transistors | met |
| ref_spur | at most -30 dBc | -62.2 | -56.8 | -74.4 |  | transistors | met |
| quad_error | at most 3 deg | 0.470 | 0.148 | 0.432 |  | transistors | met |
| quad_error_mismatch | at most 3 deg |  |  |  | worst 2.43 (sample 10) of 10 | transistors | met |
| quad_error_untrimmed_mismatch | printed (stretch) |  |  |  | worst 5.29 (sample 2) of 10 | transistors | printed |
| duty_cycle | at most 3 % | 0.0978 | 0.659 | 0.278 |  | transistors | met |
| duty_cycle_mismatch | at most 3 % |  |  |  | worst 1.22 (sample 7) of 10 | transistors | met |
| jitter | at most 8 ps | 4.86 | 4.75 | 4.74 |  | estimate (.noise and ISF) | met |
| jitter_stretch | at most 6 ps (stretch) | 4.86 | 4.75 | 4.74 |  | estimate (.noise and ISF) | met (stretch) |
| relock | at most 2 us | 1.35 | 1.43 | 1.40 |  | model (transistor parameters) | met |
| cold_lock | at most 20 us (stretch) | 20.9 | 15.9 | 20.5 |  | model (transistor parameters) | **not met** (stretch) |
| power | at most 20 mW | 7.21 |  |  |  | transistors | met |
| model_agreement | at most 20 % | 6.14 | 5.96 | 6.64 |  | model against transistors | met |
| logic_bench | at most 0 | 0 |  |  |  | RTL | met |
| logic_reset | at most 0 | 0 |  |  |  | RTL | met |
| flow_setup_slack | at least 0 ns | 0.119 |  |  |  | flow (OpenROAD) | met |
| flow_hold_slack | at least 0 ns | 0.121 |  |  |  | flow (OpenROAD) | met |
| flow_route_drc | at most 0 | 0 |  |  |  | flow (OpenROAD) | met |
| flow_antenna | at most 0 | 0 |  |  |  | flow (OpenROAD) | met |
| area | printed (stretch) | 129878 |  |  |  | layout, flow and estimate | printed |
| loop_bandwidth | 1.4 to 2.6 MHz | 2.52 | 2.37 | 2.21 |  | model (transistor parameters) | met |
| loop_bandwidth_640 | 1.4 to 2.6 MHz | 1.90 | 1.75 | 1.78 |  | model (transistor parameters) | met |
| loop_phase_margin | at least 50 deg | 56.8 | 55.8 | 55.9 |  | model (transistor parameters) | met |
| loop_phase_margin_640 | at least 50 deg | 56.6 | 57.0 | 53.6 |  | model (transistor parameters) | met |
| band_order | at least 0.5 % | 4.42 | 4.49 | 4.31 |  | transistors | met |
| dummy_load | at most 0.1 % | 0.00145 | 0.00101 | 0.00255 |  | transistors | met |
| dummy_load_mismatch_800 | -0.1 to 0.1 % (mean of the samples) |  |  |  | 0.00583 (mean of 10 samples) | transistors | met |
| dummy_load_mismatch_640 | -0.1 to 0.1 % (mean of the samples) |  |  |  | 0.00583 (mean of 10 samples) | transistors | met |
| injection_range_low | printed (stretch) | 0.865 | 0.879 | 0.736 |  | transistors | printed |
| injection_range_high | printed (stretch) | 1.20 | 1.11 | 1.32 |  | transistors | printed |

| row | limit | tt_025C_1v80 | ss_105C_1v71 | ff_n40C_1v89 | mismatch (tt) | source | status |
|---|---|---|---|---|---|---|---|
| ring_pair_match | at most 1.5 % | 0.00027 | 0.00076 | 0.00073 |  | transistors (the drawn block alone) | met |

Beside the rows, from the same run (figures that no row judges, or judges at another corner):
- the quadrature error of the rising edges, I to Q, before the trims: 0.81 / 2.49 / 0.42 deg at
  tt / ss / ff; in the ten samples at tt 0.36 to 5.29 before and 0.28 to 2.43 after (sample 10
  the worst after);
- the four edges from their grid after the trims, mean (worst period), against the project's
  target of 2 deg: 0.28 (0.55) / 0.15 (0.58) / 0.34 (1.17); in the ten samples at tt 0.58 to
  2.29, sample 10 over: **not met** (signoff/pending four_edge_error; more samples below);
- the final codes QT, QBT and their steps: 14, 14 and 0.61, 0.60 deg at tt; 13, 13 and 0.82,
  0.74 at ss; 16, 17 and 0.48, 0.49 at ff; the detector's balance in the circuit, Q / QB:
  -0.03 / +0.04 deg at tt, -0.11 / +0.07 at ss, -0.11 / +0.09 at ff;
- duty_cycle is read untrimmed (the Q codes at 16);
- power, judged at tt: 7.21 mW; at ss and ff, printed and not judged, 6.82 and 7.51 mW;
- the flow: 5022 cells on an 87536 um2 die.

Built for this run (the design is that of 22b181a; its benches and its CI changed):
- the bench quadrature runs the logic at VOTES 1 (the register default is 4: a noiseless
  transient's votes repeat one decision, as every vote of the 78 steps of the run of 22b181a
  did) and 16.667 ps steps, a 600 ns transient against 960 ns at 12.5 ps (failure note 238):
  the same codes at tt and ss (figures within 0.07 degree at tt; at ss the trimmed window within
  0.03, the untrimmed one 0.13 higher), one code apart at ff and in five of the ten samples
  (docs/quadrature.md);
- the bench buffers is one 240 ns transient with a binary band search (failure note 239: the
  earlier deck's search kept a band one too low and its duty read had not settled);
- the tuning bench's band-0 start and read windows shortened (6 % fewer time points);
- `make test` runs the logic's flow, pytest and signoff/rings.toml beside the sign-off of
  signoff/ugari.toml (the benches flow and area wait on the flow's lock, build/flow.lock);
- the bench cmpdelay: the comparator's decision time from 10 uV to 10 mV, its regeneration
  time constant (222 / 241 / 205 ps) and its MTBF at the logic's synchroniser
  (docs/quadrature.md, "Decision time and metastability"); no row reads it;
- one README (the earlier runs' results in docs/history.md), the plots' titles, legends and
  panels from their runs' data, the layout pictures labelled.

lock_replica at ff_n40C_1v89 reads 4.52 degrees (the same as in the CI run of 22b181a: the loop
bench and the blocks it holds are unchanged): the replica started 17.8 degrees from lock and
wandered 4.52 degrees over the 50-cycle hold window, so the row is met with little margin.
Whether the replica had settled before the window is not measured (the bench's run length
comes from the linear loop). At ss, -40 C (outside CI's corners) the replica comes within 1
degree of lock 0.71 us after the loop closes, where the bench's run ends at 0.52 us: its preset
is read in the ring's start-up trough and the loop's gain at lock is 0.78 of the bench's
figures (failure note 240; signoff/pending loop_settling). Tried on a copy and not yet in the
tree: a run 1.4 times the linear loop's settling and the model's step run started on the right
side of its PFD end the bench at ss -40 C with every figure printed (replica wander 0.72
degree) and read 0.45 / 0.55 / 2.47 degrees at tt / ss / ff (signoff sim on that copy).

**The four edges.** The searches end within one step of the edges' balance at every corner, and
the detector balances within 0.11 degree of the edges' midpoints in the circuit. In mismatch the
detector's own offset, up to 1.5 degrees, and the I buffer's pair skew set what the trims leave
(failure note 237): four_edge_error is missed in sample 10 at tt (2.29), in one of two samples
at ss (2.29) and in one of ten samples of a second draw at tt (2.03, `--seed 2`); quad_error's
3 degrees held in every one of those runs (docs/quadrature.md, "Mismatch").

**Open items.** signoff/pending holds the project's own open items: its design targets not yet
met, the parts not built and the known faults of built benches (`.ci/run` prints it at its
start). In this run every row that gates the sign-off is met; of the open items the run read
four_edge_error (above) and ci_minutes (its cost, below).

**Cost.** Single-core CPU minutes by bench (signoff's cost table in the run's log): quadrature
152.7 (13 runs, 10.4 to 13.0 each, the longest 13.4 minutes of wall time), loop 92.3 (29.6 the
longest), tuning 78.2, buffers 23.2, jitter 23.1, model 21.4, rings 16.3, loopgain 13.6,
dummyload 10.7, bands 2.5, logic 2.5, faults 15.3; the spec stage spanned 65.1 minutes and
the fault stage 5.1. Against the CI run of 22b181a (114.9 minutes, 664.7 CPU minutes) the
quadrature bench cost 117 CPU minutes less and the buffers bench 47, and the flow's 14 minutes
of wall time now overlap the sign-off. The project's own aims for the run's cost (within 45
minutes on 8 cores and 300 single-core minutes; ci_minutes: 30 minutes on 8 cores and 120 on 2)
are not met: on 2 cores this run would take at least 242 minutes (signoff/pending ci_minutes).

The results of the earlier named runs, each as it was recorded then, are in
this file.

Pictures (each from the run that the datasheet's list of plots names): from the CI run of
22b181a, the [tuning curves](img/tuning.png), the [lock transient at tt](img/lock_transient.png),
the [model against the transistors on a REF step](img/agreement_tt.png) and the
[phase noise by source](img/phase_noise.png) (an estimate); the drawn
[delay stage](img/ugari_delay_layout.png), from `make layout`.

## The sampling edges in place: the CI run of 22b181a (SIGNOFF PASS)

`.ci/run` on a clean clone of **22b181a** (empty HOME, only ../shared beside it): exit 0.
signoff/ugari.toml **SIGNOFF PASS** (spec 32 of 32 items, faults 3 of 3 caught, lock pass);
signoff/rings.toml **SIGNOFF PASS**. pytest 552 passed. **114.9 minutes wall on 8 cores, 664.7
single-core CPU minutes** (GNU time of make test), on a machine that also ran the quadrature
bench's extra samples for about its first 50 minutes (stopped then).
Every figure is from that run unless it names another: the rings **extracted** (the project's
merged extraction of the drawn block), every other block its **schematic**, the logic **RTL**
or **flow**, the loop's timing **model**: in the table, "transistors" is the drawn rings'
extraction with every other block's schematic.

The table is the one in [docs/datasheet.md](datasheet.md) ("Every row at every corner"),
which has the rest of the datasheet (pins, modes, start-up, registers, the loop per corner,
power by block, quadrature, jitter, area). scripts/datasheet_rows.py writes it, here and there,
between the `rows` markers, from the run's values (`signoff run` leaves them under
`build/signoff/ugari/spec/` and `build/signoff/rings/spec/`):

    python3 scripts/datasheet_rows.py build/signoff/ugari/spec/values.csv "the CI run of 22b181a" \
        --rings build/signoff/rings/spec/values.csv --doc README.md

(The table as scripts/datasheet_rows.py wrote it from that run.)

Every row of the specification's limits, from the CI run of 22b181a.

| row | limit | tt_025C_1v80 | ss_105C_1v71 | ff_n40C_1v89 | mismatch (tt) | source | status |
|---|---|---|---|---|---|---|---|
| lock_typical_main | at most 5 deg | 0.0150 |  |  |  | transistors | met |
| lock_typical_replica | at most 5 deg | 1.01 |  |  |  | transistors | met |
| lock_main | at most 5 deg | 0.0150 | 0.0158 | 0.422 |  | transistors | met |
| lock_replica | at most 5 deg | 1.01 | 1.13 | 4.52 |  | transistors | met |
| band_low | at most 640 MHz | 231 to 260 | 153 to 184 | 343 to 378 |  | transistors | met |
| band_high | at least 800 MHz | 1272 to 1456 | 926 to 1113 | 1732 to 1892 |  | transistors | met |
| band_overlap | at least 3 % | 12.8 to 15.9 | 8.52 to 12.2 | 18.0 to 21.1 |  | transistors | met |
| main_free_run | at most 1.5 % | 0.0186 | 0.0563 | 0.0430 |  | transistors | met |
| main_free_run_mismatch | at most 1.5 % |  |  |  | worst 0.103 (sample 7) of 10 | transistors | met |
| ref_spur | at most -30 dBc | -62.2 | -56.8 | -74.4 |  | transistors | met |
| quad_error | at most 3 deg | 0.436 | 0.165 | 0.0885 |  | transistors | met |
| quad_error_mismatch | at most 3 deg |  |  |  | worst 2.87 (sample 10) of 10 | transistors | met |
| quad_error_untrimmed_mismatch | printed (stretch) |  |  |  | worst 5.32 (sample 2) of 10 | transistors | printed |
| duty_cycle | at most 3 % | 0.123 | 0.666 | 0.277 |  | transistors | met |
| duty_cycle_mismatch | at most 3 % |  |  |  | worst 1.21 (sample 7) of 10 | transistors | met |
| jitter | at most 8 ps | 4.86 | 4.75 | 4.74 |  | estimate (.noise and ISF) | met |
| jitter_stretch | at most 6 ps (stretch) | 4.86 | 4.75 | 4.74 |  | estimate (.noise and ISF) | met (stretch) |
| relock | at most 2 us | 1.35 | 1.43 | 1.40 |  | model (transistor parameters) | met |
| cold_lock | at most 20 us (stretch) | 20.9 | 15.9 | 20.5 |  | model (transistor parameters) | **not met** (stretch) |
| power | at most 20 mW | 7.21 |  |  |  | transistors | met |
| model_agreement | at most 20 % | 6.14 | 5.96 | 6.64 |  | model against transistors | met |
| logic_bench | at most 0 | 0 |  |  |  | RTL | met |
| logic_reset | at most 0 | 0 |  |  |  | RTL | met |
| flow_setup_slack | at least 0 ns | 0.119 |  |  |  | flow (OpenROAD) | met |
| flow_hold_slack | at least 0 ns | 0.121 |  |  |  | flow (OpenROAD) | met |
| flow_route_drc | at most 0 | 0 |  |  |  | flow (OpenROAD) | met |
| flow_antenna | at most 0 | 0 |  |  |  | flow (OpenROAD) | met |
| area | printed (stretch) | 129878 |  |  |  | layout, flow and estimate | printed |
| loop_bandwidth | 1.4 to 2.6 MHz | 2.52 | 2.37 | 2.21 |  | model (transistor parameters) | met |
| loop_bandwidth_640 | 1.4 to 2.6 MHz | 1.90 | 1.75 | 1.78 |  | model (transistor parameters) | met |
| loop_phase_margin | at least 50 deg | 56.8 | 55.8 | 55.9 |  | model (transistor parameters) | met |
| loop_phase_margin_640 | at least 50 deg | 56.6 | 57.0 | 53.6 |  | model (transistor parameters) | met |
| band_order | at least 0.5 % | 4.42 | 4.49 | 4.31 |  | transistors | met |
| dummy_load | at most 0.1 % | 0.00145 | 0.00101 | 0.00255 |  | transistors | met |
| dummy_load_mismatch_800 | -0.1 to 0.1 % (mean of the samples) |  |  |  | 0.00583 (mean of 10 samples) | transistors | met |
| dummy_load_mismatch_640 | -0.1 to 0.1 % (mean of the samples) |  |  |  | 0.00583 (mean of 10 samples) | transistors | met |
| injection_range_low | printed (stretch) | 0.865 | 0.879 | 0.736 |  | transistors | printed |
| injection_range_high | printed (stretch) | 1.20 | 1.11 | 1.32 |  | transistors | printed |

| row | limit | tt_025C_1v80 | ss_105C_1v71 | ff_n40C_1v89 | mismatch (tt) | source | status |
|---|---|---|---|---|---|---|---|
| ring_pair_match | at most 1.5 % | 0.00027 | 0.00076 | 0.00073 |  | transistors (the drawn block alone) | met |

Beside the rows, from the same run (figures that no row judges, or judges at another corner):
- the quadrature error of the rising edges, I to Q, before the trims: 0.81 / 2.36 / 0.45 deg at
  tt / ss / ff; in the ten samples at tt 0.36 to 5.32 before and 0.05 to 2.87 after (sample 10
  the worst after);
- the four edges from their grid after the trims, mean (worst period), against the project's
  target of 2 deg: 0.27 (0.57) / 0.16 (0.57) / 0.53 (1.20); in the ten samples at tt 0.72 to
  2.28, sample 10 over: **not met** (signoff/pending four_edge_error);
- the final codes QT, QBT and their steps: 14, 14 and 0.61, 0.60 deg at tt; 13, 13 and 0.81,
  0.75 at ss; 17, 16 and 0.49, 0.49 at ff; the detector's balance in the circuit, Q / QB:
  -0.05 / +0.08 deg at tt, -0.08 / +0.01 at ss, -0.01 / -0.06 at ff;
- duty_cycle is read untrimmed (the Q codes at 16);
- power, judged at tt: 7.21 mW (7.88 in the CI run of 1ae37ed, before the quadrature
  correction); at ss and ff, printed and not judged, 6.82 and 7.51 mW;
- the flow: 5022 cells on an 87536 um2 die.

Built for this run: the quadrature correction on the rising edges (docs/quadrature.md): the
trims on the Q buffer's drivers' gates (ugari_qtrim: five bits of kit MOS capacitors, one cell
for Q's rising edge, one for QB's; the I buffer's at the fixed code 8), ugari_buf's drivers
sized for what its outputs now carry, a detector of the four rising edges' spans (ugari_iqdet)
with two comparators, two integrators in the logic (rtl/ugari_quad.sv: their synchronisers,
the codes kept through standby and relock, QCFG's SETTLE clamped to at least 4, QBTRIM at 0xE),
the bench quadrature at the register defaults (SETTLE 4, VOTES 4) with measured presets and
every edge printed (four_edge_err_deg), the bench qtrim; the flow at 45 % utilisation (failure
note 236).

lock_replica at ff_n40C_1v89 reads 4.52 degrees against 0.46 in the CI run of 1ae37ed: in this
run the replica started 17.8 degrees from lock (replica_start_error_deg; the bench aimed at 20
and set 9.0) and wandered 4.52 degrees over the 50-cycle hold window (replica_wander_deg): the
row is met with little margin. Whether the replica had settled before the window is not
measured (the bench's run length comes from the linear loop); the cause of the larger wander
against the earlier run is not traced.

**The four edges.** The searches end within one step of the edges' balance at every corner, and
the detector balances within 0.1 degree of the edges' midpoints in the circuit (the earlier
detector 0.9 to 1.5 degrees off: failure note 235). In mismatch the detector's own offset, up to
1.6 degrees in five of the ten samples, sets what the trims leave (failure note 237). Two
samples at ss and ff and a second draw of ten samples at tt were started and stopped unfinished
to leave the machine to this run: not recorded.

**Open items.** [signoff/pending](../signoff/pending) holds the project's own open items: its design targets not yet
met and the known faults of built benches (`.ci/run` prints it at its start). In this run every
row that gates the sign-off is met; of the open items the run read four_edge_error (above) and
ci_minutes (its cost, below).

**Cost.** Single-core CPU minutes by bench (signoff's cost table in the run's log): quadrature
269.7 (13 runs, the longest 25.2), loop 82.4 (28.0 the longest), buffers 70.4, tuning 69.3,
jitter 34.1, model 29.5, loopgain 19.7, dummyload 18.5, rings 12.4, bands 3.9, logic 2.8,
faults 22.2; `make test` now runs the drawn block's checks and the flow once. The quadrature
bench's runs cost 17.9 to 20.3 a run (a 960 ns transient at 12.5 ps steps, the calibration at
VOTES 4: failure note 217), against 6.8 to 10.4 before. On 2 cores the run would take at least
332 minutes (664.7 / 2), far past CI's hard limit of 120; on 8 cores it stays under it only by
the machine's 8 cores (signoff/pending ci_minutes).

## The quadrature stage, the logic's flow and the area: the CI run of 1ae37ed (SIGNOFF OPEN)

`.ci/run` on a clean clone of **1ae37ed** (empty HOME, only ../shared beside it): exit 0.
signoff/ugari.toml **SIGNOFF OPEN** (spec 31 of 32 items, the one failed item quad_error_mismatch, on signoff/pending; faults 3 of 3 caught; lock pass); signoff/rings.toml **SIGNOFF PASS**.
**74.7 minutes wall on 8 cores, 407.3 single-core CPU minutes** (GNU time of make test).
pytest 519 passed. Every figure below is from that run unless it names another: the rings
**extracted** (the project's merged extraction of the drawn block), every other block its
**schematic**, the logic **RTL** or **flow**, the loop's timing **model**.

Built for this run: the quadrature stage in transistors (ugari_iqdet, ugari_cmp, ugari_qtrim,
wired into ugari_core; docs/quadrature.md), the quadrature integrator in the logic
(rtl/ugari_qcal.sv in ugari_ctrl, with its logic-bench cases), the benches quadrature (the
integrator co-simulated in d_cosim with the transistors) and iqcells (the detector and
comparator alone), the logic through the kit's stock OpenROAD flow (flow/, `make flow`, the
bench flow; docs/flow.md), the bench area, the loop bench's power by block, the datasheet
(docs/datasheet.md, its table of rows generated from this run by scripts/datasheet_rows.py).

| row or figure | limit | tt_025C_1v80 | ss_105C_1v71 | ff_n40C_1v89 | source |
|---|---|---|---|---|---|
| quad_error: after the trim, rising edges (untrimmed) | at most 3 deg | 1.76 (4.35) | 1.65 (4.13) | 1.27 (4.55) | transistors, met |
| quad_error_mismatch: ten samples at tt (untrimmed, the stretch row) | at most 3 deg | 0.40 to 4.41, sample 2 over (2.40 to 9.60) | | | transistors, **not met** |
| the Q trim's final code, step, range | | 20, 0.664, 20.6 deg | 19, 0.903, 28.0 | 23, 0.438, 13.6 | transistors |
| the detector's gain in the circuit | | 35.2 mV/deg | 40.0 | 33.5 | transistors |
| flow_setup_slack / flow_hold_slack (worse of slow and fast, 5 % derate) | at least 0 ns | +0.2504 / +0.0711 | | | flow, met |
| flow_route_drc / flow_antenna | 0 / 0 | 0 / 0 (4870 cells, 94769 um2 die) | | | flow, met |
| area (stretch): rings + logic + undrawn estimate | printed | 14783 + 94769 + 27014 = 136565 um2 | | | layout, flow, estimate |
| power (the quadrature stage and its trims in ugari_core) | at most 20 mW | 7.88 (6.70 before) | (7.56) | (8.09) | transistors, met |
| duty_cycle (the trims' 58 fF at code 16 on each output) | at most 3 % | 0.19 | 1.36 | 0.66 | transistors, met |
| lock_main / lock_replica | at most 5 deg | 0.06 / 1.20 | 0.01 / 0.56 | 0.05 / 0.46 | transistors, met |
| ref_spur | at most -30 dBc | -63.4 | -58.0 | -65.8 | transistors, met |

Every other row holds its figure of the CI run of d2104e2 to within a few per cent (the
datasheet's table lists them all, generated from this run by scripts/datasheet_rows.py): jitter
4.87 / 4.74 / 4.68 ps, bandwidth 2.52 / 2.37 / 2.21 MHz and margin 56.8 / 55.8 / 55.9 degrees at
800 MHz, relock 1.35 / 1.43 / 1.34 us, model agreement 6.24 / 5.96 / 6.58 %. The ff corner's
figures moved once more, and will not again: the extraction's capacitors are now written in one
order (failure note 233).

The logic bench (RTL): failures 0, reset_unknowns 0, with the integrator's cases (trim up and
down, both range ends flagged, the comparator stuck at 1 and at 0, the override, a SETTLE too
short); the fault inj_en_before_lock still caught. The detector and comparator alone (bench
iqcells; signoff run does not run it, as no row reads it: `signoff sim` on commit c4b9917,
schematic): gain 25.8 / 26.7 / 26.0 mV/deg, offset within 0.015 degree, the comparator's
offset in ten mismatch samples sigma 1.89 mV (worst -2.86 mV, 0.11 degree at that gain).

Two causes keep the quadrature error after the trim off zero, both recorded: the trim on the
outputs slows Q's edges against I's, and the detector's input inverters read a slower edge later,
so the search ends with Q early by 1.3 to 1.8 degrees (failure note 235); in mismatch, the I and
Q buffers' duty difference splits the rising edges' error from the falling edges', and the XOR
detector nulls only their mean (failure note 219): sample 2 ends at 4.41 degrees on its rising
edges and 0.00 on its falling.

**Cost.** Single-core CPU minutes by bench (signoff's cost table in the run's log): quadrature
119.9 (13 runs of 6.8 to 10.4), tuning 55.1, loop 49.2 (15.2 / 14.5 / 19.4 a corner), buffers
43.0, jitter 20.2, model 19.2, loopgain 12.8, rings 12.2, dummyload 10.5, bands 2.2, logic 2.1,
faults 15.3; `make flow` 19.3 (GNU time; 658 s of wall time). The run spent about 14 minutes of
its wall time and about 22 CPU minutes on a second pass of the drawn block's checks and of the
flow: `make test` runs them side by side, and then again as prerequisites of its targets
signoff and rings in the make that follows (found in this run, not mended in it:
signoff/pending ci_minutes). On 2 cores the run would take at least 204 minutes (407 / 2), past
CI's hard limit of 120; the quadrature bench's XSPICE parts nearly double its time points a
nanosecond (failure note 217).

## The drawn rings in the loop: the CI run of d2104e2 (SIGNOFF OPEN)

`.ci/run` on a clean clone of commit d2104e2, with an empty HOME and only ../shared beside it,
2026-12-22 (figures from each bench's `command.log`, `run.log` and `post.log` and from
build/signoff/ugari/spec/values.csv; the cost from scripts/ci_cost.py and GNU time). The block
ugari_rings (both rings, their switches and sinks) is **drawn** (layout/ugari_rings.tcl) and every
bench that holds a ring simulates the project's own **extraction** of it (capacitance only,
parallel devices merged; signoff matched it against the schematic before each run); every other
block is its **schematic**. The column "schematic" is the CI run of dec89bb (the figures of the
clean-clone runs of dec89bb and d26761c, which agree to the digits printed): the same rows on the
schematic rings with their estimated wire loads, one ring in the benches that held one, the bias
cell before its filter, MNR 6 units and no wnflag. Both runs are SIGNOFF OPEN; in this one the
spec stage passed 26 of 32 items, the six failed items being the unbuilt rows on signoff/pending
(quad_error, quad_error_mismatch and the logic's four flow rows), the jitter row now met; the
fault stage caught 3 of 3; signoff/rings.toml (the drawn block alone) passed DRC, LVS, extraction,
its row and its layout fault. Values are tt / ss / ff.

What changed for the drawn block (failure notes 170-209):
- the block ugari_rings drawn in one Magic Tcl script with the kit's device generators: the stage,
  the switch and the sink each drawn once and checked alone, the two rings stage beside twin
  stage (95.12 x 155.41 um, 14783 um2; Magic drc(full) 0, the kit's KLayout deck 0, netgen LVS a
  unique match; taps 16.30 to 22.91 fF effective, twin taps equal to 0.00 fF; layout/README.md);
- signoff/ugari.toml lists ugari_rings with its layout and extraction in place of ugari_delay,
  ugari_sink and ugari_injsw, whose estimated wire loads are gone; every ring bench holds the
  pair (failure notes 190, 191); wnflag=1 bins every multi-finger device by its finger, as the
  drawn fingers are extracted (failure note 174);
- the extracted pair runs at 0.63 to 0.65 of the bare schematic pair (no wire loads) at one VBNR,
  band 0 to 15 (signoff sim of the ringpair bench on the extraction and with --schematic at
  tt_025C_1v80 and ss_105C_1v71 on commit 235904e; at ff_n40C_1v89 the schematic's band 15 was
  refused by the bench's settling check), and at about 0.83 of the schematic with its estimated
  wire loads (scratch runs of the block alone at tt, layout/README.md): the bands re-centred by
  the bias cell's MNR, 5 units in place of 6 (the sinks 4.8 x its sum; failure note 207);
- ugari_pulse's output stage sized for the drawn PULSE net (failure note 206), without which the
  injection lock range fell to -0.03 / +0.06 %;
- the bias cell's reference filtered (110 kohm, 5.1 pF, a pole near 280 kHz) so that its flicker
  noise no longer passes between the loop's bandwidth and the injection's tracking pole (failure
  notes 200-204): the jitter estimate reads 4.87 ps at tt on the extraction, 14.66 ps on the
  schematic before the filter;
- the loop bench's hold window starts once the linear loop is within 1 degree (failure note 209);
  the model's tuning points take the next band when the stepped band search's misses its target
  (failure note 208); the tuning bench's band 0 holds 80 ns (failure note 205).

| row (specification or project) | limit | extracted: tt / ss / ff (this run) | schematic: tt / ss / ff (dec89bb) |
|---|---|---|---|
| lock_main (main ring I, p-p over 50 REF cycles) | at most 5 deg | 0.03 / 0.01 / 0.82 | 0.18 / 0.08 / 0.65 |
| lock_replica (divided replica, p-p) | at most 5 deg | 1.12 / 0.55 / 3.12 | 1.18 / 1.94 / 3.48 |
| ref_spur (the edge-time floor; no spur above it) | at most -30 dBc | -54.2 / -57.8 / -53.1 | -54.1 / -56.9 / -55.6 |
| power at 800 MHz (judged at tt) | at most 20 mW | 6.70 / (6.39) / (6.90) | 5.99 |
| model_agreement (135-degree REF step) | at most 20 % | 6.07 / 5.98 / 6.37 | 6.57 / 6.68 / 7.41 |
| band_low (-40 / 25 / 105 C, the least) | at most 640 MHz | 231.0-260.0 / 153.2-184.1 / 342.8-378.1 | 231.8-257.2 / 158.4-186.1 / 339.1-368.0 |
| band_high (the least over -40 / 25 / 105 C) | at least 800 MHz | 1272.3 / 926.1 / 1733.1 | 1257.9 / 926.4 / 1701.8 |
| band_overlap (the least) | at least 3 % | 12.86 / 8.52 / 18.00 | 12.84 / 8.55 / 17.73 |
| main_free_run (after the trim, injection off) | at most 1.5 % | 0.011 / 0.054 / 0.043 | 0.040 / 0.022 / 0.084 |
| main_free_run_mismatch (10 samples at tt) | at most 1.5 % | worst 0.103 | worst 0.067 |
| duty_cycle | at most 3 % | 0.19 / 0.54 / 0.35 | 0.19 / 0.47 / 0.33 |
| duty_cycle_mismatch (10 samples) | at most 3 % | worst 1.17 | worst 0.88 |
| jitter (estimate from .noise and the ISF; stretch 6 ps) | at most 8 ps | 4.87 / 4.74 / 4.68 | not built (14.66 / 15.02 / 13.58 on the schematic before the filter) |
| relock from standby (model) | at most 2 us | 1.35 / 1.43 / 1.37 | 1.36 / 1.43 / 1.37 |
| cold_lock (model, stretch) | 20 us | 20.97 / 20.43 / 20.16 | 21.09 / 16.27 / 22.83 |
| loop_bandwidth / _640 | 1.4 to 2.6 MHz | 2.52 / 1.90, 2.37 / 1.75, 2.21 / 1.78 | 2.50 / 1.94, 2.38 / 1.83, 2.34 / 1.72 |
| loop_phase_margin / _640 | at least 50 deg | 56.8 / 56.6, 55.8 / 57.0, 55.9 / 53.6 | 56.9 / 56.7, 55.8 / 57.0, 56.3 / 53.2 |
| band_order | at least 0.5 % | 4.43 / 4.49 / 4.29 | 4.15 / 4.25 / 4.14 |
| dummy_load | at most 0.1 % | 0.0011 / 0.0019 / 0.0095 | 0.0037 / 0.0022 / 0.0054 |
| dummy_load_mismatch_800 / _640 (mean of 10 samples) | within +/-0.1 % | +0.004 / +0.005 | +0.015 / +0.014 |
| injection range at 800 MHz, below / above (stretch rows, model bench's run) | printed | 0.860 / 1.206, 0.884 / 1.110, 0.751 / 1.338 % | 0.853 / 1.272, 0.966 / 1.165, 0.731 / 1.339 % |
| ring_pair_match (signoff/rings.toml, the block alone, extracted) | at most 1.5 % | 0.00053 / 0.00104 / 0.00147 (SIGNOFF PASS) | not drawn |
| logic_bench / logic_reset (RTL) | 0 / 0 | 0 / 0 | 0 / 0 |

The reference spur that the worst mismatch sample would give is not run in a loop of its own:
by the injection's correction of the phase drifted over eight cycles, about 20 log10(8 e) for a
free-running error e, the worst sample's 0.103 % gives about -42 dBc, under the -30 dBc limit
(an estimate, signoff/pending spur_worst_sample).

Cost: **41.0 minutes of wall time on 8 cores and 273.7 single-core CPU minutes** (GNU time of
`make test`, both configurations; 6.67 cores busy on average), against 36.1 and 227.5 in the CI
run of dec89bb. By bench (single-core minutes, scripts/ci_cost.py): tuning 70.1, loop 61.9
(18.3 / 18.2 / 25.4 at tt / ss / ff), buffers 36.5, jitter 20.6, model 19.7, loopgain 13.6, rings
13.1, dummyload 10.2, bands 2.4, logic 1.8, faults 16.8, and signoff/rings.toml about 5 (its
ringpair runs and the drawn block's checks). The pair doubled the ring devices of the tuning,
buffers, dummy-load and search decks (failure notes 190, 191) and the extraction added its
capacitors; this machine ran about as fast as on the day of d26761c, so the figures are not a
measure of the extraction's cost alone. pytest: 428 passed. The first clean-clone run, of
779467f, failed lock_replica at ff (5.92 degrees; failure note 209) and is the reason for the
last commit.

A last clean-clone `.ci/run`, of e71ed8e (this section, the datasheet, pending, the bench
comments, the plot scripts' title argument and the pictures after d2104e2): exit 0, ugari
SIGNOFF OPEN with the same 26 of 32 and 3 of 3 faults, rings SIGNOFF PASS, 39.0 minutes on 8
cores and 261.8 single-core minutes. Every figure at tt_025C_1v80 and ss_105C_1v71 came out the
same to the digits printed; at ff_n40C_1v89 the same benches read differently (lock_replica 3.72
against 3.12 deg, lock_main 0.71 against 0.82, cold_lock 23.29 against 20.16 us, relock 1.34
against 1.37 us, ref_spur -52.7 against -53.1 dBc, model_agreement 6.28 against 6.37 %, the
injection range -0.752 / +1.336 against -0.751 / +1.338 %, band_high 1733.0 against 1733.1 MHz):
every row still met, but the ff runs do not repeat, and the cause is not found (signoff/pending
ff_repeatability).

## The jitter estimate: signoff sim of the jitter bench (schematic)

Bench `jitter` (benches/jitter.py, docs/jitter.md): the main ring's impulse sensitivity function
from 30 charge kicks in one run of ugari_rings, the replica its unkicked twin, `.noise` of a
stage at 12 points of the cycle (cyclostationary), of the sinks with the bias cell and of the
pump, this corner's K_VCO, I_CP, filter and injection lock range, and the noise budget
(model/noise_budget.py). An estimate, labelled as one. `signoff sim signoff/ugari.toml jitter`
at tt_025C_1v80, ss_105C_1v71 and ff_n40C_1v89 on commit f6dcd05, schematic:
rms_ps **4.84 / 4.70 / 5.11 ps** against at most 8 (stretch 6): **met** at every corner, and
the stretch too. The bias cell's noise on VBNR is still the largest part, 3.76 / 3.67 / 3.88 ps,
now mostly the thermal noise of MNR, the diode that sets VBNR; the rings, their sinks, the pump,
the filter resistor and the reference (an assumed REF, stated on the datasheet) together 3.05 /
2.93 / 3.33 ps. Before (the same bench on ff8b9c8, schematic) 14.66 / 15.02 / 13.58 ps, the bias
cell's part 14.33 / 14.73 / 13.16 ps, mostly the flicker of its reference mirror (failure note
187). The change: in ugari_bias, an RC low-pass (res_xhigh_po 110 kohm, MIM 5.1 pF, its pole near
280 kHz, a decade below the loop's 2 MHz bandwidth) between the reference's PMOS diode and the
gate line of the offset, band and pump mirrors, with a start-up switch that shorts it for about
0.2 us after EN; the control path from VCTRL to VBNR is not filtered (the loopgain bench at tt
on f6dcd05: 2.50 / 1.94 MHz, 56.9 / 56.7 degrees at 800 / 640 MHz, as before; the tuning bench at
tt on f6dcd05: band_low, band_high and band_overlap met), failure notes 200 to 204. 3.9 / 5.0 /
5.4 single-core CPU minutes at tt / ss / ff (3.8 at tt on b7b5c8e, 4.2 / 3.9 / 4.4 on ff8b9c8:
the same decks on a shared machine).

![Phase noise by source at tt](img/phase_noise.png)

## Every ring bench on the ring pair: signoff sim at tt_025C_1v80 of a45d915

Each bench that held one ugari_ring now holds ugari_rings with both rings' taps loaded as in
ugari_core (the README's description of the design). `signoff sim signoff/ugari.toml BENCH --corner tt_025C_1v80 --samples 0`
of each bench on commit a45d915 (the pair) against the same on an unchanged copy of commit
f2f07f0 (one ring), on the same machine within the same two hours; every figure from the
**schematic** (model figures are the model's, with parameters from those transistor runs).
The tuning bench settles each band 210 / u ns in place of 120 / u: with both sinks on it VBNR
carries 1.9 times the gate and settles more slowly (failure note 190). The short search
segments read the pair's band and trim steps less settled (failure note 191).

| bench | figure | one ring (f2f07f0) | pair (a45d915) |
|---|---|---|---|
| tuning (-40 / 25 / 105 C) | f_low, MHz | 235.62 / 231.78 / 257.21 | 235.42 / 231.65 / 257.18 |
| | f_high, MHz | 1257.8 / 1345.8 / 1445.2 | 1257.8 / 1345.5 / 1444.7 |
| | overlap_min, % | 12.842 / 14.849 / 16.141 | 12.811 / 14.844 / 16.138 |
| | settle_max, % | 0.013 / 0.018 / 0.027 | 0.055 / 0.026 / 0.040 |
| buffers | duty_err, % (band, VCTRL, f_ring) | 0.1873 (6, 1.1076 V, 800.82 MHz) | 0.1886 (6, 1.1081 V, 801.10 MHz) |
| dummyload | err, % (diff_800 / diff_640) | 0.0037 (-0.0037 / -0.0000) | 0.0014 (-0.0014 / -0.0014) |
| injection | 640 MHz range, % | -0.815 / +1.286 | -0.824 / +1.274 |
| | 800 MHz range, % (f_free, MHz) | -0.865 / +1.247 (800.12) | -0.861 / +1.268 (801.57) |
| bands | step_min, % (band 7, MHz) | 4.151 (801.77) | 4.238 (779.14) |
| loopgain | bw / bw_640, MHz | 2.4965 / 1.941 | 2.4995 / 1.908 |
| | pm / pm_640, deg (K_VCO / K_VCO_640, MHz/V) | 56.86 / 56.70 (211.6 / 204.7) | 56.86 / 56.63 (211.9 / 200.7) |
| model | trim_step, % a code | 0.0904 | 0.0919 |
| | injection range at 800 MHz, % | -0.853 / +1.272 | -0.860 / +1.243 |
| | relock / cold lock, us (model) | 1.359 / 21.09 | 1.342 / 21.35 |
| loop | lock_main / lock_replica, deg | 0.184 / 1.184 | 0.189 / 1.256 |
| | ref_spur, dBc; power, mW; model_agreement, % | -54.12; 5.990; 6.57 | -54.12; 5.990; 6.46 |

The figures agree within the pair's loading (main ring tap 1 now a whole buffer, the replica
beside it on VBNR) and the benches' own resolution, except where a short segment reads a
settling ring (failure note 191): the band search's stepped figures (band 7 4.5 % under its
settled 815.65 MHz at 0.900 V, against 1.7 % with one ring), the trim step (+1.7 %; 0.0903 %
taken as the main ring's ratio to the replica over the same window), the injection bench's
free run 0.18 % above 800 MHz. K_VCO at 640 MHz is a difference of two VCTRL points 0.12 V
apart that each moved by 0.07 %. The loop run itself (ugari_core) did not change; its presets
moved by 25 uV of VCTRL and 0.03 degrees of the main ring's lock point, and the replica's
wander over the hold window, the tail of its settling, by 0.07 degrees.

Cost (single-core CPU minutes at tt_025C_1v80: the commands' cpu_minutes, for the deck benches
GNU time of the signoff sim):

| bench (runs at tt) | CI run of dec89bb | one ring, this machine | pair, this machine | ratio |
|---|---|---|---|---|
| tuning (3) | 2.7-3.5 a run | 4.41 (1.47 a run) | 14.44 (4.69-5.07 a run) | 3.3 |
| injection (1) | 4.4 | 2.52 | 5.61 | 2.2 |
| buffers (1) | 1.6-2.3 a run | 1.12 | 2.34 | 2.1 |
| dummyload (1) | 0.7-1.0 a run | 0.42 | 0.77 | 1.9 |
| bands (1) | 0.6 | 0.29 | 0.60-0.84 (two runs) | 2.1-2.9 |
| loopgain (1) | 4.1 | 2.12 | 3.68 | 1.7 |
| model (1) | 6.4 | 3.56 | 5.21 | 1.5 |
| loop (1) | 24.6 (closed-loop run 17.5) | 12.16 (closed-loop run 8.34) | 14.88 (closed-loop run 8.52) | 1.22 |

This machine ran the one-ring benches at about half the CPU of the CI run of dec89bb, and the
same deck's CPU varied by up to 40 % with the load beside it (the bands bench 0.60 and 0.84;
the loop bench's closed-loop run, which did not change, 8.34 and 8.52 minutes here against 6.6
in the CI run of d26761c). Each ring deck costs about twice as much (the pair's 254 kit devices
and eight tap loads against 127 and four); the tuning bench's longer holds add a factor of 1.4.
The loop bench's decks on the pair (band and VCTRL search, lock point, injection) cost 4.4 of
its 14.9 minutes, against 2.0 of 12.2 on one ring. Scaled by these ratios, the benches and
faults of the CI run of dec89bb would cost about 140 single-core minutes more over a whole run
(tuning about +61, buffers +26, dummyload +10, loopgain and the cpb_diode_doubled fault's
loopgain reruns +18, model +9, loop +14, bands and band_bits_swapped +6): about 370 against
227.5, so at least 185 minutes on 2 cores (signoff/pending ci_minutes).
The cost plan below still reckons the jitter and quadrature benches with one ring and its
buffers; on the pair each would cost about twice as much.

With ugari_rings listed as a leaf cell: a scratch configuration (not committed) listing
ugari_rings as a cell whose schematic is one file of spice/ugari_rings.spice,
spice/ugari_ring.spice and the netlists of ugari_delay, ugari_injsw and ugari_sink, in place of
those three cells. `signoff sim` of it at tt_025C_1v80 (--samples 0, commit a45d915) ran the
bands, dummyload, buffers, injection, tuning and model benches unchanged, every figure the same
to the digits printed as with the leaves listed; the loopgain bench's decks are the model
bench's, and the loop bench's decks, written against that netlist, ran in ngspice (a few ns
each). The command benches include no level that the netlist supplies (ugari_meas.levels); in
the deck benches (buffers, dummyload, rings) signoff drops the deck's own ugari_rings and keeps
its ugari_ring, which ngspice ignores with a warning as a redefinition (the listed file comes
first) and which, beside a flat extracted ugari_rings, no instance uses. What the drawn block
will still need: the model and loop benches' pulse deck loads ugari_pulse with a lone
ugari_injsw, which the schematic file holds and an extracted ugari_rings does not.

## The drawn block's own sign-off: signoff/rings.toml and the bench ringpair

`signoff/rings.toml` (kind analog; the corners and the row ring_pair_match come from the locked
`rings.limits.toml`) judges the block `ugari_rings` alone; `make rings` runs it. Its schematic
view is `build/ugari_rings.spice`, which `make netlists` writes from `spice/ugari_rings.spice`,
`spice/ugari_ring.spice` and the netlists of `ugari_delay`, `ugari_injsw` and `ugari_sink`. Its
`layout` key is empty until `layout/ugari_rings.tcl` draws the block: signoff notes the missing
layout and holds the schematic to the row (item ring_pair_match/schematic). When the drawing
lands, the cell's `layout` and `extracted` keys (build/layout/ugari_rings.gds and the project's
merged extraction build/layout/ugari_rings.pex.spice) are all that change in the configuration,
and the estimated wire loads of `ugari_delay` (CWP, CWN, CPN) go in the same change, since the
schematic that LVS compares may hold no ideal element and the drawn wires replace them.

The bench `ringpair` (`benches/ringpair.py` around `benches/ringpair.sp`; `ugari_meas.ringpair`,
tested in `tests/test_ringpair.py`) holds both rings at one sink bias VBNR with injection off
(PULSE at VSS) and the main ring's trim at the replica's code 64. VBNR comes from a source at
the voltage of a DC run of `ugari_bias` at the same corner (every band code over VCTRL 0.4-1.4 V
in 5 mV steps), not from the bias cell in the transient: the row is on the block alone, and both
sinks see one gate voltage as in the loop. Every tap is loaded as in `ugari_core`: `ugari_buf`
on main taps 0-2 (50 fF on I, IB, Q, QB; tap 1's buffer drives a `ugari_div8`) and on replica
tap 0 (its `ugari_div8`, FB), `ugari_bufdum` on main tap 3 and replica taps 1-3; whole cells,
since the dummy stands for a whole buffer only within the 0.1 % of the row dummy_load. These
loads and the bias cell are the bench's, included from their netlists in `build/`, not cells of
the configuration, so that the drawn block is the only view signoff swaps. One transient
surveys every band code at VCTRL 0.9 V (both rings over the same windows: their ratio over each
half of a window must agree within 0.01 %, and neither ring may drift by more than 0.1 %,
at the readings that are figures); the band whose replica lies nearest 800 MHz there and the
VCTRL of the grid that puts the replica at 800 MHz in that band come from the survey, and a
second transient reads that point. Figures, from `signoff sim` of the bench at each corner on
commit a8c3ef9 (**schematic**; 100 |f_main / f_replica - 1| in %):

| corner | band (VCTRL) that holds 800 MHz, replica | match_800_pct | band 0 at 0.9 V: replica, match_low_pct | band 15 at 0.9 V: replica, match_high_pct | match_err_pct | resolution_pct | single-core minutes |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 7 (0.825 V), 800.43 MHz | 0.00032 | 327.67 MHz, 0.00017 | 1262.0 MHz, 0.00037 | 0.00037 | 0.0010 | 1.01 |
| ss_105C_1v71 | 9 (1.025 V), 801.01 MHz | 0.0016 | 278.68 MHz, 0.00016 | 1043.5 MHz, 0.00034 | 0.0016 | 0.00075 | 1.01 |
| ff_n40C_1v89 | 4 (0.850 V), 800.06 MHz | 0.00059 | 457.12 MHz, 0.00098 | 1599.7 MHz, 0.0018 | 0.0018 | 0.00088 | 1.25 |

On the schematic the two rings are one netlist apart from their tap loads (whole buffers against
dummies on taps 1 and 2), so these figures show that difference and the reading's resolution,
about 0.001 %, far under the row's 1.5 %: what the row is for, the two drawn rings' parasitics,
shows only on the extracted netlist. The row stays on the pending list until then
(rings:spec:ring_pair_match). The bench cost about 1.0 single-core minute at tt and ss and
1.25 at ff (its cpu_minutes; ngspice's account of its three runs: the bias table about 3 s,
the survey, about 160 ns, 45-61 s, the 800 MHz point 10-11 s); on the extracted netlist an
estimated 1.2 times that (the merged extraction's rate on the earlier drawn stage).

## Room for the rest of the specification: the CI run of dec89bb (SIGNOFF OPEN)

`.ci/run` on a clean clone of commit dec89bb, with an empty HOME and only ../shared beside it,
2026-12-21 (per-corner figures from each bench's `command.log`, `run.log` and `post.log`, the
cost from scripts/ci_cost.py and GNU time, build/ci_time.txt). Every figure is from the
**schematic** except those marked **model** and **RTL**; none is from an extracted layout. It
ended **SIGNOFF OPEN** (exit 0): spec stage 25 of 32 items passed, and the seven failed items
are the unbuilt rows on signoff/pending (quad_error, quad_error_mismatch, jitter and the
logic's four flow rows); lock check passed; fault stage 3 of 3 caught. The run took **36.1
minutes of wall time on 8 cores and 227.5 single-core CPU minutes** (6.3 cores busy on
average; the counted runs explain 98.6 % of GNU time's CPU), against 85.75 and 589.3 in the
CI run of 44a7fca below. `.ci/run` was run once more, on a clean clone of f992362 (the same
circuits, benches and model; the first drawn delay stage in layout/ and its tests, which no
configuration reads yet; documents): exit 0, SIGNOFF OPEN, every row's figure the same to the
digits printed, 34.3 minutes on 8 cores and 224.7 single-core CPU minutes, pytest 316 passed.
A third, on a clean clone of d26761c (the trim search's start written once in ugari_seq, the
drawn injection switch in layout/): exit 0, SIGNOFF OPEN, every row's figure again the same to
the digits printed, pytest 324 passed, but **15.7 minutes on 8 cores and 108.3 single-core CPU
minutes**: every bench took about half the CPU of the two runs before (the tt loop run 396 CPU
seconds against 1047 and 1061, the RTL-only logic bench 1.8 against 2.9 minutes) for the same
time points and results, so this machine's speed varied by a factor of 2 to 2.6 between runs
on the same afternoon. The cost figures below and the cost plan keep to the slower run of
dec89bb.
What changed, by block:

- the model steps at the loop's pace: its PFD and pump read the phase difference of REF and
  FB and deliver each cycle's charge, keeping the tristate PFD's range and its memory of which
  input led; FB and MFB are still real edges for the logic through d_cosim, and the largest
  time step is 1 ns instead of 10 ps (model/README.md; failure notes 130-133);
- the model's disturbances of REF start from lock (band and trim of the same bench's cold
  lock on the logic's override registers) and run at every corner;
- one injection lock-range run a corner in place of the bisection of eight lock runs: a free
  run, then REF ramped out of the range on each side while each pulse's phase correction is
  read (failure note 135);
- the rings bench reads the trim's range and every carry in the nominal runs only, both rings
  over one window, each reading as long as its resolution needs (failure notes 138-140);
- the tuning bench holds VCTRL at each end of the control range and steps the band, each code
  read settled, BAND and EN through 1 kohm (failure notes 141-143; bench_tuning_settling has
  left the pending list); the buffers bench's VCTRL search and free run hold 110 and 60 ns;
- the dummy tap load ugari_bufdum is all kit devices (the buffer without its outputs: its
  drivers' drains on their own sources, in place of two ideal 20 fF capacitors; failure note
  144), and the dummy-load bench reads only the bands nearest 800 and 640 MHz (notes 145, 146);
- the loop bench's closed-loop run starts the replica 20-25 degrees from its lock phase (the
  pump's static offset included), settles to 2 degrees, holds the 50-cycle window and reads 20
  cycles after the 135-degree REF step: about 1.12 us in place of 1.72-1.92 (failure note 147);
- the logic: with the TRIM override on, a main-ring loss holds (state MHOLD, no search and no
  FAIL), and INJ_EN waits T_SETTLE (112 REF cycles) after CP_EN, so that the phase has settled
  before injection (failure notes 150-152; rtl/README.md).

| row (specification or project) | limit | tt_025C_1v80 | ss_105C_1v71 | ff_n40C_1v89 | before (CI run of 44a7fca, tt / ss / ff) |
|---|---|---|---|---|---|
| lock_main (main ring I, p-p over 50 REF cycles) | at most 5 deg | 0.18 | 0.08 | 0.65 | 0.04 / 0.05 / 0.27 |
| lock_replica (divided replica, p-p) | at most 5 deg | 1.18 | 1.94 | 3.48 | 0.32 / 1.77 / 0.78 |
| ref_spur | at most -30 dBc | -54.1 | -56.9 | -55.6 | -53.9 / -56.7 / -56.6 |
| power, 800 MHz | at most 20 mW | 5.99 | (5.71, not judged) | (6.15, not judged) | 6.14 / (5.84) / (6.31) |
| band_low (-40/25/105 C) | at most 640 MHz | 231.8-257.2 | 158.4-186.1 | 339.1-368.0 | 232.4-258.3 / 159.6-187.9 / 339.4-368.6 |
| band_high (-40/25/105 C) | at least 800 MHz | 1257.9-1445.2 | 926.4-1112.1 | 1701.8-1875.3 | 1254.4-1440.7 / 925.0-1108.3 / 1699.4-1871.7 |
| band_overlap (least over -40/25/105 C) | at least 3 % | 12.84 | 8.55 | 17.73 | 11.8 / 7.6 / 16.4 (read unsettled then) |
| main_free_run (rings bench) | at most 1.5 % | 0.040 | 0.022 | 0.084 | 0.039 / 0.038 / 0.072 |
| main_free_run_mismatch (10 samples at tt) | at most 1.5 % | worst 0.067 | | | worst 0.128 |
| duty_cycle | at most 3 % | 0.19 | 0.47 | 0.33 | 0.19 / 0.48 / 0.33 |
| duty_cycle_mismatch (10 samples) | at most 3 % | worst 0.88 | | | worst 1.11 |
| model_agreement (135-degree REF step, main ring I; model against schematic) | at most 20 % | 6.57 | 6.68 | 7.41 | 7.5 / 8.7 / 7.8 |
| relock from standby (model) | at most 2 us | 1.36 | 1.43 | 1.37 | 1.38 / 1.49 / 1.37 |
| cold lock (model; stretch, main ring 2 % off, trim search) | at most 20 us (stretch) | 21.09 | 16.27 | 22.83 | 21.05 / 16.27 / 22.93 |
| loop_bandwidth / _640 (loopgain bench) | 1.4 to 2.6 MHz | 2.50 / 1.94 | 2.38 / 1.83 | 2.34 / 1.72 | the same |
| loop_phase_margin / _640 | at least 50 deg | 56.9 / 56.7 | 55.8 / 57.0 | 56.3 / 53.2 | the same |
| band_order (bands bench) | at least 0.5 % | 4.15 | 4.25 | 4.14 | 4.16 / 4.25 / 4.14 |
| dummy_load | at most 0.1 % | 0.0037 | 0.0022 | 0.0054 | 0.0025 / 0.0010 / 0.0235 |
| dummy_load_mismatch_800 / _640 (mean of 10) | within +/-0.1 % | +0.015 / +0.014 | | | +0.012 / +0.020 |
| logic_bench / logic_reset (RTL) | 0 / 0 | 0 / 0 | | | 0 / 0 |
| injection_range_low / _high, 800 MHz (stretch; model bench's block) | printed | 0.853 / 1.272 % | 0.966 / 1.165 % | 0.731 / 1.339 % | 0.875 / 1.250, 0.875 / 1.000, 0.750 / 1.250 % (bisection) |

Power at ss and ff is printed, not judged (the specification states it at typical). The replica's
wander at ff, 3.48 degrees, is the largest against its limit: with the shorter run it still
creeps by about 3 degrees through the hold window, a slow tail that the loop's linear settling
does not show (failure note 147). The injection lock range, by the old bisection and by the new
run at the injection bench's own presets (failure note 135): -0.875 / +1.250 against -0.864 /
+1.248 % at tt, -0.875 / +1.000 against -0.962 / +1.168 % at ss, -0.750 / +1.250 against -0.732
/ +1.335 % at ff, every pair within the bisection's resolution (an eighth of a percent near 0,
a quarter above 1 %).

The model's disturbances of REF after lock (model; each from lock with the band and trim of a
cold lock on override; recovered after REF half a cycle later / earlier / +1 % / -1 %, and
after REF returns from a 2 us stop): tt 0.90 / 0.86 / 0.70 / 0.70 / 1.27 us, ss 1.30 / 1.11 /
0.96 / 0.95 / 1.35 us, ff 0.62 / 0.60 / 0.47 / 0.47 / 1.28 us; `locked` fell after REF early at
tt (the main ring's loss held in MHOLD with the trim on override) and after REF late at ss, and
in every stop; none of the slips of the main ring is flagged as a slip (signoff/pending
main_slip_flag).

The fault stage caught band_bits_swapped (band_order -47.7 / -38.6 / -49.9 % at tt / ss / ff),
cpb_diode_doubled (loop_bandwidth 1.22 / 1.21 / 1.16 MHz) and inj_en_before_lock (logic_bench,
292 failed checks) in 266 s.

**Cost, before and after** (single-core CPU minutes of all a bench's runs, and the wall minutes
of its longest run; signoff's cost table from scripts/ci_cost.py; deck benches are counted by
ngspice's analysis time, an elapsed time, so on a loaded machine a little more than their CPU):

| bench (runs) | CPU, CI run of 44a7fca | CPU, this run | longest run, wall | this work's target | per run, this run |
|---|---|---|---|---|---|
| loop (3) | 181.1 | **81.5** | 30.4 (ff) | closed loop at most 25 a corner, blocks and presets at most 8 | closed-loop run 17.5 / 17.4 / 24.9 at tt / ss / ff (kernel's CPU of loop.sp); the rest 7.1 / 6.3 / 8.4, of which the injection run 1.6 / 1.7 / 1.9 |
| model (3) | 116.3 | **19.8** | 6.7 | logic run at most 30 CPU s | 6.4 / 6.3 / 7.1 a corner; logic runs 9.8-12.9 s, disturbance runs 3.0-4.6 s, the injection run 1.8 / 1.8 / 2.05 |
| rings (13) | 109.1 | **27.4** | 4.8 | at most 3.5 a run | nominal 2.4 / 3.1 / 4.8 minutes of ngspice's elapsed analysis time at tt / ss / ff beside the other runs; the ff run alone on a quiet machine: 3.2 CPU minutes (GNU time of its signoff sim, same figures) |
| tuning (9) | 58.5 | **27.0** | 4.4 | at most 30 | 2.7-3.5 a run |
| buffers (13) | 51.4 | **23.7** | 2.3 | at most 25 | 1.6-2.3 a run |
| dummyload (13) | 38.5 | **11.4** | 1.0 | at most 12 | 0.7-1.0 a run |
| loopgain (3) | 15.2 | **12.8** | 4.1 | | 4.1 / 4.1 / 4.6 |
| bands (3) | 2.3 | **1.9** | 1.0 | | 0.6 / 0.6 / 0.7 |
| logic (1) | 2.9 | **2.9** | 4.5 | | |
| faults: cpb_diode_doubled, band_bits_swapped, inj_en_before_lock | 15.9 | **16.0** (11.3, 1.8, 2.8) | stage 4.4 | | |
| the whole `make test` (GNU time) | 589.3; 85.75 wall | **227.5; 36.1 wall** | | at most 300 and 45 | at least 114 minutes on 2 cores |

The targets of this work (300 single-core minutes, 45 minutes on 8 cores) are met; the
specification's aim of 30 minutes on 8 cores is not (36.1), and on 2 cores the run could not
take less than 114 minutes (its CPU over two), within CI's hard limit of 120 only in principle
(signoff/pending, ci_minutes). What sets the end of the run is the loop bench at ff_n40C_1v89
(30.4 minutes, its closed-loop run 24.9 CPU minutes), then the fault stage.

## Cost plan for the rest of the specification

What it came to: the CI run of 1ae37ed (above) built the whole specification in 407.3
single-core minutes against this plan's 354 (the quadrature bench 119.9 against its 45, the
flow 19.3 against 10). The plan as it stood before follows.

Where it stands after the drawn rings (the CI run of d2104e2, above): 273.7 single-core minutes
measured for today's benches, the extracted rings on the pair, ringpair, jitter and the layout
fault, on a machine about twice as fast as on the day of dec89bb; still to come: the quadrature
bench with its samples (about 45 on the earlier machine, more on the pair), the flow (10) and
the area (1). The plan as it was written for the run of dec89bb follows.

Single-core CPU minutes of a whole sign-off run. Measured: this run (above). Budgets: what the
benches still to come may cost, estimated from the rates measured here (ugari_core at about
0.9 CPU s a simulated ns at tt and 1.3 at ff, one ring with its buffers at about 0.3-0.5).

| part | single-core minutes | how it is reckoned |
|---|---|---|
| today's benches and faults (schematic) | 227.5 measured | this run |
| the extracted rings in every bench that holds them (loop, model's blocks, loopgain, bands, tuning, buffers, dummyload, rings, and the faults' reruns of loopgain and bands) | +40 | the project's own merged netlist (`extracted = "path"`, `ext2spice merge conservative`) ran at about 1.17 times the schematic's CPU on the earlier drawn stage (KNOWN, run time); 17 % of the 214 minutes those benches cost now; the re-centred bands keep the same frequencies, so the same cycles |
| ringpair (signoff/rings.toml: ugari_rings alone, both rings free-running at three band codes, every corner, extracted) and the drawn block's DRC, LVS and extraction | 10 | measured on the schematic: 1.01 / 1.01 / 1.25 single-core minutes at tt / ss / ff (a DC run of the bias cell and two transients a corner; signoff sim of the bench on commit a8c3ef9), about 4 over the corners at the extraction's 1.2 times, and about 5 minutes of Magic, KLayout and netgen |
| jitter (command bench, every corner) | 14.2 measured | 3.9 / 5.0 / 5.4 single-core minutes at tt / ss / ff (signoff sim of the jitter bench on f6dcd05, schematic; 4.2 / 3.9 / 4.4 on ff8b9c8): the tuning points, the pump, filter and lock-range runs, one ISF run of ugari_rings (about 150 ns at 6.25 ps steps, 1.8-2.5 minutes) and the `.noise` decks |
| quadrature, with its 10 mismatch samples (13 runs) | 45 | the main ring and buffers with injection, the I/Q detector, comparator and Q trim: a five-bit trim search of about 400 ns at about 0.5 CPU s a ns, about 3.5 minutes a run |
| flow (the logic's OpenROAD flow, its slow and fast corners, one run) | 10 | synthesis, placement, clock tree, routing and two timing corners of a logic of a few thousand cells |
| area | 1 | reads the layouts, the flow's report and the device sizes |
| the layout fault (LVS of a patched copy, and its row rerun) | 5 | one extraction and LVS, or the ringpair bench's three corners |
| **the finished specification** | **about 354** | within the 400 single-core minutes this plan allows, 46 to spare |

Wall time on 8 cores: the loop bench at ff stays the longest chain (30.4 minutes now, about 36
with the extracted rings), and with the fault stage the run would end after about 41 minutes
if the other benches fit beside it; but 354 single-core minutes at the 6.3 cores this run kept
busy take 56 minutes, so the plan's 55 minutes on 8 cores needs the benches to keep about 6.5
cores busy, or the budgets above to come in lower. On 2 cores the finished specification would
take at least 177 minutes, past CI's hard limit of 120: ci_minutes stays on the pending list,
and the next costs to cut are the loop bench's closed-loop run (its device count a simulated
nanosecond) and the quadrature bench's mismatch runs.

## The logic holds the main ring: the CI run of 44a7fca (SIGNOFF OPEN)

`.ci/run` on a clean clone of commit 44a7fca (the logic's trim calibration of the main ring, its
lock detection of both rings, the REF watchdog, INJ_EN at REF's falling edge; the model's main
ring with its offset and trim; the dummy-load bench at 12 ns a code), with an empty HOME and
only ../shared beside it, 2026-12-21; per-corner figures from each bench's `command.log` and
`post.log`. Every figure is from the **schematic** except those marked **model** and **RTL**;
none is from an extracted layout. The transistor benches' figures repeat those of the CI run of
647a695 below, where the circuits did not change, to the digits printed; dummy_load now reads
0.0235 % at ff (0.523 % there). It ended **SIGNOFF OPEN** (exit 0): spec stage 25 of 32 items
passed, and the seven failed items are the unbuilt rows on signoff/pending (quad_error,
quad_error_mismatch, jitter and the logic's four flow rows); lock check passed; fault stage 3
of 3 caught. The stretch row cold_lock, which gates nothing, reads 21.05 / 16.27 / 22.93 us
with the trim search (at most 20: missed at tt and ff; signoff/pending cold_lock_stretch).

| row (specification or project) | limit | tt_025C_1v80 | ss_105C_1v71 | ff_n40C_1v89 | status in this run |
|---|---|---|---|---|---|
| lock_typical_main / lock_main: main ring I, p-p over 50 REF cycles | at most 5 deg | 0.04 | 0.05 | 0.27 | met |
| lock_typical_replica / lock_replica: divided replica, p-p | at most 5 deg | 0.32 | 1.77 | 0.78 | met |
| ref_spur | at most -30 dBc | -53.9 | -56.7 | -56.6 | met |
| power, 800 MHz | at most 20 mW | 6.14 | 5.84 | 6.31 | met |
| band_low (-40/25/105 C) | at most 640 MHz | 232.4-258.3 | 159.6-187.9 | 339.4-368.6 | met |
| band_high (-40/25/105 C) | at least 800 MHz | 1254.4-1440.7 | 925.0-1108.3 | 1699.4-1871.7 | met |
| band_overlap (least over -40/25/105 C) | at least 3 % | 11.8 | 7.6 | 16.4 | met |
| main_free_run: main ring against 8 x REF after its trim, injection off (rings bench) | at most 1.5 % | 0.039 | 0.038 | 0.072 | met |
| main_free_run_mismatch (10 samples at tt) | at most 1.5 % | worst 0.128 (untrimmed -1.016 to +1.823 %, sigma 0.76 %) | | | met |
| duty_cycle | at most 3 % | 0.19 | 0.48 | 0.33 | met |
| duty_cycle_mismatch (10 samples) | at most 3 % | worst 1.11 | | | met |
| model_agreement: 135-degree REF step, main ring I (model against schematic) | at most 20 % | 7.5 | 8.7 | 7.8 | met |
| loop_bandwidth / _640 (loopgain bench) | 1.4 to 2.6 MHz | 2.49 / 1.94 | 2.38 / 1.83 | 2.33 / 1.72 | met |
| loop_phase_margin / _640 | at least 50 deg | 56.9 / 56.7 | 55.8 / 57.0 | 56.3 / 53.2 | met |
| band_order (bands bench) | at least 0.5 % | 4.16 | 4.25 | 4.14 | met |
| dummy_load | at most 0.1 % | 0.0025 | 0.0010 | 0.0235 | met |
| dummy_load_mismatch_800 / _640 (mean of 10 samples) | within +/-0.1 % | +0.012 / +0.020 | | | met |
| logic_bench / logic_reset (RTL) | 0 / 0 | 0 / 0 | | | met |
| injection_range_low / _high at 800 MHz (stretch; model bench's search) | printed | 0.875 / 1.250 % | 0.875 / 1.000 % | 0.750 / 1.250 % | printed |
| relock from standby / cold lock (model; cold lock with the main ring 2 % off and its trim search; the stretch row asks 20 us) | at most 2 us / 20 us (stretch) | 1.38 / 21.05 | 1.49 / 16.27 | 1.37 / 22.93 | met / missed at tt and ff (stretch, gates nothing) |

The logic bench's cases (RTL around its loop model, whose parameters come from a signoff sim of
the model bench at tt on this tree): rtl/README.md has the table. In short: cold lock 14.01 /
11.42 / 12.00 us at REF 80 / 90 / 100 MHz, of which the trim search 5.2-6.5 us; the trim from
main-ring offsets of -5.4 to +5.5 % took 5.6-9.3 us and left the main ring within 0.19 % of
8 x REF at every rising INJ_EN; offsets of +6.5 / -6.4 %, beyond the trim's range, end in
trim_fail and cal_fail with INJ_EN never raised; relock from standby at 80 MHz within 1.68 us at
every lock setting LOCKCFG accepts; REF stopped for 2 us: CP_EN, INJ_EN and locked low within
150 ns, relock 1.25 us after REF returns from the kept band and trim; REF 180 degrees later or
earlier and REF +/-1 % are recovered from but not flagged (signoff/pending main_slip_flag).

The model bench (model, parameters from each corner's transistor blocks; model/README.md): the
main ring's trim step measured at each corner, 0.0904 / 0.0850 / 0.0888 % a code; in each of
its four logic runs the main ring starts 2 % off (a stated parameter, about 2.6 sigma of the
untrimmed mismatch) and the logic's trim search chose codes within two of the cancelling code
(tt: 42, 84, 44, 86 against 41.9 and 86.1); relock 1.38 / 1.49 / 1.37 us, cold lock 21.05 /
16.27 / 22.93 us. REF's disturbances after lock, at tt only (model_run.DISTURB_CORNERS): REF
half a cycle later, earlier, +1 % and -1 %: recovered 0.87, 0.89, 0.66 and 0.72 us after the
disturbance, `locked` high throughout, the main ring back on its lock point but after REF
earlier, where it ended one lock point on (+179.1 output degrees: I and IB swapped against
REF, not flagged); REF stopped for 2 us: `locked` fell 0.049 us after REF stopped and the loop
recovered 1.27 us after REF returned (the main ring on the other lock point, 179.4 degrees
modulo 360).

The fault stage caught band_bits_swapped (band_order), cpb_diode_doubled (loop_bandwidth) and
inj_en_before_lock (logic_bench) in 275 s. Cost of this run, on a quiet machine: 85.75 minutes
of wall time on 8 cores and 589.3 single-core CPU minutes (GNU time of `make test`, build/ci_time.txt): loop 181.1,
model 116.3 (the trim step, the longer logic runs, the disturbances at tt), rings 109.1,
tuning 58.5, buffers 51.4, dummyload 38.5, loopgain 15.2, bands 2.3, logic 2.9, faults 15.9
(signoff's cost table). On 2 cores that CPU is at least 295 minutes, past CI's hard limit of
120 (signoff/pending, ci_minutes).

The loop bench's shorter closed-loop run (failure note 147): the replica starts 20 to 25
output degrees from its lock phase (the pump's static offset included), the least start that
puts the main ring 25 to 85 degrees from a lock point, the lock run lasts the linear loop's
settling to 2 degrees, and 20 reference cycles follow REF's step. In signoff sim of the loop
bench on commit 65ede75 (schematic; model for the model's figures), tt_025C_1v80 then
ff_n40C_1v89: the closed-loop run 1122 / 1112 ns and 15.5 / 22.6 single-core CPU minutes (26.6
/ 38.2 in the CI run above), the whole bench 29.4 / 41.9 (the injection lock range 8.9 / 13.0
of it, the other blocks and presets 4.9 / 6.1); lock_replica 1.28 / 3.38 deg, lock_main 0.19 /
0.70 deg, ref_spur -54.1 / -55.6 dBc, power 6.14 / 6.31 mW, model_agreement 7.20 / 7.88 %.
ss_105C_1v71 was not run with it.

## The sink-fed rings with the segmented trim: the CI run of 647a695 (SIGNOFF FAIL)

`.ci/run` on a clean clone of commit 647a695 (the segmented main-ring trim, the 135-degree REF
step of the model's comparison), with an empty HOME and only ../shared beside it, 2026-12-21;
per-corner figures from each bench's `command.log` and `post.log`. Every figure is from the
**schematic** except those marked **model** and **RTL**; none is from an extracted layout. It
ended **SIGNOFF FAIL** on one row that was met before and is not on the pending list: dummy_load
at ff_n40C_1v89, 0.52 % against at most 0.1 %. The bench held each band code 6 ns, and at ff the
ring was still falling 1-2 % a period when it was read (failure note 125). The bench now holds a
code 12 ns; in a signoff sim of that bench (commit f223726, schematic, mismatch samples not run)
it reads 0.023 % at ff_n40C_1v89 and 0.0025 % at tt_025C_1v80, and its ten mismatch samples at tt
give means of +0.012 / +0.020 % (dummy_load_mismatch_800 / _640). The CI of the landing of bb8b716 passed; the CI run of 44a7fca above reads this row 0.0235 % at
ff_n40C_1v89.

| row (specification or project) | limit | tt_025C_1v80 | ss_105C_1v71 | ff_n40C_1v89 | status in this run |
|---|---|---|---|---|---|
| lock_typical_main / lock_main: main ring I, p-p over 50 REF cycles | at most 5 deg | 0.04 | 0.05 | 0.27 | met |
| lock_typical_replica / lock_replica: divided replica, p-p | at most 5 deg | 0.32 | 1.77 | 0.78 | met |
| ref_spur | at most -30 dBc | -53.9 | -56.7 | -56.6 | met |
| power, 800 MHz | at most 20 mW | 6.14 | 5.84 | 6.31 | met |
| band_low (-40/25/105 C) | at most 640 MHz | 232.4-258.3 | 159.6-187.9 | 339.4-368.6 | met |
| band_high (-40/25/105 C) | at least 800 MHz | 1254.4-1440.7 | 925.0-1108.3 | 1699.4-1871.7 | met |
| band_overlap (least over -40/25/105 C) | at least 3 % | 11.8 | 7.6 | 16.4 | met |
| main_free_run: main ring against 8 x REF after its trim, injection off (rings bench) | at most 1.5 % | 0.039 | 0.038 | 0.072 | met |
| main_free_run_mismatch (10 samples at tt) | at most 1.5 % | worst 0.128 (untrimmed -1.016 to +1.823 %, sigma 0.76 %) | | | met |
| duty_cycle | at most 3 % | 0.19 | 0.48 | 0.33 | met |
| duty_cycle_mismatch (10 samples) | at most 3 % | worst 1.11 | | | met |
| model_agreement: 135-degree REF step, main ring I (model against schematic) | at most 20 % | 7.5 | 8.7 | 7.8 | met |
| loop_bandwidth / _640 (loopgain bench) | 1.4 to 2.6 MHz | 2.49 / 1.94 | 2.38 / 1.83 | 2.33 / 1.72 | met |
| loop_phase_margin / _640 | at least 50 deg | 56.9 / 56.7 | 55.8 / 57.0 | 56.3 / 53.2 | met |
| band_order (bands bench) | at least 0.5 % | 4.16 | 4.25 | 4.14 | met |
| dummy_load | at most 0.1 % | 0.0028 | 0.0019 | **0.5229** | **failed at ff** (the bench compared two rings still settling after a band step; failure note 125, fixed after the run) |
| dummy_load_mismatch_800 / _640 (mean of 10 samples) | within +/-0.1 % | +0.032 / -0.037 | | | met |
| logic_bench / logic_reset (RTL) | 0 / 0 | 0 / 0 | | | met |
| injection_range_low / _high at 800 MHz (stretch; model bench's search) | printed | 0.875 / 1.250 % | 0.875 / 1.000 % | 0.750 / 1.250 % | printed |
| relock from standby / cold lock (model) | at most 2 us / printed | 1.38 / 7.20 | 1.39 / 7.53 | 1.37 / 7.26 | met / printed |

Main ring against 8 x REF, untrimmed (rings bench, 10 samples at tt): +0.831, +0.201, +0.667,
-1.016, -0.576, +1.823, +0.030, +0.058, +0.481, +0.895 %, beside the injection lock range of
-0.875 / +1.25 % at tt: samples 4 and 6 lie outside it untrimmed, and all lie within 0.128 %
trimmed. The trim reads a positive step at every carry between its segments at every corner and
in every sample (the least +0.044 %), its largest step read is 0.140 % and its mean step
0.085-0.092 % (docs/ring.md; failure note 123). The model's comparison (135-degree step, failure
note 124): 7.5 / 8.7 / 7.8 %.

The fault stage caught all three faults (band_bits_swapped, cpb_diode_doubled,
inj_en_before_lock); the lock check passed. Cost of this run: 126.7 minutes of wall time, which
is not this run's alone (scratch benches and, for its last 40 minutes, a second `.ci/run` ran on
the same 8 cores), and 666.8 single-core CPU minutes (GNU time of `make test`): loop 217.8,
rings 130.7 (every carry now read), model 100.9, tuning 75.6, buffers 65.4, dummyload 32.8,
loopgain 20.5, bands 3.1, logic 2.4, faults 22.0 (scripts/ci_cost.py). On 2 cores that CPU is
at least 333 minutes, past CI's hard limit of 120 (signoff/pending, ci_minutes). The dummy-load
bench's longer codes add about 23 single-core minutes to that.

## The sink-fed rings before: the CI run of 00fd7ed (SIGNOFF FAIL)

`.ci/run` on a clean clone of commit 00fd7ed (the sink-fed twin rings, with an empty HOME and only
../shared beside it, 2026-12-21; per-corner figures from each bench's `command.log` and
`post.log`). Every figure is from the **schematic** except those marked **model** and **RTL**;
none is from an extracted layout. It ended **SIGNOFF FAIL**: the loop bench's replica did not
hold lock at tt and ff, and the model's main ring does not agree with the transistors' on REF's
step at tt and ss (below). These rows were met before and are not on the pending list: the
failures stand as failures. The causes found after the run: the loop bench closed its loop on a
PFD that paired every REF edge with the FB edge before it (failure note 121; the bench's PFD
start is changed after this run and checked in 110 ns reruns only), and the model's main ring
answers the step a cycle earlier than the sink-fed transistor ring (failure note 124, not yet
fixed).

| row (specification or project) | limit | tt_025C_1v80 | ss_105C_1v71 | ff_n40C_1v89 | status in this run |
|---|---|---|---|---|---|
| lock_typical_main / lock_main: main ring I, p-p over 50 REF cycles | at most 5 deg | 2.84 | 0.05 | 0.66 | met |
| lock_typical_replica / lock_replica: divided replica, p-p | at most 5 deg | **37.2** | 1.74 | **9.64** | **failed at tt and ff** (the loop closed on a PFD paired one edge late: cycle slips, then the slow tail in the hold window; failure note 121) |
| ref_spur | at most -30 dBc | -53.1 | -56.7 (edge-time floor) | -53.5 (edge-time floor) | met |
| power, 800 MHz | at most 20 mW | 6.13 | (5.84) | (6.31) | met |
| band_low (-40/25/105 C) | at most 640 MHz | 234.5-261.2 | 158.9-188.6 | 344.8-376.0 | met |
| band_high (-40/25/105 C) | at least 800 MHz | 1268.5-1465.2 | 928.9-1122.7 | 1722.4-1907.6 | met |
| band_overlap (-40/25/105 C) | at least 3 % | 12.7 | 7.8 | 17.4 | met |
| main_free_run: main ring against 8 x REF after its trim, injection off (rings bench) | at most 1.5 % | 0.103 | 0.079 | 0.009 | met |
| main_free_run_mismatch (10 samples at tt) | at most 1.5 % | worst 0.123 (untrimmed -1.245 to +0.825 %, sigma 0.72 %) | | | met |
| duty_cycle | at most 3 % | 0.18 | 0.50 | 0.33 | met |
| duty_cycle_mismatch (10 samples) | at most 3 % | worst 1.73 | | | met |
| model_agreement: REF step, main ring I (model against schematic) | at most 20 % | **38.3** | **55.2** | 15.0 | **failed at tt and ss** (failure note 124) |
| loop_bandwidth / _640 (loopgain bench) | 1.4 to 2.6 MHz | 2.53 / 1.98 | 2.18 / 1.97 | 2.21 / 1.74 | met |
| loop_phase_margin / _640 | at least 50 deg | 56.8 / 56.8 | 56.3 / 56.8 | 55.9 / 53.3 | met |
| band_order (bands bench) | at least 0.5 % | 4.19 | 4.28 | 4.04 | met |
| dummy_load | at most 0.1 % | 0.0041 | 0.0004 | 0.087 | met |
| dummy_load_mismatch_800 / _640 (mean of 10 samples) | within +/-0.1 % | -0.003 / -0.010 | | | met |
| logic_bench / logic_reset (RTL) | 0 / 0 | 0 / 0 | | | met |
| injection_range_low / _high at 800 MHz (stretch; model bench's search) | printed | 0.875 / 1.25 % | 0.875 / 1.00 % | 0.75 / 1.25 % | printed |
| relock from standby / cold lock (model) | at most 2 us / printed | 1.38 / 6.19 | 1.38 / 6.55 | 1.37 / 6.31 | met / printed |

The rings bench's trim figures and its ten samples are in docs/ring.md. The fault stage ended
ERROR: cpb_diode_doubled and inj_en_before_lock were caught, and band_bits_swapped's patch did not
build (it swapped a label into a name that no device drives). The patch is rewritten after the
run: on a patched copy `make netlists` builds, and `signoff sim` of the bands bench at tt_025C_1v80
reads band_order -51.0 % (at least 0.5): caught. The whole fault stage is not rerun. Cost of this run: 85.5 minutes on 8 cores and 565.7
single-core CPU minutes (GNU time of `make test`): loop 198.4, model 98.5, tuning 65.4, buffers
65.5, rings 65.3, dummyload 30.8, loopgain 21.1, bands 3.0, logic 2.7, faults 17.6 (the spec
stage 78.3 minutes; scripts/ci_cost.py). On 2 cores that CPU is at least 283 minutes, past CI's
hard limit of 120 (signoff/pending, ci_minutes). No `.ci/run` has been made of the commits after
00fd7ed (the PFD start, the fault patch, documents).

## The starved rings before: the CI run of bb352fd

One run made these figures: `signoff run signoff/ugari.toml`, run by `.ci/run` on a clean
clone of commit bb352fd with an empty HOME and only ../shared beside it, 2026-12-20 (its
`build/signoff/ugari/spec/table.md`; per-corner figures from each bench's `command.log`).
Every figure is from the **schematic** (transistor-level ngspice runs of the xschem cells with
junction areas and estimated wire loads), except those marked **model** (the behavioural loop
of `model/`, with parameters measured on the schematic at the same corner) and **RTL** (the
logic in Icarus). None is from an extracted layout: the rings are drawn (`layout/`, below) but
not yet put back into the loop. That `.ci/run` took 51.4 minutes on 8 cores and 380.4
single-core CPU minutes (GNU time of `make test`, every process it waited for; the aim is 30
minutes on 8 cores, the hard limit 120) and ended **SIGNOFF OPEN**: every row that failed is on
`signoff/pending` (spec stage OPEN, 23 of 32 items passed, 2792 s: the nine rows whose benches are not built),
and the three faults were caught (246 s). The lock check passed.
`.ci/run` was run once more, on a clean clone of f50c5a3 (the same circuits and benches; one
`print_figures` for the figure lines of the measurement code): exit 0, SIGNOFF OPEN, the same
figures at every row, 51.7 minutes on 8 cores (make test) and 382.1 single-core CPU minutes.

| row (specification) | limit | tt_025C_1v80 | ss_105C_1v71 | ff_n40C_1v89 | status |
|---|---|---|---|---|---|
| lock_typical_main: main ring I phase, p-p over 50 REF cycles | at most 5 deg | 0.27 | | | met |
| lock_typical_replica: divided replica at the PFD, p-p | at most 5 deg | 3.12 | | | met |
| lock_main (every corner) | at most 5 deg | 0.27 | 0.16 | 0.14 | met |
| lock_replica (every corner) | at most 5 deg | 3.12 | 1.97 | 0.56 | met |
| ref_spur: largest spur at one REF offset (edge times) | at most -30 dBc | -57.7 | -50.5 | -50.5 | met |
| power, 800 MHz, 50 fF loads | at most 20 mW | 4.02 | (3.83, not judged) | (4.66, not judged) | met |
| band_low: lowest band's lowest frequency (-40/25/105 C) | at most 640 MHz | 357.9-373.2 | 183.7-251.8 | 506.4-575.8 | met |
| band_high: highest band's highest frequency (-40/25/105 C) | at least 800 MHz | 1556.0-1687.0 | 955.5-1250.8 | 2220.3-2271.2 | met |
| band_overlap: least overlap in 640-800 MHz (-40/25/105 C) | at least 3 % | 15.01 | 5.10 | 24.53 | met |
| duty_cycle: largest distance from 50 % of I, IB, Q, QB | at most 3 % | 0.34 | 0.13 | 0.25 | met |
| duty_cycle_mismatch (10 fixed-seed samples at tt) | at most 3 % | worst 1.88 (0.58-1.88, 10 samples) | | | met |
| relock from standby (model) | at most 2 us | 1.36 | 1.49 | 1.36 | met |
| cold_lock (stretch; model) | printed (at most 20 us) | 10.13 | 7.09 | 10.64 | printed |
| model_agreement: 90-degree REF step after the hold window of the loop bench's run, main ring I, largest difference of the responses (model and schematic) | at most 20 % | 8.1 | 13.4 | 9.8 | met |
| logic_bench: failed checks of the logic's bench (RTL) | 0 | 0 | | | met |
| logic_reset: outputs unknown after reset (Icarus, RTL) | 0 | 0 | | | met |
| loop_bandwidth / _640 (project rows: 2 MHz +/-30 %; loopgain bench, loop equations with parameters from transistors) | 1.4 to 2.6 MHz | 2.17 / 1.75 | 2.25 / 1.84 | 1.94 / 1.90 | met |
| loop_phase_margin / _640 (project rows; loopgain bench) | at least 50 deg | 56.8 / 56.9 | 54.8 / 56.4 | 56.1 / 55.9 | met |
| band_order (project row: least rise from one band code to the next at mid-range VCTRL; band-code bench) | at least 0.5 % | 2.44 | 2.66 | 2.17 | met |
| dummy_load (project row: ring frequency with ugari_bufdum on taps 1-3 against whole buffers, the worse of the bands nearest 800 and 640 MHz; dummy-load bench) | at most 0.1 % | 0.0075 | 0.0089 | 0.020 | met |
| dummy_load_mismatch_800 / _640 (project rows: the signed difference, mean of 10 samples at tt) | within +/-0.1 % | +0.066 / +0.017 | | | met |
| injection_range_low / _high at 800 MHz (project stretch rows, model bench's search; aim +/-2 %) | printed | 0.375 / 1.50 % | 0.375 / 1.50 % | 0.375 / 1.75 % | printed |

Against the named run before it (the CI run of 823d9ac): the five dummy buffers of ugari_core
are now ugari_bufdum, and the benches' one-ring decks carry it on the same taps (docs/clock_cells.md).
The ring's load is the same (within 0.02 % at every corner, row dummy_load), so the figures of
the band, duty, loop-gain, relock and cold-lock rows are the same within rounding or within
0.15 (duty's mismatch worst 2.01 before, 1.88 now), and the injection lock range is unchanged.
The tuning bench's band_overlap moved more: 15.17, 5.69 and 24.62 % before, 15.01, 5.10 and
24.53 % now, at -40 C at every corner. That deck reads each point 3 ns after its step, before
the ring and its loads have settled (failure note 68), and its taps 1 and 3 drove 50 fF through
whole buffers before. Power falls by the five dummies' drivers (4.35 to 4.02 mW at tt). The loop
run starts from nearly the same presets (replica start 62.9 against 61.2 degrees at tt), and
its lock figures moved: tt replica 2.15 before, 3.12 now (still settling through the hold
window: it moves 2.9 degrees over its first 25 cycles and 0.26 over its last 20),
ff replica 4.05 before, 0.56 now, main ring 0.36 / 0.16 / 0.91 before, 0.27 / 0.16 / 0.14
now; spur -53.8 / -50.8 / -55.3 before, -57.7 / -50.5 / -50.5 now (at tt and ff both spurs lie at or below the floor that the edge times resolve, which is the figure printed); model_agreement 7.5 / 13.7
/ 8.4 before, 8.1 / 13.4 / 9.8 % now.

Faults (patches applied to a copy; `fails` names the row that must catch them; signoff reruns that row alone at every corner on the copy): band_bits_swapped (the delay stage's band bits 0 and 3 crossed) caught by band_order on the band-code bench (the frequency falls from code 7 to code 8 by 55.4, 58.6 and 52.2 % at tt, ss and ff, against a least rise of 0.5 %); cpb_diode_doubled (the bias cell's charge-pump reference diode at mult 2, so that every pump unit mirrors about half) caught by loop_bandwidth on the loopgain bench (I_CP 8.25, 13.5 and 4.52 uA; bandwidth 1.08, 1.12 and 1.07 MHz at tt, ss and ff, under 1.4); inj_en_before_lock (INJ_EN decoded from the loop-closing states, RTL) caught by logic_bench (16 failed checks). The fault stage took 246 s: signoff gives each fault's rerun 8 / 3 = 2 cores (failure note 113).

**Cost** (scripts/ci_cost.py on the run's folders, printed by `.ci/run`: CPU minutes are
single-core minutes, each command bench's own count of itself and every ngspice run it waited
for, and ngspice's own statistics for the deck benches, buffers and dummyload; wall minutes
from the logs' times, the benches running side by side). Before: the CI run of 823d9ac (the
named run before this one, counted the same way) and the named run of ad2f7dd, whose CPU
time was not counted (its single-core figures are the estimate made from rates and bench
times on scratch runs of 95c4669).

| bench (runs) | single-core CPU minutes: ad2f7dd (estimate); 823d9ac; bb352fd | wall minutes of its longest run: ad2f7dd; 823d9ac; bb352fd |
|---|---|---|
| loop (3) | 115; 200.5 (58.4, 56.9, 85.1); **153.4** (46.3, 46.6, 60.4) | 73.8; 84.8; **44.0** |
| agreement (3) | 180; gone (the loop bench's step) | 46.0; -; - |
| model (3) | 118; 93.2; **76.9** | 26.5; 22.3; **22.1** |
| loopgain (3) | 35; 18.7; **12.8** | 10.4; 7.1; **7.0** |
| tuning (9) | 67; 69.6; **53.1** | -; 7.9; **10.7** |
| buffers (13) | 63; 85.9; **46.4** (ngspice's analysis time, an elapsed time: more than its CPU on a shared machine) | -; 11.1; **5.1** |
| dummyload (13, new) | -; -; **19.8** (the same kind of count) | -; -; **1.9** |
| bands (3) | -; 3.9; **2.1** | -; 2.7; **1.3** |
| logic (1) | -; 1.9; **1.6** | -; 2.3; **4.1** |
| faults: cpb_diode_doubled (loopgain x 3), band_bits_swapped (bands x 3), inj_en_before_lock (logic) | 105; 21.0; **13.7** (9.9, 1.8, 2.0) | 13.2; 6.5; **4.1** (the stage) |
| the whole `make test` (GNU time: every process waited for) | 650-700 (estimate); 466.3; **380.4** | 104.8; 92.0; **51.4** (the `.ci/run`; spec stage 46.5, fault stage 4.1) |

The benches' own counts add up to 379.8 minutes, 99.8 % of GNU time's whole-run figure. What
changed since 823d9ac:
- the dummy tap load ugari_bufdum in place of the five whole buffers that drive nothing, in
  ugari_core and on the same taps of the one-ring decks: the loop run costs 0.93, 0.92 and
  1.20 CPU seconds a nanosecond at tt, ss and ff against 1.26, 1.17 and 1.84 (failure note
  114), and the buffers, tuning and search decks less as well;
- priority: the loop bench's chain of runs (its tuning points, open-loop and lock-point runs,
  then its closed-loop run) keeps the default priority, and every other deck of the loop
  bench and every other command bench runs 10 nice steps lower (ugari_meas.spice). In the run
  of 823d9ac the ff chain took 18 minutes to reach its closed-loop run (thirty ngspice runs on
  8 cores), here 5.2 (4.2 at tt and ss), and its closed-loop run took 38.8 minutes of wall time
  for its 38.2 of CPU (failure note 117);
- the time-outs of the buffers and tuning benches are 30 minutes: in the CI run of 9b1d798
  two buffers runs passed their time-out of 15 (failure note 117).

The targets of this work were 330 single-core minutes and 60 minutes on 8 cores: the wall time
is met (51.4), the CPU is not (380.4; signoff/pending, ci_minutes). What sets the run's end is
still one run: the loop bench's closed-loop transistor run at ff_n40C_1v89 (1917 ns, 38.2 CPU
minutes, ngspice being single-threaded), then the fault stage. On 2 cores the run could not
take less than 190 minutes (its CPU minutes over two), over the hard limit of 120
(signoff/pending, ci_minutes).

The loop bench (benches/loop.py) measures the model's blocks at its corner (benches/model.py's
functions: tuning points, pump, filter, pulse, divider, injection lock range; each once, side by
side), takes its presets from the tuning points and its own runs (two open-loop runs of
ugari_core, the second at the corrected preset up to the time the loop closes, and a
lock-point run that places the main ring's two lock points against REF), and makes one
closed-loop transistor run: the lock run, then a reference phase step. Both rings are kicked
alike, so REF's placement sets both starting errors: the replica's start is chosen at 55 output
degrees or up to 180 more, so that the main ring starts 87 degrees past one of its two lock
points (near midway; failure note 66). The loop closes and injection starts together; the lock
run lasts the linear loop's settling time for the replica's start, to 1 degree, plus the
50-cycle hold window, from which the lock rows are read. Then every REF edge comes 90 output
degrees (312.5 ps) earlier and the run goes on 40 reference cycles; the model's same step runs
beside it.

| loop run (same run) | tt_025C_1v80 | ss_105C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| band found; K_VCO of the tuning points | 2; 335 MHz/V | 5; 196 MHz/V | 0; 648 MHz/V |
| VCTRL preset / held in the hold window | 0.9114 / 0.9107 V | 0.9616 / 0.9611 V | 0.9306 / 0.9302 V |
| main ring's lock point against REF (lock-point run) | 306.6 deg | 332.2 deg | 110.8 deg |
| replica start set; measured against its hold mean | 62.9; 82.6 deg | 109.5; 130.5 deg | 220.6; 228.1 deg |
| main start from the nearer lock point: aimed, measured | 87.0; 86.3 deg | 87.0; 88.4 deg | 85.7; 86.7 deg |
| replica / main within 2.5 deg of the hold mean from | 0.78 / 0.25 us | 0.82 / 0.26 us | 0.85 / 0.48 us |
| settling time given (model); REF's step at; run length | 0.75 us; 1.32 us; 1.72 us | 0.84 us; 1.41 us; 1.81 us | 0.95 us; 1.52 us; 1.92 us |
| bench: wall minutes (beside the other runs); single-core CPU minutes | 33.2; 46.3 | 32.8; 46.6 | 44.0; 60.4 |

- Every lock row is met at every corner: the replica wanders 0.6-3.1 degrees and the main
  ring 0.1-0.3 degrees in the hold window, from starts of 83-228 degrees (replica) and
  86-88 degrees from the nearer lock point (main).
- The reference spur is measured from the edge times of I (ugari_meas.spur): -50.5 dBc or
  below at every corner.
- ngspice's own statistics of the loop runs (`rusage all` in benches/loop.sp): 41.2, 41.2 and
  43.2 accepted time points a nanosecond at tt, ss and ff, 4.48, 4.24 and 5.42 Newton
  iterations an accepted point, 0.002, 0 and 3.8 rejected time points a nanosecond, and
  0.93, 0.92 and 1.20 single-core CPU seconds a nanosecond (the kernel's account of each run), against
  1.26, 1.17 and 1.84 with whole dummy buffers in the CI run of 823d9ac. Failure note 114 finds
  what made ff slower: the four outputs' edges into 50 fF (the rejected points, which stay: they
  are the specification's load) and the five dummy buffers' drivers (the extra iterations,
  gone with ugari_bufdum).

Model bench (benches/model.py: block parameters measured on the schematic at the corner, then
the behavioural loop with the logic through d_cosim; same run; all of its figures in
model/README.md) and loopgain bench (the same script's first three steps, for the loop's
rows; same run):

| figure | tt_025C_1v80 | ss_105C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| band; K_VCO at 800 MHz; I_CP (own pump deck) | 2; 335 MHz/V; 18.96 uA | 5; 196 MHz/V; 30.66 uA | 0; 648 MHz/V; 9.54 uA |
| band; K_VCO at 640 MHz; I_CP | 1; 394 MHz/V; 12.54 uA | 3; 237 MHz/V; 19.94 uA | 0; 632 MHz/V; 9.54 uA |
| loop bandwidth / phase margin at 800 MHz (loop equations) | 2.17 MHz / 56.8 deg | 2.25 MHz / 54.8 deg | 1.94 MHz / 56.1 deg |
| the same at 640 MHz | 1.75 MHz / 56.9 deg | 1.84 MHz / 56.4 deg | 1.90 MHz / 55.9 deg |
| pulse width / delay; divider delay | 155 / 187 ps; 281 ps | 202 / 244 ps; 370 ps | 123 / 148 ps; 220 ps |
| injection lock range used (low / high, 800 MHz) | 0.375 / 1.50 % | 0.375 / 1.50 % | 0.375 / 1.75 % |
| relock from standby / cold lock, worst of four runs (model) | 1.36 / 10.13 us | 1.49 / 7.09 us | 1.36 / 10.64 us |
| minutes, wall (CPU): loopgain; model bench | 6.9 (4.6); 22.0 (25.2) | 6.1 (4.5); 21.2 (24.7) | 5.4 (3.8); 21.8 (27.0) |

In that run the charge pump gave (1 + 0.75 BAND) units, with its output cascodes and switches
sized for three units, and the filter was 19.3 kohm (L 18.4 um), 14.6 pF and 1.40 pF
(docs/loopctl.md, failure notes 50 and 51; now 2 + 0.75 BAND units and 16.4 kohm, L 15.5 um):
every bandwidth lies within 1.75-2.25 MHz with at least 54.8 degrees. Relock from standby is
mostly the logic's wait: it enables injection 128 reference cycles (1.28 us) after standby ends.
The loop, model and loopgain benches take I_CP from the own pump deck, which read within 0.4 %
of the pump-gain bench (benches/cp_gain.sp) at every corner in the CI run of
5b72426.

Model against transistors (the loop bench; same run): the loop bench's block figures, its
transistor run's REF step of 90 output degrees earlier after the hold window, read for 40
reference cycles, and the model's same step from lock. The main ring's responses agree within
8.1, 13.4 and 9.8 % of the step at tt, ss and ff (the row's limit is 20 %); the divided
replica's within 6.5, 8.1 and 8.8 %. Which step and why: a REF step after the hold
window, not the phase error that the loop closes with (which would have cost no transistor time
more): that was tried, and the model's main ring either slipped a lock point where the closing
left both rings running fast, or was pulled far harder than the transistors' ring near its
unstable balance, 22.9 % at ss (failure note 116). The model pulls the main ring with two half
sines that meet at the lock point (model/ring_phase.va; failure note 111).

![Agreement at tt](img/agreement_tt.png)

Reference phase step of 135 output degrees at tt_025C_1v80 (the loop bench's run at tt in the CI
run of dec89bb, 20 reference cycles after the step; step_err_pct 6.57 %): the main ring's I phase and the divided
replica's phase per reference cycle, as a share of the step, on the schematic and in the model.

Injection lock range, in that run (the CI run of bb352fd): the model bench's search at 800 MHz
(benches/injection.py's search then: a free run of the main ring with its loads, then four lock
runs on each side, an eighth of a percent near 0; one lock-range run a corner since, failure
note 135) locks with REF x 8 up to 1.5 % above the free-running ring at tt
and ss and 1.75 % at ff, and 0.375 % below it at every corner, far from the +/-2 % aimed at
(failure note 13). At 640 MHz the injection
bench (`make injection`; both frequencies) gave 0.25 / 1.75 % at tt and 0.25 / 1.5 % at ss and
ff in the CI run of a41ddd9 (schematic), before the injection rows moved to the model bench.
In the loop the main ring free-runs at the replica's frequency (the two rings match on the
schematic), so it holds lock there; the drawn rings' matching decides it after layout.

![Lock transient at tt](img/lock_transient.png)

Lock transient at tt_025C_1v80 (schematic; the loop bench's run at tt in the CI run of dec89bb,
up to REF's step): VCTRL, the replica's phase at the PFD and the main ring's I phase per
reference cycle, against their hold-window means. The loop closes and injection starts at 58 ns,
the replica 20.4 degrees and the main ring 69.4 degrees from lock; the grey band is the 50-cycle
hold window.

![Tuning curves](img/tuning.png)

The band plan: every band's frequency at the two ends of the control range, VCTRL 0.4 and
1.4 V, at each corner at -40, 25 and 105 C (schematic; the nine tuning runs of the CI run of
dec89bb, each point read settled, failure note 141), drawn as a line between the two; grey:
640-800 MHz. The tuning bench reads only the ends; the curve inside a band is read by the model
and loop benches' five VCTRL points at the 800 MHz band (K_VCO 212 / 163 / 273 MHz/V at tt / ss
/ ff in the loop bench of that run).

The first steps of the drawn rings: the sink-fed delay stage ugari_delay, drawn by
`layout/ugari_rings.tcl` (`make layout`; layout/README.md) from its schematic's device list with
the kit's device generators, 19.96 x 13.02 um. In one run of `sh layout/check.sh` on commit
87fbf60 (extracted layout, capacitance only; no simulation): Magic's full DRC 0 errors, the
kit's KLayout deck 0 items, netgen LVS against build/ugari_delay.spice "Circuits match uniquely"
(12 devices, 7 nets, after dropping 4 shorted dummies); a tap (one stage's output and the next
stage's input) 13.43 fF effective, against the schematic's estimate of 14 fF and the 22 fF at
which the top band at ss, -40 C would fall under 800 MHz (failure note 160). The injection
switch ugari_injsw is drawn by the same script, 9.69 x 16.02 um (check.sh on commit 0c68994:
both DRCs 0, LVS unique match against build/ugari_injsw.spice, 4 devices and 6 nets): off, its
wires add 5.6 fF a terminal, so that stage 3's taps carry 19.06 / 19.02 fF of wire, 2.9 fF
short of that limit before the wires between the cells and to the tap buffer (failure note
163). The sinks with the trim and its decoder, the block of two rings and its extraction back
into the loop are not drawn yet (signoff/pending rings_layout).

![Delay stage layout](img/ugari_delay_layout.png)
