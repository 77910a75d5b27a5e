# 205 The tuning bench's band 0 read the drawn pair still starting at ss, -40 C

**Seen.** With the drawn block ugari_rings (its merged extraction) in place of the schematic
rings, signoff sim of the tuning bench at ss_105C_1v71 failed its -40 C run: "not settled within
0.1 % over the read window: band 0 at 0.4 V (+0.107 %)"; every other point of the three runs
settled (settle_max_pct 0.068 / 0.067 % at 25 / 105 C); at tt_025C_1v80, -40 C, the same point
drifted 0.116 %.

**Cause.** Band 0 is the first point of each VCTRL run and starts from the DC operating point: its
40 ns hold is the ring's start-up, not a band step. The drawn rings carry more capacitance on
every tap and on NS than the schematic with its wire estimates, and at the lowest current of the
slowest corner the start-up had not died out in 40 ns: in the tt, -40 C run the ring's period,
read cycle by cycle, rose from 192.6 to 202.4 MHz over the first 59 ns, with a time constant of
about 11 ns (0.17, 0.11 and 0.07 % a 5 ns step at its end).

**Fix.** Band 0 holds 80 ns before its read window (about seven time constants) (benches/tuning.py hold_ns); the other bands'
settling (210 / u ns after a band step) is unchanged.
