# 212 The comparator's OUT pulsed high on decisions of about 1 mV

**Seen.** In the bench iqcells' ramp at tt_025C_1v80 (the comparator behind the detector's output
network; first version of the buffered latch, inverters on ON and OP of Wn 0.42 / Wp 0.84 um),
OUT rose above VDD / 2 shortly after each rising CLK edge from 831 ns on and fell again before
the CLK edge's half period, at inputs of -1.2 to -0.2 mV: the deck's own reading of the ramp
(the first rise of OUT) took the pulse for the flip and centred its delay run 0.52 mV off the
flip read from the decisions.

**Cause.** Before the StrongARM latch's two outputs part, both fall together (to about 0.85 V at
0.5 ns with 1 mV at tt); closer to balance they fall further. Inverters with a threshold near
VDD / 2 then raised SX and RX together, and the NOR SR latch with both inputs high drives both
outputs low, so that OUT (not QR) rose until the latch resolved.

**Fix.** The two inverters skewed low (Wn 1 / Wp 0.42 um: threshold about 0.65 V), so that the
common dip does not reach them: signoff sim of the bench at tt_025C_1v80 on commit cce5a29
(schematic) read the deck's centre and the reader's flip within one ramp step. OUT still passes
a decision's metastable state on to the logic, whose synchroniser resolves it.
