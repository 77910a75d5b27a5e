# 61 A rail-to-rail start kick held the AC-coupled buffers for 40 ns

**Seen.** Loop bench, open-loop first run at tt_025C_1v80 with `.ic` of 1.8 V / 0 V on each
ring's tap 0: the ring oscillated from the first nanosecond, but I and the replica's buffer
output did not toggle until 39 ns, so no FB edge came within the 30 ns first run.

**Cause.** The ring's taps swing about 0.4 V peak-to-peak; a 1.8 V kick charges the buffers'
40 fF series capacitors far from their bias point, and the 200 kohm bias resistors take tens
of nanoseconds to bring them back to where the ring's small swing can switch the inverters.

**Fix.** Kick tap 0 only 0.2 V either side of vdd/2: the buffers toggle from 17 ns at tt.

**Run.** /tmp/run_int open-loop copies of the loop bench deck, tt, schematic.
