# 181 The ring-pair survey's period bound in band units was no bound at the upper bands

**Seen.** The ringpair bench's second version (signoff sim at ss_105C_1v71 on the worktree of
f2f07f0, not committed; schematic) failed at band 11: the main ring spanned 2 whole periods in
the 4 ns window that was to hold three. The replica ran at 870.4 MHz there, where the bench's
schedule assumed at least 1083 MHz.

**Cause.** The schedule took a ring's period at band b and VCTRL 0.9 V to be at most
12 / (2 + b) ns, as if the frequency rose in proportion to the band current's 2 + b units. It
does not: at ss_105C_1v71 the survey read 278.5 MHz at band 0 (139 MHz a unit) and 1043.4 MHz at
band 15 (61 MHz a unit), about 51 MHz more a band code over the whole range, since a stage's
swing and its devices' capacitance rise with its current. The bound held at the lower bands by a
factor of 1.7 and failed from band 11 up.

**Fix.** The bound follows the measured shape, with room: 80 % of the slowest corner's
frequencies, 222 + 41 b MHz (benches/ringpair.py, period_bound_ns), against 278.5 + about 51 b
at ss_105C_1v71 on the schematic, so that the drawn rings may run 20 % slower than the schematic
before a window holds too few periods; a window that does still fails, as it did here
(ugari_meas.ringpair.pair_reading counts the periods a window spans).
