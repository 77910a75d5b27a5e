# Ugari datasheet (first cut)

Ugari is the shared receive-clock PLL of a four-lane 3.2 Gb/s quarter-rate receiver on SKY130:
an injection-locked charge-pump PLL with a replica ring, giving I, Q, IB and QB at 640-800 MHz
from an 80-100 MHz reference (N = 8), each into 50 fF.

**Status of this cut.** Every analog block is a transistor-level schematic (xschem leaf cells,
hand-written SPICE above them); no block is drawn yet, so every figure here is from the
**schematic** (estimated wire loads, junction areas), or from the **model** where it says so.
The logic (band search, lock detection, injection enable, standby, registers), the quadrature
stage and the layout are not built; `signoff/pending` lists every open row and part.

## Pins (`ugari_core`)

| pin | dir | function |
|---|---|---|
| REF | in | reference, 80-100 MHz CMOS |
| I, IB, Q, QB | out | four-phase clock, 640-800 MHz, 50 fF each |
| FB | out | divided replica (REF rate), to the PFD and to the logic's counters |
| EN | in | low: standby (bias, rings and charge pump off, filter holds VCTRL) |
| CP_EN | in | charge pump enable |
| INJ_EN | in | injection pulses enable (the logic raises it once the replica locks) |
| LF_PRE | in | presets VCTRL and the filter's C1 to VDD/2 (band search) |
| BAND0..BAND3 | in | band code, BAND0 the LSB; a larger code is a higher frequency |
| QT0..QT4, IQ_CLK | in | Q trim and I/Q comparator clock: not built yet, tie low |
| IQ_OUT | out | I/Q comparator decision: not built yet, not driven |
| VDD, VSS | supply | 1.8 V +/-5 %, -40 to 105 C |

## Architecture

| block | topology (details in the block notes) |
|---|---|
| `ugari_delay` | pseudo-differential current-starved stage: two starved inverters, a cross-coupled pair and diode-connected loads between starve nodes; starve current = offset + binary band (1, 2, 4, 8 units) + fine (3 units from VCTRL) |
| `ugari_ring` / `ugari_rings` | four stages, one crossed connection, taps 45 degrees apart; main ring with the pulse switch on stage 3, replica with the same switch held off, one bias and one band code for both |
| `ugari_injsw` | transmission gate across stage 3's outputs, 2/4 um |
| `ugari_pulse` | REF AND NOT(delayed REF) AND INJ_EN: 153 ps at tt |
| `ugari_pfd` | tristate PFD, dynamic arming/state nodes with keepers, NOR reset with a deliberate delay (no dead zone) |
| `ugari_cp` | current-steering cascoded charge pump, 2 units of 10 uA mirrored from the bias cell, CP_EN gated |
| `ugari_lf` | R 14.9 kohm (high-sheet poly) + C1 20.1 pF, C2 1.52 pF (MIM), LF_PRE preset to VDD/2 |
| `ugari_bias` | resistor-referenced mirror for the offset/band units and the charge pump; source-degenerated V-to-I for the fine units; EN off state |
| `ugari_div8` | three TSPC divide-by-2 stages |
| `ugari_buf` | AC-coupled input inverters with cross-coupled restoring latches, driver into 50 fF; one on every tap pair of both rings |

Block notes: `docs/ring.md` (delay stage, rings, switch, bias), `docs/loopctl.md` (PFD, charge
pump, filter), `docs/clock_cells.md` (buffer, divider, pulse), `model/README.md` (loop design).

## Loop (model, from the ring's measured gain)

| quantity | value | from |
|---|---|---|
| K_VCO at 800 MHz, tt, band 2 | 359 MHz/V (VCTRL 0.81 V) | loop bench's VCTRL search, tt (schematic; the README's run) |
| K_VCO the loop was designed for | 411 MHz/V | tuning bench's band 2 secant, 0.8-1.0 V, read before the ring settled (failure note 68) |
| I_CP (effective) | 17.7 uA designed; 17.1 uA at tt, 15.0 at ss, 21.1 at ff | 4-unit figure halved; 2-unit pump with the bias cell, scratch bench (docs/loopctl.md) |
| R, C1, C2 | 14.9 kohm, 20.1 pF, 1.52 pF | model/loop_design.py |
| loop bandwidth, phase margin | 2.00 MHz, 60.3 degrees | model/loop_design.py (model, K_VCO 411 MHz/V) |
| lock time from a 90-degree reference step | 0.593 us | model/loop_behav.sp (model) |

K_VCO at the lock point differs by corner: 206 MHz/V at ss_105C_1v71 (band 5) and (the loop bench did not finish there; the tuning bench's secants give 566-1229 MHz/V) at
ff_n40C_1v89 (band 0) in the loop bench's VCTRL search, so the loop's bandwidth moves with it.
With the measured K_VCO and pump current the design's equations (model/loop_design.py) give
1.72 MHz and 60.0 degrees at tt (359 MHz/V, 17.1 uA) and 0.96 MHz and 53.9 degrees at ss
(206 MHz/V, 15.0 uA; below the 55 degrees aimed at): the loop has not been designed again for
the measured gains (model).

## Performance

Schematic figures; the runs that made them are named in the README's results section
(`signoff run signoff/ugari.toml` in `.ci/run` on a clean clone of commit 4616147, for both
the loop and the tuning rows).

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

Other measured figures (schematic, block notes): replica K_VCO at 800 MHz from the tuning
bench's secants 411 MHz/V at tt (band 2), 170-190 MHz/V at ss (band 5), 560-1100 MHz/V at ff
(band 0), read before the ring settled (failure note 68); ring power 0.38 mW per
ring plus 0.18 mW bias at tt; buffer duty cycle 49.0-51.0 % over corners and temperatures with
sine, trapezoid and triangle inputs (scratch runs, docs/clock_cells.md; the buffers bench is not
built); injection pulse 153 ps at tt, 201 ps at ss, 121 ps at ff; divider correct to at least
1.6 GHz at every corner; main ring injection lock range about -0.5 % to +1 % at tt.

## Not yet measured or built

Everything in `signoff/pending`: the rings bench (main free-running error), the buffers bench
(duty cycle), the quadrature stage, the jitter estimate, the behavioural model with its logic
(relock, cold lock, agreement), the logic and its flow, the layout of the rings, and lock at
ss and ff. The main ring's injection lock range measured on `benches/ring_startup.sp` at tt is
about -0.5 % to +1 % of 8 x fref (schematic, failure note 13), short of what the main ring's
free-running error allowance (1.5 %) needs: this is the open design item of the rings.
