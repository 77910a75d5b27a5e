# 65 VCTRL dips for five cycles after the loop closes

**Seen.** Loop bench at tt_025C_1v80 (signoff run, 0.8 us version): with VCTRL preset at its
lock value (0.811 V) and REF's edges put on the free-running FB edges (replica 15 degrees from
lock), VCTRL fell 4 mV when CP_EN rose and then about 2 mV a reference cycle for five cycles
(to 0.800 V at 110 ns) before it turned; the replica's phase swung to +63 output degrees and
was still 26 degrees off at 0.3 us, so replica_wander_deg read 30 over a hold window of 0.3 to
0.8 us.

**Cause.** Not found yet. 2 mV a cycle on 21.6 pF is about 43 fC, a 2.4 ns DN pulse at 17.7 uA,
while FB and REF were 52 ps apart: the PFD or the charge pump does not start from CP_EN in the
state that the edges ask for (suspects: the PFD's state nodes after a long time with only FB
edges, and the pump's cascode and mirror nodes charging after CP_EN).

**Fix.** Not fixed in the circuit. The bench lets the loop settle for 0.55 us before its hold
window (a 1.05 us run); the start-up of the PFD and pump from CP_EN is an open item of those
cells.

**Run.** build/signoff/ugari/spec/loop/tt_025C_1v80 (signoff run signoff/ugari.toml, schematic).
