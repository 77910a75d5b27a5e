# 187 The jitter estimate misses 8 ps on the bias cell's reference mirror

**Seen.** signoff sim of the jitter bench (schematic) at tt_025C_1v80, ss_105C_1v71 and
ff_n40C_1v89 on commit ff8b9c8 (the same figures on 3caa2ad and d26a2bc before): rms_ps 14.66 / 15.02 / 13.58 ps against at most 8
(stretch 6), of which the bias cell's part is 14.33 / 14.73 / 13.16 ps; every other source
together is 3.07 / 2.95 / 3.35 ps. The bias cell's phase noise at the I output peaks at about
-94 dBc/Hz near 3 MHz at tt (docs/img/phase_noise.png).

**Cause.** VBNR, the gate of both rings' sinks (each 4 x MNR), carries the bias cell's current
noise into both rings' currents alike. The replica loop takes a frequency noise common to both
rings out only below its bandwidth (about 2 MHz), and the main ring's injection takes out its
own phase error only below its tracking pole (about 8 MHz, from the lock range of about
-0.9 / +1.3 %); from 2 to 8 MHz neither does, and the frequency noise integrates there. Of the
bias cell's part 78 to 87 % is flicker noise, 50 to 52 % of it from MNMC and 38 to 40 % from
MNREF, the reference mirror's NMOS (2 x 1/0.3 um each, L 0.3 um "for matching and flicker" in
the cell's notes): their noise reaches VBPC and through the offset, band and fine PMOS mirrors
VBNR; the 0.8 pF MIMs on VBNC and VBPC do not filter it in the 2 to 8 MHz gap (their poles
against the diodes' transconductance were not read).

**Fix.** Not made: the bias cell is not changed by the jitter bench. A scratch what-if (the tt
run's sink deck with MNREF and MNMC at 4/1.2 um, every other input of that run unchanged, not in
the repository) gives the bias cell's part as 8.50 ps against 14.33: larger reference-mirror
devices alone are not enough. The rings' own flicker is 0.9 ps at the output (the injection
takes the ring's own noise out below 8 MHz), so longer ring devices would gain little. What
might reach the row (not run): a reference whose noise is filtered well below the loop's 2 MHz
before the mirrors (a larger RC on VBNC / VBPC, which the loop does not see), lower-noise
(larger, longer) mirror devices throughout, or a wider injection lock range (its tracking pole
up from 8 MHz; the design's aim of +/-2 % would put it near 16 MHz). signoff/pending keeps
ugari:spec:jitter and jitter_stretch with the worst figure, 15.02 ps at ss_105C_1v71.
