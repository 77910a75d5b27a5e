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

**Run.** Tuning: benches/tuning.sp as scratch copies with plain ngspice at tt_025C_1v80,
ss_105C_1v71 and ff_n40C_1v89 (schematic; ring cells as netlisted at 09:10 UTC of the run
day). Pump: benches/cp_gain.sp through ugari_meas/pump.py at each corner, band and VCTRL
of the table (schematic). Design: python3 model/loop_design.py --tuning DIR --icp-table
model/pump_icp.dat (model).
