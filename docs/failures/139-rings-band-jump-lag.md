# 139 The rings bench's band count-down read lagging codes after its jump from band 15

**Seen.** The shortened rings bench jumps from band 15 to the lowest code whose lower bound
from band 15's figure still reaches 800 MHz, then counts down (signoff sim at ff_n40C_1v89,
nominal run, schematic). Held 3 ns as a code above 1 GHz, band 7 read 1566.7 MHz just after
the jump from band 15 (1608.6 MHz), band 5 1020.6 MHz; band 4 was then held 3 ns too and read
931.9 MHz, and band 3, held 6 ns, 799.7 MHz, where the VCTRL search's first point read
745.6 MHz in the same band at vdd/2 8 ns later. The earlier count-down, one code at a time from
band 14, read band 5 at 998.0, band 4 at 865.6 and band 3 at 781.8 MHz.

**Cause.** A band step of eight codes moves the bias cell and the sinks' gate VBNR much
further than a step of one code, and they settle over several ns: the code after the jump
read the ring before it had fallen, and so did the codes after it, one of which then read
above 1 GHz and left the next code at 3 ns where the count-down from band 14 held it 6 ns.

**Fix.** The code after the jump is held 6 ns (3 ns more). In the next run of the deck at
ff_n40C_1v89 (nominal, schematic) band 7 read 1191.2 MHz, band 5 1004.2, band 4 (still held
3 ns) 929.2 and band 3 801.0 MHz, so that band 2 (703.7 MHz) was read too; band 3 was kept in
every run of either deck at ff, and the count-down ended at 38.2 ns against 54.4 ns from band 14. The band kept
still comes from stepped figures that lag the settled ring (the count-down from band 14 read
band 3 5 % above its VCTRL search's first point), as the bench's comment says: they only rank
the bands.
