# 20: source-switched charge pump, mirror gates kicked by the source node

**Seen.** First charge pump: switches between the rails and long-channel mirrors (P W 24
L 2 x 4, N W 8 L 2 x 4), no dump path. The PFD + CP bench (net charge over one reference
cycle against the REF-to-FB offset, VCTRL held at 0.9 V, tt) gave a charge slope of about
2 uA instead of the 37 uA DC current, and the output current kept flowing at -2 to -4 uA
for nanoseconds after each pulse (transistor-level simulation of the schematic).

**Cause.** With the switch open, the mirror's source node falls until the mirror cuts off
(about 0.55 V); when the switch closes it jumps back, and the mirror's 1 pF of gate-source
capacitance drags its gate (VBP, NB) with it. The gate node recovers through the diode
(about 10 kohm, 12 ns), so during a 1 ns pulse the mirror hardly conducts.

**Fix.** Current steering: mirrors always on, each steered by a switch pair into a cascode
to VCTRL or an equal cascode to the opposite rail (dump). The mirror's drain and gate no
longer move; charge slope 28 uA with a 0.04 fC offset (note 23).

**Run.** /tmp/run_loopctl/dztest_tt_25_0.9.sp with the first cell (tt, 1.8 V, 25 C).
