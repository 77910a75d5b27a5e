# 42: output buffer with a strong latch stops switching on a smaller input swing

**Seen.** ugari_buf with the XA/XB latch stronger than the input inverters (latch Wn=0.6
Wp=1.44 L=0.15 against input Wn=0.42 Wp=1.2): duty cycle within 50 +/- 1.2 % over corners with a
1.7 Vpp input, but no output edges at all with a 0.9 Vpp differential sine at 800 MHz (tt and
ss), nor with 1.2 Vpp at 1.3 GHz at ss (transistor-level simulation of the schematic).

**Cause.** A latch that outdrives the input inverters needs the input close to the rails to
flip: its hysteresis grew larger than a reduced ring swing, so the buffer held its state.

**Fix.** Latch about half the input inverter (Wn=0.42 Wp=1.0 L=0.15 against Wn=0.84 Wp=2.4).
The buffer now follows a 0.9 Vpp input at 800 MHz and a 1.2 Vpp input at 1.3 GHz at all three
corners, duty cycle 49.8-51.1 % (decks /tmp/run_clk/decks/buf_rb_*.cir).

**Runs.** /tmp/run_clk/decks/fail42_buf_tt_800_amp0.45.cir (tt),
/tmp/run_clk/decks/fail42_buf_ss_800_amp0.45.cir and fail42_buf_ss_1300_amp0.6.cir (ss).

**Later.** On the ring's own taps, whose swing at ff_n40C_1v89 is only about 0.25 V peak-to-peak
a side, the latch of this fix (L=0.15) still held XA/XB past the input's peak and the buffer
missed an edge after each injection pulse; the latch is now L=0.3 (failure note on missed edges
at ff).
