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

RESULTS_TABLE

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
| `benches/` | ngspice benches: `tuning.sp`, `loop.sp` (run by `loop.py`), `ring_startup.sp` |
| `ugari_meas/` | measurement code of the benches (Python), tested in `tests/` |
| `model/` | the behavioural loop (ngspice) and the loop-filter design script |
| `signoff/` | `ugari.limits.toml` (the specification's locked rows, unchanged), `ugari.toml`, `pending` |
| `docs/` | datasheet, block notes, design-failure notes (`docs/failures/`), plots (`docs/img/`) |

## Package substitutions

None: numpy, scipy, matplotlib and pytest are all served.
