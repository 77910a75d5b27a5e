# 12 Band overlap 2.8 % at ss, -40 C

**Seen.** With 2 fine units per stage, benches/tuning.sp at ss (1.71 V) and -40 C gave a least
overlap of adjacent bands in 640-800 MHz of 2.8 % (bands 8/9), under the specification's 3 %;
at ss_105C_1v71 it was 6.0 % and at tt_025C_1v80 11.7 %.

**Cause.** At ss and -40 C the reference current is lowest (higher thresholds, the resistor
reference) and 640-800 MHz falls in bands 8-10, where the starve current is 9-11 units; the
fine range (about 1.3 units) then exceeds the band step (1 unit) by only 0.3 units, about 3 % of
the total current.

**Fix.** 3 fine units per stage (about 1.9 band units of fine range): least overlap 6.2 %
(bands 8/9) at ss, -40 C. K_VCO rises by about 1.5 in every band.

**Run.** benches/tuning.sp at ss, 1.71 V, -40 C, before and after (schematic).
