# 223 The logic bench read FLAGS' qtrim_limit in the cycle its clear took effect

**Seen.** The first runs of the logic bench's Q trim range cases (`vvp` of the bench with
`+only=case_qtrim_limit`, RTL around the loop model, on the tree committed as 3fc0346 before its
bench fix): the four cases (the I/Q error +12 and -12 degrees, the comparator stuck at 1 and at 0)
each failed one check, "FLAGS qtrim_limit not set again after a clear with the code still at the
end"; the code stood at 0 or 31 and the integrator's own qtrim_limit was high.

**Cause.** The bench. The sticky flag in ugari_regs is cleared at the edge where the CMD write's
clear pulse stands, the clear winning over a set at that edge as for the sequencer's flags, and
set again from the integrator's flag at the next edge; reg_rdata is registered, so a read whose
address is set right after the CMD write samples FLAGS at that next edge and shows 0 for that
one cycle. The check expected the flag back one edge too early.

**Fix.** The check waits two REF cycles after the clear before it reads FLAGS (the design is
unchanged: a clear shows 0 for one cycle while the integrator's flag is still high). With it the
four cases pass (signoff sim of the logic bench at tt_025C_1v80 on commit 3fc0346, RTL).
