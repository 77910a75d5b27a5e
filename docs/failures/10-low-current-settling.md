# 10 Lowest-band points read differently by a shorter settling time

**Seen.** Shortening the tuning bench's steps from 12 ns (4 ns settling) to 10 ns (3 ns
settling) to keep the run near 5 minutes moved every point by less than 1 %, except band 0 at
VCTRL 0.6 V and 0.8 V: 270.3 against 259.2 MHz at ss_105C_1v71 (-4.1 %) and 457.6 against
438.9 MHz at tt_025C_1v80 (-4.1 %).

**Cause.** Near VCTRL = 0.4-0.8 V the fine V-to-I carries almost no current, so the fine-bias
diodes recharge the starve gates slowly after each 0.2 V step; band 0 is the band where the
fine current is the largest share of the starve current.

**Fix.** Accepted and stated: the sweep reads band 0 at 0.6-0.8 V to within about 4 %, all other
points to within 1 % of the slower sweep; f_low (band 0 at 0.4 V, after a long hold) and the
overlap in 640-800 MHz do not depend on those points.

**Run.** benches/tuning.sp at tt_025C_1v80 and ss_105C_1v71, in its 12 ns form and its
present 10 ns form (schematic).
