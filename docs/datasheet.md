# Ugari datasheet

Ugari is the shared receive-clock PLL of a four-lane 3.2 Gb/s quarter-rate receiver on SKY130:
an injection-locked charge-pump PLL with a replica ring, giving I, Q, IB and QB at 640-800 MHz
from an 80-100 MHz reference (N = 8), each into 50 fF, with its I/Q phase measured and trimmed
on chip.

**Sources of the figures.** The two rings, their injection switches and their sinks are
**drawn**: one block, ugari_rings (layout/ugari_rings.tcl; 95.12 x 155.41 um, 14783 um2; both
DRCs 0, LVS a unique match; layout/README.md), whose extraction (capacitance only, parallel
devices merged) is what every bench simulates. Every other analog block is a transistor-level
**schematic** (xschem leaf cells with junction areas, hand-written SPICE above them). In the
tables, "transistors" means the extracted rings with the other blocks' schematics; "model" is
the behavioural loop in ngspice with parameters that the same run measured on the transistors
at that corner; "RTL" is the logic in Icarus; "flow" the logic placed and routed by the kit's
stock OpenROAD flow. Every figure names its run. The table of every row comes from the CI run of a0e5fdd (`.ci/run`
on a clean clone: signoff/ugari.toml SIGNOFF FAIL, 32 of 33 items, quad_error_mismatch failed in
a new draw of the mismatch samples, faults 3 of 3; signoff/rings.toml SIGNOFF PASS), as does the
relock after a short standby; the quadrature stage's tables, the loop, power, area and plots
come from the CI run of 87d2ac2 (SIGNOFF PASS, 32 of 32 items; the later run's figures differ
from it in the loop's rows at ff, model_agreement at ff by 0.01 %, relock and cold lock (the
model now with the bias cell's wake), the area by 3 um2, and the mismatch samples, a new draw);
each other section names its own
run (the start-up timing and the jitter budget: the CI run of 1ae37ed).

## Pins (`ugari_core`)

| pin | dir | function |
|---|---|---|
| REF | in | reference, 80-100 MHz CMOS |
| I, IB, Q, QB | out | four-phase clock, 640-800 MHz, 50 fF each; Q lags I by 90 degrees (I at the main ring's tap 0, Q at tap 2) |
| FB | out | divided replica (REF rate), to the PFD and to the logic's counters |
| MFB | out | divided main ring (tap 1 through its own buffer and divider, REF rate): the logic counts it against REF to calibrate the main ring's trim with injection off, and to watch the main ring's lock |
| EN | in | low: standby (bias, rings, charge pump and buffers off, filter holds VCTRL) |
| CP_EN | in | charge pump enable |
| INJ_EN | in | injection pulses enable (the logic raises it once the replica locks and the main ring's trim is set; it changes at REF's falling edge, away from the pulse) |
| LF_PRE | in | presets VCTRL and the filter's C1 to VDD/2 (band search) |
| BAND0..BAND3 | in | band code, BAND0 the LSB; a larger code is a higher frequency (the bias cell's band current, for both rings); it also sets the pump's current (2 + 0.75 BAND units) |
| MT0..MT6 | in | the main ring's trim code, MT0 the LSB: about 0.09 % of its frequency a code, code 64 the replica's; from the logic's calibration (`mtrim`) or its TRIM register's override |
| QT0..QT4 | in | the Q trim code, QT0 the LSB (ugari_qtrim: binary-weighted MOS capacitors on the gate of the driver of Q in the Q buffer); a higher code makes Q's rising edge later; the I buffer's two drivers' gates carry the same trim at the fixed code 8; from the logic's quadrature integrator or its QTRIM register's override |
| QBT0..QBT4 | in | the QB trim code, QBT0 the LSB (the same cell on the gate of the driver of QB); a higher code makes QB's rising edge later; from the logic's second integrator or its QBTRIM register's override |
| IQ_CLK | in | both quadrature comparators' clock (REF / 2 from the logic while its integrators run, low when idle) |
| IQ_OUT | out | the Q comparator's decision, held between rising IQ_CLK edges: 1 = Q's rising edge late against the midpoint of I's and IB's rising edges |
| IQB_OUT | out | the QB comparator's decision: 1 = QB's rising edge late against the midpoint of IB's and I's rising edges |
| VDD, VSS | supply | 1.8 V +/-5 %, -40 to 105 C |

The logic `ugari_ctrl` (rtl/) drives EN, CP_EN, LF_PRE, INJ_EN, BAND0..3, MT0..6, QT0..4,
QBT0..4 and IQ_CLK, and reads FB, MFB, IQ_OUT and IQB_OUT: in clk (REF), rst_n, fb, mfb,
standby, iq_out, iqb_out, reg_addr[3:0], reg_wdata[7:0], reg_we; out reg_rdata[7:0], en, cp_en,
inj_en, lf_pre, band[3:0], mtrim[6:0], qtrim[4:0], qbtrim[4:0], iq_clk, locked, cal_fail.

## Modes

| mode | how it is entered | outputs | what runs |
|---|---|---|---|
| reset | rst_n low (asynchronous; released through a synchroniser to REF) | all low, codes at their reset values | nothing: leakage only |
| calibration | reset released, or CMD restart | en; lf_pre during the band search; cp_en once the band is chosen; the main ring's trim search with injection off | the band search, the loop's lock, the main ring's trim search (start-up sequence below) |
| locked | the replica's lock windows pass, the trim is set, INJ_EN raised | en, cp_en, inj_en, locked | the loop tracks REF; the main ring is injection-locked; the two quadrature integrators search the Q and QB trims together (after a wake or relock they resume tracking from the kept codes) and then track them. The band is chosen at the temperature of the search and held while locked; a change of temperature that takes 8 x REF out of the held band's fine range ends in a loss of lock and a new search of band and trim (the quadrature codes kept), with the outputs unlocked meanwhile (rtl/README.md, "Lock and loss of lock", for how far the temperature may move) |
| standby | `standby` high, for one REF cycle or longer | all low; band, trim and quadrature codes and VCTRL kept | leakage only (the IP draws 54 nA at tt, 0.21 uA at ss, 10.7 uA at ff 105 C, 81 uA at ff -40 C: signoff/pending standby_dividers) |
| override | BAND_OVR, TRIM, QTRIM or QBTRIM override bits set | the register's code on band, mtrim, qtrim or qbtrim | the searches skipped or held; with the TRIM override set while locked: state MHOLD (inj_en kept, locked low) |
| REF missing | REF absent for about two FB cycles | cp_en, inj_en, locked low (VCTRL holds) | the watchdog (clocked by FB); on REF's return the lock check from the kept codes |
| calibration failed | no band reaches REF, or no trim code brings the main ring to 8 x REF | en, lf_pre, cal_fail; inj_en never raised | nothing more until a restart |

The states, flags and every timing constant are in rtl/README.md.

## Start-up sequence and its timing (model)

The sequence, as the logic runs it (REF cycles; RTL, rtl/README.md):

| step | outputs | wait |
|---|---|---|
| reset released | all low | reset synchroniser |
| EN | en | T_EN 16 cycles (bias and ring start) |
| preset | en, lf_pre | T_PRE 128 cycles (the preset's time constant, about 200 ns) |
| band search | en, lf_pre, band | windows of 2^k REF cycles, k 4 to 8; FB - REF within +/-1 undecided: the window is lengthened (the metastable range); 8 cycles after each band step |
| loop closed | en, cp_en | T_LOCK 128 cycles, then lock windows of 32 cycles, two good in a row; injection waits at least T_SETTLE 112 cycles from cp_en |
| trim search | en, cp_en, mtrim | the main ring's trim, MSB first from code 64: MFB's count on both edges against REF over windows of 16 cycles added up until the sum passes +/-1 half count, at most 512 cycles a code; 8 cycles after each code |
| locked | en, cp_en, inj_en, locked | the quadrature integrator starts: a binary search of QT4..QT0 from code 16, one step of SETTLE + 2 VOTES + 1 REF cycles (14 at the reset values SETTLE 4, VOTES 4: 140 ns at 100 MHz), so about 0.7-0.9 us (FLAGS[7] rises when it is done), then one code a step while locked |
| standby | all low, codes and VCTRL kept | on leaving: en, then cp_en after T_EN, lock check after T_RELOCK 48 cycles, inj_en once T_SETTLE has run out since cp_en; the quadrature integrator searches again from code 16 |

**Timing from the model** (the model bench's cold-lock run with the logic in d_cosim, the main
ring 2 % off its replica so that its trim search works: `python3 -m ugari_meas.startup` on the
run's record NAME.out.dat, model_logic_s0 of each corner in the CI run of 1ae37ed; times after reset is
released):

| event (us after reset) | tt_025C_1v80 | ss_105C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| EN rises | 0.081 | 0.081 | 0.081 |
| LF_PRE rises: preset, band search | 0.241 | 0.241 | 0.241 |
| LF_PRE falls: band chosen | 3.591 | 4.901 | 4.371 |
| CP_EN rises: replica loop closed | 3.591 | 4.901 | 4.371 |
| the main ring's trim: first code change | 6.106 | 7.256 | 6.886 |
| the main ring's trim: last code change | 14.026 | 10.016 | 15.766 |
| INJ_EN rises | 19.251 | 15.241 | 20.991 |
| locked rises | 19.251 | 15.241 | 20.991 |
| EN falls: standby | 40.531 | 40.531 | 40.531 |
| EN rises: wake-up | 41.031 | 41.031 | 41.031 |
| CP_EN rises after the wake | 41.191 | 41.191 | 41.191 |
| INJ_EN rises after the wake | 42.331 | 42.331 | 42.331 |
| locked rises after the wake | 42.331 | 42.331 | 42.331 |
| codes at the steps | band 7 at CP_EN, the main ring's trim code 42 at INJ_EN | band 10 at CP_EN, the main ring's trim code 40 at INJ_EN | band 4 at CP_EN, the main ring's trim code 42 at INJ_EN |

The quadrature integrator then runs: its binary search takes 0.71 to 0.89 us after `locked` rises at the register defaults (the logic bench, RTL; rtl/README.md); cold lock and relock below (rows cold_lock, relock) are the main ring's phase within 5 degrees of REF.

**Relock after a standby of any length** (the model bench of the CI run of a0e5fdd: the model
with the logic in d_cosim, the bias cell's wake after each standby length measured on
transistors at the corner; model/README.md). The bias cell's start-up switch shorts its
filtered gate line through every standby and for about 0.2 us after EN, so after a standby of
one REF cycle or more the rings' sink current is within 1 % of its steady value 71 to 103 ns
after EN at tt, 105 to 163 ns at ss and 51 to 83 ns at ff (standbys of 10 to 500 ns; 119 / 203 /
88 ns after the cold start). From lock, standbys of 1, 5, 14, 18 and 21 REF cycles at two
restart phases each relock within 1.350 to 1.352 us at tt, 1.362 to 1.449 us at ss and 1.350
to 1.377 us at ff (row relock_short_standby, the project's, at most 2 us), and the logic runs'
standby of 0.5 us within 1.352 / 1.393 / 1.365 us (row relock); relock is set by the logic's
wake (INJ_EN about 133 REF cycles after standby ends), not by the bias cell.

The model's I/Q detector (model/README.md) forms each quadrature error as e0 + step x (code -
16) from a short run of the quadrature circuit at codes 20, 12 and 16 at the corner, and
drives iq_out and iqb_out with its sign at IQ_CLK's rising edge; no row reads its figures. In
the CI run of 87d2ac2 (the model bench at tt / ss / ff, its parameters from the schematic blocks
and the rings' extraction) the model's searches end with done high
and qtrim_limit low on codes Q / QB 14 / 15, 13 / 13 and 17 / 17, 0.705 us after `locked`
rises, against 14 / 14, 13 / 13 and 16 / 17 in the transistors' quadrature bench; cold lock
(the main ring within 5 degrees of REF, row cold_lock) and relock from standby (row relock),
in the table of rows below, do not move with it (the searches start after lock and move the
outputs' edges, not the rings).

## Register map

Port: `reg_addr[3:0]`, `reg_wdata[7:0]`, `reg_we`, `reg_rdata[7:0]`, synchronous to REF (a write
at the REF edge where `reg_we` is high; `reg_rdata` one REF cycle after `reg_addr`).

| addr | name | access | bits | reset |
|---|---|---|---|---|
| 0x0 | ID | ro | 0x55 | 0x55 |
| 0x1 | BAND_OVR | rw | [7] override enable, [3:0] override band (on `band` at once; the next search is skipped) | 0x00 |
| 0x2 | START_BAND | rw | [3:0] first band of a cold search | 0x08 |
| 0x3 | KWIN | rw | [3:0] k_min, [7:4] k_max; a write is clamped to 2 <= k_min <= k_max <= 10 | 0x84 |
| 0x4 | LOCKCFG | rw | [3:0] k_lock, [6:4] good lock windows in a row; a write is clamped to 3 <= k_lock <= 6 and 1 <= windows <= 64 / 2^k_lock (7, 4, 2, 1 at k_lock 3, 4, 5, 6): no setting of more than 64 REF cycles of lock windows, so that relock from standby stays within 2 us at 80 MHz (the bench's case at every accepted setting) | 0x25 |
| 0x5 | QTRIM | rw | write [7] Q trim override enable, [4:0] override code (on `qtrim` at once when idle, at the next step boundary while the integrators run; the Q integrator held); read [7] override enable, [4:0] the code on `qtrim` | 0x10 |
| 0x6 | STATUS | ro | [3:0] state, [4] locked, [5] cal_fail, [6] band valid, [7] iq_out (the Q comparator, synchronised) | |
| 0x7 | BAND | ro | [3:0] band in use, [7:4] window exponent in use | |
| 0x8 | LAST_D | ro | last window's FB - REF count difference, signed, saturated to 8 bits | 0x00 |
| 0x9 | CMD | wo | write [0] = 1: restart (cold start: new band, trim and quadrature searches); [1] = 1: clear the sticky flags FLAGS[3:1] and FLAGS[6]; reads 0 | |
| 0xA | FLAGS | ro | [0] trim_fail (no trim code brings the main ring to 8 x REF), [1] ref_loss, [2] main_loss, [3] rep_loss (sticky: REF was lost, the main ring or the replica lost its lock), [4] trim valid, [5] REF missing now (the watchdog's flag, synchronised), [6] qtrim_limit (sticky: the Q or the QB trim at 0 with its majority "late" or at 31 with its majority "early"; cleared by CMD [1] like [3:1]; QTRIM and QBTRIM show which), [7] both quadrature searches done (now: both integrators tracking, from a search or the kept codes) | 0x00 |
| 0xB | TRIM | rw | write [7] override enable, [6:0] override code; read [7] override enable, [6:0] the code on `mtrim` | 0x40 |
| 0xC | TRIMCFG | rw | [3:0] k_tmin, [7:4] k_tmax: trim windows of 2^k_tmin REF cycles, spans up to 2^k_tmax; a write is clamped to 2 <= k_tmin <= k_tmax <= 10 | 0x94 |
| 0xD | QCFG | rw | [1:0] settle_log2, [5:4] votes_log2 of both quadrature integrators: SETTLE = 2^settle_log2 REF cycles after each trim code change, VOTES = 2^votes_log2 decisions a step; a write of settle_log2 0 or 1 is clamped to 2 and reads back 2 (SETTLE 1 or 2 cycles, 10 or 20 ns at 100 MHz, would read the detector before it has settled, 30 to 40 ns); every votes_log2 accepted. The reset value 0x22 (SETTLE 4, VOTES 4) is the chip's configuration; the transistor bench quadrature runs SETTLE 4 with one vote a step, which makes the same decisions in its noiseless run (docs/quadrature.md) | 0x22 |
| 0xE | QBTRIM | rw | write [7] QB trim override enable, [4:0] override code (on `qbtrim` as QTRIM's on `qtrim`; the QB integrator held); read [7] override enable, [6] iqb_out (the QB comparator, synchronised), [4:0] the code on `qbtrim` | 0x10 |
| 0xF | | ro | 0x00 | |

States and flags: rtl/README.md.

## Architecture

| block | topology (details in the block notes) |
|---|---|
| `ugari_delay` | pseudo-differential stage: two CMOS inverters (lvt NMOS 4 um, PMOS 8 um), a cross-coupled pair and diode-connected loads; NMOS sources on the ring's sink node NS |
| `ugari_sink` | one ring's current sink: a saturated NMOS of 480 um2 (24 x 20/1) on VBNR, 4.8 x the bias cell's diode, with a 7-bit segmented trim of about 0.115 % of the sink's current a code; the replica's at code 64 |
| `ugari_ring` / `ugari_rings` | four stages, one crossed connection, taps 45 degrees apart, one sink; main ring with the pulse switch on stage 3 and its trim, replica with the same switch held off and its trim at code 64, one VBNR for both; drawn together |
| `ugari_injsw` | transmission gate across stage 3's outputs, NMOS 4 / PMOS 8 um (L 0.15, nf 2) |
| `ugari_pulse` | REF AND NOT(delayed REF) AND INJ_EN: about 180 ps at tt into the drawn PULSE net |
| `ugari_pfd` | tristate PFD, dynamic arming/state nodes with keepers, NOR reset with a deliberate delay (no dead zone) |
| `ugari_cp` | current-steering cascoded charge pump, (2 + 0.75 BAND) units of the bias cell's CPB current, CP_EN gates the steering |
| `ugari_lf` | R1 16.4 kohm (high-sheet poly) + C1 14.6 pF (MIM), C2 1.40 pF (MIM), LF_PRE preset to VDD/2 |
| `ugari_bias` | resistor-referenced mirror with its PMOS gate line filtered (110 kohm, 5.1 pF MIM), offset, band and fine (VCTRL) currents summed once for both rings into the diode MNR = VBNR; the pump's CPB; EN off state; a start-up switch across the filter, on through standby and for about 0.2 us after EN after a standby of any length (its delay emptied within 2 ns of EN's fall) |
| `ugari_div8` | three TSPC divide-by-2 stages; one on the replica (FB), one on the main ring (MFB) |
| `ugari_buf` | input inverters self-biased through 800 kohm, a cross-coupled restoring latch, a second stage with its own latch onto the drivers' gates YA / YB (brought out for the trims), drivers Wn 1.5 / Wp 4.3 um into 50 fF and the detector |
| `ugari_bufdum` | the buffer without its outputs: the same tap load on the tap pairs whose buffer drives nothing |
| `ugari_qtrim` | a one-node five-bit trim on a driver's gate: bit k is 2^k kit MOS capacitors (nfet_01v8 0.42 / 0.33 um, gate on the node) whose source and drain an inverter drives from the bit (high: channel formed, the larger capacitance), so that every unit has a defined state; a higher code makes the driven output's rising edge later, its shape unchanged (the driver restores it): 0.546 / 0.704 / 0.439 degree a code at tt / ss / ff (bench qtrim, schematic); on Q's driver's gate (QT), on QB's (QBT), and at the fixed code 8 on both of the I buffer's |
| `ugari_iqdet` | the rising edges' spans: an edge-reading inverter and a second inverter on each of I, IB, Q, QB, four NOR2 gates (I to Q, Q to IB, IB to QB, QB to I), each through an inverter buffer into a three-pole ladder of kit poly resistors and MIM capacitors (10 / 7.5 / 12 kohm, 0.30 / 0.12 / 0.21 pF); QP - QN compares I to Q with Q to IB, BP - BN IB to QB with QB to I, about 10.4-11.4 mV a degree of the edge's error; the gates map onto one another under a quarter-period shift; about 5.3 fF on each input (docs/quadrature.md) |
| `ugari_cmp` | StrongARM latch (CLK low precharges: no static current), equal low-threshold inverters, NOR set/reset latch: two of them, on QP / QN (IQ_OUT) and BP / BN (IQB_OUT), both clocked by IQ_CLK, each holding its decision between rising IQ_CLK edges |
| `ugari_ctrl` | SystemVerilog: FB and both edges of MFB counted in their own clock domains, windows of 2^k REF cycles, sequencer, band search, lock detectors of both rings, the main ring's trim search, the REF watchdog, the quadrature logic ugari_quad (two synchronisers and two integrators ugari_qcal, for the Q and QB trims), registers |

Block notes: `docs/ring.md`, `docs/loopctl.md`, `docs/clock_cells.md`, `docs/quadrature.md`,
`docs/jitter.md`, `docs/flow.md`, `rtl/README.md`, `model/README.md`, `layout/README.md`.

## Every row at every corner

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

Mismatch samples are ten fixed seeds at tt_025C_1v80 (signoff's samples 1 to 10). Rows that the
specification judges at one corner (power, the logic's, the flow's, area) show that corner only.

## Frequency range, lock range, bandwidth and phase margin over the corners

| corner | 800 MHz: band, VCTRL, K_VCO, I_CP | bandwidth / margin | 640 MHz: band, K_VCO, I_CP | bandwidth / margin | injection lock range at 800 MHz |
|---|---|---|---|---|---|
| tt_025C_1v80 | 7, 0.786 V, 214 MHz/V, 40.4 uA | 2.52 MHz / 56.8 deg | 5, 200 MHz/V, 31.2 uA | 1.90 MHz / 56.6 deg | -0.865 / +1.203 % |
| ss_105C_1v71 | 10, 0.754 V, 163 MHz/V, 44.8 uA | 2.37 MHz / 55.8 deg | 7, 152 MHz/V, 33.7 uA | 1.75 MHz / 57.0 deg | -0.879 / +1.111 % |
| ff_n40C_1v89 | 4, 0.812 V, 255 MHz/V, 32.2 uA | 2.21 MHz / 55.9 deg | 2, 303 MHz/V, 20.9 uA | 1.78 MHz / 53.6 deg | -0.736 / +1.318 % |

From the loopgain bench (K_VCO from the VCTRL search's five points on the extracted rings, I_CP
from the pump deck at the same corner and band, model/loop_design.py's equations with the filter
as drawn) and the model bench's lock-range run (the injection lock range of the extracted main
ring, REF ramped out of the range on each side, the ramps widened until the ring slips on both;
both benches in the CI run of 87d2ac2; the aim of +/-2 % is not met: signoff/pending
injection_lock_range). Frequency range (tuning bench, transistors, -40 / 25 / 105 C): the lowest
band's lowest frequency at most 260.0 / 184.1 / 378.1 MHz and the highest band's highest at
least 1272.3 / 926.1 / 1733.1 MHz at tt / ss / ff, adjacent bands overlapping by at least 12.9 /
8.5 / 18.0 % (the table of rows below).

## Power by block (transistors, the loop run)

The loop bench's closed-loop run reads each block's supply current over the 50 REF cycles of
its hold window at 800 MHz (its copy of ugari_core carries a 0 V source in each block's supply
line: ugari_meas.levels.split_supplies; the blocks' sum equals the IP's supply power), in
the CI run of 87d2ac2 (the same to the table's last digit as in the CI run of 22b181a; negative
leakage readings of a few nW shown as 0):

| block | instance (mW) | tt_025C_1v80 | ss_105C_1v71 | ff_n40C_1v89 |
|---|---|---|---|---|
| PFD | xpfd | 0.043 | 0.040 | 0.047 |
| charge pump | xcp | 0.185 | 0.185 | 0.170 |
| loop filter (its preset switch) | xlf | 0.000 | 0.000 | 0.000 |
| bias cell | xbias | 0.684 | 0.606 | 0.773 |
| both rings (ugari_rings) | xrings | 3.296 | 3.302 | 3.065 |
| replica buffer (to the divider) | xbr0 | 0.225 | 0.202 | 0.264 |
| replica dummy buffer, tap 1 | xbr1 | 0.178 | 0.160 | 0.207 |
| replica dummy buffer, tap 2 | xbr2 | 0.178 | 0.161 | 0.207 |
| replica dummy buffer, tap 3 | xbr3 | 0.180 | 0.162 | 0.210 |
| replica divider (FB) | xdiv | 0.061 | 0.057 | 0.065 |
| pulse generator | xpulse | 0.022 | 0.021 | 0.024 |
| I/IB buffer, 50 fF and the detector on each output | xbi | 0.606 | 0.544 | 0.686 |
| main tap-1 buffer (to its divider) | xbm1 | 0.225 | 0.202 | 0.262 |
| main divider (MFB) | xmdiv | 0.061 | 0.057 | 0.065 |
| Q/QB buffer, 50 fF and the detector on each output | xbq | 0.633 | 0.567 | 0.716 |
| main dummy buffer, tap 3 | xbm3 | 0.180 | 0.162 | 0.211 |
| I/Q detector (four spans) | xiqdet | 0.454 | 0.389 | 0.539 |
| Q comparator (IQ_CLK held low in the loop run) | xiqcmp | 0.000 | 0.003 | 0.000 |
| QB comparator | xibcmp | 0.003 | 0.003 | 0.000 |
| Q trim (QT, on the Q buffer's YB) | xqtq | 0.000 | 0.000 | 0.000 |
| QB trim (QBT, on its YA) | xqtqb | 0.000 | 0.000 | 0.000 |
| I buffer's trims at code 8 (YB, YA) | xqtib, xqtia | 0.000 | 0.000 | 0.000 |
| sum of the blocks | | 7.22 | 6.82 | 7.51 |

The row power (at most 20 mW, judged at tt) reads 7.22 mW. The rings take 46 %, the four whole buffers 23 %, the bias cell 9 % and the I/Q detector 6 %; the comparators' clock is held low in the loop run. Against the CI run of 1ae37ed (7.88 mW) the trims moved from the outputs to the drivers' gates and the drivers at half their width saved 0.67 mW.

## Quadrature

The receiver samples on the rising edges of I, Q, IB and QB. The quadrature stage places Q's
rising edge between I's and IB's and QB's between IB's and I's, each with its own five-bit trim
on its driver's gate (QT, QBT) and its own comparator and integrator; I is the reference, and
IB's rising edge against I's is the I buffer's pair skew. Figures from the bench quadrature
(the drawn rings' extraction with their tap loads, the real pulse cell with injection on, the
quadrature stage's schematics, and the logic's rtl/ugari_quad.sv, its synchronisers and both
integrators at SETTLE 4 (the register default) and VOTES 1 (the default 4: the votes of a
noiseless transient repeat one decision; docs/quadrature.md), co-simulated in d_cosim); e in degrees,
signed (negative: early); the row quad_error reads |e| of Q's rising edge against I's after
the trims; four-edge is the largest distance of the four rising edges from their best-fit
90-degree grid, averaged over the window (the worst single output period in brackets):

(the CI run of 87d2ac2)

| run | band, VCTRL | untrimmed I/Q rising (falling, IB/QB) | untrimmed four-edge (worst cycle) | codes QT, QBT | trimmed I/Q rising (falling, IB/QB) | trimmed four-edge (worst cycle) | edges I / Q / IB / QB from the grid | duty I / Q / IB / QB (%) | step Q, QB | detector offset Q, QB | CPU min |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 7, 0.781 V | +0.82 (+0.39, +0.63) | 0.54 (0.92) | 14, 14 | -0.47 (-0.77, -0.42) | 0.27 (0.38) | +0.22 / -0.25 / +0.22 / -0.19 | 50.04 / 49.95 / 50.06 / 49.99 | 0.610, 0.599 | -0.06, +0.10 | 8.2 |
| ss_105C_1v71 | 10, 0.745 V | +2.51 (+0.79, +1.45) | 1.94 (3.10) | 13, 13 | -0.12 (-1.01, -0.20) | 0.16 (0.45) | +0.03 / -0.10 / +0.14 / -0.07 | 50.67 / 50.43 / 50.65 / 50.48 | 0.816, 0.735 | -0.12, +0.09 | 8.3 |
| ff_n40C_1v89 | 4, 0.810 V | -0.44 (-0.29, -0.43) | 0.30 (1.95) | 17, 16 | -0.05 (+0.05, -0.38) | 0.29 (0.42) | +0.13 / +0.08 / +0.08 / -0.29 | 49.74 / 49.77 / 49.78 / 49.85 | 0.479, 0.483 | -0.03, +0.02 | 9.3 |

quad_error is met at every corner: 0.47 / 0.12 / 0.05 degree, within one trim step (at ff 0.43 in the CI run of 3553e58, whose preset lay +0.058 % off 800 MHz against 0.008 % now: failure note 242).

Mismatch, ten samples at tt (the CI run of 87d2ac2, signoff's samples 1 to 10): after the
searches I to Q reads 0.28, 1.60, 1.94, 0.35, 0.61, 0.54, 1.41, 1.08, 0.44 and 2.39 degrees
(quad_error_mismatch, at most 3: met); before them 2.21, 5.30, 2.01, 1.11, 2.80, 2.24, 3.60,
0.37, 3.26 and 0.69 (the stretch row); the four-edge figure after them 1.07, 1.55, 1.42, 0.99,
0.58, 1.69, 1.27, 1.19, 1.39 and 2.27 (the project's target of 2 missed in sample 10: failure
note 237); final codes 9 to 24 (Q) and 8 to 27 (QB), no search at a range end; the same codes
as in the CI run of 3553e58 in every sample. A second draw
of ten at tt (`--seed 2`) and two samples at each of ss and ff (signoff sim on the tree of 3553e58):
0.10 to 2.57 after the searches, the four-edge figure over 2 in two of those 14 runs (2.03 and
2.29). The detector's own offset in mismatch (up to 1.5 degrees) and the I buffer's pair skew
set the residual (docs/quadrature.md, "Mismatch").

In the CI run of a0e5fdd the ten samples are a new draw (the bias cell's added device is drawn
before the others, and every later device takes the next one's values: failure note 245): after
the searches I to Q reads 3.68, 3.89, 2.56, 0.21, 1.15, 0.22, 1.61, 1.00, 1.34 and 0.20 degrees
(quad_error_mismatch, at most 3: **not met** in samples 1 and 2; signoff/pending), before them
2.08, 0.11, 0.13, 3.28, 2.91, 1.09, 2.99, 3.28, 0.31 and 1.27, the four-edge figure after them
2.15, 2.00, 1.42, 0.87, 1.35, 1.41, 1.95, 1.08, 1.17 and 1.74; at the nominal corners every
quadrature figure of the table above is the same to its last digit.

The trim (bench qtrim, a ugari_buf with its two trims alone, schematic; signoff sim on the tree
committed as 8f8a410): 0.546 / 0.704 / 0.439 degree a code at tt / ss / ff (0.613 at ss, -40 C),
16.9 / 21.8 / 13.6 degrees over the 31 steps; the output's 20-80 % rise time moves at most 2.9
ps over the codes (126 / 147 / 113 ps at code 16). The detector alone (bench iqcells, schematic,
same tree): gain 10.9 / 10.4 / 11.4 mV a degree of an edge's error, offset within 0.07 degree,
-0.38 to -0.77 degree with Q's and QB's edges 30 % slower than I's, 0.03 to 0.12 degree for a
1 % move of the falling edges, 455 / 391 / 538 uW at 800 MHz; its offset in ten mismatch
samples sigma 0.98 degree (Q) and 0.63 (QB), the comparator's 4.98 mV at the detector's common
mode of 1.2 to 1.3 V. The comparator alone (bench cmpdelay, schematic, from stiff inputs about
the detector's common mode, OUT into 5 fF; docs/quadrature.md, "Decision time and
metastability"): CLK to OUT 809 / 1093 / 590 ps at 10 mV and 2187 / 2489 / 1831 ps at 10 uV
at tt / ss / ff, a regeneration time constant of 222 / 241 / 205 ps, and a mean time between
metastable failures at the logic's synchroniser (sampled a REF period after IQ_CLK rises) of
1.8 years / about 16 hours / 600 years a comparator, each failure at most one vote, one trim
step the wrong way, which the next step undoes. `signoff run` does not run qtrim, iqcells or
cmpdelay, as no row reads them.

QCFG's settle_log2 0 and 1 are clamped to 2 on write: the first counted decision comes at
least 4 REF cycles (40 to 50 ns) after a code change, when the detector has settled (31 / 38 /
24 ns for a 3-degree step at tt / ss / ff). The transistor bench runs SETTLE 4 with one vote a
step; at the reset value 0x22 (SETTLE 4, VOTES 4) every vote of every step agreed with the
step's first in the 13 runs of the CI run of 22b181a, so the reset value makes the same
decisions in a noiseless run, each step six REF cycles longer (14 against 8). The codes are kept through standby and a relock: the
integrators resume tracking from them (the logic bench's cases at REF 80 MHz).

docs/img/quadrature_trim.png: the trims' steps.

## Jitter (an estimate from .noise and the ISF, extracted rings)

Integrated jitter of I at 800 MHz, 10 kHz to 40 MHz, by source (ps rms; the jitter bench of
the CI run of 1ae37ed: the ISF of the extracted main ring from 30 charge kicks, the device noise of the
stage's, the sink's, the bias cell's and the pump's schematic devices at the cycle's bias
points, the injection's tracking from the measured lock range; docs/jitter.md,
docs/img/phase_noise.png):

| source | tt_025C_1v80 | ss_105C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| total | 4.87 | 4.74 | 4.68 |
| bias cell | 3.91 | 3.80 | 3.70 |
| ring sinks | 2.20 | 2.04 | 2.09 |
| ring thermal | 1.53 | 1.58 | 1.67 |
| ring flicker | 0.83 | 0.91 | 0.81 |
| charge pump | 0.62 | 0.66 | 0.53 |
| filter resistor | 0.20 | 0.17 | 0.21 |
| reference (the input requirement below) | 0.29 | 0.28 | 0.29 |
| ISF rms (Gamma_rms) | 0.323 | 0.312 | 0.347 |

The specification's 8 ps and the stretch's 6 ps are met at every corner.

ngspice has no periodic noise analysis: this is an estimate, not a simulated random jitter.

**Input requirement on REF** (assumed by the estimate; 0.29 ps of it at the output): phase
noise at 100 MHz at or below -120 dBc/Hz at 1 kHz, -135 dBc/Hz at 10 kHz, -145 dBc/Hz at
100 kHz and -150 dBc/Hz from 1 MHz up.

## Area

The bench area (the CI run of 87d2ac2; benches/area.py, docs/flow.md): **total 129878 um2**, the sum of

| part | um2 | from |
|---|---|---|
| the drawn rings, ugari_rings | 14783 | their layout's bounding box (95.12 x 155.41 um), extracted layout |
| the logic, ugari_ctrl | 87536 | the routed design's die (the flow: 5022 cells, CORE_UTILIZATION 45 %) |
| every block not drawn | 27560 | an estimate: each block's device area from its schematic, the FETs times the drawn rings' own overhead factor (8.36: their box over their device area), the MIM capacitors times 1.2 and the poly resistors times 4 (the kit's spacing and enclosure) |

By block (estimate, um2): the loop filter xlf 9573, the pump xcp 6453, the bias cell xbias 5218, the detector xiqdet 1524, each ugari_buf (xbi, xbq, xbm1, xbr0) 487, each ugari_bufdum (xbm3, xbr1..3) 498, each comparator (xiqcmp, xibcmp) 194, each edge trim (xqtq, xqtqb, xqtib, xqtia) 69, the PFD xpfd 61, each divider (xdiv, xmdiv) 45, the pulse cell xpulse 35. Nothing is counted for the space between the blocks.

## Plots

| plot | what | from |
|---|---|---|
| docs/img/tuning.png | tuning curves, every band at VCTRL 0.4 and 1.4 V, nine runs: tt, ss and ff at -40, 25 and 105 C | the CI run of 87d2ac2, tuning bench (transistors: ugari_rings extracted, other blocks schematic) |
| docs/img/lock_transient.png | the loop's lock at tt, up to REF's step | the CI run of 87d2ac2, loop bench (transistors: ugari_rings extracted, other blocks schematic) |
| docs/img/agreement_tt.png | the model against the transistors on a 135-degree REF step at tt | the CI run of 87d2ac2, loop bench (transistors as above; the model with that corner's block parameters) |
| docs/img/phase_noise.png | phase noise by source at tt (estimate) | the CI run of 87d2ac2, jitter bench (the ISF run on ugari_rings extracted with the other blocks' schematics; the stage's and sink's .noise on their schematics) |
| docs/img/quadrature_trim.png | the Q and QB trims' steps: both codes and the rising edges' errors in each step (Q against I, QB against IB, the four edges' largest distance from their grid) | signoff sim of the quadrature bench on commit 8f8a410 at tt, nominal and samples 2 and 10 (transistors: extracted rings, schematic cells) |
| docs/img/ugari_rings_layout.png and the cells' | the drawn rings and their cells, ports named, a scale bar | `make layout` (layout/render.py, layout/label.py) from build/layout/*.gds, the same geometry as the CI run of 87d2ac2 |

## Not met

Everything still open is in `signoff/pending`, each row with its best figure and its records:

| item | best figure | why it stays open |
|---|---|---|
| quad_error_mismatch (the specification's row, 3 degrees after the trims in the mismatch run) | 3.89 degrees in sample 2 and 3.68 in sample 1 of the new draw (the CI run of a0e5fdd); 0.20 to 2.56 in the other eight; 0.28 to 2.39 in the draw before | the trims null the detector's reading, whose own offset in mismatch and the I buffer's pair skew they leave (failure notes 237, 245); a detector whose offset is taken out is not built |
| four_edge_error (the project's target: every rising edge within 2 degrees of its grid) | 0.15 to 0.34 degree at the corners; over 2 in three of 24 mismatch runs of the draws before (2.03 to 2.29), and in samples 1 and 2 of the new draw (2.15, 2.00) | the detector's own offset in mismatch and the I buffer's pair skew (failure note 237); larger span gates, the spans averaged about VDD / 2 and a trim of IB are not built |
| injection_lock_range (the project's aim of +/-2 %) | -0.736 to +1.318 % at 800 MHz over the corners (the CI run of 87d2ac2) | failure notes 13, 100, 206: pulse widths, a weaker latch, an lvt stage, extra shorts, a wider switch; the main ring's free-running error after its trim (0.103 % worst) lies well inside the range reached |
| cold_lock (stretch, 20 us) | 15.08 / 19.78 / 21.15 us at ss / tt / ff (the CI run of a0e5fdd) | the main ring's trim search: its last bits take up to 512 REF cycles each; a shorter longest span is not tried |
| loop_run_minutes, ci_minutes (the project's run-time aims, and CI's limit of 120 minutes) | the loop bench's runs 23.1 to 28.8 single-core minutes, the whole CI run 55.5 minutes on 8 cores and 403.8 single-core minutes (the CI run of 87d2ac2); on a machine 2.1 to 2.7 times slower the loop runs 61.7 to 79.8 and the whole CI run 141.8 minutes and 1056.8 single-core minutes (the CI run of a0e5fdd) | the closed loop's device count a nanosecond (coarser steps read numerical wander: failure note 241); the benches' repeated block-parameter runs; the tuning bench's band steps (VBNR's time constant); the quadrature bench's 600 ns transient |
| main_slip_flag | a REF jump of half a cycle or a 1 % step is recovered from, not flagged | a phase sample of the main ring at REF's edge is not built |
| spur_worst_sample | no figure: in `make spur-worst` the worst of ten samples (the main ring 5.76 % under its replica, untrimmed) did not lock | the loop bench runs a sample at its search deck's band and VCTRL (another draw) and the trim's middle code; presets and a trim search on the loop deck itself are not built (docs/spur_worst.md) |
| spur_one_sample (tool) | - | `signoff sim` runs a row's samples two or more at a time, so the worst sample runs with its partner |
| cp_up_down_match, trim_every_band, standby_dividers, tuning_sweep_bias, band_search_ranking | as signoff/pending gives them | known limits of built blocks and benches, each with its figures there |

The README's results section gives the run's cost and the figures against the earlier runs.
