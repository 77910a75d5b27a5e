# 67 The ring's frequency still rises for 40 ns after the kick

**Seen.** Loop bench at tt_025C_1v80 (first version of the preset search, schematic): the
replica's free-running frequency in the open-loop run of ugari_core, read period by period
from its tap 0, rose from 684 MHz at 1 ns to 800 MHz at 28 ns, 810 MHz at 42 ns and 811.6 MHz
at 62 ns, at a fixed VCTRL of 0.847 V. The search deck, which read its first segments from
26.5 ns on, put 800 MHz at 0.847 V; the core at that VCTRL settled near 812 MHz, 1.5 % high, so
a preset taken from it would have been 24 mV off the lock value.

**Cause.** The rings start from a 0.2 V kick on one tap, below their full swing; the swing,
and with it the frequency, grows for about 40 ns (a time constant near 12 ns) before it
settles. A frequency read inside that time is low.

**Fix.** The search deck's segments start at 40 ns, the open-loop run reads the replica's
frequency over its last 12 ns (58-70 ns), and REF is placed against the first FB edge after
45 ns.

**Run.** /tmp/work/loopdev/tt (benches/loop.py with the kit header of tt_025C_1v80 outside
signoff; schematic); the folder is not kept.
