# 43: output buffer duty cycle up to 2.9 points off in the mismatch run

**Seen.** ugari_buf with minimum input inverters (Wn=0.42 Wp=1.2): 50.0 % at nominal, but
20 mismatch samples (seeds 1-20) at tt, 800 MHz sine, gave a worst duty-cycle error of
2.89 points (mean 1.52), OUT and OUTB off in opposite directions (transistor-level simulation
of the schematic). The specification holds the duty cycle to 50 +/- 3 % in the mismatch run too.

**Cause.** The input inverters' threshold mismatch dominates: doubling the input inverter and
its latch cut the worst case to 1.37 points, doubling the second stage and drivers did not help
(3.51), and a longer, wider latch made it worse (4.58): the latch turns a threshold difference
into a timing difference, the more so the stronger it is against the input inverters.

**Fix.** Input inverters doubled to Wn=0.84 Wp=2.4, latch kept at Wn=0.42 Wp=1.0. Worst case in
20 samples: 1.09 points tt, 1.77 ss, 0.98 ff; with the AC coupling added later, 1.50 tt, 2.10 ss
(about 0.64 of it the ss corner's own offset), 1.15 ff. The input charge rose from about 2 fF to
4.0 fF per input (4.7 fF with the AC coupling).

**Runs.** /tmp/run_clk/decks/fail43_buf_mm_tt.cir (tt, `.options seed=1..20`); final (AC-coupled) design:
/tmp/run_clk/decks/buf_mm_{tt_T,ss_S,ff_F}.cir (seeds 1-20).
