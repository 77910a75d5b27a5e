# 64 Loop filter designed for an earlier oscillator gain

**Seen.** The charge pump (4 units) and filter (R 13.5 kohm, C1 21.9 pF, C2 1.71 pF) were set
for a K_VCO of 227 MHz/V; the committed ring's tuning bench at tt_025C_1v80 gives 389-411
MHz/V at 800 MHz (band 2), which would have put the loop bandwidth near 3.5 MHz.

**Cause.** The ring stage gained a third fine unit (note 12) after the loop was designed from
the first measured gain.

**Fix.** model/loop_design.py rerun with 411 MHz/V: 2 units, R 14.9 kohm, C1 20.1 pF, C2 1.52
pF (2.00 MHz, 60.3 degrees, model); ugari_cp and ugari_lf set to those values.

**Run.** signoff sim signoff/ugari.toml tuning --corner tt_025C_1v80 (schematic);
python3 model/loop_design.py --kvco 411 (model).

**Later.** A single design point left the bandwidth 0.8 to 2.6 MHz over the corners; the pump
now follows the band and the filter is chosen for every corner at 640 and 800 MHz (failure
note 50).
