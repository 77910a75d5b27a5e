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
 ugari_ctrl (SystemVerilog, not built yet): sequencer, band search, lock / loss of lock,
 injection enable, standby, registers, quadrature integrator; clocked by REF, counts FB.
```

## Results

Two runs made these figures; every figure is from the **schematic** (transistor-level
ngspice runs of the xschem cells with junction areas and estimated wire loads), none from an
extracted layout or from the model.

- Loop rows: `signoff run signoff/ugari.toml`, run by `.ci/run` on a clean clone of commit
  9b82106 with an empty HOME, 2026-12-19 (its `build/signoff/ugari/spec/table.md`; per-corner
  figures from each corner's `command.log`). In that run the tuning rows did not run (the cells
  were listed under `netlist`, and signoff asked for a `schematic` view; now `schematic`).
  With the `schematic` key, `signoff sim signoff/ugari.toml loop --corner tt_025C_1v80` gave
  the same tt figures (23.9 minutes); the whole `.ci/run` has not been run again since.
- Tuning rows: `signoff sim signoff/ugari.toml tuning --corner C` at each corner, 2026-12-18/19,
  with the same ring, bias and buffer netlists (`spec/table.md` of each).

| row (specification) | limit | tt_025C_1v80 | ss_105C_1v71 | ff_n40C_1v89 | status |
|---|---|---|---|---|---|
| lock_typical_main: main ring I phase, p-p over 50 REF cycles | at most 5 deg | 1.80 | | | met |
| lock_typical_replica: divided replica at the PFD, p-p | at most 5 deg | 3.13 | | | met |
| lock_main (every corner) | at most 5 deg | 1.80 | 0.52 | did not finish in 45 min | open |
| lock_replica (every corner) | at most 5 deg | 3.13 | 15.8 | did not finish in 45 min | open |
| ref_spur: largest spur at one REF offset | at most -30 dBc | -53.2 | -48.5 | did not finish in 45 min | open |
| power, 800 MHz, 50 fF loads | at most 20 mW | 4.34 | (3.83, not judged) | | met |
| band_low: lowest band's lowest frequency (-40/25/105 C) | at most 640 MHz | 335-359 | 204-249 | 511-540 | met |
| band_high: highest band's highest frequency (-40/25/105 C) | at least 800 MHz | 1628-1760 | 999-1310 | 2311-2366 | met |
| band_overlap: least overlap in 640-800 MHz (-40/25/105 C) | at least 3 % | 17.5 | 6.27 | 25.5 | met |

Loop run details (same run): the main ring started 35 degrees (tt) and 24 degrees (ss) from
its injection-locked phase when injection was enabled at 100 ns and was within 2.5 degrees of
it from 0.40 us (tt) and 0.31 us (ss); the replica started 13 and 11 degrees from lock, with
VCTRL preset at 0.811 V (tt) and 0.804 V (ss) against 0.812 V and 0.800 V held; each run took
21 and 19 minutes, over the 15 minutes aimed at (failure note 60). The bench aims at a
starting error of 90 degrees or more on the main ring, but the shorting switch gives the ring
two lock points half an output period apart, so 90 degrees is the most it can start from the
point it locks to, and these starts were short of it (failure note 66). Every other row of the
specification stands in `signoff/pending`.

![Lock transient at tt](docs/img/lock_transient.png)

Lock transient at tt_025C_1v80 (schematic; the loop run of the results above): VCTRL, the
replica's phase at the PFD and the main ring's I phase per reference cycle. Injection starts at
0.1 us; the grey band is the 50-cycle hold window.

![Tuning curves at tt](docs/img/tuning.png)

Tuning of every band at tt_025C_1v80, -40, 25 and 105 C (schematic; `signoff sim signoff/ugari.toml
tuning --corner tt_025C_1v80`, 2026-12-19). `make plots` redraws both from the latest runs.

## Set-up and use

Two commands set up and run everything on a fresh machine of this kind (the EDA tools, the
kit and `signoff` come with it):

    make deps loop      # the main job: netlists, the whole loop at typical, the lock plot
    make deps test      # the tests: pytest on the measurement code, then `signoff run` whole

`.ci/run` installs what the project uses (apt: make, patch; pip: scipy, matplotlib, pytest) and
then runs `make deps test`. Other targets: `make netlists` (xschem leaf cells into `build/`),
`make tuning`, `make model` (the behavioural loop design), `make plots`, `make clean`.

The project needs `signoff`, the sign-off command of this machine: it judges every row of the
specification on the project's benches. Its last line is the verdict, and only **SIGNOFF PASS**
is signed off; SIGNOFF OPEN means that everything that failed is on the open list
`signoff/pending`, which CI prints.

## Layout of the repository

| path | holds |
|---|---|
| `cells/` | leaf cells, hand-written xschem schematics (`make netlists` writes `build/NAME.spice`) |
| `spice/` | the levels above: `ugari_ring`, `ugari_rings`, `ugari_core` (hand-written SPICE) |
| `benches/` | ngspice benches: `tuning.sp`; `loop.sp` and `loop_search.sp` (run by `loop.py`); `ring_startup.sp` |
| `ugari_meas/` | measurement code of the benches (Python), tested in `tests/` |
| `model/` | the behavioural loop (ngspice) and the loop-filter design script |
| `signoff/` | `ugari.limits.toml` and `rings.limits.toml` (the specification's locked rows, unchanged; the second is included once the rings are drawn), `ugari.toml`, `pending` |
| `docs/` | datasheet, block notes, design-failure notes (`docs/failures/`), plots (`docs/img/`) |

## Package substitutions

None: numpy, scipy, matplotlib and pytest are all served.
