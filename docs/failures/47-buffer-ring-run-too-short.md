# 47: AC-coupled buffer read before its coupling had settled

**Seen.** Buffers on the ring's own taps (four ugari_delay with ugari_bias, VCTRL = 0.9 V,
BAND = 6, ss, 861 MHz; transistor-level simulation of the schematics), 70 ns run, last 10 ns
measured: OUT 48.25 % and OUTB 53.77 % on stage 0, OUT below and OUTB above 50 % on every stage.

**Cause.** The run starts the ring from a forced differential state on stage 0; at ss the ring
takes tens of nanoseconds to reach its final swing, and each buffer input's coupling capacitor
then settles with a time constant of about 10-12 ns (40 fF into about 250 kOhm at ss). An offset
left between GA and GB reads as opposite duty-cycle errors on OUT and OUTB.

**Fix.** Runs of 150 ns, last 10 ns measured: 50.92-51.00 % on all eight outputs at ss (the
DC-coupled buffer on the same ring: 51.44-51.57 %). A buffer bench on the ring must allow at least
150 ns before it measures; in the loop this settling is far shorter than the band search.

**Runs.** /tmp/run_clk/decks/ringbuf_ss_v0.9_b6_ac.cir (70 ns) and
/tmp/run_clk/decks/ringbuf_ss_v0.9_b6_ac150.cir (150 ns), ss; DC-coupled:
/tmp/run_clk/decks/ringbuf_ss_v0.9_b6_dc.cir.
