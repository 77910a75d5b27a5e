# 45: injection pulse 507 ps wide with L = 0.5 um delay inverters

**Seen.** First ugari_pulse: three delay inverters Wn=Wp=0.42 um, L=0.5 um. Pulse width
507 ps tt, 684 ps ss, 382 ps ff (target 150 +/- 40 ps at tt, 100-250 ps at ss and ff;
transistor-level simulation of the schematic).

**Cause.** Current falls and gate capacitance rises with channel length, so an L=0.5 um inverter
driving the next one is about 150 ps at tt, not the 50 ps assumed; three of them gave three times
the width.

**Fix.** L=0.18 um, Wn=0.42 Wp=0.84 (L=0.15 gave 129 ps, L=0.2 168 ps): 153 ps tt, 201 ps ss,
121 ps ff, and 138-164 ps over 20 mismatch samples at tt. No capacitor is needed.

**Runs.** /tmp/run_clk/decks/fail45_pul_{tt,ss,ff}.cir (tt, ss, ff).
