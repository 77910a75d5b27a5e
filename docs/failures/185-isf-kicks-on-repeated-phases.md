# 185 The ISF run's first kick plan sampled 13 phases and read a zero of the ISF as unsettled

**Seen.** The first run of the jitter bench at tt_025C_1v80 (signoff sim of the bench on the
schematic, kicks 3.382 periods apart): kicks 0 and 13 fell at 27.6 and 27.2 degrees of the
tap's cycle, kicks 1 and 14 at 166.4 and 165.5, and so on: the 24 kicks of the ISF held 13
phases, 27 degrees apart at the widest. The bench then stopped on its settling check: "a kick's
shift still moved by 33.1 % over the last cycle before the next kick". Read kick by kick from
that run's jitter_isf.dat, every kick's delay had settled within 0.011 of the kicks' rms shift;
the 33 % was kick 21 at 53.6 degrees, whose own shift (-0.018 mrad, Gamma -0.004) lies next to
a zero of the ISF.

**Cause.** A spacing of 3 + 0.382 periods spreads the phases well only for a fractional part
that stays irrational against the ring's true period: at 800.5 MHz against the plan's 800 MHz
the fraction read 0.385, and 13 x 0.385 = 5.005 brought the 14th kick back to the first one's
phase. The settling check divided each kick's late change by that kick's own shift, which is
near zero where the ISF crosses zero.

**Fix.** Kicks 3 + 7/24 periods apart: with 7 and 24 coprime the 24 kicks of the ISF fall on 24
phases 15 degrees apart (the three opposite-sign and three double-charge check kicks between
them); the settling check takes the late change against the rms of all the kicks' shifts. The
next run at tt (on the same commit): 24 phases 15 degrees apart, settling 0.91 % of the rms
shift, the check kicks within 6.2 % of the fitted ISF's peak.
