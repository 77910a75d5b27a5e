# 46: output buffer duty cycle 52.6 % on alternate ring taps

**Seen.** The DC-coupled ugari_buf (input inverters on the ring taps) met its figures with a
ring-tap stand-in centred at VDD/2, but with the four-stage ring itself (ugari_delay x 4 with
ugari_bias, VCTRL = 0.9 V, BAND = 3, 779 MHz, tt; transistor-level simulation of the schematics)
the taps of stages 0 and 2 sat at a mean of 0.91 V and those of stages 1 and 3 at 0.65 V, with
about 0.8 V of swing per side. The buffers on stages 1 and 3 gave 52.6 % duty cycle on OUT and OUTB,
those on stages 0 and 2 49.9-50.0 %; the differential tap signals themselves were at 50.0 %. Stand-in
runs (800 MHz, 0.8 Vpp per side) reproduced it: 52.2 % with the tap mean 0.25 V below VDD/2.

**Cause.** Each input inverter slices its tap at its own threshold, near VDD/2. With the tap mean
0.25 V below it, the two single-ended crossings of a tap pair fall far apart in time, and the
latch between XA and XB (kept weak to avoid hysteresis) averages them only in part. The ring's
common mode alternates from stage to stage; the buffer has to live with whatever it is.

**Fix.** AC coupling: a 40 fF MIM capacitor in series with each input and a 200 kOhm kit
resistor from each inverter input to the middle of a resistor divider (4.5 uA), so each inverter
slices its tap at the tap's mean. With the ring (same bias, 787 MHz, tt) the eight outputs are at
49.4-50.6 %; the stand-in gives the same duty cycle for tap means from VDD/2 - 0.25 V to
VDD/2 + 0.1 V. The input charge rose from 4.0 to 4.7 fF per input.

**Runs.** /tmp/run_clk/decks/ringbuf_tt_v0.9_b3_dc.cir (DC-coupled buffer, tt) and
/tmp/run_clk/decks/ringbuf_tt_v0.9_b3_ac.cir (AC-coupled, tt), both with the ring cells as netlisted
at the time (the ring has been revised since, and a later ring showed tap means of 0.81-0.83 V);
stand-in:
/tmp/run_clk/decks/fail46_buf_tt_cm-0.25_a0.4.cir (DC-coupled) and
/tmp/run_clk/decks/buf_cm_<corner>_cm<offset>_a<amplitude>.cir (AC-coupled).
