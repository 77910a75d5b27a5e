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

The charge pump's current follows the band code (0.75 + BAND units): in a current-starved
ring the frequency follows the total starve current, so K_VCO at a given frequency falls as the
band's share of that current rises, and a pump current that rises with the band holds the loop
gain, and so the bandwidth, close to constant over corners (docs/loopctl.md).

## Results

One run made these figures: `signoff run signoff/ugari.toml`, run by `.ci/run` on a clean
clone of commit 4616147 with an empty HOME, 2026-12-19 (its `build/signoff/ugari/spec/table.md`;
per-corner figures from each bench's `command.log` and `post.log`). Every figure is from the
**schematic** (transistor-level ngspice runs of the xschem cells with junction areas and
estimated wire loads), none from an extracted layout or from the model. That `.ci/run` took
88 minutes on 8 cores, over the 30 minutes aimed at: the loop bench at ff_n40C_1v89 ran to its
75-minute time-out (below), and the fault's nine tuning runs (13 minutes) came after it. It
ended SIGNOFF OPEN: everything that failed is on `signoff/pending`.

| row (specification) | limit | tt_025C_1v80 | ss_105C_1v71 | ff_n40C_1v89 | status |
|---|---|---|---|---|---|
| lock_typical_main: main ring I phase, p-p over 50 REF cycles | at most 5 deg | 0.83 | | | met |
| lock_typical_replica: divided replica at the PFD, p-p | at most 5 deg | 2.68 | | | met |
| lock_main (every corner) | at most 5 deg | 0.83 | 0.51 | not finished in 75 min | open |
| lock_replica (every corner) | at most 5 deg | 2.68 | 9.95 | not finished in 75 min | open |
| ref_spur: largest spur at one REF offset | at most -30 dBc | -53.2 | -48.3 | not finished in 75 min | open |
| power, 800 MHz, 50 fF loads | at most 20 mW | 4.34 | (3.83, not judged) | not finished | met |
| band_low: lowest band's lowest frequency (-40/25/105 C) | at most 640 MHz | 335-359 | 204-249 | 511-540 | met |
| band_high: highest band's highest frequency (-40/25/105 C) | at least 800 MHz | 1625-1754 | 998-1308 | 2299-2361 | met |
| band_overlap: least overlap in 640-800 MHz (-40/25/105 C) | at least 3 % | 17.2 | 6.25 | 25.6 | met |

The loop bench finds its own presets at each corner (benches/loop.py): a band search and a
VCTRL search on the replica ring, then an open-loop run of ugari_core that corrects the VCTRL
preset from the replica's own frequency. It then starts the replica 100 output degrees from
lock and runs for the linear loop's settling time plus the 50-cycle hold window.

| loop run (same run) | tt_025C_1v80 | ss_105C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| band found; K_VCO of the VCTRL search | 2; 359 MHz/V | 5; 206 MHz/V | 0 (its loop deck; K_VCO not printed) |
| VCTRL preset / held in the hold window | 0.8134 / 0.8119 V | 0.8006 / 0.7999 V | 0.9006 V (its loop deck) / not finished |
| replica start error at the first REF edge of the closed loop | 96.1 deg | 103.4 deg | not finished |
| main ring start error when injection is enabled (50 ns later) | 91.3 deg | 68.3 deg | not finished |
| replica / main within 2.5 deg of the hold mean from | 0.79 / 0.28 us | not within / 0.38 us | not finished |
| simulated time; minutes of the bench's command | 1.29 us; 44.7 | 1.51 us; 45.9 | 1.04 us; stopped at the 75-minute time-out |

- The starting error of 90 degrees or more is the replica's: the tristate PFD pulls it in from
  any phase. The main ring's error is at most 90 degrees from the nearer of its two lock points
  (failure note 66); it is kicked as the replica is, so it starts wherever that puts it (at tt,
  91 degrees from the lock point it reached, just past the middle between the two).
- At ss_105C_1v71 the replica is still settling in the hold window (9.95 degrees). The ring's
  K_VCO there is lower (206 against 359 MHz/V) and so is the pump's current, so the loop is
  slower than at tt, and `lock_replica` stays pending.
- One loop run at tt took 45 minutes beside the other runs of CI. An earlier version of the
  bench (1.28 us simulated), run outside signoff with two or three other ngspice runs on the
  machine, took 23 minutes (failure note 60). Both are over the 15 minutes aimed at: at the
  whole loop's measured speed, a start of 90 degrees or more, its settling and a 50-cycle hold
  do not fit them.
- At ff_n40C_1v89 the loop run (1.04 us) did not finish within the bench's 75 minutes: ngspice
  needs about three times as many iterations a step there, from the buffers' first latch
  (failure note 69), and for its first 20 minutes it shared the 8 cores with the two other
  corners and the nine tuning runs. `lock_main`, `lock_replica` and `ref_spur` stay pending.
- Every other row of the specification stands in `signoff/pending`.

![Lock transient at tt](docs/img/lock_transient.png)

Lock transient at tt_025C_1v80 (schematic; the loop run of the results above): VCTRL, the
replica's phase at the PFD and the main ring's I phase per reference cycle, against their
hold-window means. The loop closes at 46 ns and injection starts at 96 ns; the grey band is
the 50-cycle hold window.

![Tuning curves](docs/img/tuning.png)

Tuning of every band at each corner, at -40, 25 and 105 C (schematic; the nine tuning runs of
the same `signoff run`). The points inside each band are read before the ring has fully
settled, which flattens the curves between 0.4 and 0.6 V (failure note 68); the judged
figures are close. `make plots` redraws both from the latest
runs.

## Set-up and use

Two commands set up and run everything on a fresh machine of this kind (the EDA tools, the
kit and `signoff` come with it):

    make deps loop      # the main job: netlists, the whole loop at typical, the lock plot
    make deps test      # the tests: pytest on the measurement code, then `signoff run` whole

`.ci/run` installs what the project uses (apt: make, patch; pip: scipy, matplotlib, pytest) and
then runs `make deps test`. Other targets: `make netlists` (xschem leaf cells into `build/`),
`make tuning`, `make lint` and `make logic` (the logic: lint, then its bench through signoff),
`make model` (the loop design), `make loopdesign` (the filter from measured tuning and pump
gain), `make plots`, `make clean`.

The project needs `signoff`, the sign-off command of this machine: it judges every row of the
specification on the project's benches. Its last line is the verdict, and only **SIGNOFF PASS**
is signed off; SIGNOFF OPEN means that everything that failed is on the open list
`signoff/pending`, which CI prints.

## Pins and ports

`ugari_core`'s pins are those of the block list (docs/datasheet.md). Ports changed against the
block list, with their reasons:

| block | port | change | reason |
|---|---|---|---|
| `ugari_cp` | `BAND0..BAND3` | added after `CPB`, before the supplies | the pump's current follows the band code (0.75 + BAND units), so that the loop bandwidth holds over corners |
| `ugari_ctrl` | all | as the block list gives them; `reg_addr` 4 bits, `reg_wdata`/`reg_rdata` 8 bits | register map in `rtl/README.md` |

## Layout of the repository

| path | holds |
|---|---|
| `cells/` | leaf cells, hand-written xschem schematics (`make netlists` writes `build/NAME.spice`) |
| `spice/` | the levels above: `ugari_ring`, `ugari_rings`, `ugari_core` (hand-written SPICE) |
| `benches/` | ngspice benches: `tuning.sp`; `loop.sp` and `loop_search.sp` (run by `loop.py`); `injection.sp` (run by `injection.py`); `buffers.sp`; `cp_gain.sp`; `model.py` (the model bench); `logic.py` (the logic bench); `ring_startup.sp` |
| `rtl/` | the logic `ugari_ctrl` (SystemVerilog, one module a file) and its benches in `rtl/tb/` |
| `ugari_meas/` | measurement code of the benches (Python), tested in `tests/` |
| `model/` | the behavioural loop (ngspice, Verilog-A rings, the logic through d_cosim), its runner, and the loop-filter design script |
| `signoff/` | `ugari.limits.toml` and `rings.limits.toml` (the specification's locked rows, unchanged; the second is included once the rings are drawn), `ugari.toml`, `pending` |
| `docs/` | datasheet, block notes, design-failure notes (`docs/failures/`), plots (`docs/img/`) |

## Package substitutions

None: numpy, scipy, matplotlib and pytest are all served.
