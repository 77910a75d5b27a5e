# Ugari: shared receive-clock PLL on SKY130

Ugari is the shared receive-clock PLL of a four-lane 3.2 Gb/s quarter-rate serial receiver on
SKY130. It gives I, Q, IB and QB at 640 to 800 MHz, four sampling edges a period, each into a
50 fF distribution load, from an 80 to 100 MHz reference, on a 1.8 V supply (+/-5 %) over -40
to 105 C.

It is an injection-locked charge-pump PLL with a replica ring. A tristate PFD, a charge pump and
a passive second-order loop filter lock a replica four-stage differential current-starved ring to
8 x the reference with a 2 MHz loop bandwidth. The same control voltage and band code drive a
matched main ring that sits outside the tracking loop: at each rising reference edge a pulse
switch shorts one of its stages, pulling its phase to the reference (injection locking). The
loop sets the frequency; the injection removes the main ring's accumulated phase error at every
reference edge.

```
            +------------------------------- replica loop --------------------------------+
 REF --+--> ugari_pfd --UP/DN--> ugari_cp --> ugari_lf --VCTRL--> ugari_bias --bias--+    |
       |      ^                                  ^ LF_PRE                            |    |
       |      |                                                                      v    |
       |      +--FB-- ugari_div8 (TSPC /8) <-- ugari_buf <-- replica ring: 4 x ugari_delay |
       |                                                     (dummy ugari_injsw, off)      |
       |                                    BAND[3:0] --------------+----------------------+
       |                                                            v
       +--> ugari_pulse --PULSE--> ugari_injsw on one stage of the main ring: 4 x ugari_delay
              ^ INJ_EN                                      |          |
                                                   ugari_buf (I, IB)  ugari_buf (Q, QB, Q trim)
                                                            |          |
                                                     I IB Q QB, 50 fF each, 640-800 MHz
 ugari_ctrl (SystemVerilog, rtl/): sequencer, counter band search with metastable-range
 detection, lock / loss of lock, injection enable, standby, registers (the quadrature
 integrator is not built yet); clocked by REF, counts FB in its own clock domain.
       REF, FB, standby, iq_out, register port --> ugari_ctrl --> EN, CP_EN, LF_PRE, INJ_EN,
                                                               BAND[3:0], QT[4:0], IQ_CLK, locked, cal_fail
```

Every tap pair of both rings carries the same load: a ugari_buf where its outputs are used
(main ring taps 0 and 2, replica tap 0), and ugari_bufdum, the buffer's input half, on the
other five (docs/clock_cells.md; the bench `dummyload` holds its ring frequency to a whole
buffer's).

The charge pump's current follows the band code (1 + 0.75 BAND units): in a current-starved
ring the frequency follows the total starve current, so K_VCO at a given frequency falls as the
band's share of that current rises, and a pump current that rises with the band holds the loop
gain, and so the bandwidth, close to constant over corners (docs/loopctl.md).

## Results

One run made these figures: `signoff run signoff/ugari.toml`, run by `.ci/run` on a clean
clone of commit 823d9ac with an empty HOME and only ../shared beside it, 2026-12-20 (its
`build/signoff/ugari/spec/table.md`; per-corner figures from each bench's `command.log`).
Every figure is from the **schematic** (transistor-level ngspice runs of the xschem cells with
junction areas and estimated wire loads), except those marked **model** (the behavioural loop
of `model/`, with parameters measured on the schematic at the same corner) and **RTL** (the
logic in Icarus). None is from an extracted layout: the rings are drawn (`layout/`, below) but
not yet put back into the loop. That `.ci/run` took 92.0 minutes on 8 cores and 466.3
single-core CPU minutes (GNU time of `make test`, every process it waited for; the aim is 30
minutes on 8 cores, the hard limit 120) and ended **SIGNOFF OPEN**: every row that failed is on
`signoff/pending` (spec stage OPEN, 20 of 29 items passed, 5086 s: the nine rows whose benches are not built),
and the three faults were caught (388 s). The lock check passed.

| row (specification) | limit | tt_025C_1v80 | ss_105C_1v71 | ff_n40C_1v89 | status |
|---|---|---|---|---|---|
| lock_typical_main: main ring I phase, p-p over 50 REF cycles | at most 5 deg | 0.36 | | | met |
| lock_typical_replica: divided replica at the PFD, p-p | at most 5 deg | 2.15 | | | met |
| lock_main (every corner) | at most 5 deg | 0.36 | 0.16 | 0.91 | met |
| lock_replica (every corner) | at most 5 deg | 2.15 | 1.88 | 4.05 | met |
| ref_spur: largest spur at one REF offset (edge times) | at most -30 dBc | -53.8 | -50.8 | -55.3 | met |
| power, 800 MHz, 50 fF loads | at most 20 mW | 4.35 | (4.11, not judged) | (5.08, not judged) | met |
| band_low: lowest band's lowest frequency (-40/25/105 C) | at most 640 MHz | 358.0-372.9 | 173.6-253.5 | 506.2-575.8 | met |
| band_high: highest band's highest frequency (-40/25/105 C) | at least 800 MHz | 1556.6-1687.0 | 957.5-1250.9 | 2223.3-2276.6 | met |
| band_overlap: least overlap in 640-800 MHz (-40/25/105 C) | at least 3 % | 15.17 | 5.69 | 24.62 | met |
| duty_cycle: largest distance from 50 % of I, IB, Q, QB | at most 3 % | 0.36 | 0.14 | 0.24 | met |
| duty_cycle_mismatch (10 fixed-seed samples at tt) | at most 3 % | worst 2.01 (0.58-2.01, 10 samples) | | | met |
| relock from standby (model) | at most 2 us | 1.36 | 1.50 | 1.36 | met |
| cold_lock (stretch; model) | printed (at most 20 us) | 10.13 | 7.09 | 10.64 | printed |
| model_agreement: 90-degree REF step after the hold window of the loop bench's run, main ring I, largest difference of the responses (model and schematic) | at most 20 % | 7.5 | 13.7 | 8.4 | met |
| logic_bench: failed checks of the logic's bench (RTL) | 0 | 0 | | | met |
| logic_reset: outputs unknown after reset (Icarus, RTL) | 0 | 0 | | | met |
| loop_bandwidth / _640 (project rows: 2 MHz +/-30 %; loopgain bench, loop equations with parameters from transistors) | 1.4 to 2.6 MHz | 2.18 / 1.75 | 2.25 / 1.84 | 1.94 / 1.90 | met |
| loop_phase_margin / _640 (project rows; loopgain bench) | at least 50 deg | 56.8 / 56.9 | 54.7 / 56.4 | 56.1 / 55.9 | met |
| band_order (project row: least rise from one band code to the next at mid-range VCTRL; band-code bench) | at least 0.5 % | 2.44 | 2.66 | 2.21 | met |
| injection_range_low / _high at 800 MHz (project stretch rows, model bench's search; aim +/-2 %) | printed | 0.375 / 1.50 % | 0.375 / 1.50 % | 0.375 / 1.75 % | printed |

Against the named run of ad2f7dd: the figures of tt and ss are the same within 0.02 (tt's
lock, spur and power to the last digit shown; ss's replica 1.86 before, 1.88 now), and so are
the band, duty, relock and cold-lock figures at every corner. At ff_n40C_1v89 the lock run
moved: replica 3.52 before, now 4.05 degrees, main ring 1.03 now 0.91, spur -57.1 now -55.3
dBc. Its presets now come from the model bench's tuning points (VCTRL points of 24 ns, where
the loop bench had searched with 16 ns: K_VCO 647 against 653 MHz/V, replica start measured
228.0 against 227.4 degrees), and at ff the replica is still settling in the hold window, so
its peak-to-peak follows small changes of the start; 4.05 is within the limit of 5, with less
margin than before. model_agreement: 7.5, 13.7 and 8.4 % now against 7.5, 17.2 and 6.3 % (its
step now comes after the loop bench's hold window, read over 40 cycles instead of 60 and from
a loop that has held lock for 50 cycles, below). The loop rows' 640 MHz bandwidth is 1.75 and
1.84 MHz at tt and ss (1.74 and 1.83 before), with I_CP from the own pump deck in place of the
pump-gain bench (within 0.4 % of it).

Faults (patches applied to a copy; `fails` names the row that must catch them; signoff reruns
that row alone at every corner on the copy): band_bits_swapped (the delay stage's band bits 0 and 3 crossed) caught by band_order on the band-code bench (the frequency falls from code 7 to code 8 by 55.4, 58.6 and 52.3 % at tt, ss and ff, against a least rise of 0.5 %; 3.1 CPU minutes in all, where the tuning bench's nine runs took about 67); cpb_diode_doubled (the bias cell's charge-pump reference diode at mult 2, so that every pump unit mirrors about half) caught by loop_bandwidth on the loopgain bench (I_CP 8.25, 13.5 and 4.52 uA; bandwidth 1.08, 1.12 and 1.07 MHz at tt, ss and ff, under 1.4); inj_en_before_lock (INJ_EN decoded from the loop-closing states, RTL) caught by logic_bench (16 failed checks). The fault stage took 388 s: signoff gives each fault's rerun 8 / 3 = 2 cores (failure note 113).

**Cost** (scripts/ci_cost.py on the run's folders, printed by `.ci/run`: CPU minutes are
single-core minutes, each command bench's own count of itself and every ngspice run it waited
for, and ngspice's own statistics for the buffers deck; wall minutes from the logs' times, the
benches running side by side). Before: the named run of ad2f7dd, whose CPU time was not counted
(the single-core figures are the estimate made from rates and bench times on scratch runs of
95c4669).

| bench (runs) | single-core CPU minutes, before (estimate) | after (counted) | wall minutes of its longest run, before | after |
|---|---|---|---|---|
| loop (3) | 115 | 200.5 (58.4, 56.9, 85.1) | 73.8 | 84.8 |
| agreement (3) | 180 | gone: the loop bench's step | 46.0 | - |
| model (3) | 118 | 93.2 | 26.5 | 22.3 |
| loopgain (3) | 35 | 18.7 | 10.4 | 7.1 |
| tuning (9) | 67 | 69.6 | | 7.9 |
| buffers (13) | 63 | 85.9 (ngspice's analysis time, an elapsed time: more than its CPU on the shared machine) | | 11.1 |
| bands (3) | - | 3.9 | - | 2.7 |
| logic (1) | | 1.9 | | 2.3 |
| faults: cpb_diode_doubled (loopgain x 3), band_bits_swapped (tuning x 9, now bands x 3), inj_en_before_lock (logic) | 105 | 21.0 (15.4, 3.1, 2.5) | 13.2 (the stage) | 6.5 (the stage) |
| the whole `make test` (GNU time: every process waited for) | not counted (650-700 estimated) | **466.3** | 104.8 (the `.ci/run`) | **92.0** (the `.ci/run`; spec stage 84.8, fault stage 6.5) |

The benches' own counts add up to 494.7 minutes, 6 % over GNU time's whole-run figure: the
buffers deck's count is ngspice's analysis time, which reads elapsed time (the loop run at tt
read 2702 s of analysis against 2154 s of CPU by the kernel's account). The targets of this
change were 330 single-core minutes and 60 minutes on 8 cores: neither is met (466.3 and 92.0;
signoff/pending, ci_minutes).

What sets the run's end is one run: the loop bench's closed-loop transistor run at
ff_n40C_1v89 (1917 ns, ngspice being single-threaded), which ran alone on the machine for
its last 24 minutes while the fault stage waited for the spec stage to end. On 2 cores the
run could not take less than 233 minutes (its CPU minutes over two), over the hard limit of
120 (signoff/pending, ci_minutes).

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
| band found; K_VCO of the tuning points | 2; 335 MHz/V | 5; 196 MHz/V | 0; 647 MHz/V |
| VCTRL preset / held in the hold window | 0.9114 / 0.9106 V | 0.9613 / 0.9608 V | 0.9305 / 0.9301 V |
| main ring's lock point against REF (lock-point run) | 305.8 deg | 332.3 deg | 110.8 deg |
| replica start set; measured against its hold mean | 61.2; 82.6 deg | 109.6; 130.4 deg | 219.2; 228.0 deg |
| main start from the nearer lock point: aimed, measured | 87.0; 86.7 deg | 87.0; 88.4 deg | 85.7; 87.0 deg |
| replica / main within 2.5 deg of the hold mean from | 0.66 / 0.25 us | 0.81 / 0.26 us | 0.76 / 0.33 us |
| settling time given (model); REF's step at; run length | 0.75 us; 1.31 us; 1.71 us | 0.84 us; 1.41 us; 1.81 us | 0.95 us; 1.52 us; 1.92 us |
| bench: wall minutes (beside the other runs); single-core CPU minutes | 60.3; 58.4 | 59.3; 56.9 | 84.7; 85.1 |

- Every lock row is met at every corner: the replica wanders 1.9-4.0 degrees and the main
  ring 0.2-0.9 degrees in the hold window, from starts of 83-228 degrees (replica) and
  87-88 degrees from the nearer lock point (main).
- The reference spur is measured from the edge times of I (ugari_meas.spur): -50.8 dBc or
  below at every corner.
- ngspice's own statistics of the loop runs (`rusage all` in benches/loop.sp): 41.4, 41.2 and 44.5 accepted time points a nanosecond at tt, ss and ff, 4.91, 4.47 and 6.52 Newton iterations a point, 0.16, 0.01 and 6.6 rejected time points a nanosecond, and 1.26, 1.17 and 1.84 single-core CPU seconds a nanosecond (the kernel's account of each run): ff costs 1.46 times tt a nanosecond. Failure note 114 finds what makes ff slower: the four outputs' edges into 50 fF (the rejected points) and the five dummy buffers' drivers (the extra iterations).

Model bench (benches/model.py: block parameters measured on the schematic at the corner, then
the behavioural loop with the logic through d_cosim; same run; all of its figures in
model/README.md) and loopgain bench (the same script's first three steps, for the loop's
rows; same run):

| figure | tt_025C_1v80 | ss_105C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| band; K_VCO at 800 MHz; I_CP (own pump deck) | 2; 335 MHz/V; 18.96 uA | 5; 196 MHz/V; 30.66 uA | 0; 647 MHz/V; 9.54 uA |
| band; K_VCO at 640 MHz; I_CP | 1; 394 MHz/V; 12.54 uA | 3; 237 MHz/V; 19.94 uA | 0; 632 MHz/V; 9.54 uA |
| loop bandwidth / phase margin at 800 MHz (loop equations) | 2.18 MHz / 56.8 deg | 2.25 MHz / 54.7 deg | 1.94 MHz / 56.1 deg |
| the same at 640 MHz | 1.75 MHz / 56.9 deg | 1.84 MHz / 56.4 deg | 1.90 MHz / 55.9 deg |
| pulse width / delay; divider delay | 155 / 187 ps; 281 ps | 202 / 244 ps; 370 ps | 123 / 148 ps; 220 ps |
| injection lock range used (low / high, 800 MHz) | 0.375 / 1.50 % | 0.375 / 1.50 % | 0.375 / 1.75 % |
| relock from standby / cold lock, worst of four runs (model) | 1.36 / 10.13 us | 1.50 / 7.09 us | 1.36 / 10.64 us |
| minutes, wall (CPU): loopgain; model bench | 5.9 (6.4); 19.1 (29.1) | 5.6 (5.9); 17.8 (28.8) | 7.0 (6.5); 22.3 (35.3) |

The charge pump gives (1 + 0.75 BAND) units, with its output cascodes and switches sized for
three units, and the filter is 19.3 kohm, 14.6 pF and 1.40 pF (docs/loopctl.md, failure notes
50 and 51): every bandwidth lies within 1.75-2.25 MHz with at least 54.7 degrees. Relock from
standby is mostly the logic's wait: it enables injection 128 reference cycles (1.28 us) after
standby ends. The loop, model and loopgain benches take I_CP from the own pump deck, which read
within 0.4 % of the pump-gain bench (benches/cp_gain.sp) at every corner in the CI run of
5b72426.

Model against transistors (the loop bench; same run): the loop bench's block figures, its
transistor run's REF step of 90 output degrees earlier after the hold window, read for 40
reference cycles, and the model's same step from lock. The main ring's responses agree within
7.5, 13.7 and 8.4 % of the step at tt, ss and ff (the row's limit is 20 %); the divided
replica's within 7.2, 8.3 and 10.8 %. Which step and why: a REF step after the hold
window, not the phase error that the loop closes with (which would have cost no transistor time
more): that was tried, and the model's main ring either slipped a lock point where the closing
left both rings running fast, or was pulled far harder than the transistors' ring near its
unstable balance, 22.9 % at ss (failure note 116). The model pulls the main ring with two half
sines that meet at the lock point (model/ring_phase.va; failure note 111).

![Agreement at tt](docs/img/agreement_tt.png)

Reference phase step at tt_025C_1v80 (the loop bench of the same run): the main ring's I phase
and the divided replica's phase per reference cycle, as a share of the step, on the schematic
and in the model.

Injection lock range: the model bench's search at 800 MHz (benches/injection.py's search: a
free run of the main ring with its loads, then four lock runs on each side, an eighth of a
percent near 0; same run) locks with REF x 8 up to 1.5 % above the free-running ring at tt
and ss and 1.75 % at ff, and 0.375 % below it at every corner, far from the +/-2 % aimed at
(failure note 13). At 640 MHz the injection
bench (`make injection`; both frequencies) gave 0.25 / 1.75 % at tt and 0.25 / 1.5 % at ss and
ff in the CI run of a41ddd9 (schematic), before the injection rows moved to the model bench.
In the loop the main ring free-runs at the replica's frequency (the two rings match on the
schematic), so it holds lock there; the drawn rings' matching decides it after layout.

![Lock transient at tt](docs/img/lock_transient.png)

Lock transient at tt_025C_1v80 (schematic; the loop run of the results above, up to REF's
step): VCTRL, the replica's phase at the PFD and the main ring's I phase per reference cycle,
against their hold-window means. The loop closes and injection starts at 55 ns; the grey band
is the 50-cycle hold window.

![Tuning curves](docs/img/tuning.png)

Tuning of every band at each corner, at -40, 25 and 105 C (schematic; the nine tuning runs of
the same `signoff run`). The points inside each band are read before the ring has fully
settled, which flattens the curves between 0.4 and 0.6 V (failure note 68); the judged
figures are close. `make plots` redraws both from the latest runs.

The rings are drawn (`layout/ugari_rings.tcl`, `make layout`; layout/README.md): main and
replica ring side by side, stage beside twin stage, 119.0 x 123.3 um (14,674 um2). In one run
of `sh layout/check.sh` on the working tree of ad2f7dd (extracted layout): Magic's full DRC 0
errors, the kit's KLayout deck 0 items, netgen LVS against spice/ugari_rings.spice
"Circuits match uniquely" (328 devices, 141 nets, after dropping 40 shorted dummies); the tap
wires carry 20.7 to 39.2 fF, main and replica within 0.15 % (capacitance-only extraction of
a flattened copy). The extracted block is not yet simulated or put back into the loop.

![Rings layout](docs/img/ugari_rings_layout.png)

## Set-up and use

Two commands set up and run everything on a fresh machine of this kind (the EDA tools, the
kit and `signoff` come with it):

    make deps loop      # the main job: netlists, the whole loop at typical, the lock plot
    make deps test      # the tests: pytest on the measurement code, then `signoff run` whole

`.ci/run` installs what the project uses (apt: make, patch; pip: scipy, matplotlib, pytest) and
then runs `make deps test`. Other targets: `make netlists` (xschem leaf cells into `build/`),
`make tuning`, `make lint` and `make logic` (the logic: lint, then its bench through signoff),
`make injection` (the injection bench at 640 and 800 MHz at every corner, through `signoff sim`;
no row of `signoff run` names it), `make layout` (the drawn rings: draw, both DRCs, extraction,
LVS, tap capacitances, the picture), `make model` (the loop design), `make loopdesign` (the
filter from measured tuning and pump gain), `make plots`, `make clean`.

The project needs `signoff`, the sign-off command of this machine: it judges every row of the
specification on the project's benches. Its last line is the verdict, and only **SIGNOFF PASS**
is signed off; SIGNOFF OPEN means that everything that failed is on the open list
`signoff/pending`, which CI prints.

## Pins and ports

`ugari_core`'s pins are those of the block list (docs/datasheet.md). Ports changed against the
block list, with their reasons:

| block | port | change | reason |
|---|---|---|---|
| `ugari_cp` | `BAND0..BAND3` | added after `CPB`, before the supplies | the pump's current follows the band code (1 + 0.75 BAND units), so that the loop bandwidth holds over corners |
| `ugari_ctrl` | all | as the block list gives them; `reg_addr` 4 bits, `reg_wdata`/`reg_rdata` 8 bits | register map in `rtl/README.md` |

## Layout of the repository

| path | holds |
|---|---|
| `cells/` | leaf cells, hand-written xschem schematics (`make netlists` writes `build/NAME.spice`) |
| `spice/` | the levels above: `ugari_ring`, `ugari_rings`, `ugari_core` (hand-written SPICE) |
| `benches/` | ngspice benches: `tuning.sp` (run by `tuning.py` as four decks side by side); `loop.sp` and `loop_search.sp` (run by `loop.py`); `injection.sp` (run by `injection.py`); `buffers.sp`; `dummyload.sp` (the dummy tap load against whole buffers); `cp_gain.sp` (the pump-gain bench, for `make loopdesign`); `model.py` (the model, loopgain and band-code benches, and the block measurements of the loop bench); `logic.py` (the logic bench); `ring_startup.sp` |
| `layout/` | the drawn rings: `ugari_rings.tcl` (Magic Tcl), `check.sh` (DRC, extraction, LVS, tap capacitances), `render.py` (the picture), `README.md` (floorplan and results); everything they write goes to `build/layout/` |
| `rtl/` | the logic `ugari_ctrl` (SystemVerilog, one module a file) and its benches in `rtl/tb/` |
| `ugari_meas/` | measurement code of the benches (Python), tested in `tests/`; `ugari_meas.spice` runs every ngspice deck of the bench scripts |
| `scripts/` | the plots (`plot_tuning.py`, `plot_lock.py`) and the cost of a run (`ci_cost.py`: wall and single-core CPU minutes of each bench and fault from signoff's run folders, and of the whole run from GNU time; `.ci/run` prints it), tested in `tests/` |
| `model/` | the behavioural loop (ngspice, Verilog-A rings, the logic through d_cosim), its runner, and the loop-filter design script |
| `signoff/` | `ugari.limits.toml` and `rings.limits.toml` (the specification's locked rows, unchanged; the second is to be included by `rings.toml`, the drawn rings' configuration, not written yet), `ugari.toml`, `pending` |
| `docs/` | datasheet, block notes, design-failure notes (`docs/failures/`), plots (`docs/img/`) |

## Package substitutions

None: numpy, scipy, matplotlib and pytest are all served.
