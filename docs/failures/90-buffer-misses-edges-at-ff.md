# 90: at ff, -40 C every buffer missed one output edge in each reference period

**Seen.** First runs of the buffers bench (scratch copy of benches/buffers.sp with the buffer
as it was: XA/XB latch Wn=0.42 Wp=1.0 L=0.15, VMID from a resistor divider, drivers Wp=8.6
Wn=3.0; transistor-level simulation of the schematics) at ff_n40C_1v89: band 0, VCTRL 0.915 V,
REF 100 MHz, injection on. The ring itself was locked (8 cycles a reference period), but each of
the eight buffer outputs skipped one edge every reference period: I had seven periods of 1233 ps
and one of 2516 ps in each 10 ns, 725 MHz on average against 800 MHz, and the post script
refused the run (not locked to 8 x REF). At tt_025C_1v80 and ss_105C_1v71 the same buffer gave
0.08 and 0.84 points of duty-cycle error.

**Cause.** At ff and -40 C the ring's taps swing about 0.25 V peak-to-peak a side (0.71-0.97 V),
and GA-GB reaches only about +/-0.23 V. Against that swing the first latch held XA and XB until
the input had passed its peak: XA and XB crossed about 0.45 ns after the tap pair's zero
crossing, and I rose 595 ps after it (549-637 ps). Right after each injection pulse the tap-0
pair stalls near zero for about 0.1 ns and its next half cycle peaks at +0.20 V instead of
+0.23 V; that half cycle ended before the input inverters had overpowered the latch, so the
buffer held its state through a whole cycle (hysteresis larger than the swing, as in the note on
latch hysteresis, now at the ring's own swing rather than a stand-in's).

**Fix.** The XA/XB latch devices lengthened to L=0.3 um (about half the strength): no missed
edge at ff, I 436 ps after the tap crossing (432-446 ps). The weaker latch no longer hides the
input inverters' threshold against VMID: VMID was first taken from a diode-connected replica of
the input inverter (Wn=0.42 Wp=1.2 L=0.15) in place of the resistor divider, with the drivers'
PMOS widened from 8.6 to 11.4 um to centre the result (0.14, 0.28 and 0.24 points at tt, ss and
ff with the ring cells as copied at 09:15 UTC); the mismatch run then moved the bias to
self-biased input inverters (failure note on mismatch at the ring's swing). Duty-cycle error of
the buffer as it is: "Ugari clock cells", section "ugari_buf".

**Runs.** Scratch copies of benches/buffers.sp in /tmp/work/buf/duty/base/{tt,ss,ff} (buffer as
it was) and the fixed-preset injection runs /tmp/work/buf/quick/base_ff/quick.sp (as it was),
quick/lat3_ff/quick.sp (latch L=0.3) and quick/rep3_ff/quick.sp (L=0.3 with the replica bias),
ff_n40C_1v89, schematic.
