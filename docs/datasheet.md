# Ugari datasheet (second cut)

Ugari is the shared receive-clock PLL of a four-lane 3.2 Gb/s quarter-rate receiver on SKY130:
an injection-locked charge-pump PLL with a replica ring, giving I, Q, IB and QB at 640-800 MHz
from an 80-100 MHz reference (N = 8), each into 50 fF.

**Status of this cut.** Every analog block is a transistor-level schematic (xschem leaf cells,
hand-written SPICE above them). The rings are the sink-fed stage (docs/ring.md), not drawn yet:
the layout in layout/ draws the stage before (with the earlier 2/4 um injection switch). Every
analog figure here is from the **schematic** (estimated wire loads of the compact drawing,
junction areas), or from the **model** where it says so.
The logic `ugari_ctrl` is built (sequencer, band search, lock detection of both rings, the
main ring's trim calibration, the REF watchdog, standby, registers; RTL figures from its Icarus
bench); its quadrature integrator, the quadrature stage, the layout and the logic's flow are
not built; the jitter estimate is built and misses its row (below). `signoff/pending` lists every
open row and part.

## Pins (`ugari_core`)

| pin | dir | function |
|---|---|---|
| REF | in | reference, 80-100 MHz CMOS |
| I, IB, Q, QB | out | four-phase clock, 640-800 MHz, 50 fF each |
| FB | out | divided replica (REF rate), to the PFD and to the logic's counters |
| MFB | out | divided main ring (tap 1 through its own buffer and divider, REF rate): the logic counts it against REF to calibrate the main ring's trim with injection off |
| EN | in | low: standby (bias, rings, charge pump and buffers off, filter holds VCTRL) |
| CP_EN | in | charge pump enable |
| INJ_EN | in | injection pulses enable (the logic raises it once the replica locks and the main ring's trim is set; it changes at REF's falling edge, away from the pulse) |
| LF_PRE | in | presets VCTRL and the filter's C1 to VDD/2 (band search) |
| BAND0..BAND3 | in | band code, BAND0 the LSB; a larger code is a higher frequency (the bias cell's band current, for both rings); it also sets the pump's current (2 + 0.75 BAND units) |
| MT0..MT6 | in | the main ring's trim code, MT0 the LSB: about 0.115 % of the ring's sink current a code (0.130 to 0.102 % at VBNR 0.6 to 0.8 V, scratch DC operating points at tt, schematic), 0.090 / 0.085 / 0.089 % of its frequency a code at tt / ss / ff (the model bench's trim-step block in the CI run of 44a7fca, schematic), code 64 the replica's; from the logic's calibration (`mtrim`) or its TRIM register's override |
| QT0..QT4, IQ_CLK | in | Q trim and I/Q comparator clock: not built yet, tie low |
| IQ_OUT | out | I/Q comparator decision: not built yet, not driven |
| VDD, VSS | supply | 1.8 V +/-5 %, -40 to 105 C |

The logic `ugari_ctrl` (rtl/) drives EN, CP_EN, LF_PRE, INJ_EN, BAND0..3, MT0..6 and QT0..4
and counts FB and MFB: in clk (REF), rst_n, fb, mfb, standby, iq_out, reg_addr[3:0],
reg_wdata[7:0], reg_we; out reg_rdata[7:0], en, cp_en, inj_en, lf_pre, band[3:0], mtrim[6:0],
qtrim[4:0], iq_clk (held low), locked, cal_fail. Register map, states and flags:
rtl/README.md.

## Start-up sequence (logic, in REF cycles; RTL)

| step | outputs | wait |
|---|---|---|
| reset released | all low | reset synchroniser |
| EN | en | T_EN 16 cycles (bias and ring start) |
| preset | en, lf_pre | T_PRE 128 cycles (the preset's time constant is about 200 ns: 201 ns, the preset's 12.6 kohm on C1 + C2 = 15.9 pF in the model bench at tt_025C_1v80 on the tree of 44a7fca, schematic; six of them at 100 MHz) |
| band search | en, lf_pre, band | windows of 2^k REF cycles, k 4 to 8; FB - REF within +/-1 undecided: the window is lengthened (the metastable range); 8 cycles after each band step |
| loop closed | en, cp_en | T_LOCK 128 cycles, then lock windows of 32 cycles, two good in a row; injection waits at least T_SETTLE 112 cycles from cp_en (the phase's settling: the lock windows judge frequency) |
| trim search | en, cp_en, mtrim | the main ring's trim, MSB first from code 64: MFB's count on both edges against REF over windows of 16 cycles added up until the sum passes +/-1 half count, at most 512 cycles a code (8 x REF within 0.1 %); 8 cycles after each code |
| locked | en, cp_en, inj_en, locked | the replica: a window off by more than one count or a cycle slip: loss of lock, new search; the main ring: a window or running sum of MFB beyond one half count: inj_en low, the trim searched again; with the TRIM override on, no search (MHOLD: inj_en kept, locked low, back to locked after the lock windows pass) |
| REF missing | en; cp_en, inj_en, locked low within about 4 FB cycles (the watchdog, clocked by FB) | when REF is back: the lock check after T_RELOCK from the kept band and trim code |
| standby | all low, band, trim code and VCTRL kept | on leaving: en, then cp_en after T_EN, lock check after T_RELOCK 48 cycles, then inj_en once T_SETTLE has run out since cp_en |
| calibration fails | en, lf_pre, cal_fail | no band reaches the reference, or no trim code brings the main ring to 8 x REF (trim_fail); inj_en never raised |

From the logic bench (RTL, around its SystemVerilog loop stand-in with the model bench's tt
parameters; `signoff sim signoff/ugari.toml logic --corner tt_025C_1v80` on commit c92f185,
rtl/README.md): cold lock 14.01 / 12.17 / 12.00 us at REF 80 / 90 / 100 MHz with the main ring
at its replica's frequency, of which the trim search 6.53 / 5.80 / 5.22 us; over main-ring
offsets of -5.4 to +5.5 % the search took 5.6 to 9.5 us at 100 MHz; the main ring within
0.192 % of 8 x REF at every rising INJ_EN, and INJ_EN never earlier than T_SETTLE (112 REF
cycles) after CP_EN; INJ_EN 1.48 us after standby ends (90 MHz), and the main ring held within
5 degrees at most 1.73 us after standby at 80 MHz over every accepted lock setting and eight
wake phases each; with the TRIM override set far off while locked, no search and no FAIL
(state MHOLD: INJ_EN kept, locked low) until the override is cleared; REF stopped for 2 us:
CP_EN, INJ_EN and locked low within 150 ns, relock 1.25 us after REF returns. A REF phase jump
of half a cycle or a 1 % REF step is recovered from but not flagged (signoff/pending
main_slip_flag).

## Architecture

| block | topology (details in the block notes) |
|---|---|
| `ugari_delay` | pseudo-differential stage: two CMOS inverters (lvt NMOS 4 um, PMOS 8 um), a cross-coupled pair and diode-connected loads; NMOS sources on the ring's sink node NS; no current-setting device of its own |
| `ugari_sink` | one ring's current sink: a saturated NMOS of 480 um2 (24 x 20/1) on VBNR, 4 x the bias cell's diode, with a 7-bit segmented trim (four binary bits below seven segments of 16 codes, decoded in the cell) of about 0.115 % of the sink's current a code; the replica's at code 64 |
| `ugari_ring` / `ugari_rings` | four stages, one crossed connection, taps 45 degrees apart, one sink; main ring with the pulse switch on stage 3 and its trim, replica with the same switch held off and its trim at code 64, one VBNR for both |
| `ugari_injsw` | transmission gate across stage 3's outputs, NMOS 4 / PMOS 8 um (L 0.15, nf 2), with a local inverter for the PMOS gate; in the replica held off |
| `ugari_pulse` | REF AND NOT(delayed REF) AND INJ_EN: about 150 ps at tt |
| `ugari_pfd` | tristate PFD, dynamic arming/state nodes with keepers, NOR reset with a deliberate delay (no dead zone) |
| `ugari_cp` | current-steering cascoded charge pump, (2 + 0.75 BAND) units of the bias cell's CPB current (two whole units always on, binary weights of 0.75 unit; the pump follows the rings' (2 + BAND) current, so the loop gain holds over corners), output cascodes and switches sized for three units, CP_EN gates the steering only |
| `ugari_lf` | R1 16.4 kohm (high-sheet poly, 0.35 x 15.5 um) + C1 14.6 pF (8 MIM squares of 30 um), C2 1.40 pF (MIM 30 x 23 um), LF_PRE preset to VDD/2 |
| `ugari_bias` | resistor-referenced mirror; offset (2 units) and band (1, 2, 4, 8 units) PMOS units and the fine current of a source-degenerated V-to-I, summed once for both rings into the diode VBNR; the charge pump's CPB; EN off state |
| `ugari_div8` | three TSPC divide-by-2 stages; one on the replica (FB), one on the main ring (MFB) |
| `ugari_buf` | input inverters self-biased through 800 kohm, a cross-coupled restoring latch (L 0.3 um), driver into 50 fF; EN low opens the bias resistors and pulls the inputs to the rails; on the tap pairs whose outputs are used (main ring taps 0, 1 and 2, replica tap 0) |
| `ugari_bufdum` | the buffer without its outputs, all of kit devices (coupling capacitors, self-biased inverters, first latch, second inverters, the drivers' devices with each drain on its own source, the same standby switches; no YA/YB latch; 16 signal FETs against the buffer's 20, and the same six standby devices): the same tap load on every other tap pair of both rings (main ring tap 3, replica taps 1-3), at a fraction of the simulation time |
| `ugari_ctrl` | SystemVerilog: FB and both edges of MFB counted in their own clock domains (Gray code, two-flop synchronisers), windows of 2^k REF cycles, sequencer, band search, lock detectors of both rings, the main ring's trim search (successive approximation on MFB's count), a watchdog of REF clocked by FB, registers |

Block notes: `docs/ring.md` (delay stage, rings, switch, bias, injection bench),
`docs/loopctl.md` (PFD, charge pump, filter, the loop per corner), `docs/clock_cells.md`
(buffer, divider, pulse), `rtl/README.md` (logic), `model/README.md` (the behavioural model
and the loop design).

## Loop per corner (model, from the blocks measured at that corner)

The charge pump's current follows the band code, (2 + 0.75 BAND) units, in proportion to the
rings' (2 + BAND) units of band current: at a given frequency K_VCO falls as the band's share of
the ring's current rises, so a pump current that rises with the band holds the loop gain
I_CP x K_VCO, and so the bandwidth, close over corners (docs/loopctl.md). From the loopgain
bench of the CI run of dec89bb (K_VCO from the VCTRL search's five points and I_CP from the
own pump deck of benches/model.py, each at the frequency's own band, measured on the schematic
at the corner; model/loop_design.py's equations with the filter as measured there):

| corner | 800 MHz: band, VCTRL, K_VCO, I_CP | bandwidth / margin | 640 MHz: band, K_VCO, I_CP | bandwidth / margin |
|---|---|---|---|---|
| tt_025C_1v80 | 7, 0.825 V, 212 MHz/V, 40.4 uA | 2.50 MHz / 56.9 deg | 5, 205 MHz/V, 31.2 uA | 1.94 MHz / 56.7 deg |
| ss_105C_1v71 | 10, 0.754 V, 163 MHz/V, 44.8 uA | 2.38 MHz / 55.8 deg | 7, 159 MHz/V, 33.8 uA | 1.83 MHz / 57.0 deg |
| ff_n40C_1v89 | 4, 0.850 V, 273 MHz/V, 32.2 uA | 2.34 MHz / 56.3 deg | 2, 292 MHz/V, 20.9 uA | 1.72 MHz / 53.2 deg |

2 MHz +/-30 % and 50 degrees are met at every corner at both frequencies (the project's rows
loop_bandwidth and loop_phase_margin). Not run: other temperatures, mismatch, and the
neighbouring band that also holds a frequency. Relock from standby takes 1.36-1.43 us and cold
lock 16.3-22.8 us with the main ring's trim search (model, the same run). The starved rings'
figures before are in the README (the CI run of bb352fd).

## Injection

The main ring's injection lock range at 800 MHz (the model bench's one lock-range run in the CI
run of dec89bb, schematic; failure note 135): with REF x 8 up to 1.272 / 1.165 / 1.339 % above
the free-running ring at tt / ss / ff and 0.853 / 0.966 / 0.731 % below it. At 640 MHz the
injection bench read +1.287 / +1.182 / +1.353 % and -0.815 / -0.977 / -0.687 % (signoff sim of
the injection bench at each corner on commit 302c04d; `make injection` runs it). The aim is
+/-2 % (signoff/pending injection_lock_range; failure note 13 records the attempts). The main
ring's free-running error after its trim stays within 0.084 % at every corner and 0.067 % in
the ten mismatch samples (rings bench, the same CI run), well inside that range; locked in the
loop its I output wanders 0.08-0.65 degrees peak-to-peak and the reference spur is -54.1 dBc or
below (loop bench, the same run).

## Performance

Schematic figures unless marked, from the CI run of dec89bb (`signoff run signoff/ugari.toml`
in `.ci/run` on a clean clone, the README's results section; the benches and the model at the
cost of that run, the dummy tap load of kit devices). That run ended SIGNOFF OPEN: every failed
item is an unbuilt row on signoff/pending (quadrature, jitter, the logic's flow). The figures
of the CI run of 44a7fca before it stand beside these in the README.

| row (specification or project) | limit | tt_025C_1v80 | ss_105C_1v71 | ff_n40C_1v89 | status in this run |
|---|---|---|---|---|---|
| lock_typical_main / lock_main: main ring I, p-p over 50 REF cycles | at most 5 deg | 0.18 | 0.08 | 0.65 | met |
| lock_typical_replica / lock_replica: divided replica, p-p | at most 5 deg | 1.18 | 1.94 | 3.48 | met |
| ref_spur | at most -30 dBc | -54.1 | -56.9 | -55.6 | met |
| power, 800 MHz | at most 20 mW | 5.99 | (5.71) | (6.15) | met (judged at tt) |
| band_low (-40/25/105 C) | at most 640 MHz | 231.8-257.2 | 158.4-186.1 | 339.1-368.0 | met |
| band_high (-40/25/105 C) | at least 800 MHz | 1257.9-1445.2 | 926.4-1112.1 | 1701.8-1875.3 | met |
| band_overlap (least over -40/25/105 C) | at least 3 % | 12.84 | 8.55 | 17.73 | met |
| main_free_run: main ring against 8 x REF after its trim, injection off (rings bench) | at most 1.5 % | 0.040 | 0.022 | 0.084 | met |
| main_free_run_mismatch (10 samples at tt) | at most 1.5 % | worst 0.067 (untrimmed -1.019 to +1.810 %, sigma 0.81 %) | | | met |
| duty_cycle | at most 3 % | 0.19 | 0.47 | 0.33 | met |
| duty_cycle_mismatch (10 samples) | at most 3 % | worst 0.88 | | | met |
| model_agreement: 135-degree REF step, main ring I (model against schematic) | at most 20 % | 6.57 | 6.68 | 7.41 | met |
| loop_bandwidth / _640 (loopgain bench) | 1.4 to 2.6 MHz | 2.50 / 1.94 | 2.38 / 1.83 | 2.34 / 1.72 | met |
| loop_phase_margin / _640 | at least 50 deg | 56.9 / 56.7 | 55.8 / 57.0 | 56.3 / 53.2 | met |
| band_order (bands bench) | at least 0.5 % | 4.15 | 4.25 | 4.14 | met |
| dummy_load | at most 0.1 % | 0.0037 | 0.0022 | 0.0054 | met |
| dummy_load_mismatch_800 / _640 (mean of 10 samples) | within +/-0.1 % | +0.015 / +0.014 | | | met |
| logic_bench / logic_reset (RTL) | 0 / 0 | 0 / 0 | | | met |
| injection_range_low / _high at 800 MHz (stretch; the model bench's one lock-range run) | printed | 0.853 / 1.272 % | 0.966 / 1.165 % | 0.731 / 1.339 % | printed |
| relock from standby / cold lock (model; cold lock with the main ring 2 % off and its trim search; the stretch row asks 20 us) | at most 2 us / 20 us (stretch) | 1.36 / 21.09 | 1.43 / 16.27 | 1.37 / 22.83 | met / missed at tt and ff (stretch, gates nothing) |

The starved rings' figures before (the CI run of bb352fd) are in the README.

Other figures: ring tuning, band plan and the main ring's trim in docs/ring.md; pump gain per
band in docs/loopctl.md; buffer duty cycle, input charge and static current in
docs/clock_cells.md; injection pulse 155 ps at tt, 202 ps at ss, 122 ps at ff, its delay from
REF 193 / 252 / 153 ps, and divider delay 280 / 370 / 220 ps (the model bench's block runs in
the CI run of dec89bb, schematic, with the 4/8 um injection switch as the pulse's load).

## Jitter (an estimate from .noise and the ISF, schematic)

Integrated jitter of I at 800 MHz, 10 kHz to 40 MHz: **14.66 ps rms at tt_025C_1v80, 15.02 at
ss_105C_1v71, 13.58 at ff_n40C_1v89** (signoff sim of the jitter bench at each corner on commit
ff8b9c8, schematic), against the specification's 8 ps: **not met**. The bias cell's noise on
VBNR sets 13.2 to 14.7 ps of it; every other source together 2.95 to 3.35 ps (docs/jitter.md).
ngspice has no periodic noise analysis: this is an estimate, not a simulated random jitter.

**Input requirement on REF** (assumed by the estimate; 0.29 ps of it at the output): phase
noise at 100 MHz at or below -120 dBc/Hz at 1 kHz, -135 dBc/Hz at 10 kHz, -145 dBc/Hz at
100 kHz and -150 dBc/Hz from 1 MHz up.

## Not yet measured or built

Everything in `signoff/pending`: the drawing of the sink-fed rings and their extraction back
into the loop, the quadrature stage, the jitter row (an estimate that misses 8 ps), the logic's flow and the quadrature
integrator, the injection range of +/-2 %, a flag for the main ring's slips after a REF jump,
the trim at the other bands and temperature ends, the dividers' state in a long standby, cold
lock within the stretch row's 20 us, and the run times (one loop run within 15 minutes, CI
within 30).
