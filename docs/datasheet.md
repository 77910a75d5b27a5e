# Ugari datasheet (second cut)

Ugari is the shared receive-clock PLL of a four-lane 3.2 Gb/s quarter-rate receiver on SKY130:
an injection-locked charge-pump PLL with a replica ring, giving I, Q, IB and QB at 640-800 MHz
from an 80-100 MHz reference (N = 8), each into 50 fF.

**Status of this cut.** The rings, their injection switches and their sinks are **drawn**: one
block, ugari_rings (layout/ugari_rings.tcl; 95.12 x 155.41 um, 14783 um2; both DRCs 0, LVS a
unique match; layout/README.md), whose extraction (capacitance only) is what every bench
simulates. Every other analog block is a transistor-level schematic (xschem leaf cells with
junction areas, hand-written SPICE above them). Figures say whether they come from the
**extracted** rings (with the other blocks' schematics), the **schematic**, or the **model**.
The logic `ugari_ctrl` is built (sequencer, band search, lock detection of both rings, the
main ring's trim calibration, the REF watchdog, standby, registers; RTL figures from its Icarus
bench); its quadrature integrator, the quadrature stage and the logic's flow are not built.
`signoff/pending` lists every open row and part.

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
| `ugari_sink` | one ring's current sink: a saturated NMOS of 480 um2 (24 x 20/1) on VBNR, 4.8 x the bias cell's diode (5 x 20/1), with a 7-bit segmented trim (four binary bits below seven segments of 16 codes, decoded in the cell) of about 0.115 % of the sink's current a code; the replica's at code 64 |
| `ugari_ring` / `ugari_rings` | four stages, one crossed connection, taps 45 degrees apart, one sink; main ring with the pulse switch on stage 3 and its trim, replica with the same switch held off and its trim at code 64, one VBNR for both |
| `ugari_injsw` | transmission gate across stage 3's outputs, NMOS 4 / PMOS 8 um (L 0.15, nf 2), with a local inverter for the PMOS gate; in the replica held off |
| `ugari_pulse` | REF AND NOT(delayed REF) AND INJ_EN: about 180 ps at tt into the drawn PULSE net (its output stage 2.5 / 6 um) |
| `ugari_pfd` | tristate PFD, dynamic arming/state nodes with keepers, NOR reset with a deliberate delay (no dead zone) |
| `ugari_cp` | current-steering cascoded charge pump, (2 + 0.75 BAND) units of the bias cell's CPB current (two whole units always on, binary weights of 0.75 unit; the pump follows the rings' (2 + BAND) current, so the loop gain holds over corners), output cascodes and switches sized for three units, CP_EN gates the steering only |
| `ugari_lf` | R1 16.4 kohm (high-sheet poly, 0.35 x 15.5 um) + C1 14.6 pF (8 MIM squares of 30 um), C2 1.40 pF (MIM 30 x 23 um), LF_PRE preset to VDD/2 |
| `ugari_bias` | resistor-referenced mirror whose PMOS gate line is low-pass filtered (110 kohm, 5.1 pF MIM: a pole near 280 kHz, shorted for 0.2 us after EN) so that the reference's flicker noise stays out of the rings; offset (2 units) and band (1, 2, 4, 8 units) PMOS units and the fine current of a source-degenerated V-to-I (unfiltered), summed once for both rings into the diode MNR (5 x 20/1) = VBNR; the charge pump's CPB; EN off state |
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
bench of the CI run of d2104e2 (K_VCO from the VCTRL search's five points on the **extracted**
rings and I_CP from the own pump deck of benches/model.py, each at the frequency's own band, at
the corner; model/loop_design.py's equations with the filter as measured there):

| corner | 800 MHz: band, VCTRL, K_VCO, I_CP | bandwidth / margin | 640 MHz: band, K_VCO, I_CP | bandwidth / margin |
|---|---|---|---|---|
| tt_025C_1v80 | 7, 0.786 V, 214 MHz/V, 40.4 uA | 2.52 MHz / 56.8 deg | 5, 200 MHz/V, 31.2 uA | 1.90 MHz / 56.6 deg |
| ss_105C_1v71 | 10, 0.754 V, 163 MHz/V, 44.8 uA | 2.37 MHz / 55.8 deg | 7, 152 MHz/V, 33.7 uA | 1.75 MHz / 57.0 deg |
| ff_n40C_1v89 | 4, 0.812 V, 255 MHz/V, 32.2 uA | 2.21 MHz / 55.9 deg | 2, 303 MHz/V, 20.9 uA | 1.78 MHz / 53.6 deg |

2 MHz +/-30 % and 50 degrees are met at every corner at both frequencies (the project's rows
loop_bandwidth and loop_phase_margin). Not run: other temperatures, mismatch, and the
neighbouring band that also holds a frequency. Relock from standby takes 1.35-1.43 us and cold
lock 20.2-21.0 us with the main ring's trim search (model, the same run).

## Injection

The main ring's injection lock range at 800 MHz on the extracted rings (the model bench's one
lock-range run in the CI run of d2104e2; failure note 135): with REF x 8 up to 1.206 / 1.110 /
1.338 % above the free-running ring at tt / ss / ff and 0.860 / 0.884 / 0.751 % below it. At
640 MHz the injection bench read -0.821 / +1.253 % at tt (signoff sim of the injection bench at
tt_025C_1v80 on commit 5123f30, extracted; `make injection` runs every corner). The aim is
+/-2 % (signoff/pending injection_lock_range; failure note 13 records the attempts). The main
ring's free-running error after its trim stays within 0.054 % at every corner and 0.103 % in
the ten mismatch samples (rings bench, the same CI run, extracted), well inside that range;
locked in the loop its I output wanders 0.01-0.82 degrees peak-to-peak and the reference spur
lies at or below the -53 to -58 dBc that the edge times resolve (loop bench, the same run).

## Performance

From the CI run of d2104e2 (`.ci/run` on a clean clone, the README's results section, where the
schematic figures of the CI run of dec89bb stand beside these): the rings **extracted**, every
other block its schematic, unless marked model or RTL. That run ended SIGNOFF OPEN: every failed
item is an unbuilt row on signoff/pending (quadrature and the logic's flow).

| row (specification or project) | limit | tt_025C_1v80 | ss_105C_1v71 | ff_n40C_1v89 | status in this run |
|---|---|---|---|---|---|
| lock_typical_main / lock_main: main ring I, p-p over 50 REF cycles | at most 5 deg | 0.03 | 0.01 | 0.82 | met |
| lock_typical_replica / lock_replica: divided replica, p-p | at most 5 deg | 1.12 | 0.55 | 3.12 | met |
| ref_spur (the edge-time floor; no spur above it) | at most -30 dBc | -54.2 | -57.8 | -53.1 | met |
| power, 800 MHz | at most 20 mW | 6.70 | (6.39) | (6.90) | met (judged at tt) |
| band_low (-40/25/105 C) | at most 640 MHz | 231.0-260.0 | 153.2-184.1 | 342.8-378.1 | met |
| band_high (-40/25/105 C) | at least 800 MHz | 1272.3-1456.1 | 926.1-1112.7 | 1733.1-1892.3 | met |
| band_overlap (least over -40/25/105 C) | at least 3 % | 12.86 | 8.52 | 18.00 | met |
| main_free_run: main ring against 8 x REF after its trim, injection off (rings bench) | at most 1.5 % | 0.011 | 0.054 | 0.043 | met |
| main_free_run_mismatch (10 samples at tt) | at most 1.5 % | worst 0.103 | | | met |
| duty_cycle | at most 3 % | 0.19 | 0.54 | 0.35 | met |
| duty_cycle_mismatch (10 samples) | at most 3 % | worst 1.17 | | | met |
| jitter: I, 10 kHz to 40 MHz (an estimate from .noise and the ISF; stretch 6 ps) | at most 8 ps | 4.87 | 4.74 | 4.68 | met |
| model_agreement: 135-degree REF step, main ring I (model against transistors) | at most 20 % | 6.07 | 5.98 | 6.37 | met |
| loop_bandwidth / _640 (loopgain bench) | 1.4 to 2.6 MHz | 2.52 / 1.90 | 2.37 / 1.75 | 2.21 / 1.78 | met |
| loop_phase_margin / _640 | at least 50 deg | 56.8 / 56.6 | 55.8 / 57.0 | 55.9 / 53.6 | met |
| band_order (bands bench) | at least 0.5 % | 4.43 | 4.49 | 4.29 | met |
| dummy_load | at most 0.1 % | 0.0011 | 0.0019 | 0.0095 | met |
| dummy_load_mismatch_800 / _640 (mean of 10 samples) | within +/-0.1 % | +0.004 / +0.005 | | | met |
| ring_pair_match (signoff/rings.toml: the block alone, both rings free-running, extracted) | at most 1.5 % | 0.00053 | 0.00104 | 0.00147 | met (signoff/rings.toml: SIGNOFF PASS) |
| logic_bench / logic_reset (RTL) | 0 / 0 | 0 / 0 | | | met |
| injection_range_low / _high at 800 MHz (stretch; the model bench's one lock-range run) | printed | 0.860 / 1.206 % | 0.884 / 1.110 % | 0.751 / 1.338 % | printed |
| relock from standby / cold lock (model; cold lock with the main ring 2 % off and its trim search; the stretch row asks 20 us) | at most 2 us / 20 us (stretch) | 1.35 / 20.97 | 1.43 / 20.43 | 1.37 / 20.16 | met / missed (stretch, gates nothing) |

The starved rings' figures before (the CI run of bb352fd) are in the README.

Other figures: ring tuning, band plan and the main ring's trim in docs/ring.md; pump gain per
band in docs/loopctl.md; buffer duty cycle, input charge and static current in
docs/clock_cells.md; injection pulse 180 ps at tt, 240 ps at ss, 138 ps at ff, its delay from
REF 220 / 281 / 177 ps, and divider delay 280 / 370 / 220 ps (the model bench's block runs in
the CI run of d2104e2, schematic, with the switch's schematic and the drawn PULSE wire's 12.8 fF
as the pulse's load).

## Jitter (an estimate from .noise and the ISF, extracted rings)

Integrated jitter of I at 800 MHz, 10 kHz to 40 MHz: **4.87 ps rms at tt_025C_1v80, 4.74 at
ss_105C_1v71, 4.68 at ff_n40C_1v89** (the jitter bench of the CI run of d2104e2: the ISF of the
extracted main ring, the device noise of the stage's and sink's schematic devices at the cycle's
bias points), against the specification's 8 ps and the stretch's 6 ps: met. By source at tt: the
bias cell 3.91, the rings' sinks 2.20, ring thermal 1.53, ring flicker 0.83, the charge pump 0.62,
the reference 0.29 and the filter resistor 0.20 ps (docs/jitter.md, docs/img/phase_noise.png).
ngspice has no periodic noise analysis: this is an estimate, not a simulated random jitter.

**Input requirement on REF** (assumed by the estimate; 0.29 ps of it at the output): phase
noise at 100 MHz at or below -120 dBc/Hz at 1 kHz, -135 dBc/Hz at 10 kHz, -145 dBc/Hz at
100 kHz and -150 dBc/Hz from 1 MHz up.

## Not yet measured or built

Everything in `signoff/pending`: the quadrature stage and its integrator, the logic's flow and
the area, the injection range of +/-2 %, a flag for the main ring's slips after a REF jump, the
trim at the other bands and temperature ends, the dividers' state in a long standby, cold lock
within the stretch row's 20 us, the taps' unequal drawn wire within a ring, the spur of the worst
mismatch sample in a loop run of its own, and the run times (one loop run within 15 minutes, CI
within 30).
