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
clone of commit 76d9d7b with an empty HOME, 2026-12-19 (its `build/signoff/ugari/spec/table.md`;
per-corner figures from each bench's `command.log` and `post.log`). Every figure is from the
**schematic** (transistor-level ngspice runs of the xschem cells with junction areas and
estimated wire loads), except those marked **model** (the behavioural loop of `model/`, with
parameters measured on the schematic at the same corner) and **RTL** (the logic in Icarus).
None is from an extracted layout: no block is drawn yet. That `.ci/run` took 79.7 minutes on 8
cores (the aim is 30) and ended SIGNOFF OPEN: everything that failed is on `signoff/pending`.

| row (specification) | limit | tt_025C_1v80 | ss_105C_1v71 | ff_n40C_1v89 | status |
|---|---|---|---|---|---|
| lock_typical_main: main ring I phase, p-p over 50 REF cycles | at most 5 deg | 0.97 | | | met |
| lock_typical_replica: divided replica at the PFD, p-p | at most 5 deg | 3.06 | | | met |
| lock_main (every corner) | at most 5 deg | 0.97 | 0.18 | 1.03 | met |
| lock_replica (every corner) | at most 5 deg | 3.06 | 4.49 | 13.1 | open (ff) |
| ref_spur: largest spur at one REF offset (edge times) | at most -30 dBc | -54.6 (floor) | -50.7 | -54.0 (floor) | met |
| power, 800 MHz, 50 fF loads | at most 20 mW | 4.36 | (4.12, not judged) | (5.08, not judged) | met |
| band_low: lowest band's lowest frequency (-40/25/105 C) | at most 640 MHz | 357.6-373.3 | 186.0-251.1 | 506.3-575.8 | met |
| band_high: highest band's highest frequency (-40/25/105 C) | at least 800 MHz | 1556.6-1687.1 | 958.9-1250.9 | 2223.2-2276.5 | met |
| band_overlap: least overlap in 640-800 MHz (-40/25/105 C) | at least 3 % | 15.07 | 4.56 | 24.43 | met |
| duty_cycle: largest distance from 50 % of I, IB, Q, QB | at most 3 % | 0.36 | 0.14 | 0.24 | met |
| duty_cycle_mismatch (10 fixed-seed samples at tt) | at most 3 % | worst 2.13 (0.56-2.13) | | | met |
| relock from standby (model) | at most 2 us | not printed | not printed | not printed | open |
| logic_bench: failed checks of the logic's bench (RTL) | 0 | 0 | | | met |
| logic_reset: outputs unknown after reset (Icarus, RTL) | 0 | 0 | | | met |
| injection_range_low / _high (project stretch rows; aim +/-2 %) | printed | 0 / 1 % | 0 / 1 % | 0 / 1 % | printed |

The loop bench finds its presets in its own runs at each corner (benches/loop.py): a band and
VCTRL search on one ring, two open-loop runs of ugari_core (the second at the corrected
preset, up to the time the loop closes) and a lock-point run (the ring injection-locked at the
preset, which places the main ring's two lock points against REF). Both rings are kicked
alike, so REF's placement sets both starting errors: the replica's start is chosen at 55
output degrees or up to 180 more, so that the main ring starts 87 degrees past one of its two
lock points (near midway; failure note 66). The loop closes and injection starts together.

| loop run (same run) | tt_025C_1v80 | ss_105C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| band found; K_VCO of the VCTRL search | 2; 336 MHz/V | 5; 196 MHz/V | 0; 653 MHz/V |
| VCTRL preset / held in the hold window | 0.9114 / 0.9106 V | 0.9613 / 0.9607 V | 0.9305 / 0.9302 V |
| main ring's lock point against REF (lock-point run) | 305.8 deg | 332.3 deg | 110.8 deg |
| replica start set; measured against its hold mean | 61.3; 78.8 deg | 109.6; 129.4 deg | 219.3; 240.5 deg |
| main start from the nearer lock point: aimed, measured | 87; 86.4 deg | 87; 88.5 deg | 85.7; 88.2 deg |
| replica / main within 2.5 deg of the hold mean from | 0.55 / 0.25 us | 0.62 / 0.36 us | not within / 0.82 us |
| settling time given (model); simulated time | 0.49 us; 1.05 us | 0.53 us; 1.09 us | 1.1 us (cap); 1.66 us |
| minutes of the bench's command | 31.5 | 29.9 | 68.5 |

- The main ring starts 86-88 degrees from the nearer of its two lock points at every corner,
  as aimed, and locks within 0.25 us (tt) to 0.82 us (ff); its wander in the hold window is
  0.2-1.0 degrees.
- At ff_n40C_1v89 the replica had not settled in the hold window (13.1 degrees). Its
  start was 219 degrees (the start that puts the main ring midway), and the loop there runs at
  about 1.3 MHz and 47 degrees of margin (model bench, below): the VCTRL search's K_VCO at band
  0 (653 MHz/V) is about half the figure the band-weighted pump was sized with, and band 0 gets
  the pump's least current. `lock_replica` stays pending.
- The reference spur is measured from the edge times of I (ugari_meas.spur). At tt and ff both
  spurs lie below what the edge times resolve, and the figure printed is that floor.
- One loop bench took 31.5 and 29.9 minutes at tt and ss and 68.5 at ff in this run (20-21 at tt
  and ss, 54 at ff, in an earlier `signoff sim` of the same commit's bench), over the 15 minutes aimed at
  (failure note 60 gives ngspice's statistics: about 42 time points and 4.5-4.9 Newton
  iterations a nanosecond, three quarters of the time in the devices).

Model bench (benches/model.py: block parameters measured on the schematic at the corner, then
the behavioural loop with the logic through d_cosim; same run):

| figure | tt_025C_1v80 | ss_105C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| band; K_VCO at 800 MHz; I_CP | 2; 335 MHz/V; 22.6 uA | 5; 196 MHz/V; 37.6 uA | 0; 647 MHz/V; 6.59 uA |
| loop bandwidth / phase margin at 800 MHz (model) | 2.20 MHz / 52.9 deg | 2.31 MHz / 50.6 deg | 1.29 MHz / 47.0 deg |
| the same at 640 MHz (model) | 2.51 MHz / 52.2 deg | 2.67 MHz / 48.7 deg | 1.26 MHz / 46.6 deg |
| pulse width / delay; divider delay | 155 / 187 ps; 281 ps | 202 / 244 ps; 370 ps | 123 / 148 ps; 220 ps |
| injection lock range used (low / high) | 0 / 1 % | 0 / 1 % | 0 / 1 % |
| replica alone: relock / cold lock, worst of the model's runs (model) | 1.06 / 9.17 us | 1.35 / 5.78 us | 1.89 / 10.40 us |

The model bench prints no `relock_us` or `cold_lock_us`: with the measured injection range,
empty below 8 x REF at the injection bench's resolution, the model's main ring has no lock
point when it free-runs even slightly fast, so its lock can't be judged (failure note 100); the
bench says so and exits non-zero. The loop's bandwidth is within 2 MHz +/-30 % with 48.7 to
52.9 degrees at tt and ss, and below both at ff (the pending row `loop_bandwidth`).

Injection bench (benches/injection.py; same run): the main ring locks with REF up to 1 % above
its free-running frequency / 8 and not 0.5 % below it, at 640 and 800 MHz, at every corner:
`inj_low_pct` = 0, `inj_high_pct` = 1, far from the +/-2 % aimed at (failure note 13). In the
loop the main ring free-runs at the replica's frequency (the two rings match on the
schematic), so it holds lock there; the drawn rings' matching decides it after layout.

![Lock transient at tt](docs/img/lock_transient.png)

Lock transient at tt_025C_1v80 (schematic; the loop run of the results above): VCTRL, the
replica's phase at the PFD and the main ring's I phase per reference cycle, against their
hold-window means. The loop closes and injection starts at 55 ns; the grey band is the
50-cycle hold window.

![Tuning curves](docs/img/tuning.png)

Tuning of every band at each corner, at -40, 25 and 105 C (schematic; the nine tuning runs of
the same `signoff run`). The points inside each band are read before the ring has fully
settled, which flattens the curves between 0.4 and 0.6 V (failure note 68); the judged
figures are close. `make plots` redraws both from the latest runs.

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
