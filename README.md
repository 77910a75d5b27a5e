# Ugari: shared receive-clock PLL on SKY130

Ugari is the shared receive-clock PLL of a four-lane 3.2 Gb/s quarter-rate serial receiver on
SKY130: an injection-locked charge-pump PLL with a replica ring. It gives I, Q, IB and QB at
640 to 800 MHz, four sampling edges a period, each into a 50 fF distribution load, from an 80 to
100 MHz reference, on a 1.8 V supply (+/-5 %) over -40 to 105 C. A charge-pump loop locks a
replica ring to 8 x the reference; a matched main ring on the same control is injection-locked
to the reference at every rising edge and drives the outputs, and an on-chip quadrature
correction places their four rising edges. The eight-phase variant (Ugari8: eight edges at
800 MHz for 6.4 Gb/s) is not built yet: its locked rows (signoff/ugari8.limits.toml) have no
configuration, and no bench runs them.

The project needs `signoff`, the sign-off command of this machine: it judges every row of the
specification on the project's benches. Its last line is the verdict, and only **SIGNOFF PASS**
is signed off; SIGNOFF OPEN means that everything that failed is on the open list
`signoff/pending`, which CI prints.

## Block diagram

```
            +------------------------------- replica loop --------------------------------+
 REF --+--> ugari_pfd --UP/DN--> ugari_cp --> ugari_lf --VCTRL--> ugari_bias --VBNR--+    |
       |      ^                                  ^ LF_PRE                            |    |
       |      |                                                                      v    |
       |      +--FB-- ugari_div8 (TSPC /8) <-- ugari_buf <-- replica ring: 4 x ugari_delay |
       |                                              (dummy ugari_injsw, off; ugari_sink, |
       |                                               trim at code 64)                    |
       |                      BAND[3:0] --> ugari_bias (and the pump)   VBNR -------------+
       |                                                            v
       +--> ugari_pulse --PULSE--> ugari_injsw on one stage of the main ring: 4 x ugari_delay,
              ^ INJ_EN                    ugari_sink with trim MT[6:0] |     |          |
                                  MFB <-- ugari_div8 <-- ugari_buf (tap 1)  ugari_buf (I, IB)  ugari_buf (Q, QB)
                                       2 x ugari_qtrim on YA / YB (code 8) |          | ugari_qtrim on YB (QT[4:0]),
                                                                            |          | on YA (QBT[4:0])
                                                                     I IB Q QB, 50 fF each, 640-800 MHz
                                                                            |          |
                             IQ_OUT, IQB_OUT <-- 2 x ugari_cmp (IQ_CLK) <-- ugari_iqdet (the rising edges' spans)
 ugari_ctrl (SystemVerilog, rtl/): sequencer, counter band search with metastable-range
 detection, lock / loss of lock of both rings, the main ring's trim search, injection enable,
 a watchdog of REF, standby, registers, the two quadrature integrators (IQ_CLK, QT[4:0] from
 iq_out, QBT[4:0] from iqb_out, in lock); clocked by REF, counts FB and MFB in their own domains.
       REF, FB, MFB, standby, iq_out, iqb_out, register port --> ugari_ctrl --> EN, CP_EN, LF_PRE,
                                  INJ_EN, BAND[3:0], MT[6:0], QT[4:0], QBT[4:0], IQ_CLK, locked, cal_fail
```

## Every row at every corner: the CI run of a0e5fdd

`.ci/run` on a clean clone of **a0e5fdd** (empty HOME, only ../shared beside it): exit 2.
signoff/ugari.toml **SIGNOFF FAIL**: spec 32 of 33 items, quad_error_mismatch failed (3.89
degrees in sample 2, 3.68 in sample 1, against 3: the mismatch samples are a new draw, below),
faults 3 of 3 caught, lock pass; signoff/rings.toml **SIGNOFF PASS**. pytest 666 passed.
**141.8 minutes wall on 8 cores, 1056.8 single-core CPU minutes** (GNU time of make test), on
a machine that ran nothing else through it and ran the same decks about 2.1 to 2.7 times
slower than the machine of the CI run of 87d2ac2 (the loop's closed-loop run at tt 2526
against 1204 CPU s, a tuning run 13 against 6.3 CPU minutes): past CI's limit of 120 minutes
(signoff/pending ci_minutes). quad_error_mismatch now stands in signoff/pending.
Every figure is from that run unless it names another: the rings **extracted** (the project's
merged extraction of the drawn block), every other block its **schematic**, the logic **RTL**
or **flow**, the loop's timing **model**: in the table, "transistors" is the drawn rings'
extraction with every other block's schematic.

The table is the one in [docs/datasheet.md](docs/datasheet.md) ("Every row at every corner"),
which has the rest of the datasheet (pins, modes, start-up, registers, the loop per corner,
power by block, quadrature, jitter, area). scripts/datasheet_rows.py writes it, here and there,
between the `rows` markers, from the run's values (`signoff run` leaves them under
`build/signoff/ugari/spec/` and `build/signoff/rings/spec/`):

    python3 scripts/datasheet_rows.py build/signoff/ugari/spec/values.csv "the CI run of a0e5fdd" \
        --rings build/signoff/rings/spec/values.csv --doc README.md

<!-- rows: begin -->
<!-- generated by scripts/datasheet_rows.py from the CI run of a0e5fdd; do not edit by hand -->
Every row of the specification's limits, from the CI run of a0e5fdd.

| row | limit | tt_025C_1v80 | ss_105C_1v71 | ff_n40C_1v89 | mismatch (tt) | source | status |
|---|---|---|---|---|---|---|---|
| lock_typical_main | at most 5 deg | 0.00893 |  |  |  | transistors | met |
| lock_typical_replica | at most 5 deg | 0.156 |  |  |  | transistors | met |
| lock_main | at most 5 deg | 0.00893 | 0.00619 | 0.281 |  | transistors | met |
| lock_replica | at most 5 deg | 0.156 | 0.261 | 2.28 |  | transistors | met |
| band_low | at most 640 MHz | 231 to 260 | 153 to 184 | 343 to 378 |  | transistors | met |
| band_high | at least 800 MHz | 1272 to 1456 | 926 to 1113 | 1732 to 1892 |  | transistors | met |
| band_overlap | at least 3 % | 12.8 to 15.9 | 8.52 to 12.2 | 18.0 to 21.1 |  | transistors | met |
| main_free_run | at most 1.5 % | 0.0186 | 0.0563 | 0.0430 |  | transistors | met |
| main_free_run_mismatch | at most 1.5 % |  |  |  | worst 0.557 (sample 7) of 10 | transistors | met |
| ref_spur | at most -30 dBc | -62.0 | -56.9 | -79.7 |  | transistors | met |
| quad_error | at most 3 deg | 0.467 | 0.124 | 0.0473 |  | transistors | met |
| quad_error_mismatch | at most 3 deg |  |  |  | worst 3.89 (sample 2) of 10 | transistors | **not met** |
| quad_error_untrimmed_mismatch | printed (stretch) |  |  |  | worst 3.28 (sample 8) of 10 | transistors | printed |
| duty_cycle | at most 3 % | 0.0979 | 0.659 | 0.278 |  | transistors | met |
| duty_cycle_mismatch | at most 3 % |  |  |  | worst 1.13 (sample 2) of 10 | transistors | met |
| jitter | at most 8 ps | 4.86 | 4.75 | 4.74 |  | estimate (.noise and ISF) | met |
| jitter_stretch | at most 6 ps (stretch) | 4.86 | 4.75 | 4.74 |  | estimate (.noise and ISF) | met (stretch) |
| relock | at most 2 us | 1.35 | 1.39 | 1.37 |  | model (transistor parameters) | met |
| cold_lock | at most 20 us (stretch) | 19.8 | 15.1 | 21.2 |  | model (transistor parameters) | **not met** (stretch) |
| power | at most 20 mW | 7.22 |  |  |  | transistors | met |
| model_agreement | at most 20 % | 6.40 | 6.28 | 6.91 |  | model against transistors | met |
| logic_bench | at most 0 | 0 |  |  |  | RTL | met |
| logic_reset | at most 0 | 0 |  |  |  | RTL | met |
| flow_setup_slack | at least 0 ns | 0.119 |  |  |  | flow (OpenROAD) | met |
| flow_hold_slack | at least 0 ns | 0.121 |  |  |  | flow (OpenROAD) | met |
| flow_route_drc | at most 0 | 0 |  |  |  | flow (OpenROAD) | met |
| flow_antenna | at most 0 | 0 |  |  |  | flow (OpenROAD) | met |
| area | printed (stretch) | 129881 |  |  |  | layout, flow and estimate | printed |
| relock_short_standby | at most 2 us | 1.35 | 1.45 | 1.38 |  | model (transistor parameters) | met |
| loop_bandwidth | 1.4 to 2.6 MHz | 2.52 | 2.37 | 2.21 |  | model (transistor parameters) | met |
| loop_bandwidth_640 | 1.4 to 2.6 MHz | 1.90 | 1.75 | 1.78 |  | model (transistor parameters) | met |
| loop_phase_margin | at least 50 deg | 56.8 | 55.8 | 55.9 |  | model (transistor parameters) | met |
| loop_phase_margin_640 | at least 50 deg | 56.6 | 57.0 | 53.6 |  | model (transistor parameters) | met |
| band_order | at least 0.5 % | 4.42 | 4.49 | 4.31 |  | transistors | met |
| dummy_load | at most 0.1 % | 0.00145 | 0.00101 | 0.00255 |  | transistors | met |
| dummy_load_mismatch_800 | -0.1 to 0.1 % (mean of the samples) |  |  |  | -0.00182 (mean of 10 samples) | transistors | met |
| dummy_load_mismatch_640 | -0.1 to 0.1 % (mean of the samples) |  |  |  | -0.00223 (mean of 10 samples) | transistors | met |
| injection_range_low | printed (stretch) | 0.865 | 0.879 | 0.736 |  | transistors | printed |
| injection_range_high | printed (stretch) | 1.20 | 1.11 | 1.32 |  | transistors | printed |

| row | limit | tt_025C_1v80 | ss_105C_1v71 | ff_n40C_1v89 | mismatch (tt) | source | status |
|---|---|---|---|---|---|---|---|
| ring_pair_match | at most 1.5 % | 0.00027 | 0.00076 | 0.00073 |  | transistors (the drawn block alone) | met |
<!-- rows: end -->

Beside the rows, from the same run (figures that no row judges, or judges at another corner):
- relock after a short standby (row relock_short_standby, the project's: standbys of 1, 5, 14,
  18 and 21 REF cycles from lock, two restart phases each, the model with the bias cell's wake
  after each length measured on transistors at the corner): 1.350 to 1.352 us at tt, 1.362 to
  1.449 us at ss, 1.350 to 1.377 us at ff; relock after 0.5 us (row relock) 1.352 / 1.393 /
  1.365 us;
- the bias cell's wake (the model bench's wake decks: ugari_bias with both sinks and the pump):
  the sinks' current within 1 % of its steady value 71 to 103 ns after EN at tt, 105 to 163 ns
  at ss and 51 to 83 ns at ff after standbys of 10 to 500 ns, and 119 / 203 / 88 ns after the
  cold start;
- the loop is judged settled at every corner: each ring's drift over the hold window -0.21 to
  +0.89 degree for the replica (+0.89 at ff, inside the bench's 1 degree), within 0.21 for the
  main ring, each in its first lock run; lock_replica at ff reads 2.28 degrees against 0.742 in
  the CI run of 87d2ac2 (the closed loop's circuit differs only by the bias cell's MNDR, off
  while EN is high);
- the mismatch samples are a new draw: the bias cell's added device is drawn before the others
  in the mismatch decks, and one device more shifts every later device's random values (failure
  note 245); at the nominal corners the quadrature figures are those of the CI run of 87d2ac2 to
  the last digit, in the samples the trimmed I/Q error reads 0.20 to 3.89 degrees (samples 1
  and 2 over: signoff/pending ugari:spec:quad_error_mismatch) and the four edges 0.87 to 2.15
  (samples 1 and 2 over 2: four_edge_error);
- power, judged at tt: 7.22 mW; at ss and ff, printed and not judged, 6.82 and 7.51 mW.

Built for this run (the circuits are those of 87d2ac2 but for the bias cell):
- the bias cell's start-up switch across its filtered gate line is on through every standby:
  MNDR (NMOS 2/0.15, gate ENB) empties the delay's capacitor within 1.2 to 1.6 ns of EN's fall,
  so the switch's window after EN is the delay's whole 0.2 us after a standby of any length
  from one REF cycle; before, a standby shorter than the delay's fall through its resistor (173
  to 288 ns over the corners) never turned the switch on, and the model bench on that cell read
  relock_short_us 2.506 / 2.906 / 2.263 us at tt / ss / ff and relock_us 2.007 us at ss
  (failure note 243);
- the model's wake: the bench measures, at each corner, the bias cell's wake after each standby
  length and after a cold start on transistors, and the model's rings run at the frequency of
  their sinks' current and its pump at the measured up and down currents as a function of the
  time since EN rose (model/README.md, "The bias cell's wake"); the project's row
  relock_short_standby;
- the quadrature bench's re-reading of its search run allows one sample's length where a
  crossing lies at its window's edge (failure note 244: ngspice's meas placed such a crossing
  3.4 ps apart from the samples' line).

**Cost.** Single-core CPU minutes by bench (signoff's cost table in the run's log): quadrature
327.2 (13 runs, the longest 26.8 minutes of wall time), loop 203.6 (its longest run 71.1 minutes
of wall time), tuning 130.5, buffers 64.2, model 61.9, jitter 51.6, rings 36.6, loopgain 31.1,
dummyload 26.9, bands 6.2, logic 5.2, faults 36.6; the spec stage spanned 127.8 minutes. The
model bench's wake decks and short standbys took 2.0 to 2.2 CPU minutes a corner of it.

**The loop beyond CI's corners** was last run on 87d2ac2's tree (`make loop-ends`,
docs/history.md); it was not run again.

The results of the earlier named runs, each as it was recorded then, are in
[docs/history.md](docs/history.md).

Pictures (each from the run that the datasheet's list of plots names): from the CI run of
87d2ac2, the [tuning curves](docs/img/tuning.png), the [lock transient at tt](docs/img/lock_transient.png),
the [model against the transistors on a REF step](docs/img/agreement_tt.png) and the
[phase noise by source](docs/img/phase_noise.png) (an estimate); the drawn
[delay stage](docs/img/ugari_delay_layout.png), from `make layout`.

## How it works

It is an injection-locked charge-pump PLL with a replica ring. A tristate PFD, a charge pump and
a passive second-order loop filter lock a replica four-stage differential current-starved ring to
8 x the reference with a 2 MHz loop bandwidth. Each ring is fed by one large saturated current
sink, and the bias cell sums the band and fine (VCTRL) currents once for both, so the same
control voltage and band code drive a matched main ring that sits outside the tracking loop: at each rising reference edge a pulse
switch shorts one of its stages, pulling its phase to the reference (injection locking). The
loop sets the frequency; the injection removes the main ring's accumulated phase error at every
reference edge.

Every tap pair of both rings carries the same load: a ugari_buf where its outputs are used
(main ring taps 0, 1 and 2, replica tap 0), and ugari_bufdum, the buffer with its drivers'
outputs tied to the rails and no second latch, on the other four (docs/clock_cells.md; the
bench `dummyload` holds its ring frequency to a whole buffer's).

Every bench that holds a ring holds the pair ugari_rings with those loads: the tuning,
injection, buffers, dummy-load, rings and jitter decks, the search deck of the loop, model,
loopgain and bands benches (benches/loop_search.sp), and ugari_core in the loop run. A bench reads
the main ring where it injects or judges the outputs (tuning, injection, buffers, the loop bench's
lock-point run, the trim step on MT0..MT6) and the replica where the loop acts on it (the band
and VCTRL searches, bands, dummyload). ugari_rings is drawn (layout/ugari_rings.tcl, `make
layout`; layout/README.md) and is the leaf that signoff/ugari.toml lists with its layout: every
bench simulates the project's own extraction of it (capacitance only, parallel devices merged),
which signoff matches against the schematic first, and each includes only the SPICE levels above
it (ugari_meas.levels). Two decks measure one leaf of the block alone and take that leaf's
schematic netlist: the pulse deck (ugari_pulse into one ugari_injsw, with the drawn PULSE wire's
capacitance read from the extraction) and the jitter bench's `.noise` of one stage and one sink
(device noise; the drawn wires add capacitance, not noise). The block has its own sign-off,
signoff/rings.toml (DRC, LVS, extraction, the row ring_pair_match on the extraction, and the
layout fault).

The charge pump's current follows the band code (2 + 0.75 BAND units, in proportion to the
rings' 2 + BAND units of band current): the ring's frequency follows its current, so K_VCO at a
given frequency falls as the band's share of that current rises, and a pump current that rises
with the band holds the loop gain, and so the bandwidth, close to constant over corners
(docs/loopctl.md).

The two rings match to their sinks and stages, not to their band devices: the main ring's
free-running error against 8 x REF before its trim is about 0.8 % (sigma 0.81 % of the rings
bench's ten mismatch samples at tt in the CI run of dec89bb, -1.02 to +1.81 %, schematic; 1.0 %
in the scratch study of docs/ring.md), and the main ring's own seven-bit trim (MT0..MT6, about 0.115 % of
its sink current a code) takes it out: the logic calibrates it after the replica locks and
before it raises INJ_EN, by counting MFB, the main ring's divided clock, against REF with
injection off (rtl/README.md; the bench `rings` makes the same search on transistors).

The quadrature stage places the four sampling edges on chip. The receiver samples on the rising
edges of I, Q, IB and QB, so the stage reads and moves those edges, each pair on its own.
ugari_iqdet turns the four rising edges' spans into voltages (I to Q, Q to IB, IB to QB, QB to
I, each a NOR of two buffered outputs driving a rail-to-rail inverter into a three-pole ladder
of the kit's poly resistors and MIM capacitors): QP - QN compares the span from I to Q with the
span from Q to IB (positive when Q's rising edge is late against the midpoint of I's and IB's),
BP - BN the span from IB to QB with that from QB to I. Two ugari_cmp, StrongARM latches with a
set/reset output, decide their signs at each rising IQ_CLK (IQ_OUT, IQB_OUT). The trims sit on
the Q buffer's drivers' gates, where the unchanged drivers restore the edges' shape at every
code: ugari_qtrim (five bits of the kit's MOS capacitors, each unit's plates driven from its
bit) on YB moves Q's rising edge (QT[4:0]), the same cell on YA moves QB's (QBT[4:0]), and the I
buffer's two drivers' gates carry it at the fixed code 8, which centres the Q codes' range on the
untrimmed taps' error. The logic's two integrators (rtl/ugari_quad.sv in ugari_ctrl: two
synchronisers and two ugari_qcal) clock both comparators at REF / 2 once both rings are locked,
search the five bits of both codes together from code 16, then track by one code a step; the
codes are kept through standby and a relock (docs/quadrature.md, rtl/README.md).

## Set-up and use

Two commands set up and run everything on a fresh machine of this kind (the EDA tools, the
kit and `signoff` come with it):

    make deps loop      # the main job: netlists, the drawn rings and their extraction, the
                        # loop bench at typical, the lock plot
    make deps test      # the tests: netlists, the drawn rings' checks and extraction, then
                        # `signoff run` whole on signoff/ugari.toml with the logic's flow,
                        # pytest on the measurement code and `signoff run` on
                        # signoff/rings.toml beside it (the benches flow and area wait on
                        # the flow's lock, build/flow.lock)

`.ci/run` installs what the project uses (apt: make, patch, time; pip: scipy, matplotlib,
pytest), prints signoff/pending, runs `make deps test` under GNU time and prints the run's cost
(scripts/ci_cost.py). Other targets: `make netlists` (xschem leaf cells into `build/`),
`make pytest`, `make signoff` (`signoff run signoff/ugari.toml` alone), `make tuning` (the
tuning bench at typical), `make lint` and `make logic` (the logic: lint, then its bench through
signoff), `make flow` (the logic through the kit's OpenROAD flow into `build/flow/`),
`make injection` (the injection bench at 640 and 800 MHz at every corner, through `signoff sim`;
no row of `signoff run` names it), `make loop-ends` (the loop bench at ss -40 C and ff 105 C, at 800 and 640 MHz, through `signoff sim`; `make -j4 loop-ends` runs the four side by side), `make spur-worst` (the loop bench on the mismatch sample whose main ring sits farthest from its replica; benches/spur.toml, docs/spur_worst.md), `make gds` (the drawn rings: the stage, the switch, the sink
and the block ugari_rings drawn into `build/layout/`, the cells' DRC and LVS, the block's
extraction for simulation, the tap capacitances; every bench that holds the rings needs it),
`make draw` (the drawing alone, the layout fault's build), `make layout` (`make gds`, then the
cells' and the block's pictures), `make rings` (the drawn block's own sign-off,
`signoff run signoff/rings.toml`), `make model` (the loop design), `make loopdesign` (the
filter from measured tuning and pump gain), `make tbparams` (the logic bench's loop-model
parameters from a model-bench run), `make plots`, `make clean`.

## Pins and ports

`ugari_core`'s pins are those of the block list (docs/datasheet.md). Ports changed against the
block list, with their reasons:

| block | port | change | reason |
|---|---|---|---|
| `ugari_cp` | `BAND0..BAND3` | added after `CPB`, before the supplies | the pump's current follows the band code (2 + 0.75 BAND units), so that the loop bandwidth holds over corners |
| `ugari_ctrl` | all | as the block list gives them; `reg_addr` 4 bits, `reg_wdata`/`reg_rdata` 8 bits | register map in `rtl/README.md` |
| `ugari_ctrl` | `mfb` after `fb`; `mtrim[6:0]` after `band[3:0]` | added | `mfb`: the main ring's divided clock, counted on both edges against REF for the trim search and the main ring's lock; `mtrim`: the trim code on ugari_core's `MT0..MT6` |
| `ugari_bufdum` | INP, INN, VDD, VSS | a leaf cell the block list does not name: ugari_buf with no outputs (its drivers' drains on their sources, no YA/YB latch) | the tap load of the four ring taps whose buffers would drive nothing (main ring tap 3, replica taps 1-3); a whole buffer there cost a sixth of the closed loop's Newton iterations at ff, and the dummy gives the ring the same frequency (row dummy_load; docs/clock_cells.md) |
| `ugari_core` | `MFB` after `FB`; `MT0..MT6` after `BAND3` | added | `MFB`: the main ring's divided clock (tap 1 through a ugari_buf and a second ugari_div8), which the logic counts against REF to calibrate the main ring's trim with injection off; `MT0..MT6`: that trim code, from the logic |
| `ugari_rings` | `VBNR`, `MT0..MT6` in place of `VBNF VBPF VBNC VBPC BAND0..BAND3` | changed | the rings are fed by one current sink each, whose gate VBNR the bias cell makes from the band code and VCTRL once for both rings (the band code acts in the bias cell); the main ring's trim code |
| `ugari_ring` | `VBNR`, `T0..T6` in place of the four starve biases and the band code | changed | as above; the replica's `T0..T6` are tied to code 64 inside `ugari_rings` |
| `ugari_bias` | `BAND0..BAND3` in, `VBNR` out, in place of the outputs `VBNF VBPF VBNC VBPC` | changed | the band and fine currents are summed in the bias cell into the diode that sets both rings' sinks |
| `ugari_delay` | `NS` in place of `BAND0..BAND3 VBNF VBPF VBNC VBPC` | changed | the stage holds no current-setting device; its NMOS sources share the ring's sink node NS |
| `ugari_sink` | NS, VBNR, T0..T6, VDD, VSS | a leaf cell the block list does not name | one ring's current sink (a large saturated NMOS on VBNR) and its 7-bit segmented trim (four binary bits below seven segments of 16 codes; VDD feeds the segments' decoder, static CMOS); the two rings match to the sinks' area (docs/ring.md) |
| `ugari_buf`, `ugari_bufdum` | `EN` before the supplies | added | standby: EN low opens each self-biased input's feedback resistor and pulls its input to a rail, so that a stopped ring leaves no buffer at its trip point (leakage only, in place of 0.26-0.51 mA a buffer) |
| `ugari_buf` | `YA YB` after `OUTB`, before `EN` | added | the drivers' gates, brought out for the quadrature trims: a trim there moves its output's rising edge and the unchanged driver restores the edge's shape (docs/quadrature.md); unconnected on the buffers that drive the dividers |
| `ugari_core` | `QBT0..QBT4` after `QT4`; `IQB_OUT` after `IQ_OUT` | added | the QB trim's code (QB's rising edge placed apart from Q's) and the second comparator's decision; the block list's `QT0..QT4` and `IQ_OUT` serve Q |
| `ugari_iqdet` | `QP QN BP BN` in place of `DP DN` | changed | the detector reads the four rising edges' spans: one pair for Q's edge, one for QB's |
| `ugari_qtrim` | `N T0..T4 VDD VSS` (one node) in place of a node pair | changed | one trim on one driver's gate: Q's and QB's rising edges each have their own |
| `ugari_ctrl` | `iqb_out` after `iq_out`; `qbtrim[4:0]` after `qtrim[4:0]` | added | the second comparator and the QB trim's code; register QBTRIM at 0xE |

## Layout of the repository

| path | holds |
|---|---|
| `cells/` | leaf cells, hand-written xschem schematics (`make netlists` writes `build/NAME.spice`) |
| `spice/` | the levels above: `ugari_ring`, `ugari_rings`, `ugari_core` (hand-written SPICE) |
| `benches/` | ngspice benches: `tuning.sp` (run by `tuning.py` as four decks side by side); `loop.sp` and `loop_search.sp` (run by `loop.py`); `injection.sp` (run by `injection.py`); `buffers.sp`; `dummyload.sp` (the dummy tap load against whole buffers); `quadrature.sp` (run by `quadrature.py`: the I/Q error before and after the integrator's trim search); `iqcells.sp` (the I/Q detector and comparator alone); `qtrim.sp` (the I/Q buffer with its edge trim); `rings.sp` (the main ring free-running under the replica's control, and its trim search); `jitter.py` with `jitter_isf.sp` (the jitter estimate from the ISF and `.noise`); `ringpair.sp` (run by `ringpair.py`: the drawn block's bench, signoff/rings.toml); `cp_gain.sp` (the pump-gain bench, for `make loopdesign`); `model.py` (the model, loopgain and band-code benches, and the block measurements of the loop bench); `logic.py` (the logic bench); `area.py` (the area); `spur.py` with `spur.toml` (the worst mismatch sample's spur, `make spur-worst`: a sweep's configuration for `signoff sim`, not a sign-off configuration); `ring_startup.sp` (the rings' start-up from a supply ramp, plain ngspice, not a sign-off bench) |
| `layout/` | the drawn rings: the stage, the switch, the sink and the block ugari_rings, `ugari_rings.tcl` (Magic Tcl), `check.sh` (the cells' DRC and LVS, the block's extraction for simulation, tap capacitances; `make gds`), `render.py` (the pictures; `make layout`), `README.md` (floorplan and results); everything they write goes to `build/layout/` |
| `rtl/` | the logic `ugari_ctrl` (SystemVerilog, one module a file) and its benches in `rtl/tb/` |
| `flow/` | the logic through the kit's stock OpenROAD flow on sky130hd (`run.sh`, `config.mk`, the SDC; `make flow`, outputs in `build/flow/`; docs/flow.md) |
| `ugari_meas/` | measurement code of the benches (Python), tested in `tests/`; `ugari_meas.spice` runs every ngspice deck of the bench scripts, `ugari_meas.script` holds the scripts' shared start-up and end, `ugari_meas.reference` the benches' reference frequency (signoff's parameter fref_mhz) |
| `scripts/` | the plots (`plot_tuning.py`, `plot_lock.py`, `plot_phase_noise.py`, `plot_quadrature.py`), the table of every row at every corner in the datasheet and this README (`datasheet_rows.py`), the logic bench's loop-model parameters (`tb_params.py`) and the cost of a run (`ci_cost.py`: wall and single-core CPU minutes of each bench and fault from signoff's run folders, and of the whole run from GNU time; `.ci/run` prints it), tested in `tests/` |
| `model/` | the behavioural loop (ngspice, Verilog-A rings, the logic through d_cosim), its runner, and the loop-filter design script |
| `signoff/` | `ugari.limits.toml`, `rings.limits.toml` and `ugari8.limits.toml` (the specification's locked rows, unchanged; the second is included by `rings.toml`, the drawn rings' configuration; the third is the eight-phase variant's, which no configuration includes yet), `ugari.toml`, `rings.toml`, `pending` (the open items) |
| `docs/` | datasheet, block notes, design-failure notes (`docs/failures/`), plots (`docs/img/`), the results of earlier runs (`history.md`) |

## Package substitutions

None: numpy, scipy, matplotlib and pytest are all served.
