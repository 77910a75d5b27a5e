# 138 The rings bench read a ring's phase at a window's end from the period before it

**Seen.** A first version of the shortened rings bench (both rings read over one window of
2.5 ns, 3 ns after each trim step; signoff sim at tt_025C_1v80, nominal run, schematic) read the
trim's figures far from those of the bench with 12 ns holds: code 0 at -6.21 % of code 64
(against -5.79 % in the earlier bench's run on commit 44a7fca), the carry step into code 64
0.183 % (0.095 %), the least carry step 0.011 % (0.073 %), the largest step 0.220 % (0.098 %).
Recomputed from the same record, the range's ratios lay up to 3800 ppm (code 0) and 1137 ppm
(code 95) off the earlier bench's; the row's figure, 0.043 %, was not affected much.

**Cause.** The deck ended each window without waiting for the rings' next crossing: it
extrapolated each ring's phase at the window's end from its last whole period. A trim step
moves both rings alike through VBNR (the replica 2.7 % low 3 ns after the step from code 64
to 32, recovering at about 0.5 % a ns), and a window of 2.5 ns holds about two periods: where
one ring's last crossing lay early in the window, its extrapolated period was one that began
before the window, while the other ring's was the latest (in the reading of bit 5, the main
ring's figure was that of the period before the window). What both rings share then drops
out of their ratio no longer.

**Fix.** The phase is interpolated at both ends of the window, between the crossings around
each end, and the run goes on in steps of 0.3 ns until both rings have crossed after the
window's end (about 0.9 ns a reading): in the next run of the deck at tt_025C_1v80 (nominal,
schematic) the range read -5.89 / +5.66 % at codes 0 / 127, a least carry step of 0.079 % and a
largest step of 0.103 % (the earlier bench: -5.79 / +5.64 %, 0.073 %, 0.098 %).
