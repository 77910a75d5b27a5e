# 70 The FB-domain counter stayed unknown when reset started low

**Seen.** First run of the logic's self-checking bench (rtl/tb/tb_ugari_ctrl.sv, Icarus 13):
the first case, cold start at REF 80 MHz, searched up to band 15 and ended in cal_fail, while
the same case run later in the bench (after a reset with a falling edge) locked in band 1.
In that first case rst_n was low from time zero, so no falling edge ever reached the
`posedge fb or negedge rst_n` flops of the FB-domain Gray counter (ugari_fb_gray); FB does not
toggle while EN is low, so the counter was never reset and stayed X. Every window difference
was X, every comparison failed, and the search stepped one way to its end. A co-simulation
that starts with rst_n already low (d_cosim inputs start at a level) meets the same.

**Cause.** The FB domain has no clock while reset is held: its asynchronous reset is the only
way its flops get a value, and a reset level without an edge does not reach them in an
event-driven simulator. (In silicon the flops power up at random and the counter's absolute
value is never used, but the simulation shows X.)

**Fix.** The sequencer raises fb_clr while it is in its EN state (the ring runs, no window
yet); ugari_fb_gray takes it through two FB-clocked flops and clears the counter
synchronously. The REF-domain flops reset on the first REF edge with rst_n low, so fb_clr is
known. The reset test (rtl/tb/tb_ugari_reset.sv) now starts with rst_n low and no edge, and
lets FB toggle only while EN is high, as the ring does; with the clear taken out (a scratch
copy, /tmp/work/logic/mut, not kept) it counts 1416 unknown output bits, with it 0.

**Run.** `python3 benches/logic.py` (Icarus 13.0, Verilator 5.046, Yosys 0.69); RTL.
