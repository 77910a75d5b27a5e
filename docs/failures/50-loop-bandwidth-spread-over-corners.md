# 50 Loop bandwidth 0.9 to 5.7 MHz over the corners with a fixed pump current

**Seen.** With the 2-unit pump (charge gain 17.1 uA at tt, 15.0 at ss_105C_1v71, 21.1 at
ff_n40C_1v89) and the filter drawn for 411 MHz/V, the ring's measured K_VCO at 800 MHz ran
from 184 MHz/V (ss, band 5) over 403 (tt, band 2) to 1229 MHz/V (ff, band 0), and 205 to
1067 MHz/V at 640 MHz (tuning runs below): the loop's gain I_CP K_VCO spread by a factor of
about 9, so the bandwidth ran from 0.88 MHz (ss, 800 MHz) to 5.7 MHz with 47.6 degrees of
phase margin (ff, 800 MHz) (model: bw_pm of model/loop_design.py with those measured figures
and the filter then drawn), against the specification's 2 MHz +-30 % with at least 50 degrees of
phase margin at every corner.

**Cause.** The loop was designed at one point (tt, 800 MHz). In a current-starved ring the
frequency rises with the starve current; a slow corner holds a given frequency only in a
higher band, with more current, and its K_VCO (the frequency's rise per volt of the fine
branch) is lower by nearly that factor. A pump current that does not follow the band keeps
the whole spread of K_VCO in the loop gain.

**Fix.** ugari_cp's current follows the band code with the ring's binary weights: 0.75 + BAND
units (an offset of 0.75 unit and 1, 2, 4, 8 units switched by BAND0..3), so I_CP K_VCO moves
by a factor of 2.0 instead of 9 over the corners and both frequencies, and the filter
(model/loop_design.py) is chosen for the six measured points together. The ring's own offset
weight (1 + BAND) left a worst bandwidth error of 31.9 %; 0.75 brings it to 28.6 %, with at
least 51.9 degrees of phase margin (model).
ugari_lf was redrawn for that design; docs/loopctl.md has the table.

**Seen again.** The model bench (clean CI run, schematic) measured K_VCO from its settled VCTRL
search (24 ns a point): at ff_n40C_1v89 band 0 647 MHz/V at 800 MHz and 629 MHz/V at 640 MHz,
about half the tuning bench's 1229 and 1067 MHz/V that the 0.75 + BAND pump had been sized
with. Band 0 gets that pump's least current (6.59 uA): ff gave 1.29 MHz and 47.0 deg at
800 MHz, 1.26 MHz and 46.6 deg at 640 MHz (model, bench's K_VCO and I_CP); tt and ss held
1.6 to 2.3 MHz.

**Cause.** The design used the tuning bench's K_VCO, read from 0.2 V steps with short
segments; at ff its local slope was about twice the settled one. With the settled K_VCO and
each corner's measured filter, 2 MHz needs about 1.2 pump units at band 0 (ff), 2.2 and 2.5
at bands 1 and 2 (tt), 4.0 and 4.8 at bands 3 and 5 (ss): a line of about 0.75 unit a band
through about 1 unit at band 0, not 0.75 + BAND.

**Fix.** ugari_cp's weights are now 1 + 0.75 BAND units: one whole unit always on, built as
the CPB diode's own device, and binary weights of 0.75 unit (N W 1.54 L 1, P three 6 um
fingers; 3 and 6 whole units); output cascodes and steering switches at mult 3 (failure note
51). ugari_lf: R1 18.4 um (19.3 kohm), C1 8 squares (14.6 pF), C2 30 x 23 um (1.40 pF),
chosen by model/loop_design.py --design --point for the six points with each corner's
measured filter spread (worst bandwidth error 13 %, least phase margin 54.9 deg, model).
The model bench's figures with the drawn cells are in docs/loopctl.md.

**Run.** Second fix: benches/cp_gain.sp through ugari_meas/pump.py at tt_025C_1v80 bands 1
and 2, ss_105C_1v71 bands 3 and 5, ff_n40C_1v89 band 0 (schematic, /tmp/work/pumpw/cpg/);
python3 model/loop_design.py --design --point ... (model); the model bench, signoff sim
signoff/ugari.toml model at the three corners (schematic). First fix: tuning:
benches/tuning.sp as scratch copies with plain ngspice at tt_025C_1v80,
ss_105C_1v71 and ff_n40C_1v89 (schematic; ring cells as netlisted at 09:10 UTC of the run
day). Pump: benches/cp_gain.sp through ugari_meas/pump.py at each corner, band and VCTRL
of the table (schematic). Design: python3 model/loop_design.py --tuning DIR --icp-table
model/pump_icp.dat (model).
