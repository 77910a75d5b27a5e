# 41: output buffer duty cycle off by up to 3.9 points, and moving 4.6 points over corners

**Seen.** First ugari_buf: input inverters Wn=0.42 Wp=1.0, a weak XA/XB latch (W=0.42 L=0.5),
second stage and drivers at Wp/Wn=2.4, no second latch. Differential 800 MHz sine into 60 fF
per output (transistor-level simulation of the schematic): duty cycle of OUT and OUTB
47.6 % tt, 50.0 % ss, 46.1 % ff. Re-centring at tt by a wider input PMOS (Wp=1.5) gave 50.4 %
tt but 53.2 % ss and 48.6 % ff: outside 50 +/- 3 % at ss.

**Cause.** With a weak latch XA and XB switch apart, each at its own inverter threshold, and the
level at which they cross was set by the input stage's Wp/Wn (3.6 after re-centring) while the
next stage switches at the threshold of its own Wp/Wn (2.4). The two thresholds move apart
over process and temperature, so the edges after the second stage shift unequally.

**Fix.** The latch made about half as strong as the input inverter (W=0.42/1.0, L=0.15), the
input inverters, latch and second stage at the same Wp/Wn (about 2.9), a second cross-coupled
pair on YA/YB, and the driver ratio used to centre the result. Duty cycle now (with the later AC
coupling) 49.9-50.8 % at tt/ss/ff and 48.9-50.8 % at -40 C and 105 C ("Ugari clock cells",
section "ugari_buf").

**Runs.** /tmp/run_clk/decks/fail41_buf_{tt,ss,ff}_800_sine.cir (first sizes) and
/tmp/run_clk/decks/fail41b_buf_{tt,ss,ff}_800_sine.cir (re-centred at tt), corners tt, ss, ff.
