# 216 The detector's output DN named like the PFD's DN in ugari_core

**Seen.** The loop bench at tt_025C_1v80 on commit 98b9d35 (ugari_core with the quadrature
stage wired) missed lock_replica: replica_wander_deg 5.50 against the 5-degree limit (1.12 in
the CI run of d2104e2), with replica_start_error_deg 177.3 where the bench aims at 20, FB
locked about 0.6 ns ahead of REF, power 7.89 mW; the main ring still locked (0.27 degree).

**Cause.** ugari_iqdet's ports DP and DN were wired to nets named DP and DN inside ugari_core,
whose PFD already drives DN (its down output to the pump): the detector's averaging filter
and the comparator's input hung on the pump's down switch, which then held a static phase
offset at the PFD and started the replica almost half an output period from where the bench
placed it.

**Fix.** The detector's outputs are IQDP and IQDN in ugari_core (commit 4da2dd2); the decks
that hold the detector without the PFD (benches/quadrature.sp, benches/buffers.sp) keep DP
and DN. The loop bench was run again at tt_025C_1v80 on that commit (docs/quadrature.md).
