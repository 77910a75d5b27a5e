# 81 Forced common-mode latched state holds at the lowest starve current

**Seen.** The ring with its four buffers and the bias cell, started from the latched state of
note 01 (.ic P0 = N0 = 0.3 V, P1 = N1 = vdd - 0.3 V, P2 = N2 = 0.3 V, P3 = N3 = vdd - 0.3 V,
operating point with the nodes held, then released), ss_105C_1v71, band 0, VCTRL 0.4 V: it
stays latched (stage common modes 0.37 / 1.12 V alternating, P0 - N0 below 10 uV
peak-to-peak over 50-80 ns), with the lvt stage of note 14 and also with the stage as drawn
before it (0.38 / 1.15 V). At tt_025C_1v80, band 2, VCTRL 0.9 V the same start leaves an
alternating common-mode pattern that decays: 71 mV (stage before) and 190 mV (lvt stage) at
50-80 ns, 2 mV and 4 mV at 170-200 ns. From a kick on tap 0 (the benches' start) the lvt stage
shows 30 mV at 70-100 ns. At ss, 1.71 V, -40 C, band 8 the pattern is 9 mV (both stages).

**Cause.** At the lowest starve current (band 0, fine current off) the starve devices are
deep in triode and the common-mode load (pair and diodes on the same starve nodes) no longer
holds the four-stage common-mode loop's gain below 1; the state needs a start from that
pattern, which the benches' start and the supply ramp (ring document) do not give. The lvt
NMOS raise the main inverters' share of the common-mode gain, so the pattern decays more
slowly (the main PMOS of 5 um now exceeds the PMOS common-mode load of 4.2 um).

**Fix.** Not made in the time given. Diodes 1.6/3.6 um cut the lvt stage's pattern to 46 mV at
tt but the top band at ss, -40 C to 1159 MHz; main PMOS 4 um: 110 mV and 1315 MHz. A start-up
that never passes through the latched pattern (the supply ramp of benches/ring_startup.sp, or
EN released after the bias settles), or a common-mode check in the logic, are the directions.
The earlier statement that the stage leaves the forced state at every corner and band does
not hold for band 0 at ss_105C_1v71 in this run.

**Run.** Scratch deck (ring, four ugari_buf with 50 fF, ugari_bias, injection off), 80 ns and
200 ns transients, tt_025C_1v80 band 2 / 0.9 V, ss_105C_1v71 band 0 / 0.4 V, ss 1.71 V -40 C
band 8 / 0.9 V, stage as drawn before and lvt stage, and variants (diodes 1.6/3.6; PMOS 4 um)
(schematic).
