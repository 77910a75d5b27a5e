# Replica-loop model and loop design

Two files, the seed of the loop model:

- `loop_design.py`: the linear equations of the type-II, third-order charge-pump PLL (PFD + CP
  gain I_CP/2pi, passive second-order filter, ring K_VCO/s, divider 1/N) that pick I_CP, R, C1
  and C2 for the loop bandwidth and phase margin, round them to what the kit draws, and
  recompute bandwidth, phase margin and the linear lock time from the rounded values. It
  prints every result as `name = value`. Run: `make model` or `python3 model/loop_design.py
  [--kvco MHZ_PER_V] [--icp UA]` (numpy, scipy).
- `loop_behav.sp`: the behavioural loop in ngspice. The ring is a phase that integrates its
  frequency f = f0 + K_VCO (VCTRL - V0), the divider divides that phase by 8, the PFD is the
  clipped difference of the REF and FB edge counts and the CP a current of +-I_CP; the filter
  is R, C1, C2. It applies a reference phase step of 90 output degrees and prints the lock
  time. Run: `ngspice -b model/loop_behav.sp`. B-sources are used here only: this is the
  model, not the IP.

The equations follow "Study on Phase Locked Loop using Injection-Locked Ring Oscillator"
(J. Han, Tokyo Institute of Technology, 2018), sections 2.3.2 (PFD + CP gain, eq. 2.34),
2.3.3 (passive second-order filter, eq. 2.37) and 2.3.5 (open loop, eq. 2.43); the loop is the
replica loop of its section 4.3.

## Specification of the loop

| quantity | value |
|---|---|
| reference | 100 MHz (top of 80-100 MHz: the 800 MHz case) |
| divider N | 8 |
| loop bandwidth (unity gain of the open loop) | 2 MHz |
| phase margin | at least 55 deg; designed for 60 deg |
| C1 + C2 | under 30 pF of kit MIM (about 2 fF/um2); aimed at 20 pF or less |

## Inputs, and where they come from

| input | value | source |
|---|---|---|
| K_VCO | 411 MHz/V | replica ring at tt, band 2, secant of the 0.8-1.0 V step around its lock point VCTRL = 0.84 V, from the ring's tuning bench (benches/tuning.sp, tt; transistor-level simulation of the schematic; docs/ring.md) |
| V0 (lock point of the model) | 0.84 V | same run |
| I_CP, effective (charge per phase error) | 17.7 uA (2 units of 8.85 uA) | PFD + CP bench with 4 units, tt, VCTRL 0.9 V: least-squares slope of the net charge over one reference cycle against REF-FB offsets of -50..+50 ps, 35.4 uA (deck /tmp/run_loopctl/dzh_tt_25_0.9.sp; transistor-level simulation of the schematic; docs/loopctl.md), halved for 2 units; the 2-unit pump itself has not been measured on that bench |
| I_CP, DC | 18.3 uA (2 units of 9.15 uA) | CP DC bench with 4 units, tt, VCTRL 0.9 V (deck /tmp/run_loopctl/cp_dc_tt.sp), halved for 2 units |
| MIM density | 2.03 fF/um2 | kit model, tt: 20 x 20 um gives 0.812 pF |
| poly resistor | 995 ohm/um + 963 ohm | sky130_fd_pr__res_high_po_0p35, tt: 10 um 10.91 kohm, 30 um 30.81 kohm |

The effective I_CP is what sets the loop gain. Over the corners and the control range the
transistor PFD + CP give 34 .. 41 uA (docs/loopctl.md), so the bandwidth moves by about -4 ..
+15 % around 2 MHz at fixed K_VCO. The loop was first designed with a K_VCO of 150 MHz/V,
before the ring's measured gain existed (R 23.2 kohm, C1 12.8 pF, C2 0.97 pF, with an
effective I_CP of 31.2 uA from an earlier PFD); it was redone with a measured 227 MHz/V
(an earlier ring stage with 2 fine units: 4 CP units, R 13.5 kohm, C1 21.9 pF, C2 1.71 pF), and
again with the committed ring's 411 MHz/V (3 fine units). When the ring's measured gain changes, rerun
`python3 model/loop_design.py --kvco <measured>` and set ugari_cp (units) and ugari_lf (R1
length, C1 squares, C2 length) to its output; the choice rule takes the most 10 uA units
whose C1 + C2 stays within 25 pF (5 pF under the 30 pF budget).

## Chosen values (model/loop_design.py, K_VCO 411 MHz/V)

| name | value |
|---|---|
| I_CP units (10 uA each) | 2 |
| I_CP effective / DC | 17.7 uA / 18.3 uA |
| b = 1 + C1/C2 | 13.93 (60 deg) |
| R | 14.89 kohm: res_high_po_0p35, L = 14 um |
| C1 | 20.10 pF: 11 MIM squares of 30 x 30 um |
| C2 | 1.52 pF: one MIM of 30 x 25 um |
| C1 + C2 | 21.62 pF |
| zero / third pole | 0.532 MHz / 7.55 MHz |
| bandwidth (unity gain) | 2.004 MHz |
| phase margin | 60.3 deg |
| lock time, linear model | 0.578 us |

The ring's K_VCO at the lock point differs by corner (docs/ring.md: 172 MHz/V at ss_105C_1v71
band 5, 506 MHz/V at ff_n40C_1v89 band 0 with an earlier stage): with the same filter the
bandwidth is about 0.8 MHz at ss and 2.5 MHz at ff. Choosing the band for a narrower spread of
K_VCO is the band search's job (not built yet).

## Behavioural step response (model/loop_behav.sp)

Reference phase step of 90 output degrees (1/32 of a reference cycle) at 1 us, loop values
above, K_VCO 411 MHz/V, V0 0.84 V, time step 2 ps, trap: the output phase error stays within
5 output degrees from **0.593 us** after the step (`lock_time_us`); at the end of the run it is
-0.36 degrees (`err_end`), the residue of the 2 ps time step on the edge-count PFD, and VCTRL
is back at 0.840 V. That agrees with the linear model (0.578 us). Run: ngspice -b model/loop_behav.sp (model figure,
not a transistor result).

## Limits of this model

- The PFD is exact while the phase error stays within one reference cycle (the step response
  here). At large frequency errors a real PFD forgets edges; the edge-count form does not.
- No reset overlap, CP mismatch, zero-offset charge or CP current against VCTRL: the
  transistor PFD + CP give a net charge of -5.7 .. +0.9 fC per cycle at zero phase offset over
  the control range and corners, and an effective gain of 31 .. 37 uA (docs/loopctl.md).
- K_VCO is one number at the lock point; the ring's gain varies over the control range.
- No injection: the main ring and its pulse switch are outside this loop, as in the IP.
