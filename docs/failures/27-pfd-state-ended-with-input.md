# 27: PFD state ended with its input's high phase (no frequency detection)

**Seen.** PFD + CP + LF bench with FB at 90 MHz against REF at 100 MHz, tt: VCTRL rose for
five reference cycles, then fell; UP ended at each REF falling edge (57.08 ns REF low,
57.23 ns UP low) with FB still low, and once FB lagged by more than half a period the
detector gave DN instead of UP (transistor-level simulation of the schematic).

**Cause.** The state node was a static NAND of the input and the arming node, so UP was
at most as long as REF's high phase: a phase detector over +-pi, not a phase-frequency
detector. The dead-zone bench (phase offsets up to 0.5 ns) could not show it.

**Fix.** The state node is pulled high only by the cleared arming node, and a weak keeper
(W 0.42 L 1) holds it between edges; UP now lasts from the REF edge to the reset: the share
of time with UP high grew 0.04, 0.15 ... 0.92, 0.97 per cycle up to the cycle slip, and VCTRL
rose throughout. The keeper was first driven from the first output inverter, whose extra
load skewed UPB against UP by 73 ps; it now has its own inverter (skew 10 ps), and the reset
takes a NOR of the state nodes instead of a NAND of the inverted ones.

**Run.** PFD + CP + LF bench /tmp/run_loopctl/lf_loop_tt.sp (tt, 1.8 V, 25 C) with the first
PFD (before), /tmp/run_loopctl/lf_loop_tt_v2.sp (keeper), /tmp/run_loopctl/lf_loop_{tt,ss,ff}.sp
with the final cell (after).
