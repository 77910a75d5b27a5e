# 14 Top band below 1.2 GHz at ss, -40 C

**Seen.** benches/tuning.sp at ss, 1.71 V, -40 C: band 15 tops out at 999 MHz (3 fine units),
against 1286 MHz at ss_105C_1v71 and 1699 MHz at tt_025C_1v80. The specification's 800 MHz is
covered (band 9/10), but the design target of >= 1.2 GHz in every corner, and the margin for an
extracted ring at 0.45-0.8 of the schematic, are not met at ss, -40 C.

**Cause.** At -40 C the thresholds rise: the reference current (VDD - Vgs)/R falls and the
inverters' drive at 1.71 V falls with it, and at the top bands the ring runs at the speed of its
own inverters.

**Fix.** Not made. Directions: lvt NMOS in the main inverters (allowed in the ring where speed
needs it), or a reference current that rises at cold (the band code already absorbs the spread).

**Run.** benches/tuning.sp at ss, 1.71 V, -40 C (schematic).
