# 120 Loop gain on the sink-fed rings: the band-weighted pump no longer fits

**Seen.** The loopgain bench (signoff sim at each corner, schematic) on the sink-fed rings
(failure notes 118, 119) with the pump and filter as they were, I_CP = (1 + 0.75 BAND) units
and R1 18.4 um: the loop bandwidth at 800 / 640 MHz was 2.81 / 2.14 MHz at tt_025C_1v80
(bands 5 / 3), 3.08 / 2.49 MHz at ss_105C_1v71 (bands 10 / 7) and 2.28 / 1.49 MHz at
ff_n40C_1v89 (bands 1 / 0), against the project's 1.4-2.6 MHz: ss too fast at 800 MHz, ff at
band 0 near the floor, a spread of 2.07 where 1.86 fits.

**Cause.** The pump follows the band so that I_CP K_VCO holds over corners: at a given
frequency K_VCO falls by about the factor by which the band raises the ring's current. The
rings' current is now (2 + BAND) units plus the fine current (it was 1 + BAND), so the pump's
one always-on unit left the low bands, where the ff corner runs, with too little current.

**Attempts.**
1. Pump (1.5 + 0.75 BAND) = 0.75 (2 + BAND) units (a half unit always on) and the pump's
   reference MPCP 0.86 -> 0.64 um: 2.40 / 1.87 (tt), 2.80 / 2.25 (ss), 2.10 / 1.59 MHz (ff).
   The narrow MPCP scaled the pump by 0.83 at tt but 0.93 at ss, so ss stayed over 2.6 MHz.
2. Pump (2 + 0.75 BAND) units (two whole units always on, MNCSH and MPCSH equal to the unit)
   and MPCP 0.52 um: 2.28 / 1.84 (tt), 2.64 / 2.13 (ss), 2.05 / 1.69 MHz (ff): a spread of 1.56,
   ss at 800 MHz still 0.04 MHz over.
3. **Kept:** the same, with the filter's R1 17.1 um in place of 18.4 um (18.0 kohm), which
   scales every bandwidth by about 0.93 and moves the filter's zero up by 1.08 (figures of
   the kept design: the README's named run).
